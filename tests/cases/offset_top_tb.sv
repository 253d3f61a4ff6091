// Offset search logic around three ideal second-stage comparators

`timescale 1ps / 1ps

module offset_top_tb #(
    parameter LOCAL_STEP = 1,
    parameter HISTORY = 0,
    parameter integer HYSTERESIS = 0
);

    // Raw offset and trim step of each comparator, in microvolts
    localparam integer RAW1 = -10000, STEP1 = 1500;
    localparam integer RAW2 = 7300, STEP2 = -800;
    localparam integer RAW3 = -21000, STEP3 = 2600;

    reg        clk = 1'b1;
    reg        rst_n = 1'b0;
    reg  [6:0] decision = 7'd0;
    wire       cal;
    wire [5:0] trim1, trim2, trim3, trim4, trim5, trim6, trim7;
    wire [8:0] search1, search2, search3, search4, search5, search6, search7;
    wire [6:0] range_high, range_low;
    wire       done;

    vouta_offset_top #(.FINE(1), .LOCAL_STEP(LOCAL_STEP), .HISTORY(HISTORY)) dut (
        .clk(clk), .rst_n(rst_n), .decision(decision), .first_stage(7'd0), .cal(cal),
        .trim1(trim1), .trim2(trim2), .trim3(trim3), .trim4(trim4), .trim5(trim5),
        .trim6(trim6), .trim7(trim7),
        .search1(search1), .search2(search2), .search3(search3), .search4(search4),
        .search5(search5), .search6(search6), .search7(search7),
        .range_high(range_high), .range_low(range_low), .done(done));

    // Threshold in microvolts; calibration adds the half-step unit, and a high
    // decision raises the next threshold by HYSTERESIS, a low one lowers it
    function integer threshold(input integer raw, input integer step, input [5:0] trim,
                               input previous);
        threshold = raw + step * trim + (cal ? step / 2 : 0) + (previous ? HYSTERESIS : -HYSTERESIS);
    endfunction

    // Input in microvolts at a search code, zero while the inputs are shorted in CAL
    function integer level(input [8:0] code);
        level = cal ? 0 : (code - 256) * 250;
    endfunction

    always #6250 clk = !clk;

    // Decide in the low phase on what the last rising edge set
    // The decisions wait for reset, since CAL and the trims are unknown before it.
    always @(negedge clk) begin
        if (rst_n) begin
            decision[0] <= level(search1) > threshold(RAW1, STEP1, trim1, decision[0]);
            decision[1] <= level(search2) > threshold(RAW2, STEP2, trim2, decision[1]);
            decision[2] <= level(search3) > threshold(RAW3, STEP3, trim3, decision[2]);
        end
    end

    initial begin
        #20000 rst_n = 1'b1;
        repeat (400) @(posedge clk);
        if (!done)
            $display("offset_top_tb: the search never finished");

        // Read the trims back as the deck does once DONE is high
        $display("offset_trim_node slot=1 code=%0d", trim1);
        $display("offset_trim_node slot=2 code=%0d", trim2);
        $display("offset_trim_node slot=3 code=%0d", trim3);
        $finish;
    end

endmodule
