// ----------------------------------------------------------------------------
// tuning_logic_cosim.sv    Vector ports of the tuning logic for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim passes ports of up to 32 bits intact through Icarus, so each side
// gets an output word of its own.
module tuning_logic_cosim (
    input  logic [5:0]  pins_in,
    output logic [31:0] side1_out,
    output logic [31:0] side2_out
);

    logic [3:0] status;

    tuning_logic core (
        .clk         (pins_in[5]),
        .rst_n       (pins_in[4]),
        .early1      (pins_in[3]),
        .late1       (pins_in[2]),
        .early2      (pins_in[1]),
        .late2       (pins_in[0]),
        .fall_therm1 (side1_out[31:9]),
        .rise_therm1 (side1_out[8:2]),
        .fall_therm2 (side2_out[31:9]),
        .rise_therm2 (side2_out[8:2]),
        .status      (status)
    );

    assign side1_out[1:0] = status[1:0];
    assign side2_out[1:0] = status[3:2];

endmodule
