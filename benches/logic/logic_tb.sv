// Vouta sequencer bench

`timescale 1ps / 1fs

module logic_tb;

    `include "vouta_model_params.svh"

    localparam real PERIOD = 12500.0;
    localparam real VCM = 0.9;
    localparam int  COMPARATORS = 10;
    localparam int  CAL_LIMIT = 80;
    localparam int  HOLD_CYCLES = 8;

    real vinp = VCM;
    real vinn = VCM;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    logic [6:0]  coarse;
    logic [2:0]  fine;
    logic        done1, done2;
    logic        cal, ready;
    logic [41:0] trim_coarse;
    logic [17:0] trim_fine;
    logic [9:0]  error;
    logic [4:0]  code;

    vouta_model model (
        .vinp        (vinp),
        .vinn        (vinn),
        .clk         (clk),
        .cal         (cal),
        .trim_coarse (trim_coarse),
        .trim_fine   (trim_fine),
        .coarse      (coarse),
        .fine        (fine),
        .done1       (done1),
        .done2       (done2)
    );

    vouta_logic digital (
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

    // Encoder alone, for codes the model never produces
    logic [6:0] encoder_coarse;
    logic [2:0] encoder_fine;
    logic [4:0] encoder_code;

    vouta_encoder encoder (
        .coarse (encoder_coarse),
        .fine   (encoder_fine),
        .code   (encoder_code)
    );

    always #(PERIOD / 2.0) clk = !clk;

    int failures = 0;

    // A check of many cases counts each failed case
    task automatic count(input int wrong, input string what);
        $display("%s  %s", wrong == 0 ? "pass" : "FAIL", what);
        failures = failures + wrong;
    endtask

    task automatic check(input bit ok, input string what);
        count(ok ? 0 : 1, what);
    endtask

    function automatic int trim(input int comparator);
        return comparator < 7 ? trim_coarse[6 * comparator +: 6] : trim_fine[6 * (comparator - 7) +: 6];
    endfunction

    // Offset the parameters give a comparator at a code, fine ones at range 4
    function automatic real offset(input int comparator, input real code);
        int  points [8];
        real low, high;
        int  p;
        points = '{0, 15, 16, 31, 32, 47, 48, 63};
        p = 0;
        while (p < 6 && code > points[p + 1])
            p = p + 1;
        if (comparator < 7) begin
            low = COARSE_OFFSET(comparator + 1, p);
            high = COARSE_OFFSET(comparator + 1, p + 1);
        end else begin
            low = FINE_OFFSET(comparator - 6, 1, p);
            high = FINE_OFFSET(comparator - 6, 1, p + 1);
        end
        return low + (high - low) * (code - points[p]) / (points[p + 1] - points[p]);
    endfunction

    // First code whose calibration read flips (offset no longer negative), 64 if none
    // Calibration reads each code half a step higher, through the half-step unit.
    function automatic int flip_code(input int comparator);
        for (int c = 0; c < 64; c++)
            if (offset(comparator, c + 0.5) >= 0.0)
                return c;
        return 64;
    endfunction

    int  expected_code [COMPARATORS];
    bit  expected_error [COMPARATORS];
    int  expected_reads;

    // Result of one calibration
    int  result_code [COMPARATORS];
    logic [9:0] result_error;
    int  result_reads;
    bit  result_ready_edge;
    int  result_bad_steps;
    int  result_returns;
    bit  result_started;

    int  reference_code [COMPARATORS];
    logic [9:0] reference_error;
    int  reference_reads;

    localparam int RUN_PLAIN = 0;
    localparam int RUN_START_AGAIN = 1;
    localparam int RUN_RESET = 2;

    task automatic apply(input real differential);
        vinp = VCM + differential / 2.0;
        vinn = VCM - differential / 2.0;
    endtask

    task automatic hold_reset(input int cycles);
        @(negedge clk);
        rst_n = 1'b0;
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
    endtask

    function automatic bit at_reset();
        bit ok;
        ok = !cal && !ready && error == '0;
        for (int m = 0; m < COMPARATORS; m++)
            ok = ok && trim(m) == 32;
        return ok;
    endfunction

    // Run one calibration, interrupted as mode asks at read 10 or 20
    task automatic calibrate(input int mode, output bit finished);
        int previous [COMPARATORS];
        bit cal_before;
        int step;

        finished = 1'b0;
        result_reads = 0;
        result_bad_steps = 0;
        result_returns = 0;
        result_ready_edge = 1'b0;

        // START on one edge
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1;
        result_started = cal && !ready;
        for (int m = 0; m < COMPARATORS; m++) begin
            result_started = result_started && trim(m) == 0;
            previous[m] = trim(m);
        end
        @(negedge clk);
        start = 1'b0;

        // Follow every read
        for (int cycle = 0; cycle < CAL_LIMIT && cal; cycle++) begin
            if (mode == RUN_START_AGAIN && result_reads == 10) begin
                @(negedge clk);
                start = 1'b1;
            end
            if (mode == RUN_RESET && result_reads == 20) begin
                @(negedge clk);
                #(PERIOD / 4.0);
                rst_n = 1'b0;
                #1;
                return;
            end
            cal_before = cal;
            @(posedge clk);
            #1;
            start = 1'b0;
            if (cal_before)
                result_reads = result_reads + 1;
            for (int m = 0; m < COMPARATORS; m++) begin
                step = trim(m) - previous[m];
                if (step != 0 && step != 1)
                    result_bad_steps = result_bad_steps + 1;
                if (trim(m) == 32 && previous[m] != 31 && previous[m] != 32)
                    result_returns = result_returns + 1;
                previous[m] = trim(m);
            end
            if (!cal)
                result_ready_edge = ready;
        end

        for (int m = 0; m < COMPARATORS; m++)
            result_code[m] = trim(m);
        result_error = error;
        finished = !cal;
    endtask

    function automatic bit same_as_reference();
        bit ok;
        ok = result_error == reference_error && result_reads == reference_reads;
        for (int m = 0; m < COMPARATORS; m++)
            ok = ok && result_code[m] == reference_code[m];
        return ok;
    endfunction

    task automatic check_encoder();
        int legal_failures;
        int bubble_failures;
        int bubbles;
        int ideal;
        int got;

        legal_failures = 0;
        bubble_failures = 0;
        bubbles = 0;
        for (int c = 0; c <= 7; c++) begin
            for (int f = 0; f <= 3; f++) begin
                encoder_coarse = 7'((1 << c) - 1);
                encoder_fine = 3'((1 << f) - 1);
                ideal = 4 * c + f;
                #1;
                if (encoder_code != ideal) begin
                    $display("      thermometer %b %b gives %0d, not %0d", encoder_coarse, encoder_fine,
                             encoder_code, ideal);
                    legal_failures = legal_failures + 1;
                end

                // Every single bubble in the first-stage thermometer
                for (int bit_index = 0; bit_index < 7; bit_index++) begin
                    encoder_coarse = 7'((1 << c) - 1) ^ 7'(1 << bit_index);
                    bubbles = bubbles + 1;
                    #1;
                    got = encoder_code;
                    if (got - ideal > 4 || ideal - got > 4) begin
                        $display("      bubble %b %b gives %0d, bubble-free %0d", encoder_coarse,
                                 encoder_fine, encoder_code, ideal);
                        bubble_failures = bubble_failures + 1;
                    end
                end
            end
        end
        count(legal_failures, $sformatf("encoder gives 4c+f on all 32 thermometer codes (%0d wrong)",
                                        legal_failures));
        count(bubble_failures, $sformatf("encoder stays within 4 on %0d single bubbles (%0d beyond)",
                                         bubbles, bubble_failures));
    endtask

    task automatic check_conversion();
        int wrong;
        real level;
        int ideal;

        wrong = 0;
        for (int n = 0; n <= 32; n++) begin
            @(posedge clk);
            #1;
            if (n > 0) begin
                ideal = n - 1;
                if (code != ideal) begin
                    $display("      %+.1f mV gives code %0d, not %0d", level * 1000.0, code, ideal);
                    wrong = wrong + 1;
                end
            end
            if (n < 32) begin
                level = (n - 15.5) * 0.05;
                apply(level);
            end
        end
        count(wrong, $sformatf("32 code-centre levels convert to their codes (%0d wrong)", wrong));
    endtask

    // A first-stage comparator that has not decided by the capture edge reads low, and the
    // second stage, which never fires, reads 000, whatever the sample before held. The level
    // sits on comparator 4's calibrated trip point, after a sample that set every output.
    task automatic check_unresolved();
        int previous_code;
        @(posedge clk);
        #1;
        apply(0.8);
        @(posedge clk);
        #1;
        apply(offset(3, trim(3)));
        previous_code = code;
        @(posedge clk);
        #1;
        check(previous_code == 31 && code == 12,
              $sformatf("unresolved C4 after code %0d gives code %0d (expected 12)", previous_code, code));
        apply(0.0);
    endtask

    initial begin
        bit finished;
        bit held;
        int reads_limit;
        logic [9:0] wanted_error;

        // Expected result from the parameters
        expected_reads = 0;
        wanted_error = '0;
        for (int m = 0; m < COMPARATORS; m++) begin
            expected_code[m] = flip_code(m);
            expected_error[m] = expected_code[m] == 0 || expected_code[m] == 64;
            // CAL falls on the read after the last stop, and never after the 64th
            reads_limit = expected_code[m] >= 62 ? 64 : expected_code[m] + 2;
            if (reads_limit > expected_reads)
                expected_reads = reads_limit;
            if (expected_code[m] == 64)
                expected_code[m] = 63;
            wanted_error[m] = expected_error[m];
        end

        // Reset
        repeat (3) @(negedge clk);
        #1;
        check(at_reset(), "reset leaves every trim at 32 with CAL, READY and ERROR low");
        rst_n = 1'b1;

        // Uninterrupted calibration
        calibrate(RUN_PLAIN, finished);
        check(finished, "calibration finishes");
        check(result_started, "CAL rises on the edge that sees START, every counter at 0");
        check(result_bad_steps == 0, $sformatf("counters step by one or hold (%0d other steps)",
                                               result_bad_steps));
        check(result_returns == 0, $sformatf("no counter returns to 32 (%0d returns)", result_returns));
        for (int m = 0; m < COMPARATORS; m++)
            check(result_code[m] == expected_code[m],
                  $sformatf("%s%0d stops at code %0d (expected %0d)", m < 7 ? "C" : "F",
                            m < 7 ? m + 1 : m - 6, result_code[m], expected_code[m]));
        check(result_error == wanted_error, $sformatf("ERROR %b (expected %b)", result_error, wanted_error));
        check(result_reads == expected_reads, $sformatf("CAL falls after %0d reads (expected %0d)",
                                                        result_reads, expected_reads));
        check(result_ready_edge, "READY rises on the edge where CAL falls");
        for (int m = 0; m < COMPARATORS; m++)
            reference_code[m] = result_code[m];
        reference_error = result_error;
        reference_reads = result_reads;

        // Hold after calibration
        held = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            held = held && ready && !cal && error == reference_error;
            for (int m = 0; m < COMPARATORS; m++)
                held = held && trim(m) == reference_code[m];
        end
        check(held, $sformatf("codes, ERROR and READY hold for %0d cycles", HOLD_CYCLES));

        // Conversions through the model, register and encoder
        if ($test$plusargs("convert"))
            check_conversion();
        if ($test$plusargs("unresolved"))
            check_unresolved();

        // START while CAL is high
        calibrate(RUN_START_AGAIN, finished);
        check(finished && result_bad_steps == 0 && same_as_reference(),
              "START at read 10 is ignored, same codes, ERROR and reads");

        // Reset during calibration, then a new calibration
        calibrate(RUN_RESET, finished);
        check(at_reset(), "reset at read 20 returns every trim to 32 with CAL low");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        calibrate(RUN_PLAIN, finished);
        check(finished && result_started && same_as_reference(),
              "START after the reset gives the uninterrupted result");

        check_encoder();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
