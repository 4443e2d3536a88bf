// ----------------------------------------------------------------------------
// tuning_acquisition_tb.sv    Acquisition checks of the tuning logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tuning_acquisition_tb;

    localparam real HALF_PERIOD = 36.873;
    localparam int  LONGEST     = 33 * 4;

    logic        clk = 1'b0;
    always #(HALF_PERIOD) clk = !clk;

    int total_errors = 0;
    int shown = 0;

    task automatic fail(input string check, input string text);
        total_errors++;
        if (shown < 12) $display("FAIL %s: %s at %0t", check, text, $time);
        shown++;
    endtask

    // ------------------------------------------------------------------------
    // One side with direct flags
    // ------------------------------------------------------------------------

    logic       side_rst_n = 1'b0;
    logic       early = 1'b0, late = 1'b0;
    logic [4:0] fall, fall_next;
    logic [3:0] rise, rise_next;
    logic       tracking, widened;

    tuning_side side (
        .clk(clk), .rst_n(side_rst_n), .early(early), .late(late),
        .fall_code(fall), .rise_code(rise), .fall_next(fall_next), .rise_next(rise_next),
        .tracking(tracking), .widened(widened)
    );

    // Flags as a function of phase and code, set on the falling edge
    typedef enum {HOLD_ONES, RESUME_TARGET, RANDOM} mode_t;
    mode_t mode;
    int    rise_target, fall_target, glitch, p_early, p_late;
    logic [4:0] last_fall_seen;
    int    since_fall_change;

    always @(negedge clk) begin
        if (fall != last_fall_seen) since_fall_change = 0;
        else                        since_fall_change++;
        last_fall_seen = fall;
        case (mode)
            HOLD_ONES: begin
                early = 1'b1;
                late  = 1'b1;
            end
            RESUME_TARGET: begin
                // Fall search ends at its first step, rise steps to its target,
                // second fall search runs to its target with late held high.
                case (side.state)
                    2'd0: begin early = 1'b0; late = 1'b1; end
                    2'd1: begin early = 1'b1; late = (rise < 4'(rise_target)); end
                    2'd3: begin
                        late  = 1'b1;
                        early = (fall < 5'(fall_target));
                        // One low flag right after each change, away from the decision
                        if (glitch && since_fall_change == 0) early = 1'b0;
                    end
                    default: begin early = 1'b0; late = 1'b0; end
                endcase
            end
            RANDOM: begin
                early = ($urandom_range(0, 99) < p_early);
                late  = ($urandom_range(0, 99) < p_late);
            end
        endcase
    end

    task automatic side_reset();
        side_rst_n = 1'b0;
        repeat (2) @(negedge clk);
        last_fall_seen = 5'd1;
        since_fall_change = 0;
        side_rst_n = 1'b1;
    endtask

    // Cycles from release to tracking, with phase order and code rules checked
    task automatic run_acquisition(input string check, output int cycles);
        logic [1:0] last_state;
        logic [4:0] last_fall;
        logic [3:0] last_rise;
        last_state = side.state;
        last_fall  = fall;
        last_rise  = rise;
        cycles = 0;
        while (!tracking && cycles < 400) begin
            @(posedge clk);
            #1;
            cycles++;
            if (fall < 5'd1 || fall > 5'd24 || rise < 4'd1 || rise > 4'd8)
                fail({check, " range"}, $sformatf("codes %0d %0d", fall, rise));
            if (fall < last_fall || rise < last_rise)
                fail({check, " monotonic"}, "a code moved down in acquisition");
            if (rise != last_rise && last_state != 2'd1)
                fail({check, " rise frozen"}, $sformatf("rise code moved in state %0d", last_state));
            if (fall != last_fall && last_state == 2'd1)
                fail({check, " fall frozen"}, "fall code moved in the rise steps");
            if (side.state != last_state
                && !((last_state == 2'd0 && side.state == 2'd1)
                  || (last_state == 2'd1 && side.state == 2'd3)
                  || (last_state == 2'd3 && side.state == 2'd2)))
                fail({check, " order"}, $sformatf("state %0d to %0d", last_state, side.state));
            last_state = side.state;
            last_fall  = fall;
            last_rise  = rise;
        end
        if (!tracking) fail({check, " hang"}, "no tracking after 400 cycles");
    endtask

    // ------------------------------------------------------------------------
    // Whole logic, for reset in the second fall search
    // ------------------------------------------------------------------------

    logic        rst_n = 1'b0;
    logic        early1 = 1'b0, late1 = 1'b0, early2 = 1'b0, late2 = 1'b0;
    logic [23:1] fall_therm1, fall_therm2;
    logic [7:1]  rise_therm1, rise_therm2;
    logic [3:0]  status;

    tuning_logic dut (
        .clk(clk), .rst_n(rst_n),
        .early1(early1), .late1(late1), .early2(early2), .late2(late2),
        .fall_therm1(fall_therm1), .rise_therm1(rise_therm1),
        .fall_therm2(fall_therm2), .rise_therm2(rise_therm2),
        .status(status)
    );

    function automatic logic safe_lines();
        return fall_therm1 === '0 && rise_therm1 === '0 && fall_therm2 === '0 && rise_therm2 === '0;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int cycles, entry, first_down, seed;

    initial begin
        seed = 7;
        void'($urandom(seed));

        // C1 flags held high: both ends of range, then the length
        mode = HOLD_ONES;
        side_reset();
        run_acquisition("C1", cycles);
        $display("C1 held flags: tracking after %0d cycles, fall %0d rise %0d", cycles, fall, rise);
        if (cycles > LONGEST + 1) fail("C1 length", $sformatf("%0d cycles", cycles));
        if (fall != 5'd24 || rise != 4'd8) fail("C1 ends", "codes not at 24 and 8");

        // C2 worst path through the second search
        mode = RESUME_TARGET;
        rise_target = 8;
        fall_target = 24;
        glitch = 0;
        side_reset();
        run_acquisition("C2", cycles);
        $display("C2 worst path: tracking after %0d cycles, fall %0d rise %0d", cycles, fall, rise);
        if (cycles > LONGEST + 1) fail("C2 length", $sformatf("%0d cycles", cycles));
        if (fall != 5'd24 || rise != 4'd8) fail("C2 ends", "codes not at 24 and 8");

        // C3 second search stops at its target, late ignored, widening follows
        rise_target = 4;
        fall_target = 12;
        side_reset();
        run_acquisition("C3", cycles);
        $display("C3 target 12/4: tracking after %0d cycles, fall %0d rise %0d", cycles, fall, rise);
        if (fall != 5'd12 || rise != 4'd4) fail("C3 ends", $sformatf("codes %0d %0d, expected 12 and 4", fall, rise));
        mode = HOLD_ONES;
        @(posedge clk); #1;
        if (fall != 5'd13 || rise != 4'd4) fail("C3 widening", $sformatf("codes %0d %0d one cycle after tracking", fall, rise));

        // C4 a low flag in a cycle that no decision reads must not end the search
        mode = RESUME_TARGET;
        glitch = 1;
        side_reset();
        run_acquisition("C4", cycles);
        if (fall != 5'd12) fail("C4 stale flag", $sformatf("second search ended at fall %0d, expected 12", fall));
        glitch = 0;

        // C5 majority windows start afresh at tracking when the widening is blocked
        mode = HOLD_ONES;
        side_reset();
        run_acquisition("C5", cycles);
        mode = RANDOM;
        p_early = 0;
        p_late  = 0;
        entry = 0;
        first_down = -1;
        while (entry < 80 && first_down < 0) begin
            @(posedge clk); #1;
            entry++;
            if (fall < 5'd24) first_down = entry;
        end
        $display("C5 first majority move %0d cycles after tracking", first_down);
        if (first_down != 35) fail("C5 window", $sformatf("first move after %0d cycles, expected 35", first_down));

        // C6 random flags, 60 runs: range, order, phase rules and length
        mode = RANDOM;
        for (int run = 0; run < 60; run++) begin
            p_early = 10 + (run * 37) % 86;
            p_late  = 10 + (run * 53) % 86;
            side_reset();
            run_acquisition("C6", cycles);
            if (cycles > LONGEST + 1) fail("C6 length", $sformatf("%0d cycles", cycles));
        end

        // C7 reset in the second search, whole logic
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        early1 = 1'b0;
        late1  = 1'b1;
        early2 = 1'b0;
        late2  = 1'b1;
        cycles = 0;
        while (dut.side1.state != 2'd3 && cycles < 100) begin @(negedge clk); cycles++; end
        early1 = 1'b1;
        early2 = 1'b1;
        repeat (14) @(negedge clk);
        $display("C7 before reset: state %0d fall %0d rise %0d", dut.side1.state, dut.side1.fall_code, dut.side1.rise_code);
        if (dut.side1.state != 2'd3 || dut.side1.fall_code < 5'd3) fail("C7 setup", "side 1 not deep in the second search");
        rst_n = 1'b0;
        #1;
        if (!safe_lines()) fail("C7 reset", "code lines not safe at reset");
        repeat (4) @(posedge clk);
        if (!safe_lines()) fail("C7 reset", "code lines not safe in reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk);
            if (!safe_lines()) fail("C7 release", "code lines not safe before the first decision");
        end
        if (dut.side1.state != 2'd0 || dut.side2.state != 2'd0) fail("C7 release", "not in the fall search after release");

        // C8 length from the reset pin, flags held high on both sides
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        @(negedge clk) rst_n = 1'b1;
        cycles = 0;
        while (status[0] !== 1'b1 && cycles < 400) begin @(posedge clk); #1; cycles++; end
        $display("C8 reset pin release to tracking: %0d rising edges, fall lines %b", cycles, fall_therm1);

        $display("acquisition_errors = %0d", total_errors);
        $finish;
    end

endmodule
