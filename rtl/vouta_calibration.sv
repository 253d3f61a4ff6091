// Vouta trim calibration sequencer

`timescale 1ps / 1ps

module vouta_calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [6:0]  coarse,
    input  logic [2:0]  fine,
    output logic        cal,
    output logic [41:0] trim_coarse,
    output logic [17:0] trim_fine,
    output logic        ready,
    output logic [9:0]  error
);

    localparam int COMPARATORS = 10;
    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [5:0] TOP_CODE = 6'd63;

    logic [5:0] code [COMPARATORS];
    logic [5:0] code_high [COMPARATORS];
    logic [5:0] code_low [COMPARATORS];
    logic [COMPARATORS-1:0] stopped;
    logic [COMPARATORS-1:0] stopped_high;
    logic [COMPARATORS-1:0] stopped_low;
    logic [COMPARATORS-1:0] error_high;
    logic [COMPARATORS-1:0] error_low;
    logic [COMPARATORS-1:0] may_step;
    logic [COMPARATORS-1:0] decision;
    logic [5:0] reads;
    logic       first_read;
    logic       finish;

    assign decision = {fine, coarse};

    // Prepare both outcomes of the read from the registers and START
    // The decisions arrive about 1.3 ns before the capture edge, so each one only drives
    // the select of a multiplexer in front of its own registers.
    always_comb begin
        for (int i = 0; i < COMPARATORS; i++) begin
            may_step[i] = !stopped[i] && (first_read || code[i] != TOP_CODE);
            if (!cal) begin
                code_high[i]    = start ? '0 : code[i];
                code_low[i]     = code_high[i];
                stopped_high[i] = start ? 1'b0 : stopped[i];
                stopped_low[i]  = stopped_high[i];
                error_high[i]   = start ? 1'b0 : error[i];
                error_low[i]    = error_high[i];
            end else begin
                // A first read of the far polarity keeps code 0, a flip never seen keeps 63
                code_high[i]    = may_step[i] ? code[i] + 6'd1 : code[i];
                code_low[i]     = code[i];
                stopped_high[i] = !may_step[i];
                stopped_low[i]  = 1'b1;
                error_high[i]   = error[i] || (!stopped[i] && !first_read && code[i] == TOP_CODE);
                error_low[i]    = error[i] || (!stopped[i] && first_read);
            end
        end
    end

    // End on the read after the last counter stopped, or on the 64th read
    // The stopped flags are registered, so CAL and READY wait for no decision. The one
    // extra read in calibration is ignored by every counter.
    assign finish = &stopped || reads == 6'd63;

    // Step the counters, each decision selecting its own outcome
    // The selection is a module of its own, which synthesis keeps, so that the late
    // decision passes one multiplexer and no logic merged around it.
    for (genvar i = 0; i < COMPARATORS; i++) begin : counters
        logic [7:0] selected;

        vouta_select #(.WIDTH(8)) select (
            .choose (decision[i]),
            .high   ({error_high[i], stopped_high[i], code_high[i]}),
            .low    ({error_low[i], stopped_low[i], code_low[i]}),
            .out    (selected)
        );

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                code[i]    <= RESET_CODE;
                stopped[i] <= 1'b0;
                error[i]   <= 1'b0;
            end else begin
                {error[i], stopped[i], code[i]} <= selected;
            end
        end
    end

    // Sequence the calibration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reads      <= '0;
            first_read <= 1'b0;
            cal        <= 1'b0;
            ready      <= 1'b0;
        end else if (!cal) begin
            if (start) begin
                reads      <= '0;
                first_read <= 1'b1;
                cal        <= 1'b1;
                ready      <= 1'b0;
            end
        end else begin
            first_read <= 1'b0;
            reads      <= reads + 6'd1;
            if (finish) begin
                cal   <= 1'b0;
                ready <= 1'b1;
            end
        end
    end

    // Pack the codes
    always_comb begin
        for (int i = 0; i < 7; i++)
            trim_coarse[6*i +: 6] = code[i];
        for (int i = 0; i < 3; i++)
            trim_fine[6*i +: 6] = code[7 + i];
    end

endmodule

// Late-select multiplexer
(* keep_hierarchy *)
module vouta_select #(
    parameter int WIDTH = 1
) (
    input  logic             choose,
    input  logic [WIDTH-1:0] high,
    input  logic [WIDTH-1:0] low,
    output logic [WIDTH-1:0] out
);

    assign out = choose ? high : low;

endmodule
