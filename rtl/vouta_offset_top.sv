// Vouta offset bench co-simulation top

`timescale 1ps / 1ps

// Build with FINE=0 for the coarse bench (slots 1 to 7 are C1 to C7) and with
// FINE=1 for the fine bench (slots 1 to 3 are F1 to F3). The other group's
// decisions are tied low here, so its error bits are set and can be ignored.
// One group a build keeps the d_cosim link near 300 pins, because ngspice 45
// crashed on the ten-comparator version with 386.
//
// The search codes drive each comparator's own differential input, 0.25 mV a
// code with code 256 at 0 mV. A finished search leaves code c with the
// comparator low at c and high at c + 1, so its offset is
// (c - 256) x 0.25 mV + 0.125 mV. Ports map MSB first onto the d_cosim pins.
module vouta_offset_top #(
    parameter FINE = 0
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [6:0] decision,
    output wire       cal,
    output wire [5:0] trim1,
    output wire [5:0] trim2,
    output wire [5:0] trim3,
    output wire [5:0] trim4,
    output wire [5:0] trim5,
    output wire [5:0] trim6,
    output wire [5:0] trim7,
    output wire       ready,
    output wire [9:0] error,
    output reg  [2:0] range_code,
    output wire [8:0] vin1,
    output wire [8:0] vin2,
    output wire [8:0] vin3,
    output wire [8:0] vin4,
    output wire [8:0] vin5,
    output wire [8:0] vin6,
    output wire [8:0] vin7,
    output wire [8:0] raw1,
    output wire [8:0] raw2,
    output wire [8:0] raw3,
    output wire [8:0] raw4,
    output wire [8:0] raw5,
    output wire [8:0] raw6,
    output wire [8:0] raw7,
    output wire [8:0] residual1,
    output wire [8:0] residual2,
    output wire [8:0] residual3,
    output wire [8:0] residual4,
    output wire [8:0] residual5,
    output wire [8:0] residual6,
    output wire [8:0] residual7,
    output wire [8:0] residual1_r0,
    output wire [8:0] residual2_r0,
    output wire [8:0] residual3_r0,
    output wire [8:0] residual1_r7,
    output wire [8:0] residual2_r7,
    output wire [8:0] residual3_r7,
    output reg        done
);

    localparam integer SLOTS = 7;
    localparam integer USED = FINE ? 3 : 7;
    localparam [8:0] MID_CODE = 9'd256;

    localparam [2:0] RAW_SETUP  = 3'd0;
    localparam [2:0] RAW_SEARCH = 3'd1;
    localparam [2:0] CAL_START  = 3'd2;
    localparam [2:0] CAL_WAIT   = 3'd3;
    localparam [2:0] RES_SETUP  = 3'd4;
    localparam [2:0] RES_SEARCH = 3'd5;
    localparam [2:0] FINISHED   = 3'd6;

    wire [6:0]  coarse = FINE ? 7'd0 : decision;
    wire [2:0]  fine = FINE ? decision[2:0] : 3'd0;
    wire [41:0] trim_coarse;
    wire [17:0] trim_fine;
    wire [41:0] trim_slots = FINE ? {24'd0, trim_fine} : trim_coarse;

    reg  [2:0] state;
    reg  [3:0] step;
    reg  [1:0] pass;
    reg        start;
    reg  [8:0] trial [0:SLOTS-1];
    reg  [8:0] raw_code [0:SLOTS-1];
    reg  [8:0] residual_code [0:SLOTS-1];
    reg  [8:0] residual_r0_code [0:2];
    reg  [8:0] residual_r7_code [0:2];

    integer i;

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

    // Run raw search, calibration and residual passes
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= RAW_SETUP;
            step       <= 4'd0;
            pass       <= 2'd0;
            start      <= 1'b0;
            range_code <= 3'd4;
            done       <= 1'b0;
            for (i = 0; i < SLOTS; i = i + 1) begin
                trial[i]         <= MID_CODE;
                raw_code[i]      <= 9'd0;
                residual_code[i] <= 9'd0;
            end
            for (i = 0; i < 3; i = i + 1) begin
                residual_r0_code[i] <= 9'd0;
                residual_r7_code[i] <= 9'd0;
            end
        end else begin
            case (state)
                RAW_SETUP, RES_SETUP: begin
                    for (i = 0; i < USED; i = i + 1)
                        trial[i] <= MID_CODE;
                    step  <= 4'd0;
                    state <= (state == RAW_SETUP) ? RAW_SEARCH : RES_SEARCH;
                end

                RAW_SEARCH, RES_SEARCH: begin
                    for (i = 0; i < USED; i = i + 1)
                        trial[i] <= bisect(trial[i], step, decision[i]);
                    step <= step + 4'd1;
                    if (step == 4'd8) begin
                        for (i = 0; i < USED; i = i + 1) begin
                            if (state == RAW_SEARCH)
                                raw_code[i] <= bisect(trial[i], step, decision[i]);
                            else if (pass == 2'd0)
                                residual_code[i] <= bisect(trial[i], step, decision[i]);
                            else if (pass == 2'd1 && i < 3)
                                residual_r0_code[i] <= bisect(trial[i], step, decision[i]);
                            else if (i < 3)
                                residual_r7_code[i] <= bisect(trial[i], step, decision[i]);
                        end

                        // Fine builds repeat the residual at ranges 0 and 7
                        if (state == RAW_SEARCH) begin
                            state <= CAL_START;
                        end else if (FINE && pass == 2'd0) begin
                            pass       <= 2'd1;
                            range_code <= 3'd0;
                            state      <= RES_SETUP;
                        end else if (FINE && pass == 2'd1) begin
                            pass       <= 2'd2;
                            range_code <= 3'd7;
                            state      <= RES_SETUP;
                        end else begin
                            range_code <= 3'd4;
                            state      <= FINISHED;
                        end
                    end
                end

                CAL_START: begin
                    start <= 1'b1;
                    state <= CAL_WAIT;
                end

                CAL_WAIT: begin
                    start <= 1'b0;
                    if (ready && !start)
                        state <= RES_SETUP;
                end

                default: begin
                    done <= 1'b1;
                end
            endcase
        end
    end

    // Fan out the slots
    assign trim1 = trim_slots[5:0];
    assign trim2 = trim_slots[11:6];
    assign trim3 = trim_slots[17:12];
    assign trim4 = trim_slots[23:18];
    assign trim5 = trim_slots[29:24];
    assign trim6 = trim_slots[35:30];
    assign trim7 = trim_slots[41:36];

    assign vin1 = trial[0];
    assign vin2 = trial[1];
    assign vin3 = trial[2];
    assign vin4 = trial[3];
    assign vin5 = trial[4];
    assign vin6 = trial[5];
    assign vin7 = trial[6];

    assign raw1 = raw_code[0];
    assign raw2 = raw_code[1];
    assign raw3 = raw_code[2];
    assign raw4 = raw_code[3];
    assign raw5 = raw_code[4];
    assign raw6 = raw_code[5];
    assign raw7 = raw_code[6];

    assign residual1 = residual_code[0];
    assign residual2 = residual_code[1];
    assign residual3 = residual_code[2];
    assign residual4 = residual_code[3];
    assign residual5 = residual_code[4];
    assign residual6 = residual_code[5];
    assign residual7 = residual_code[6];

    assign residual1_r0 = residual_r0_code[0];
    assign residual2_r0 = residual_r0_code[1];
    assign residual3_r0 = residual_r0_code[2];
    assign residual1_r7 = residual_r7_code[0];
    assign residual2_r7 = residual_r7_code[1];
    assign residual3_r7 = residual_r7_code[2];

endmodule
