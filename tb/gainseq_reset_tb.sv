`timescale 1ns / 1ps

module gainseq_reset_tb;

    localparam int PERIOD = 1000;

    logic clk = 1'b0;
    logic rstn;
    logic g0, g1;
    logic top_b, cross_b, leg_b, top_c, cross_c, leg_c;
    logic clock_on = 1'b0;

    gainseq dut (.*);

    // A second instance is released before its first clock edge.
    logic early_clk = 1'b0;
    logic early_rstn;
    logic [5:0] early_outputs;

    gainseq early (
        .clk(early_clk), .rstn(early_rstn), .g0, .g1,
        .top_b(early_outputs[5]), .cross_b(early_outputs[4]), .leg_b(early_outputs[3]),
        .top_c(early_outputs[2]), .cross_c(early_outputs[1]), .leg_c(early_outputs[0])
    );

    // Both resets fall from x at time 0, as at power-up, so the synchronisers see an edge.
    initial begin
        rstn = 1'b0;
        early_rstn = 1'b0;
        {g1, g0} = 2'b10;
        #2500 early_rstn = 1'b1;
        #4200 forever #(PERIOD / 2) early_clk = ~early_clk;
    end

    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // UNKNOWN OUTPUT BITS
    int unknown_outputs = 0;

    task automatic sample();
        logic [11:0] outputs;
        outputs = {top_b, cross_b, leg_b, top_c, cross_c, leg_c, early_outputs};
        for (int index = 0; index < 12; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
    endtask

    always @(posedge clk) begin
        #1 sample();
    end

    always @(posedge early_clk) begin
        #1 sample();
    end

    // Samples the outputs a few times over a stretch with the clock stopped.
    task automatic idle_stretch(input int duration);
        repeat (4) begin
            #(duration / 4);
            sample();
        end
    endtask

    task automatic run_edges(input int count);
        repeat (count) begin
            @(posedge clk);
            #(PERIOD / 3);
            if ($urandom_range(3, 0) == 0) {g1, g0} = 2'($urandom_range(3, 0));
        end
    endtask

    initial begin
        // power-up, reset held, no clock
        #1 sample();
        idle_stretch(2000);
        {g1, g0} = 2'b01;
        #1 sample();
        idle_stretch(3000);

        // clock on, then release
        clock_on = 1'b1;
        run_edges(6);
        #(PERIOD / 7) rstn = 1'b1;
        #1 sample();
        run_edges(60);

        // reset again with the clock stopped
        #(PERIOD / 5) rstn = 1'b0;
        #1 sample();
        wait (!clk);
        clock_on = 1'b0;
        idle_stretch(4000);
        {g1, g0} = 2'b00;
        #1 sample();
        idle_stretch(4000);

        // release with no clock, then restart it
        rstn = 1'b1;
        #1 sample();
        idle_stretch(4000);
        clock_on = 1'b1;
        run_edges(60);

        // short reset pulse between two edges
        #(PERIOD / 4) rstn = 1'b0;
        #(PERIOD / 4) rstn = 1'b1;
        #1 sample();
        run_edges(30);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
