// Testbench of the prescaler model: a sine or a linear chirp behind the limiter, sampled to a file.
`timescale 1fs / 1fs
`include "params.svh"

module prescaler_tb;
    localparam real PI = 3.141592653589793;
    localparam integer STEP_FS = 400;
    localparam real STEP = STEP_FS * 1e-15;

    logic tick = 1'b0;
    logic core_only = 1'b0;
    real vin, ck, vout;
    real m1, s1, m2, s2, m3, s3;
    real fin, fstop, amplitude, duration, frequency, phase, time_s;
    integer samples, every, file, step;
    string out;

    prescaler #(
        .STEP(STEP),
        .LIMITER_GAIN(LIMITER_GAIN), .LIMITER_SWING(LIMITER_SWING), .LIMITER_TAU(LIMITER_TAU),
        .FOLLOWER_LOSS(FOLLOWER_LOSS), .FOLLOWER_TAU(FOLLOWER_TAU),
        .LATCH_GAIN(LATCH_GAIN), .LATCH_SWING(LATCH_SWING), .FIX_GAIN(FIX_GAIN), .FIX_SWING(FIX_SWING),
        .LATCH_TAU(LATCH_TAU), .LATCH_OFFSET(LATCH_OFFSET), .FIX_OFFSET(FIX_OFFSET), .CLOCK_VT(CLOCK_VT),
        .BUFFER_GAIN(BUFFER_GAIN), .BUFFER_BOOST(BUFFER_BOOST), .BUFFER_SHIFT_TAU(BUFFER_SHIFT_TAU),
        .BUFFER_SWING(BUFFER_SWING), .BUFFER_TAU(BUFFER_TAU)
    ) dut (.tick(tick), .core_only(core_only), .vin(vin), .ckin(vin), .ck(ck),
           .m1(m1), .s1(s1), .m2(m2), .s2(s2), .m3(m3), .s3(s3), .vout(vout));

    initial begin
        if (!$value$plusargs("fin=%f", fin)) $fatal(1, "no +fin");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
        if (!$value$plusargs("duration=%f", duration)) $fatal(1, "no +duration");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
        if (!$value$plusargs("fstop=%f", fstop)) fstop = fin;
        if (!$value$plusargs("every=%d", every)) every = 3;
        // +core drives ckp - ckn directly with the source, as the core's own bench does
        if ($test$plusargs("core")) core_only = 1'b1;

        file = $fopen(out, "w");
        if (file == 0) $fatal(1, "cannot write %s", out);
        $fwrite(file, "time vsrc vck vcore vout vs1 vm2 vs2 vm3 vs3\n");

        // SOURCE
        // The phase is integrated, so a chirp's frequency runs linearly from fin to fstop.
        phase = 0.0;
        vin = 0.0;
        samples = $rtoi(duration / STEP);
        for (step = 0; step <= samples; step = step + 1) begin
            time_s = step * STEP;
            if (step % every == 0)
                $fwrite(file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", time_s, vin, ck, s3,
                        vout, s1, m2, s2, m3, s3);
            frequency = fin + (fstop - fin) * time_s / duration;
            phase = phase + 2.0 * PI * frequency * STEP;
            vin = amplitude * $sin(phase);
            #(STEP_FS / 2) tick = 1'b1;
            #(STEP_FS / 2) tick = 1'b0;
        end
        $fclose(file);
        $finish;
    end
endmodule
