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
    logic [COMPARATORS-1:0] stopped;
    logic [COMPARATORS-1:0] stopping;
    logic [COMPARATORS-1:0] decision;
    logic [5:0] reads;
    logic       first_read;

    assign decision = {fine, coarse};

    // Find the counters that stop on this read
    always_comb begin
        for (int i = 0; i < COMPARATORS; i++) begin
            if (stopped[i])
                stopping[i] = 1'b1;
            else if (first_read)
                stopping[i] = !decision[i];
            else
                stopping[i] = !decision[i] || code[i] == TOP_CODE;
        end
    end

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
            for (int i = 0; i < COMPARATORS; i++) begin
                if (!stopped[i]) begin
                    if (first_read && !decision[i])
                        error[i] <= 1'b1;
                    else if (decision[i] && code[i] == TOP_CODE)
                        error[i] <= 1'b1;
                    else if (decision[i])
                        code[i] <= code[i] + 6'd1;
                end
            end
            stopped    <= stopping;
            first_read <= 1'b0;
            reads      <= reads + 6'd1;

            // Finish once every counter has stopped or on the 64th read
            if (&stopping || reads == 6'd63) begin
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
