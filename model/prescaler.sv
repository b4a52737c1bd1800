// Real-number model of the divide-by-6 ECL prescaler, from the source's open-circuit voltage to the output pins.
`timescale 1fs / 1fs

// LIMITER
// tau_l dy/dt = -y + swing tanh(gain x / swing): the pair's tanh, the source coupling and the
// load's pole in one stage. x is the source's open-circuit differential voltage.
module limiter #(
    parameter real GAIN = 4.0,         // small-signal, source to ckp - ckn
    parameter real SWING = 0.6,        // differential limit, V
    parameter real TAU = 8e-12,        // one pole, s
    parameter real STEP = 4e-13
) (
    input  logic tick,
    input  wire real x,
    output real  y
);
    initial y = 0.0;
    always @(posedge tick) y <= y + STEP / TAU * (SWING * $tanh(GAIN * x / SWING) - y);
endmodule

// CLOCK FOLLOWERS
// tau_f dc/dt = -c + loss y: the coupling capacitor and the emitter followers from ckp - ckn to
// the clock-pair bases. A pole shorter than a step passes straight through.
module follower #(
    parameter real LOSS = 0.8,
    parameter real TAU = 3e-12,
    parameter real STEP = 4e-13
) (
    input  logic tick,
    input  wire real x,
    output real  c
);
    localparam real RATE = (TAU > STEP) ? STEP / TAU : 1.0;
    initial c = 0.0;
    always @(posedge tick) c <= c + RATE * (LOSS * x - c);
endmodule

// LATCH
// tau dv/dt = -v + swing [s tanh(gain d / swing) + (1 - s) tanh(gain v / swing)], where
// s = 1 / (1 + exp(-(c - offset) / vt)) is the clock pair's share of the tail to the track pair.
// The hold pair regenerates whatever the track pair left when the clock turns.
module latch #(
    parameter real GAIN = 1.8,         // small-signal, a pair with the whole tail
    parameter real SWING = 0.19,       // differential output, V
    parameter real TAU = 10e-12,
    parameter real OFFSET = 0.02,      // clock at which track and hold pairs share equally, V
    parameter real VT = 0.026,         // clock pair's steering slope, V
    parameter real STEP = 4e-13,
    parameter real INIT = 0.0          // forced output at t = 0, V
) (
    input  logic tick,
    input  wire real d,
    input  wire real c,
    output real  v
);
    real share;
    initial v = INIT;
    always @(posedge tick) begin
        share = 1.0 / (1.0 + $exp(-(c - OFFSET) / VT));
        v <= v + STEP / TAU * (SWING * (share * $tanh(GAIN * d / SWING)
                                        + (1.0 - share) * $tanh(GAIN * v / SWING)) - v);
    end
endmodule

// CORRECTING LATCH
// As the latch, with three track pairs of a third of the track current each, so the track
// term is the vote of MAJ(a, b, d).
module latch_fix #(
    parameter real GAIN = 3.0,
    parameter real SWING = 0.21,
    parameter real TAU = 10e-12,
    parameter real OFFSET = -0.01,
    parameter real VT = 0.026,
    parameter real STEP = 4e-13,
    parameter real INIT = 0.0
) (
    input  logic tick,
    input  wire real d,
    input  wire real a,
    input  wire real b,
    input  wire real c,
    output real  v
);
    real share, vote;
    initial v = INIT;
    always @(posedge tick) begin
        share = 1.0 / (1.0 + $exp(-(c - OFFSET) / VT));
        vote = ($tanh(GAIN * d / SWING) + $tanh(GAIN * a / SWING) + $tanh(GAIN * b / SWING)) / 3.0;
        v <= v + STEP / TAU * (SWING * (share * vote + (1.0 - share) * $tanh(GAIN * v / SWING)) - v);
    end
endmodule

// OUTPUT BUFFER
// The level shift ahead of the pair passes edges through its capacitor and the level through a
// divider, so the pair's base sees p = q + (boost - 1) (q - q_l), with tau_s dq_l/dt = q - q_l.
// The pair and its load give tau_b dz/dt = -z + swing tanh(gain p / swing), into 100 ohm || 50 fF.
module outbuf #(
    parameter real GAIN = 0.75,        // small-signal at DC
    parameter real BOOST = 2.0,        // small-signal gain above the level shift's corner over GAIN
    parameter real SHIFT_TAU = 4e-10,  // level shift's pole, s
    parameter real SWING = 0.25,
    parameter real TAU = 10e-12,
    parameter real STEP = 4e-13
) (
    input  logic tick,
    input  wire real q,
    output real  z
);
    real level, base;
    initial begin
        z = 0.0;
        level = 0.0;
    end
    always @(posedge tick) begin
        base = q + (BOOST - 1.0) * (q - level);
        level <= level + STEP / SHIFT_TAU * (q - level);
        z <= z + STEP / TAU * (SWING * $tanh(GAIN * base / SWING) - z);
    end
endmodule

// DIVIDER CORE
// Masters track while c > 0, slaves while c < 0. The ring closes from S3 to M1 crossed, and M1
// votes on ~Q3, Q1 and ~Q2.
module divider_core #(
    parameter real STEP = 4e-13,
    parameter real FOLLOWER_LOSS = 0.8,
    parameter real FOLLOWER_TAU = 3e-12,
    parameter real LATCH_GAIN = 1.8,
    parameter real LATCH_SWING = 0.19,
    parameter real FIX_GAIN = 3.0,
    parameter real FIX_SWING = 0.21,
    parameter real LATCH_TAU = 10e-12,
    parameter real LATCH_OFFSET = 0.02,
    parameter real FIX_OFFSET = -0.01,
    parameter real CLOCK_VT = 0.026,
    parameter real START = -0.04       // every latch forced to this output at t = 0, V (state 000)
) (
    input  logic tick,
    input  wire real y,                // ckp - ckn
    output wire real ck,               // at the clock-pair bases
    output wire real m1, s1, m2, s2, m3, s3
);
    wire real slave_ck;

    follower #(FOLLOWER_LOSS, FOLLOWER_TAU, STEP) xfollower (tick, y, ck);
    assign slave_ck = -ck;

    latch_fix #(FIX_GAIN, FIX_SWING, LATCH_TAU, FIX_OFFSET, CLOCK_VT, STEP, START) xm1 (tick, -s3, s1, -s2, ck, m1);
    latch #(LATCH_GAIN, LATCH_SWING, LATCH_TAU, LATCH_OFFSET, CLOCK_VT, STEP, START) xs1 (tick, m1, slave_ck, s1);
    latch #(LATCH_GAIN, LATCH_SWING, LATCH_TAU, LATCH_OFFSET, CLOCK_VT, STEP, START) xm2 (tick, s1, ck, m2);
    latch #(LATCH_GAIN, LATCH_SWING, LATCH_TAU, LATCH_OFFSET, CLOCK_VT, STEP, START) xs2 (tick, m2, slave_ck, s2);
    latch #(LATCH_GAIN, LATCH_SWING, LATCH_TAU, LATCH_OFFSET, CLOCK_VT, STEP, START) xm3 (tick, s2, ck, m3);
    latch #(LATCH_GAIN, LATCH_SWING, LATCH_TAU, LATCH_OFFSET, CLOCK_VT, STEP, START) xs3 (tick, m3, slave_ck, s3);
endmodule

// PRESCALER
// The core's own bench drives the followers directly: with core_only set, ckin stands in for
// the limiter's output.
module prescaler #(
    parameter real STEP = 4e-13,
    parameter real LIMITER_GAIN = 4.0,
    parameter real LIMITER_SWING = 0.6,
    parameter real LIMITER_TAU = 8e-12,
    parameter real FOLLOWER_LOSS = 0.8,
    parameter real FOLLOWER_TAU = 3e-12,
    parameter real LATCH_GAIN = 1.8,
    parameter real LATCH_SWING = 0.19,
    parameter real FIX_GAIN = 3.0,
    parameter real FIX_SWING = 0.21,
    parameter real LATCH_TAU = 10e-12,
    parameter real LATCH_OFFSET = 0.02,
    parameter real FIX_OFFSET = -0.01,
    parameter real CLOCK_VT = 0.026,
    parameter real BUFFER_GAIN = 0.75,
    parameter real BUFFER_BOOST = 2.0,
    parameter real BUFFER_SHIFT_TAU = 4e-10,
    parameter real BUFFER_SWING = 0.25,
    parameter real BUFFER_TAU = 10e-12
) (
    input  logic tick,
    input  logic core_only,
    input  wire real vin,
    input  wire real ckin,
    output wire real ck,
    output wire real m1, s1, m2, s2, m3, s3,
    output real  vout
);
    wire real y, clock;

    limiter #(LIMITER_GAIN, LIMITER_SWING, LIMITER_TAU, STEP) xlimiter (tick, vin, y);
    assign clock = core_only ? ckin : y;
    divider_core #(STEP, FOLLOWER_LOSS, FOLLOWER_TAU, LATCH_GAIN, LATCH_SWING, FIX_GAIN, FIX_SWING,
                   LATCH_TAU, LATCH_OFFSET, FIX_OFFSET, CLOCK_VT) xcore (tick, clock, ck, m1, s1, m2, s2, m3, s3);
    outbuf #(BUFFER_GAIN, BUFFER_BOOST, BUFFER_SHIFT_TAU, BUFFER_SWING, BUFFER_TAU, STEP) xbuffer (tick, s3, vout);
endmodule
