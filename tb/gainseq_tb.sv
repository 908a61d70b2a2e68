`timescale 1ns / 1ps

module gainseq_tb;

    localparam int PERIOD = 1000;        // 1 MHz, the fastest clock allowed
    localparam int RELEASE_EDGES = 3;    // clock edges from RSTN rising to sequenced mode
    localparam int BUDGET = 5 * PERIOD;  // pin edge to the new gain
    localparam int QUIET_EDGES = 10;     // a late earlier sequence plus the new one
    localparam int TARGET_EDGES = 40000;
    localparam int REPORTED = 20;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic g0 = 1'b1;
    logic g1 = 1'b1;
    logic top_b, cross_b, leg_b, top_c, cross_c, leg_c;

    gainseq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // GROUP HELPERS
    // Codes and group vectors use bit 0 for G0 (group B) and bit 1 for G1 (group C).
    function automatic int active_count(input logic [1:0] code);
        return int'(!code[0]) + int'(!code[1]);
    endfunction

    function automatic logic [3:0] steady(input logic [1:0] code);  // {top, cross} of both groups
        return {~code, 2'b00};
    endfunction

    function automatic logic allowed_move(input logic [1:0] old_state, input logic [1:0] new_state);
        case ({old_state, new_state})  // {top, cross} before and after
            4'b0000, 4'b1010, 4'b1111, 4'b0101: return 1'b1;
            4'b0010, 4'b1011, 4'b1101, 4'b0100: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    // FAILURES
    int failures = 0;
    int cycle = 0;
    int timed_changes = 0;

    task automatic fail(input string check);
        failures++;
        if (failures <= REPORTED)
            $display("failure at cycle %0d (%0d ns): %s", cycle, $time, check);
    endtask

    // REFERENCE MODEL
    // Each pin passes two sampling stages. A code is taken once the second stage has shown it
    // at two successive edges and no sequence runs, and the change becomes a queue of steps,
    // joins first.
    logic [1:0] history [0:3];           // raw code at the last four edges, newest first
    int         history_valid = 0;
    int         release_edges = 0;
    logic [1:0] model_code;
    logic [1:0] from_code;
    logic [3:0] steps [$];
    logic [3:0] expected;

    function automatic logic model_direct();
        return !rstn || release_edges < RELEASE_EDGES;
    endfunction

    task automatic plan_change(input logic [1:0] from, input logic [1:0] to);
        logic [1:0] joins, leaves;
        logic [1:0] tops, crosses;

        joins  = from & ~to;
        leaves = ~from & to;
        tops    = ~from;
        crosses = 2'b00;
        steps.delete();

        if (joins != 2'b00) begin
            tops = tops | joins;
            steps.push_back({tops, crosses});
        end

        if (leaves != 2'b00) begin
            crosses = crosses | leaves;
            steps.push_back({tops, crosses});
            tops = tops & ~leaves;
            steps.push_back({tops, crosses});
            crosses = crosses & ~leaves;
            steps.push_back({tops, crosses});
        end
    endtask

    // LATENCY TRACKING
    // A pin event is timed only if no sequence runs when it happens and no other code is taken
    // before it, since a change made during a sequence waits for that sequence.
    logic [1:0] raw_code;
    logic [1:0] timed_code;
    logic       timed = 1'b0;
    time        timed_since;
    int         quiet_edges = 0;
    int         sequenced_edges = 0;
    time        last_edge = 0;

    assign raw_code = {g1, g0};

    always @(raw_code) begin
        timed       = !model_direct() && steps.size() == 0;
        timed_code  = raw_code;
        timed_since = $time;
        quiet_edges = 0;
    end

    always @(negedge rstn) begin
        release_edges = 0;
        timed = 1'b0;
    end

    // DIRECT MODE BETWEEN EDGES
    always @(raw_code or rstn) begin
        #1;
        if (model_direct() && ({top_c, top_b} !== ~raw_code || {cross_c, cross_b} !== 2'b00 ||
                               {leg_c, leg_b} !== ~raw_code))
            fail("direct mode does not decode the pins between clock edges");
    end

    // GLITCH CHECK
    // In sequenced mode the outputs come from flip-flops and may move only at a clock edge.
    always @(top_b or cross_b or leg_b or top_c or cross_c or leg_c)
        if (rstn === 1'b1 && release_edges >= RELEASE_EDGES && $time != last_edge)
            fail("output moved between clock edges in sequenced mode");

    // CYCLE CHECKS
    logic [1:0] tops, crosses, legs;
    logic [1:0] last_tops, last_crosses;
    logic       was_direct;

    always @(posedge clk) begin
        last_edge = $time;
        was_direct = model_direct();
        #1;
        cycle++;
        tops    = {top_c, top_b};
        crosses = {cross_c, cross_b};
        legs    = {leg_c, leg_b};

        // model update
        for (int index = 3; index > 0; index--)
            history[index] = history[index - 1];
        history[0] = raw_code;
        if (history_valid < 4) history_valid++;

        if (was_direct) begin
            model_code = history[2];
            from_code  = model_code;
            steps.delete();
        end else if (steps.size() == 0 && history_valid >= 4 &&
                     history[2] == history[3] && history[2] != model_code) begin
            plan_change(model_code, history[2]);
            from_code  = model_code;
            model_code = history[2];
            if (timed && timed_code != model_code) timed = 1'b0;
        end

        if (!was_direct && steps.size() != 0) expected = steps.pop_front();
        else                                  expected = steady(model_code);
        if (steps.size() == 0) from_code = model_code;

        if (rstn && release_edges < RELEASE_EDGES) release_edges++;
        quiet_edges++;
        sequenced_edges = model_direct() ? 0 : sequenced_edges + 1;

        // output checks
        // Icarus 13 gives $isunknown of a concatenation as 1, so the bits are reduced instead.
        if ((^{tops, crosses, legs}) === 1'bx) begin
            fail("an output is X or Z");
        end else if (model_direct()) begin
            if (tops !== ~raw_code || crosses !== 2'b00 || legs !== ~raw_code)
                fail("direct mode does not decode the pins");
            timed = 1'b0;
        end else begin
            if (legs !== (tops & ~crosses))
                fail("a leg differs from top and not cross");

            if ({tops, crosses} !== expected)
                fail($sformatf("groups at top %b cross %b, the model expects top %b cross %b",
                               tops, crosses, expected[3:2], expected[1:0]));

            if (!was_direct) begin
                for (int group = 0; group < 2; group++)
                    if (!allowed_move({last_tops[group], last_crosses[group]},
                                      {tops[group], crosses[group]}))
                        fail($sformatf("group %s moved from %b%b to %b%b",
                                       group ? "C" : "B", last_tops[group], last_crosses[group],
                                       tops[group], crosses[group]));

                for (int group = 0; group < 2; group++)
                    if (last_tops[group] && !last_crosses[group] && crosses[group] &&
                        (~model_code & ~last_tops & ~last_crosses) != 2'b00)
                        fail("a leave started before the join of the same change");

                if (active_count(~(tops & ~crosses)) <
                    (active_count(from_code) < active_count(model_code) ?
                     active_count(from_code) : active_count(model_code)))
                    fail("fewer active groups than before and after the change");
            end

            if (quiet_edges >= QUIET_EDGES && sequenced_edges >= QUIET_EDGES &&
                {tops, crosses} !== steady(raw_code))
                fail("groups differ from the stable code of the pins");

            if (timed) begin
                if ((tops & ~crosses) == ~timed_code) begin
                    if ($time - 1 - timed_since > BUDGET)
                        fail($sformatf("new gain after %0d ns", $time - 1 - timed_since));
                    else
                        timed_changes++;
                    timed = 1'b0;
                end else if ($time - 1 - timed_since > BUDGET) begin
                    fail("new gain not reached within 5 periods");
                    timed = 1'b0;
                end
            end
        end

        last_tops    = tops;
        last_crosses = crosses;
    end

    // STIMULUS
    int seed;

    function automatic int pick(input int low, input int high);
        return $urandom_range(high, low);
    endfunction

    // Moves the next pin or reset edge at least 5 ns away from the rising clock edges.
    task automatic pause(input int duration);
        int phase;
        #(duration);
        phase = ($time + PERIOD / 2) % PERIOD;
        if (phase < 5 || phase > PERIOD - 5) #10;
    endtask

    function automatic logic [1:0] other_code(input logic [1:0] code);
        return code ^ 2'(pick(1, 3));
    endfunction

    task automatic set_code(input logic [1:0] code);
        {g1, g0} = code;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        void'($urandom(seed));

        pause(pick(3, 6) * PERIOD + 300);
        rstn = 1'b1;
        pause(20 * PERIOD);

        while (cycle < TARGET_EDGES) begin
            int scenario;
            scenario = pick(0, 99);

            if (scenario < 25) begin  // both pins together
                set_code(other_code(raw_code));
                pause(pick(1, 20) * PERIOD + pick(0, PERIOD));
            end else if (scenario < 40) begin  // both pins, skewed
                if (pick(0, 1)) begin
                    g0 = ~g0;
                    pause(pick(20, 4 * PERIOD));
                    g1 = ~g1;
                end else begin
                    g1 = ~g1;
                    pause(pick(20, 4 * PERIOD));
                    g0 = ~g0;
                end
                pause(pick(2, 15) * PERIOD + pick(0, PERIOD));
            end else if (scenario < 55) begin  // change during a sequence
                set_code(other_code(raw_code));
                pause(pick(PERIOD / 2, 6 * PERIOD));
                set_code(other_code(raw_code));
                pause(pick(1, 12) * PERIOD + pick(0, PERIOD));
            end else if (scenario < 65) begin  // pulse on one pin
                if (pick(0, 1)) begin
                    g0 = ~g0;
                    pause(pick(50, 2 * PERIOD));
                    g0 = ~g0;
                end else begin
                    g1 = ~g1;
                    pause(pick(50, 2 * PERIOD));
                    g1 = ~g1;
                end
                pause(pick(1, 10) * PERIOD + pick(0, PERIOD));
            end else if (scenario < 75) begin  // burst of edges
                repeat (pick(3, 20)) begin
                    set_code(other_code(raw_code));
                    pause(pick(100, 3 * PERIOD));
                end
                pause(pick(1, 12) * PERIOD);
            end else if (scenario < 85) begin  // reset
                rstn = 1'b0;
                pause(pick(100, 3 * PERIOD));
                if (pick(0, 1)) set_code(other_code(raw_code));
                pause(pick(100, 6 * PERIOD));
                rstn = 1'b1;
                if (pick(0, 2) == 0) begin
                    pause(pick(100, 4 * PERIOD));
                    set_code(other_code(raw_code));
                end
                pause(pick(1, 12) * PERIOD + pick(0, PERIOD));
            end else if (scenario < 92) begin  // quiet
                pause(pick(50, 400) * PERIOD + pick(0, PERIOD));
            end else begin  // one pin
                if (pick(0, 1)) g0 = ~g0;
                else            g1 = ~g1;
                pause(pick(1, 20) * PERIOD + pick(0, PERIOD));
            end
        end

        $display("failures = %0d", failures);
        $display("checked_cycles = %0d", cycle);
        $display("timed_changes = %0d", timed_changes);
        $finish;
    end

endmodule
