// Vouta real-number model

`timescale 1ps / 1fs

module vouta_model (
    input  real         vinp, vinn,
    input  logic        clk, cal,
    input  logic [41:0] trim_coarse,
    input  logic [17:0] trim_fine,
    output logic [6:0]  coarse,
    output logic [2:0]  fine,
    output logic        done1, done2
);

    `include "vouta_model_params.svh"

    localparam real PICOSECONDS = 1.0e12;
    localparam real MIN_OVERDRIVE = 1.0e-12;
    localparam int  CAL_RANGE = 4;

    // Trim codes of the offset tables: 0, 15, 16, 31, 32, 47, 48, 63
    function automatic int point_code(input int point);
        return 16 * (point / 2) + 15 * (point % 2);
    endfunction

    // Table segment that holds a code, and the position inside it
    function automatic int segment(input real code);
        int point;
        point = 0;
        while (point < 6 && code > point_code(point + 1))
            point = point + 1;
        return point;
    endfunction

    function automatic real fraction(input real code, input int point);
        return (code - point_code(point)) / real'(point_code(point + 1) - point_code(point));
    endfunction

    // Thresholds
    function automatic real coarse_threshold(input int i);
        return TAP(4 * i) - TAP(32 - 4 * i);
    endfunction

    function automatic real fine_threshold(input int j, input int r);
        return TAP(4 * r + j) - TAP(32 - 4 * r - j);
    endfunction

    // Offsets at any trim code and range
    // Calibration reads every code half a step higher through the half-step unit, so the
    // code is real, and code + 0.5 is taken between the table points.
    function automatic real coarse_offset(input int i, input real code);
        int point;
        point = segment(code);
        return COARSE_OFFSET(i, point) + fraction(code, point)
               * (COARSE_OFFSET(i, point + 1) - COARSE_OFFSET(i, point));
    endfunction

    function automatic real fine_offset_at(input int j, input int range_index, input real code);
        int point;
        point = segment(code);
        return FINE_OFFSET(j, range_index, point) + fraction(code, point)
               * (FINE_OFFSET(j, range_index, point + 1) - FINE_OFFSET(j, range_index, point));
    endfunction

    function automatic real fine_offset(input int j, input int r, input real code);
        real at0, at4, at7;
        at0 = fine_offset_at(j, 0, code);
        at4 = fine_offset_at(j, 1, code);
        at7 = fine_offset_at(j, 2, code);
        if (r <= 4)
            return at0 + (at4 - at0) * r / 4.0;
        return at4 + (at7 - at4) * (r - 4) / 3.0;
    endfunction

    // Regeneration time from the overdrive
    // A table with a short T0 could give an overdrive beyond 1 V a negative time, which a
    // delay control would read as a huge unsigned one, so the time is held at zero or above.
    function automatic real decision_time(input real t0, input real tau, input real overdrive);
        real magnitude;
        real time_needed;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude < MIN_OVERDRIVE)
            magnitude = MIN_OVERDRIVE;
        time_needed = t0 + tau * $ln(1.0 / magnitude);
        return time_needed > 0.0 ? time_needed : 0.0;
    endfunction

    integer seed = SEED;

    real vin;
    logic calibrating;
    real coarse_noise [1:7];
    real fine_noise [1:3];
    real coarse_overdrive [1:7];
    real coarse_time [1:7];
    logic [1:7] coarse_high;
    real fine_overdrive [1:3];
    real fine_time [1:3];
    logic [1:3] fine_high;
    logic [0:8] thermometer;
    real elapsed;

    initial begin
        coarse = '0;
        fine   = '0;
        done1  = 1'b0;
        done2  = 1'b0;
    end

    // The sampling edge clears the held outputs, and the rising CLK edge ends the
    // conversion, so whatever has not resolved by then reads low until the next sample
    always @(negedge clk) begin : conversion
        int  next;
        int  selected;
        real trip;
        real offset;

        coarse = '0;
        fine   = '0;

        // Sample the input and the mode
        vin = vinp - vinn;
        calibrating = cal;

        // Draw the noise of every decision, one unit normal at a time
        for (int i = 1; i <= 7; i++)
            coarse_noise[i] = COARSE_NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        for (int j = 1; j <= 3; j++)
            fine_noise[j] = FINE_NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;

        // Coarse decisions, inputs shorted to the references in calibration
        for (int i = 1; i <= 7; i++) begin
            offset = coarse_offset(i, trim_coarse[6 * (i - 1) +: 6] + (calibrating ? 0.5 : 0.0));
            coarse_overdrive[i] = (calibrating ? coarse_threshold(i) : vin)
                                  - coarse_threshold(i) - offset - coarse_noise[i];
            coarse_high[i] = coarse_overdrive[i] > 0.0;
            coarse_time[i] = SAMPLE_TO_PHI1
                             + decision_time(COARSE_T0, COARSE_TAU, coarse_overdrive[i]);
        end

        // Release the coarse outputs in time order
        elapsed = 0.0;
        for (int step = 0; step < 7; step++) begin
            next = 0;
            for (int i = 1; i <= 7; i++)
                if (coarse_time[i] >= elapsed && (next == 0 || coarse_time[i] < coarse_time[next]))
                    next = i;
            #((coarse_time[next] - elapsed) * PICOSECONDS);
            elapsed = coarse_time[next];
            coarse[next - 1] = coarse_high[next];
            coarse_time[next] = -1.0;
        end

        #(DONE1_DELAY * PICOSECONDS);
        done1 = 1'b1;

        // Fine trip points at the selected range
        // A bubble selects two ranges whose taps then meet through their gates, so the
        // trip point is taken as the mean of those ranges.
        thermometer = {1'b1, coarse_high, 1'b0};
        for (int j = 1; j <= 3; j++) begin
            trip = 0.0;
            selected = 0;
            for (int r = 0; r <= 7; r++) begin
                if (calibrating ? r == CAL_RANGE : thermometer[r] && !thermometer[r + 1]) begin
                    trip = trip + fine_threshold(j, r)
                                + fine_offset(j, r, trim_fine[6 * (j - 1) +: 6]
                                                    + (calibrating ? 0.5 : 0.0));
                    selected = selected + 1;
                end
            end
            fine_overdrive[j] = (calibrating ? fine_threshold(j, CAL_RANGE) : vin)
                                - trip / selected - fine_noise[j];
            fine_high[j] = fine_overdrive[j] > 0.0;
            fine_time[j] = decision_time(FINE_T0, FINE_TAU, fine_overdrive[j]);
        end

        #(PHI2_DELAY * PICOSECONDS);

        // Release the fine outputs in time order
        elapsed = 0.0;
        for (int step = 0; step < 3; step++) begin
            next = 0;
            for (int j = 1; j <= 3; j++)
                if (fine_time[j] >= elapsed && (next == 0 || fine_time[j] < fine_time[next]))
                    next = j;
            #((fine_time[next] - elapsed) * PICOSECONDS);
            elapsed = fine_time[next];
            fine[next - 1] = fine_high[next];
            fine_time[next] = -1.0;
        end

        #(DONE2_DELAY * PICOSECONDS);
        done2 = 1'b1;
    end

    // Reset every comparator after the capture edge, the outputs hold
    always @(posedge clk) begin
        disable conversion;
        #(RESET_DELAY * PICOSECONDS);
        done1  = 1'b0;
        done2  = 1'b0;
    end

endmodule
