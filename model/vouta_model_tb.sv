// Vouta model testbench

`timescale 1ps / 1fs

module vouta_model_tb;

    localparam real PERIOD = 12500.0;
    localparam real VCM = 0.9;
    localparam real PI = 3.14159265358979323846;
    localparam int  SAMPLES = 4096;
    localparam int  SINE_CYCLES = 491;
    localparam int  CAL_LIMIT = 80;
    localparam int  LEVELS_MAX = 4096;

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

    always #(PERIOD / 2.0) clk = !clk;

    // Time of the latest DONE2 rise
    real done2_time = -1.0;
    always @(posedge done2) done2_time = $realtime;

    real levels [0:LEVELS_MAX-1];
    int  level_count;
    string codes_path;
    string levels_path;
    int  codes_file;

    // Apply a differential level after the rising edge, for the next sampling edge
    task automatic apply(input real differential);
        vinp = VCM + differential / 2.0;
        vinn = VCM - differential / 2.0;
    endtask

    task automatic read_levels(input string path);
        int  file;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open levels file %s", path);
        level_count = 0;
        while (level_count < LEVELS_MAX && $fscanf(file, "%f", value) == 1) begin
            levels[level_count] = value;
            level_count = level_count + 1;
        end
        $fclose(file);
        if (level_count == 0)
            $fatal(1, "no levels in %s", path);
    endtask

    // Convert level_count levels, one a cycle, and write their codes
    task automatic convert_levels();
        for (int n = 0; n <= level_count; n++) begin
            @(posedge clk);
            #1;
            if (n > 0)
                $fdisplay(codes_file, "%0d", code);
            if (n < level_count)
                apply(levels[n]);
        end
    endtask

    // Delay bench sequence, cycle 0 at 0 V
    task automatic delay_levels();
        int  thresholds [6];
        int  sides [6];
        real near;
        thresholds = '{4, 16, 28, 4, 16, 28};
        sides = '{-1, 1, -1, 1, -1, 1};
        levels[0] = 0.0;
        for (int pair = 0; pair < 6; pair++) begin
            near = (thresholds[pair] - 16) * 0.05 + sides[pair] * 0.0125;
            levels[2 * pair + 1] = near > 0.0 ? -0.775 : 0.775;
            levels[2 * pair + 2] = near;
        end
        level_count = 13;
    endtask

    initial begin
        real amplitude;
        real sampled_fall;
        int  cycles;

        // Reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Calibrate unless the trims are to stay at reset
        if (!$test$plusargs("nocal")) begin
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            cycles = 0;
            while (!ready && cycles < CAL_LIMIT) begin
                @(posedge clk);
                #1;
                cycles = cycles + 1;
            end
            if (!ready)
                $fatal(1, "calibration did not finish in %0d cycles", CAL_LIMIT);
        end else begin
            @(posedge clk);
            #1;
        end
        $display("READY %0d", ready);
        $display("ERROR %b", error);
        for (int i = 0; i < 7; i++)
            $display("TRIM C%0d %0d", i + 1, trim_coarse[6 * i +: 6]);
        for (int j = 0; j < 3; j++)
            $display("TRIM F%0d %0d", j + 1, trim_fine[6 * j +: 6]);

        if ($test$plusargs("delay")) begin
            // Delay from each sampling edge to DONE2, and the code
            delay_levels();
            for (int n = 0; n < level_count; n++) begin
                apply(levels[n]);
                @(negedge clk);
                sampled_fall = $realtime;
                @(posedge clk);
                #1;
                if (n > 0) begin
                    if (done2_time > sampled_fall)
                        $display("conversion %0d %s input %+.1f mV code %0d delay %.4f ns", n,
                                 n % 2 ? "far " : "near", levels[n] * 1000.0, code,
                                 (done2_time - sampled_fall) / 1000.0);
                    else
                        $display("conversion %0d %s input %+.1f mV code %0d delay inf", n,
                                 n % 2 ? "far " : "near", levels[n] * 1000.0, code);
                end
            end
        end else begin
            if (!$value$plusargs("codes=%s", codes_path))
                $fatal(1, "no +codes=FILE given");
            codes_file = $fopen(codes_path, "w");
            if (codes_file == 0)
                $fatal(1, "cannot write %s", codes_path);
            if ($value$plusargs("levels=%s", levels_path)) begin
                read_levels(levels_path);
            end else begin
                // Coherent sine at -1 dBFS
                amplitude = 0.8 * 10.0 ** (-1.0 / 20.0);
                for (int n = 0; n < SAMPLES; n++)
                    levels[n] = amplitude * $sin(2.0 * PI * SINE_CYCLES * n / SAMPLES);
                level_count = SAMPLES;
            end
            convert_levels();
            $fclose(codes_file);
            $display("CODES %0d written to %s", level_count, codes_path);
        end
        $finish;
    end

endmodule
