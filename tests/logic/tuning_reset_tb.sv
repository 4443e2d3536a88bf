// ----------------------------------------------------------------------------
// tuning_reset_tb.sv    Reset test of the tuning logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tuning_reset_tb;

    localparam real HALF_PERIOD = 36.873;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        early1, late1, early2, late2;
    logic [23:1] fall_therm1, fall_therm2;
    logic [7:1]  rise_therm1, rise_therm2;
    logic [3:0]  status;
    int          unknown = 0;
    int          checks = 0;
    int          seed = 1;

    tuning_logic dut (
        .clk(clk), .rst_n(rst_n),
        .early1(early1), .late1(late1), .early2(early2), .late2(late2),
        .fall_therm1(fall_therm1), .rise_therm1(rise_therm1),
        .fall_therm2(fall_therm2), .rise_therm2(rise_therm2),
        .status(status)
    );

    always #(HALF_PERIOD) clk = !clk;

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

    initial begin
        void'($urandom(seed));

        // Reset asserted from power-up with every input unknown
        rst_n  = 1'b0;
        early1 = 1'bx;
        late1  = 1'bx;
        early2 = 1'bx;
        late2  = 1'bx;
        #1;
        count_unknown("at reset");
        repeat (4) @(posedge clk);
        count_unknown("in reset");

        // Safe state after reset
        if (fall_therm1 !== '0 || rise_therm1 !== '0 || fall_therm2 !== '0 || rise_therm2 !== '0) begin
            unknown++;
            $display("codes not at the safe state in reset");
        end

        // Release with known flags and run on
        early1 = 1'b1;
        late1  = 1'b0;
        early2 = 1'b0;
        late2  = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (700) begin
            @(negedge clk);
            early1 = $urandom_range(0, 1);
            late1  = $urandom_range(0, 1);
            early2 = $urandom_range(0, 1);
            late2  = $urandom_range(0, 1);
            count_unknown("after release");
        end

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
