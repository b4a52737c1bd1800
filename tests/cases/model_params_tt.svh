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
localparam real LATCH_TAU = 4.75579813e-12;
localparam real LATCH_OFFSET = 0.043358573;
localparam real FIX_OFFSET = -0.0207936826;
localparam real CLOCK_VT = 0.0512835314;
localparam real BUFFER_GAIN = 0.738115;
localparam real BUFFER_BOOST = 2.07736;
localparam real BUFFER_SHIFT_TAU = 3.35014705e-10;
localparam real BUFFER_SWING = 0.284434092;
localparam real BUFFER_TAU = 6.28067999e-12;
