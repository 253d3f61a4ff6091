// Whole-quantizer residual logic around an ideal quantizer

`timescale 1ps / 1ps

module residual_top_tb #(
    parameter integer DWELL = 1
);

    // Raw offset and trim step of each second-stage comparator, and the shift of its
    // threshold at ranges 0 and 7 against range 4, in microvolts
    localparam integer RAW1 = -10000, STEP1 = 1500, LOW1 = 1250, HIGH1 = -500;
    localparam integer RAW2 = 7300, STEP2 = -800, LOW2 = 0, HIGH2 = 3000;
    localparam integer RAW3 = -21000, STEP3 = 2600, LOW3 = -2000, HIGH3 = 750;
    // first-stage comparators: one raw offset and one step for all seven
    localparam integer RAWC = -20000, STEPC = 1200;

    reg        clk = 1'b1;
    reg        rst_n = 1'b0;
    reg  [6:0] coarse = 7'd0;
    reg  [2:0] fine = 3'd0;
    wire       cal;
    wire [5:0] trimc1, trimc2, trimc3, trimc4, trimc5, trimc6, trimc7;
    wire [5:0] trimf1, trimf2, trimf3;
    wire [8:0] search;
    wire [4:0] threshold;
    wire       done;

    vouta_residual_top #(.DWELL(DWELL)) dut (
        .clk(clk), .rst_n(rst_n), .coarse(coarse), .fine(fine), .cal(cal),
        .trimc1(trimc1), .trimc2(trimc2), .trimc3(trimc3), .trimc4(trimc4),
        .trimc5(trimc5), .trimc6(trimc6), .trimc7(trimc7),
        .trimf1(trimf1), .trimf2(trimf2), .trimf3(trimf3),
        .search(search), .threshold(threshold), .done(done));

    // Input in microvolts: threshold k at (k - 16) x 50 mV and 0.25 mV a search code
    wire integer level = (threshold - 16) * 50000 + (search - 256) * 250;

    // Offset of a comparator in microvolts; calibration adds the half-step unit
    function integer offset(input integer raw, input integer step, input [5:0] trim);
        offset = raw + step * trim + (cal ? step / 2 : 0);
    endfunction

    // Shift of a second-stage threshold at the range that the first stage picks
    function integer shift(input integer low, input integer high, input integer range_index);
        shift = range_index == 0 ? low : range_index == 7 ? high : 0;
    endfunction

    // Calibration shorts every input: the first stage then reads its offset, and the
    // second stage reads at range 4
    integer m;
    integer picked;
    reg [6:0] first;
    always @(negedge clk) begin
        if (rst_n) begin
            first[0] = (cal ? 0 : level - (4 * 1 - 16) * 50000) > offset(RAWC, STEPC, trimc1);
            first[1] = (cal ? 0 : level - (4 * 2 - 16) * 50000) > offset(RAWC, STEPC, trimc2);
            first[2] = (cal ? 0 : level - (4 * 3 - 16) * 50000) > offset(RAWC, STEPC, trimc3);
            first[3] = (cal ? 0 : level - (4 * 4 - 16) * 50000) > offset(RAWC, STEPC, trimc4);
            first[4] = (cal ? 0 : level - (4 * 5 - 16) * 50000) > offset(RAWC, STEPC, trimc5);
            first[5] = (cal ? 0 : level - (4 * 6 - 16) * 50000) > offset(RAWC, STEPC, trimc6);
            first[6] = (cal ? 0 : level - (4 * 7 - 16) * 50000) > offset(RAWC, STEPC, trimc7);
            picked = 0;
            for (m = 0; m < 7; m = m + 1)
                picked = picked + first[m];
            if (cal)
                picked = 4;
            coarse <= first;
            fine[0] <= (cal ? 0 : level - (4 * picked + 1 - 16) * 50000)
                       > offset(RAW1, STEP1, trimf1) + shift(LOW1, HIGH1, picked);
            fine[1] <= (cal ? 0 : level - (4 * picked + 2 - 16) * 50000)
                       > offset(RAW2, STEP2, trimf2) + shift(LOW2, HIGH2, picked);
            fine[2] <= (cal ? 0 : level - (4 * picked + 3 - 16) * 50000)
                       > offset(RAW3, STEP3, trimf3) + shift(LOW3, HIGH3, picked);
        end
    end

    always #6250 clk = !clk;

    initial begin
        #20000 rst_n = 1'b1;
        repeat (500) @(posedge clk);
        if (!done)
            $display("residual_top_tb: the search never finished");

        // Read the trims back as the deck does once DONE is high
        $display("offset_trim_node slot=1 code=%0d", trimf1);
        $display("offset_trim_node slot=2 code=%0d", trimf2);
        $display("offset_trim_node slot=3 code=%0d", trimf3);
        $finish;
    end

endmodule
