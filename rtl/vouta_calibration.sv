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
    logic [5:0] code_up [COMPARATORS];
    logic [COMPARATORS-1:0] stopped;
    logic [COMPARATORS-1:0] may_step;
    logic [COMPARATORS-1:0] step;
    logic [COMPARATORS-1:0] decision;
    logic [5:0] reads;
    logic       first_read;
    logic       finish;

    assign decision = {fine, coarse};

    // Prepare both outcomes of the read before the comparators decide
    // The decisions arrive 1.25 ns before the capture edge, so each one only selects
    // between results that the registers already hold.
    always_comb begin
        for (int i = 0; i < COMPARATORS; i++) begin
            code_up[i]  = code[i] + 6'd1;
            may_step[i] = !stopped[i] && (first_read || code[i] != TOP_CODE);
        end
    end

    // Select with the decisions
    assign step = decision & may_step;

    // End on the read after the last counter stopped, or on the 64th read
    // The stopped flags are registered, so CAL and READY wait for no decision. The one
    // extra read in calibration is ignored by every counter.
    assign finish = &stopped || reads == 6'd63;

    // Step the counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < COMPARATORS; i++)
                code[i] <= RESET_CODE;
            stopped    <= '0;
            error      <= '0;
            reads      <= '0;
            first_read <= 1'b0;
            cal        <= 1'b0;
            ready      <= 1'b0;
        end else if (!cal) begin
            if (start) begin
                for (int i = 0; i < COMPARATORS; i++)
                    code[i] <= '0;
                stopped    <= '0;
                error      <= '0;
                reads      <= '0;
                first_read <= 1'b1;
                cal        <= 1'b1;
                ready      <= 1'b0;
            end
        end else begin
            // A first read of the far polarity keeps code 0, a flip never seen keeps 63
            for (int i = 0; i < COMPARATORS; i++) begin
                if (step[i])
                    code[i] <= code_up[i];
                if (!stopped[i] && (first_read ? !decision[i] : decision[i] && code[i] == TOP_CODE))
                    error[i] <= 1'b1;
            end
            stopped    <= ~step;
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
