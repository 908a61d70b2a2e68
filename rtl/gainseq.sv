// Gain sequencer that steps the switched feedback groups B and C.
`timescale 1ns / 1ps

module gainseq (
    input  logic clk,
    input  logic rstn,
    input  logic g0,
    input  logic g1,
    output logic top_b,
    output logic cross_b,
    output logic leg_b,
    output logic top_c,
    output logic cross_c,
    output logic leg_c
);

    // RESET SYNCHRONISER
    // Three stages, so that the pin synchronisers and the held code are filled before the
    // registered state takes over, even when the clock starts after the release.
    logic [2:0] release_q;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) release_q <= 3'b000;
        else       release_q <= {release_q[1:0], 1'b1};

    logic running;
    assign running = release_q[2];

    // PIN SYNCHRONISERS
    // Bit 0 is G0 (group B), bit 1 is G1 (group C). No reset, so they keep sampling in reset.
    logic [1:0] pins_meta, pins_sync, pins_held;

    always_ff @(posedge clk) begin
        pins_meta <= {g1, g0};
        pins_sync <= pins_meta;
        pins_held <= pins_sync;
    end

    // GROUP STATE
    // Index 0 is group B, index 1 is group C. Active (1, 0), parked (0, 0).
    logic [1:0] code_q, code_d;        // accepted code
    logic [1:0] top_q, top_d;
    logic [1:0] cross_q, cross_d;
    logic [1:0] leg_q, leg_d;
    logic [1:0] wanted, joining;
    logic       idle, take;

    always_comb begin
        idle    = (top_q == ~code_q) && (cross_q == 2'b00);
        take    = idle && (pins_sync == pins_held);
        code_d  = take ? pins_sync : code_q;
        wanted  = ~code_d;
        joining = wanted & ~top_q & ~cross_q;
        top_d   = top_q;
        cross_d = cross_q;

        for (int group = 0; group < 2; group++)
            case ({top_q[group], cross_q[group]})
                2'b00: if (wanted[group]) top_d[group] = 1'b1;
                2'b10: if (!wanted[group] && joining == 2'b00) cross_d[group] = 1'b1;
                2'b11: top_d[group] = 1'b0;
                2'b01: cross_d[group] = 1'b0;
            endcase

        // In reset the state follows the synchronised pins, so the release causes no step.
        if (!running) begin
            code_d  = pins_sync;
            top_d   = ~pins_sync;
            cross_d = 2'b00;
        end

        leg_d = top_d & ~cross_d;
    end

    always_ff @(posedge clk) begin
        code_q  <= code_d;
        top_q   <= top_d;
        cross_q <= cross_d;
        leg_q   <= leg_d;
    end

    // OUTPUTS
    // RSTN itself selects direct mode as well, so the pins reach the drivers with no clock.
    logic direct;
    assign direct = !rstn || !running;

    assign top_b   = direct ? !g0  : top_q[0];
    assign cross_b = direct ? 1'b0 : cross_q[0];
    assign leg_b   = direct ? !g0  : leg_q[0];
    assign top_c   = direct ? !g1  : top_q[1];
    assign cross_c = direct ? 1'b0 : cross_q[1];
    assign leg_c   = direct ? !g1  : leg_q[1];

endmodule
