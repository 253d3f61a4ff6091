// Vouta thermometer encoder

`timescale 1ps / 1ps

// Counting the ones, rather than finding the top of each thermometer, keeps a
// single first-stage bubble to an error of one range.
module vouta_encoder (
    input  logic [6:0] coarse,
    input  logic [2:0] fine,
    output logic [4:0] code
);

    logic [2:0] coarse_count;
    logic [1:0] fine_count;

    // Count the outputs that are high
    always_comb begin
        coarse_count = '0;
        for (int i = 0; i < 7; i++)
            coarse_count = coarse_count + {2'b00, coarse[i]};
        fine_count = '0;
        for (int i = 0; i < 3; i++)
            fine_count = fine_count + {1'b0, fine[i]};
    end

    assign code = {coarse_count, 2'b00} + {3'b000, fine_count};

endmodule
