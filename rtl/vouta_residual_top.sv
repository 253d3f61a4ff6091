// Vouta whole-quantizer residual co-simulation top

`timescale 1ps / 1ps

// The quantizer's one input is placed by threshold and search: the deck puts
// threshold k at (k - 16)/16 of the voltage between the ladder pins and adds
// (search - 256) x 0.25 mV. Each second-stage comparator j is searched at
// threshold 4r + j, where range r is the one the first stage picks there, by
// bisecting on its own output. Raw searches run at range 4, then the sequencer
// calibrates all ten comparators with the input at mid-scale, then the residual
// searches run at ranges 4, 0 and 7. The log lines are those of the offset
// benches, so the same parser reads them. The raw codes are printed but not
// read: with the first stage untrimmed, a trial 32 mV or more from the
// threshold can cross a first-stage threshold and read another range's
// comparator. After calibration the first stage is within a few millivolts, and
// a residual search stays in its range unless its offset passes about 45 mV.
// DWELL conversions run at each trial, and only the last is read.
module vouta_residual_top #(
    parameter integer DWELL = 1
) (
    input  wire       clk,
    input  wire       rst_n,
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
    output wire [8:0] search,
    output wire [4:0] threshold,
    output reg        done
);

    localparam [8:0] MID_CODE = 9'd256;
    localparam [4:0] MID_SCALE = 5'd16;

    localparam [2:0] RAW = 3'd0;
    localparam [2:0] START = 3'd1;
    localparam [2:0] CALIBRATE = 3'd2;
    localparam [2:0] RESIDUAL = 3'd3;
    localparam [2:0] FINISHED = 3'd4;

    wire [41:0] trim_coarse;
    wire [17:0] trim_fine;
    wire        ready;
    wire [9:0]  error;

    reg  [2:0] state;
    reg  [3:0] step;
    reg  [1:0] held;
    reg  [3:0] index;
    reg  [8:0] trial;
    reg  [8:0] settled;

    // Search index i is comparator i mod 3 + 1 at the i / 3-th range of 4, 0, 7
    wire [1:0] slot = index % 3;
    wire [1:0] range_index = index / 3;
    wire [2:0] range_code = range_index == 2'd0 ? 3'd4 : range_index == 2'd1 ? 3'd0 : 3'd7;
    wire       searching = state == RAW || state == RESIDUAL;
    wire       last_step = step == 4'd8;
    wire       last_search = state == RAW ? index == 4'd2 : index == 4'd8;
    wire       read = fine[slot];

    integer i;

    vouta_calibration sequencer (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (state == START),
        .coarse      (coarse),
        .fine        (fine),
        .cal         (cal),
        .trim_coarse (trim_coarse),
        .trim_fine   (trim_fine),
        .ready       (ready),
        .error       (error)
    );

    // Settle one bit of a bisection and try the next
    function [8:0] bisect(input [8:0] code, input [3:0] index, input high);
        reg [3:0] bit_index;
        begin
            bit_index = 4'd8 - index;
            bisect = code;
            if (high)
                bisect[bit_index] = 1'b0;
            if (bit_index != 4'd0)
                bisect[bit_index - 4'd1] = 1'b1;
        end
    endfunction

    // The decision read on each edge belongs to the trial set on the edge before,
    // so a search starts on the edge after its trial and threshold were set.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RAW;
            step  <= 4'd0;
            held  <= 2'd0;
            index <= 4'd0;
            trial <= MID_CODE;
            done  <= 1'b0;
        end else if (searching && held != DWELL - 1) begin
            // an earlier conversion at the same trial, not read
            held <= held + 2'd1;
        end else if (searching) begin
            held  <= 2'd0;
            trial <= bisect(trial, step, read);
            step  <= step + 4'd1;
            if (last_step) begin
                settled = bisect(trial, step, read);
                $display("offset_search slot=%0d pass=%0s range=%0d code=%0d",
                         slot + 1, state == RAW ? "raw" : "residual", range_code, settled);
                trial <= MID_CODE;
                step  <= 4'd0;
                index <= last_search ? 4'd0 : index + 4'd1;
                if (last_search)
                    state <= state == RAW ? START : FINISHED;
            end
        end else if (state == START) begin
            state <= CALIBRATE;
        end else if (state == CALIBRATE && ready) begin
            for (i = 0; i < 3; i = i + 1)
                $display("offset_trim slot=%0d code=%0d error=%0d",
                         i + 1, trim_fine[6*i +: 6], error[7 + i]);
            for (i = 0; i < 7; i = i + 1)
                $display("offset_first_trim slot=%0d code=%0d error=%0d",
                         i + 1, trim_coarse[6*i +: 6], error[i]);
            state <= RESIDUAL;
        end else if (state == FINISHED && !done) begin
            done <= 1'b1;
            $display("offset_done");
        end
    end

    // Mid-scale while the sequencer calibrates, the threshold under search otherwise
    assign threshold = state == START || state == CALIBRATE ? MID_SCALE
                       : {range_code, 2'b00} + slot + 5'd1;
    assign search = state == START || state == CALIBRATE ? MID_CODE : trial;

    assign {trimc7, trimc6, trimc5, trimc4, trimc3, trimc2, trimc1} = trim_coarse;
    assign {trimf3, trimf2, trimf1} = trim_fine;

endmodule
