// ----------------------------------------------------------------------------
// tuning_logic.sv    Comparator threshold tuning for both switches
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One side
// ----------------------------------------------------------------------------

module tuning_side #(
    parameter int FALL_MAX    = 24,
    parameter int RISE_MAX    = 8,
    parameter int STEP_CYCLES = 4,
    parameter int WINDOW      = 32,
    parameter int SETTLE      = 3,
    parameter int WIDEN_EVERY = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       late,
    output logic [4:0] fall_code,
    output logic [3:0] rise_code,
    output logic [4:0] fall_next,
    output logic [3:0] rise_next,
    output logic       tracking,
    output logic       widened
);

    localparam logic [1:0] SEARCH_FALL = 2'd0;
    localparam logic [1:0] STEP_RISE   = 2'd1;
    localparam logic [1:0] TRACK       = 2'd2;
    localparam logic [1:0] RESUME_FALL = 2'd3;

    logic [1:0] state;
    logic [2:0] step_count;
    logic [5:0] window_count;
    logic [1:0] settle_count;
    logic [5:0] early_votes;
    logic [5:0] late_votes;
    logic [8:0] widen_count;
    logic       widen_rise_next;

    logic fall_up, fall_down, rise_up, rise_down;
    logic step_due, window_done, widen_due, changed;
    logic [5:0] early_total, late_total;

    // Decisions
    assign step_due    = (step_count == 3'(STEP_CYCLES - 1));
    assign window_done = (settle_count == 2'd0) && (window_count == 6'(WINDOW - 1));
    assign widen_due   = (state == TRACK) && (widen_count == 9'(WIDEN_EVERY - 1));

    // The flag of the last window cycle counts, so a decision weighs all 32
    assign early_total = early_votes + 6'(early);
    assign late_total  = late_votes + 6'(late);

    always_comb begin
        fall_up   = 1'b0;
        fall_down = 1'b0;
        rise_up   = 1'b0;
        rise_down = 1'b0;
        case (state)
            SEARCH_FALL,
            RESUME_FALL: fall_up = step_due && early && (fall_code < 5'(FALL_MAX));
            STEP_RISE:   rise_up = step_due && late  && (rise_code < 4'(RISE_MAX));
            TRACK: begin
                if (widen_due) begin
                    fall_up = !widen_rise_next && (fall_code < 5'(FALL_MAX));
                    rise_up =  widen_rise_next && (rise_code < 4'(RISE_MAX));
                end else if (window_done) begin
                    fall_up   = (early_total > 6'(WINDOW / 2)) && (fall_code < 5'(FALL_MAX));
                    fall_down = (early_total < 6'(WINDOW / 2)) && (fall_code > 5'd1);
                    rise_up   = (late_total  > 6'(WINDOW / 2)) && (rise_code < 4'(RISE_MAX));
                    rise_down = (late_total  < 6'(WINDOW / 2)) && (rise_code > 4'd1);
                end
            end
            default: ;
        endcase
    end

    assign changed   = fall_up || fall_down || rise_up || rise_down;
    assign fall_next = fall_code + 5'(fall_up) - 5'(fall_down);
    assign rise_next = rise_code + 4'(rise_up) - 4'(rise_down);

    // Codes and phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SEARCH_FALL;
            fall_code  <= 5'd1;
            rise_code  <= 4'd1;
            step_count <= 3'd0;
        end else begin
            fall_code <= fall_next;
            rise_code <= rise_next;

            step_count <= step_due ? 3'd0 : step_count + 3'd1;

            // A code held at its end of range counts as settled.
            case (state)
                SEARCH_FALL:
                    if (step_due && (!early || fall_code == 5'(FALL_MAX)))
                        state <= STEP_RISE;
                STEP_RISE:
                    if (step_due && (!late || rise_code == 4'(RISE_MAX)))
                        state <= RESUME_FALL;
                // At the safe rise code the switch turns on near the end of
                // conduction and the turn-off flag says late with little
                // current flowing, so the fall search runs again at the
                // settled rise code.
                RESUME_FALL:
                    if (step_due && (!early || fall_code == 5'(FALL_MAX)))
                        state <= TRACK;
                default: ;
            endcase
        end
    end

    // Majority windows
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 6'd0;
            settle_count <= 2'(SETTLE);
            early_votes  <= 6'd0;
            late_votes   <= 6'd0;
        end else if (state != TRACK || changed) begin
            // Flags still in the synchronizers belong to the old codes.
            window_count <= 6'd0;
            settle_count <= 2'(SETTLE);
            early_votes  <= 6'd0;
            late_votes   <= 6'd0;
        end else if (settle_count != 2'd0) begin
            settle_count <= settle_count - 2'd1;
        end else if (window_done) begin
            window_count <= 6'd0;
            early_votes  <= 6'd0;
            late_votes   <= 6'd0;
        end else begin
            window_count <= window_count + 6'd1;
            early_votes  <= early_votes + 6'(early);
            late_votes   <= late_votes + 6'(late);
        end
    end

    // Widening
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            widen_count     <= 9'(WIDEN_EVERY - 1);
            widen_rise_next <= 1'b0;
            widened         <= 1'b0;
        end else begin
            widened <= widen_due;
            if (state != TRACK) begin
                // The first widening comes as acquisition ends.
                widen_count <= 9'(WIDEN_EVERY - 1);
            end else begin
                widen_count <= widen_due ? 9'd0 : widen_count + 9'd1;
                if (widen_due)
                    widen_rise_next <= !widen_rise_next;
            end
        end
    end

    assign tracking = (state == TRACK);

endmodule

// ----------------------------------------------------------------------------
// Both sides
// ----------------------------------------------------------------------------

module tuning_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early1,
    input  logic        late1,
    input  logic        early2,
    input  logic        late2,
    output logic [23:1] fall_therm1,
    output logic [7:1]  rise_therm1,
    output logic [23:1] fall_therm2,
    output logic [7:1]  rise_therm2,
    output logic [3:0]  status
);

    logic [2:0] reset_sync;
    logic       rst_sync_n;
    logic [1:0] early1_sync, late1_sync, early2_sync, late2_sync;
    logic [4:0] fall_code1, fall_code2, fall_next1, fall_next2;
    logic [3:0] rise_code1, rise_code2, rise_next1, rise_next2;
    logic       tracking1, tracking2, widened1, widened2;

    // Reset release on the carrier clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 3'b000;
        else        reset_sync <= {reset_sync[1:0], 1'b1};
    end
    assign rst_sync_n = reset_sync[2];

    // Flag synchronizers
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            early1_sync <= 2'b00;
            late1_sync  <= 2'b00;
            early2_sync <= 2'b00;
            late2_sync  <= 2'b00;
        end else begin
            early1_sync <= {early1_sync[0], early1};
            late1_sync  <= {late1_sync[0], late1};
            early2_sync <= {early2_sync[0], early2};
            late2_sync  <= {late2_sync[0], late2};
        end
    end

    tuning_side side1 (
        .clk(clk), .rst_n(rst_sync_n),
        .early(early1_sync[1]), .late(late1_sync[1]),
        .fall_code(fall_code1), .rise_code(rise_code1),
        .fall_next(fall_next1), .rise_next(rise_next1),
        .tracking(tracking1), .widened(widened1)
    );

    tuning_side side2 (
        .clk(clk), .rst_n(rst_sync_n),
        .early(early2_sync[1]), .late(late2_sync[1]),
        .fall_code(fall_code2), .rise_code(rise_code2),
        .fall_next(fall_next2), .rise_next(rise_next2),
        .tracking(tracking2), .widened(widened2)
    );

    // Thermometer outputs
    // Side 1 turns on after the falling edge and side 2 after the rising edge.
    // Side 1 lines therefore change on the rising edge and side 2 lines on the
    // falling edge, half a period away from each side's own turn-on.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fall_therm1 <= '0;
            rise_therm1 <= '0;
        end else begin
            for (int unit = 1; unit <= 23; unit++) fall_therm1[unit] <= (fall_next1 > 5'(unit));
            for (int unit = 1; unit <= 7; unit++)  rise_therm1[unit] <= (rise_next1 > 4'(unit));
        end
    end

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fall_therm2 <= '0;
            rise_therm2 <= '0;
        end else begin
            for (int unit = 1; unit <= 23; unit++) fall_therm2[unit] <= (fall_code2 > 5'(unit));
            for (int unit = 1; unit <= 7; unit++)  rise_therm2[unit] <= (rise_code2 > 4'(unit));
        end
    end

    assign status = {widened2, tracking2, widened1, tracking1};

endmodule
