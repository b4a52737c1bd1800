// Model parameters at tt, written by benches/model.py in one run of the model bench
// (signoff sim signoff/prescaler.toml model --corner tt, extracted core), kept as a test input.
localparam real LIMITER_GAIN = 3.50501596;
localparam real LIMITER_SWING = 0.303741;
localparam real LIMITER_TAU = 5.91689257e-12;
localparam real FOLLOWER_LOSS = 0.99404756;
localparam real FOLLOWER_TAU = 4.42699174e-12;
localparam real LATCH_GAIN = 1.77771153;
localparam real LATCH_SWING = 0.210643704;
localparam real FIX_GAIN = 2.94182594;
localparam real FIX_SWING = 0.216984389;
localparam real LATCH_TAU = 4.76349537e-12;
localparam real LATCH_OFFSET = 0.0388651692;
localparam real FIX_OFFSET = -0.018638759;
localparam real CLOCK_VT = 0.0459688359;
localparam real BUFFER_GAIN = 1.44589997;
localparam real BUFFER_SWING = 0.327715357;
localparam real BUFFER_TAU = 6.28067999e-12;
