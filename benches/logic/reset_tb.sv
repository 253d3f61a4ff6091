// Vouta output logic reset test

`timescale 1ps / 1ps

module reset_tb;

    localparam int PERIOD = 12500;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [6:0] coarse = '0;
    logic [2:0] fine = '0;

    logic        cal, ready;
    logic [41:0] trim_coarse;
    logic [17:0] trim_fine;
    logic [9:0]  error;
    logic [4:0]  code;

    vouta_logic dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .coarse      (coarse),
        .fine        (fine),
        .cal         (cal),
        .trim_coarse (trim_coarse),
        .trim_fine   (trim_fine),
        .ready       (ready),
        .error       (error),
        .code        (code)
    );

    always #(PERIOD / 2) clk = !clk;

    int unknown = 0;
    int samples = 0;

    // Count X and Z bits on every output
    task automatic sample(input string when);
        logic [76:0] outputs;
        int count;
        outputs = {cal, trim_coarse, trim_fine, ready, error, code};
        count = 0;
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                count = count + 1;
        $display("%-34s unknown bits %0d of %0d", when, count, $bits(outputs));
        unknown = unknown + count;
        samples = samples + 1;
    endtask

    initial begin
        // Hold reset over two edges
        repeat (2) @(posedge clk);
        #1;
        sample("in reset");

        // Release with the inputs known
        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= 6; cycle++) begin
            @(posedge clk);
            #1;
            sample($sformatf("cycle %0d after release", cycle));
        end

        // Calibrate for a few cycles with every comparator high, then low
        @(negedge clk);
        start = 1'b1;
        coarse = '1;
        fine = '1;
        @(negedge clk);
        start = 1'b0;
        for (int cycle = 1; cycle <= 4; cycle++) begin
            @(posedge clk);
            #1;
            sample($sformatf("calibration cycle %0d", cycle));
        end
        coarse = '0;
        fine = '0;
        for (int cycle = 1; cycle <= 3; cycle++) begin
            @(posedge clk);
            #1;
            sample($sformatf("cycle %0d after the outputs fall", cycle));
        end

        $display("%0d samples of 77 output bits", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
