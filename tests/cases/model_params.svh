// Test case for tests/test_model.py, written by hand: round numbers with known answers.

// gain and AM-AM
localparam real GAIN_DB = 20.0;
localparam real VSAT_V = 1.0;
localparam real RAPP_P = 2.0;

// power-down
localparam real ASLEEP_GAIN_DB = -40.0;
localparam real ICC_ASLEEP_A = 1.0e-6;

// supply current with cb_en alone, and of the bias circuits once bias_en is high
localparam real ICC_CB_A = 2.0e-3;
localparam real ICC_BIAS_A = 4.0e-3;

// settled stage currents
localparam real I1_A = 12.0e-3;
localparam real I2_A = 24.0e-3;

// stage currents after bias_en, as shares of their settled values
localparam real WAKE_STEP_NS = 2.0;
localparam int WAKE_POINTS = 6;
real DRIVER_WAKE [0:WAKE_POINTS-1] = '{
    0.0, 0.2, 0.4, 0.6, 0.8, 1.0
};
real OUTPUT_WAKE [0:WAKE_POINTS-1] = '{
    0.0, 0.5, 1.0, 1.0, 1.0, 1.0
};
