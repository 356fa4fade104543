// Test input: a one-pole loop with a linear first stage and output stage, for the model's known-answer test
localparam int LOOP_POINTS = 3;
localparam real LOOP_CM_FIRST = 0.0;
localparam real LOOP_CM_STEP = 0.5;
localparam int CM_POINTS = 3;
localparam real CM_FIRST = 0.0;
localparam real CM_STEP = 0.5;
localparam int SWING_POINTS = 3;
localparam real SWING_FIRST = -2.0;
localparam real SWING_STEP = 2.0;
localparam real ADAPTER_CM_LOW = 0.0;
localparam real ADAPTER_CM_HIGH = 1.0;
