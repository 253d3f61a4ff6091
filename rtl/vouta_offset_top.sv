// Vouta offset bench co-simulation top

`timescale 1ps / 1ps

// FINE=0 builds the coarse bench (slots 1 to 7 are C1 to C7), FINE=1 the fine
// bench (slots 1 to 3 are F1 to F3, the other slots idle, and the first stage
// calibrated beside them from first_stage). Search code c puts
// (c - 256) x 0.25 mV on a comparator's input, and a finished search leaves the
// last code that read low. Results are printed rather than bridged back, since
// every bridged output adds to the cost of the transient. LOCAL_STEP=1 adds a
// search at range 4 with every trim one code below its calibrated code, which
// gives each comparator's step at its stop code. HISTORY=1 replaces the residual
// searches by two at range 4 whose every trial follows a decision forced high
// (+32 mV), then low (-32 mV), so that a read that depends on the decision before
// it shows as the difference of the two. RAW_ALL_RANGES=0 searches the fine raw
// offsets at range 4 alone.
module vouta_offset_top #(
    parameter FINE = 0,
    parameter LOCAL_STEP = 0,
    parameter HISTORY = 0,
    parameter RAW_ALL_RANGES = 1
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [6:0] decision,
    input  wire [6:0] first_stage,
    output wire       cal,
    output wire [5:0] trim1,
    output wire [5:0] trim2,
    output wire [5:0] trim3,
    output wire [5:0] trim4,
    output wire [5:0] trim5,
    output wire [5:0] trim6,
    output wire [5:0] trim7,
    output wire [8:0] search1,
    output wire [8:0] search2,
    output wire [8:0] search3,
    output wire [8:0] search4,
    output wire [8:0] search5,
    output wire [8:0] search6,
    output wire [8:0] search7,
    output wire [6:0] range_high,
    output wire [6:0] range_low,
    output reg        done,
    output wire [20:0] first_trim_low,
    output wire [20:0] first_trim_high
);

    localparam integer SLOTS = 7;
    localparam integer USED = FINE ? 3 : 7;
    localparam [8:0] MID_CODE = 9'd256;

    localparam [2:0] RAW = 3'd0;
    localparam [2:0] CALIBRATE = 3'd1;
    localparam [2:0] RESIDUAL = 3'd2;
    localparam [2:0] BELOW = 3'd3;
    localparam [2:0] FINISHED = 3'd4;
    localparam [2:0] AFTER_HIGH = 3'd5;
    localparam [2:0] AFTER_LOW = 3'd6;
    localparam [8:0] HIGH_CODE = 9'd384;
    localparam [8:0] LOW_CODE = 9'd128;

    wire [6:0]  coarse = FINE ? first_stage : decision;
    wire [2:0]  fine = FINE ? decision[2:0] : 3'd0;
    wire [41:0] trim_coarse;
    wire [17:0] trim_fine;
    wire [41:0] trim_slots = FINE ? {24'd0, trim_fine} : trim_coarse;
    wire        ready;
    wire [9:0]  error;

    reg  [2:0] state;
    reg  [41:0] trim_out;
    reg  [3:0] step;
    reg  [2:0] range_code;
    reg  [8:0] trial [0:SLOTS-1];
    reg  [8:0] settled;
    reg        priming;
    wire       history = state == AFTER_HIGH || state == AFTER_LOW;
    wire       searching = state == RAW || state == RESIDUAL || state == BELOW
                           || (state == CALIBRATE && ready && !HISTORY);
    wire       last_step = step == 4'd8;
    wire       raw_at_ends = FINE && RAW_ALL_RANGES;
    wire       start = state == RAW && last_step && (!raw_at_ends || range_code == 3'd7);

    integer i;
    integer slot;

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

    // Name of each search pass in the log
    function string pass_name(input [2:0] pass);
        case (pass)
            RAW:        pass_name = "raw";
            RESIDUAL:   pass_name = "residual";
            BELOW:      pass_name = "below";
            AFTER_HIGH: pass_name = "after_high";
            default:    pass_name = "after_low";
        endcase
    endfunction

    // Print the calibrated trims, and the first stage's beside the fine bench's
    task report_trims;
        for (i = 0; i < USED; i = i + 1)
            $display("offset_trim slot=%0d code=%0d error=%0d",
                     i + 1, trim_slots[6*i +: 6], error[FINE ? 7 + i : i]);
        if (FINE)
            for (i = 0; i < 7; i = i + 1)
                $display("offset_first_trim slot=%0d code=%0d error=%0d",
                         i + 1, trim_coarse[6*i +: 6], error[i]);
    endtask

    // Print every search of a finished pass and start the next at mid code
    task report_pass;
        for (i = 0; i < USED; i = i + 1) begin
            settled = bisect(trial[i], step, decision[i]);
            $display("offset_search slot=%0d pass=%0s range=%0d code=%0d",
                     i + 1, pass_name(state), range_code, settled);
            trial[i] <= MID_CODE;
        end
        step <= 4'd0;
    endtask

    // Raw search, calibration from the sequencer, residual searches
    // The decision read on each edge belongs to the trial set on the edge
    // before, so a search starts on the edge after its trial went to 256.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= RAW;
            step       <= 4'd0;
            range_code <= 3'd4;
            done       <= 1'b0;
            priming    <= 1'b0;
            for (i = 0; i < SLOTS; i = i + 1)
                trial[i] <= MID_CODE;
        end else if (searching) begin
            for (i = 0; i < SLOTS; i = i + 1)
                trial[i] <= bisect(trial[i], step, decision[i]);
            step <= step + 4'd1;
            if (state == CALIBRATE) begin
                state <= RESIDUAL;
                report_trims;
            end
            if (last_step) begin
                report_pass;

                // Fine builds search at ranges 4, 0 and 7 in turn
                if (FINE && state != BELOW && (state != RAW || raw_at_ends) && range_code == 3'd4) begin
                    range_code <= 3'd0;
                end else if (FINE && range_code == 3'd0) begin
                    range_code <= 3'd7;
                end else begin
                    range_code <= 3'd4;
                    if (state == RAW) begin
                        state <= CALIBRATE;
                    end else if (state == RESIDUAL && LOCAL_STEP) begin
                        state <= BELOW;
                    end else begin
                        state <= FINISHED;
                        done  <= state == RESIDUAL;
                    end
                end
            end
        end else if (state == CALIBRATE && ready) begin
            // Start the searches after forced decisions, each trial one cycle after its force
            state   <= AFTER_HIGH;
            priming <= 1'b1;
            report_trims;
        end else if (history) begin
            // A read of a forced decision is dropped, a read of a trial settles one bit
            priming <= !priming;
            if (!priming) begin
                for (i = 0; i < SLOTS; i = i + 1)
                    trial[i] <= bisect(trial[i], step, decision[i]);
                step <= step + 4'd1;
                if (last_step) begin
                    report_pass;
                    if (state == AFTER_HIGH) begin
                        state <= AFTER_LOW;
                    end else begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end
                end
            end
        end else if (state == FINISHED && !done) begin
            // The trims return to their codes one cycle before DONE, for the read-back
            done <= 1'b1;
        end
    end

    always @(posedge done)
        $display("offset_done");

    // Step every trim one code down below its calibrated code
    // The fine bench searches the step at range 4 alone.
    always @* begin
        trim_out = trim_slots;
        if (state == BELOW)
            for (slot = 0; slot < SLOTS; slot = slot + 1)
                if (trim_slots[6*slot +: 6] != 6'd0)
                    trim_out[6*slot +: 6] = trim_slots[6*slot +: 6] - 6'd1;
    end

    wire [8:0] force_code = state == AFTER_HIGH ? HIGH_CODE : LOW_CODE;

    // Fan out the slots
    assign trim1 = trim_out[5:0];
    assign trim2 = trim_out[11:6];
    assign trim3 = trim_out[17:12];
    assign trim4 = trim_out[23:18];
    assign trim5 = trim_out[29:24];
    assign trim6 = trim_out[35:30];
    assign trim7 = trim_out[41:36];
    assign first_trim_low = trim_coarse[20:0];
    assign first_trim_high = trim_coarse[41:21];

    assign search1 = history && priming ? force_code : trial[0];
    assign search2 = history && priming ? force_code : trial[1];
    assign search3 = history && priming ? force_code : trial[2];
    assign search4 = history && priming ? force_code : trial[3];
    assign search5 = history && priming ? force_code : trial[4];
    assign search6 = history && priming ? force_code : trial[5];
    assign search7 = history && priming ? force_code : trial[6];

    // Range lines as the coarse outputs would set them, C1 to C7 and CB1 to CB7
    genvar k;
    generate
        for (k = 0; k < 7; k = k + 1) begin : lines
            assign range_high[k] = range_code > k;
            assign range_low[k] = !(range_code > k);
        end
    endgenerate

endmodule
