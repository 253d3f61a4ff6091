// Vouta output logic

`timescale 1ps / 1ps

// The output register and the sequencer take the comparator outputs on the same
// rising CLK edge, before the comparators reset.
module vouta_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [6:0]  coarse,
    input  logic [2:0]  fine,
    output logic        cal,
    output logic [41:0] trim_coarse,
    output logic [17:0] trim_fine,
    output logic        ready,
    output logic [9:0]  error,
    output logic [4:0]  code
);

    logic [6:0] coarse_q;
    logic [2:0] fine_q;

    // Register the comparator outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= '0;
            fine_q   <= '0;
        end else begin
            coarse_q <= coarse;
            fine_q   <= fine;
        end
    end

    vouta_encoder encoder (
        .coarse (coarse_q),
        .fine   (fine_q),
        .code   (code)
    );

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

endmodule
