// Vouta sequencer co-simulation top

`timescale 1ps / 1ps

// Every port stays at 32 bits or fewer, because the Icarus link of d_cosim
// carries one 32-bit value a port. Each port maps MSB first onto the pins.
module vouta_cosim_top (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire [6:0] coarse,
    input  wire [2:0] fine,
    output wire       cal,
    output wire [5:0] trimc1,
    output wire [5:0] trimc2,
    output wire [5:0] trimc3,
    output wire [5:0] trimc4,
    output wire [5:0] trimc5,
    output wire [5:0] trimc6,
    output wire [5:0] trimc7,
    output wire [5:0] trimf1,
    output wire [5:0] trimf2,
    output wire [5:0] trimf3,
    output wire       ready,
    output wire [9:0] error
);

    wire [41:0] trim_coarse;
    wire [17:0] trim_fine;

    vouta_calibration sequencer (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .coarse      (coarse),
        .fine        (fine),
        .cal         (cal),
        .trim_coarse (trim_coarse),
        .trim_fine   (trim_fine),
        .ready       (ready),
        .error       (error)
    );

    assign {trimc7, trimc6, trimc5, trimc4, trimc3, trimc2, trimc1} = trim_coarse;
    assign {trimf3, trimf2, trimf1} = trim_fine;

endmodule
