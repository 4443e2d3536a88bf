// ----------------------------------------------------------------------------
// tuning_reset_tb.sv    Reset, safe state and widening of the tuning logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tuning_reset_tb;

    localparam real HALF_PERIOD = 36.873;
    localparam int  WIDEN_EVERY = 512;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        early1, late1, early2, late2;
    logic [23:1] fall_therm1, fall_therm2;
    logic [7:1]  rise_therm1, rise_therm2;
    logic [3:0]  status;
    int          unknown = 0;
    int          safe_errors = 0;
    int          widen_errors = 0;
    int          majority_errors = 0;
    int          checks = 0;
    int          seed = 1;

    tuning_logic dut (
        .clk(clk), .rst_n(rst_n),
        .early1(early1), .late1(late1), .early2(early2), .late2(late2),
        .fall_therm1(fall_therm1), .rise_therm1(rise_therm1),
        .fall_therm2(fall_therm2), .rise_therm2(rise_therm2),
        .status(status)
    );

    // One side alone, with its flags applied directly
    logic       side_rst_n;
    logic       side_early, side_late;
    logic [4:0] side_fall, side_fall_next;
    logic [3:0] side_rise, side_rise_next;
    logic       side_tracking, side_widened;

    tuning_side side (
        .clk(clk), .rst_n(side_rst_n),
        .early(side_early), .late(side_late),
        .fall_code(side_fall), .rise_code(side_rise),
        .fall_next(side_fall_next), .rise_next(side_rise_next),
        .tracking(side_tracking), .widened(side_widened)
    );

    always #(HALF_PERIOD) clk = !clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic count_unknown(input string phase);
        logic [63:0] outputs;
        outputs = {fall_therm1, rise_therm1, fall_therm2, rise_therm2, status};
        checks++;
        for (int bit_index = 0; bit_index < 64; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("unknown output bit %0d %s at %0t", bit_index, phase, $time);
            end
        end
    endtask

    // Safe state: every code line low, which is fall code 1 and rise code 1
    task automatic check_safe(input string phase);
        if (fall_therm1 !== '0 || rise_therm1 !== '0 || fall_therm2 !== '0 || rise_therm2 !== '0) begin
            safe_errors++;
            $display("codes not at the safe state %s at %0t", phase, $time);
        end
    endtask

    // Reset held for four cycles, then released with flags that ask for a change
    task automatic reset_and_release(input string phase);
        @(negedge clk) rst_n = 1'b0;
        #1;
        count_unknown(phase);
        check_safe(phase);
        repeat (4) @(posedge clk);
        check_safe(phase);
        early1 = 1'b1;
        late1  = 1'b1;
        early2 = 1'b1;
        late2  = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        // Three cycles of reset synchronizer and three of the first step
        repeat (6) begin
            @(negedge clk);
            check_safe({phase, ", before the first decision"});
        end
    endtask

    // ------------------------------------------------------------------------
    // Whole logic: reset from power-up and in each phase
    // ------------------------------------------------------------------------

    initial begin
        void'($urandom(seed));

        rst_n  = 1'b0;
        early1 = 1'bx;
        late1  = 1'bx;
        early2 = 1'bx;
        late2  = 1'bx;
        #1;
        count_unknown("at reset");
        check_safe("at reset");
        repeat (4) @(posedge clk);
        count_unknown("in reset");
        check_safe("in reset");

        // First release, then random flags
        reset_and_release("after power-up");
        repeat (700) begin
            @(negedge clk);
            early1 = $urandom_range(0, 1);
            late1  = $urandom_range(0, 1);
            early2 = $urandom_range(0, 1);
            late2  = $urandom_range(0, 1);
            count_unknown("after release");
        end

        // Reset in the fall search
        reset_and_release("from tracking");
        if (dut.side1.state != 2'd0) begin
            safe_errors++;
            $display("side 1 not in the fall search after release");
        end
        reset_and_release("from the fall search");

        // Reset in the rise steps
        early1 = 1'b0;
        late1  = 1'b1;
        repeat (8) @(negedge clk);
        if (dut.side1.state != 2'd1) begin
            safe_errors++;
            $display("side 1 did not reach the rise steps");
        end
        reset_and_release("from the rise steps");

        check_side();

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("safe_state_errors = %0d", safe_errors);
        $display("widen_errors = %0d", widen_errors);
        $display("majority_errors = %0d", majority_errors);
        $finish;
    end

    // ------------------------------------------------------------------------
    // One side: widening and majority
    // ------------------------------------------------------------------------

    int         fall_changes [0:3];
    int         rise_changes [0:3];
    int         fall_moves;
    int         rise_moves;

    task automatic check_side();
        int         track_cycle;
        logic [4:0] last_fall;
        logic [3:0] last_rise;

        side_rst_n = 1'b0;
        side_early = 1'b0;
        side_late  = 1'b0;
        repeat (3) @(negedge clk);
        side_rst_n = 1'b1;

        // No early or late flag, so acquisition ends at the first step of each phase
        repeat (20) begin
            if (!side_tracking) @(negedge clk);
        end
        if (!side_tracking || side_fall != 5'd1 || side_rise != 4'd1) begin
            widen_errors++;
            $display("side did not reach tracking at the safe codes");
        end

        // Exactly 16 of every 32 flags active is a tie in every window, so only
        // the widenings move a code, one step of one code each time.
        fall_moves = 0;
        rise_moves = 0;
        last_fall = side_fall;
        last_rise = side_rise;
        for (track_cycle = 0; track_cycle < 3 * WIDEN_EVERY + 40; track_cycle++) begin
            side_early = ((track_cycle % 32) < 16);
            side_late  = ((track_cycle % 32) >= 16);
            @(negedge clk);
            if (side_fall != last_fall) begin
                if (fall_moves < 4) fall_changes[fall_moves] = track_cycle;
                fall_moves++;
            end
            if (side_rise != last_rise) begin
                if (rise_moves < 4) rise_changes[rise_moves] = track_cycle;
                rise_moves++;
            end
            if (side_fall < last_fall || side_rise < last_rise) begin
                majority_errors++;
                $display("a tie moved a code down at tracking cycle %0d", track_cycle);
            end
            last_fall = side_fall;
            last_rise = side_rise;
        end

        // Widenings at the end of acquisition and every 512 cycles, fall first
        if (fall_moves != 2 || rise_moves != 2) begin
            widen_errors++;
            $display("%0d fall and %0d rise moves, expected 2 and 2", fall_moves, rise_moves);
        end else if (fall_changes[0] != 0 || rise_changes[0] != WIDEN_EVERY
                     || fall_changes[1] != 2 * WIDEN_EVERY || rise_changes[1] != 3 * WIDEN_EVERY) begin
            widen_errors++;
            $display("widenings at cycles %0d %0d (fall) and %0d %0d (rise)",
                     fall_changes[0], fall_changes[1], rise_changes[0], rise_changes[1]);
        end

        // Then 17 of every 32 early flags: the fall code rises at every window
        last_fall = side_fall;
        for (track_cycle = 0; track_cycle < 4 * 35; track_cycle++) begin
            side_early = ((track_cycle % 32) < 17);
            side_late  = ((track_cycle % 32) >= 16);
            @(negedge clk);
        end
        if (side_fall < last_fall + 5'd3) begin
            majority_errors++;
            $display("17 of 32 early flags moved the fall code from %0d to %0d only", last_fall, side_fall);
        end
    endtask

endmodule
