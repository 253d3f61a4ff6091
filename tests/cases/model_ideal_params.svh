// Vouta model parameters, ideal ladder and linear trims, budget timing

localparam int SEED = 1;
localparam real COARSE_NOISE = 0.0;
localparam real FINE_NOISE = 0.0;
localparam real SAMPLE_TO_PHI1 = 4.5e-10;
localparam real COARSE_T0 = 7.8e-10;
localparam real COARSE_TAU = 5e-11;
localparam real DONE1_DELAY = 4.5e-10;
localparam real PHI2_DELAY = 8.5e-10;
localparam real FINE_T0 = 4.25e-10;
localparam real FINE_TAU = 4e-11;
localparam real DONE2_DELAY = 3.5e-10;
localparam real RESET_DELAY = 3e-10;

function automatic real TAP(input int k);
    real values [0:32];
    values = '{0.5, 0.525, 0.55, 0.575, 0.6, 0.625, 0.65, 0.675, 0.7, 0.725, 0.75, 0.775, 0.8, 0.825, 0.85, 0.875, 0.9, 0.925, 0.95, 0.975, 1.0, 1.025, 1.05, 1.075, 1.1, 1.125, 1.15, 1.175, 1.2, 1.225, 1.25, 1.275, 1.3};
    return values[k];
endfunction

function automatic real COARSE_OFFSET(input int comparator, input int point);
    real values [0:7];
    case (comparator)
        1: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
        2: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
        3: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
        4: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
        5: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
        6: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
        7: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
    endcase
    return values[point];
endfunction

function automatic real FINE_OFFSET(input int comparator, input int range_index,
                                    input int point);
    real values [0:7];
    case (comparator)
        1: case (range_index)
               0: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
               1: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
               2: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
           endcase
        2: case (range_index)
               0: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
               1: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
               2: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
           endcase
        3: case (range_index)
               0: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
               1: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
               2: values = '{-0.04095, -0.02145, -0.02015, -0.00065, 0.00065, 0.02015, 0.02145, 0.04095};
           endcase
    endcase
    return values[point];
endfunction
