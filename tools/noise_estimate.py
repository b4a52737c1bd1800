#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "noise.md"
CORNER = "tt"
F_OUT = 4e9
OFFSET_CLOSE_IN = 100e6
CROSSINGS = 48

FIGURES = {
    "noise_limiter": ["limiter_noise_v", "below_band_noise_v", "above_band_noise_v", "density_24g_v_per_rthz",
                      "input_density_24g_v_per_rthz", "gain_24g", "density_100m_v_per_rthz", "density_100g_v_per_rthz"],
    "noise_latch": ["output_current_ma", "output_noise_a", "gm_24g_s", "gm_1g_s", "gm_100g_s",
                    "input_density_24g_v_per_rthz", "latch_noise_v"],
    "clock_slope": ["crossings_40mv", "slope_40mv_v_per_s", "crossings_100mv", "slope_100mv_v_per_s",
                    "crossings_700mv", "slope_700mv_v_per_s"],
}
AMPLITUDES = [40, 100, 700]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
RUN_FOLDER = re.compile(r"runs in (\S+)")


def command(bench):
    return ["signoff", "sim", "signoff/prescaler.toml", bench, "--corner", CORNER, "-j", "1"]


def run_bench(bench):
    done = subprocess.run(command(bench), cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        sys.exit(f"{bench}: signoff sim exited with {done.returncode}\n{output}")
    folder = RUN_FOLDER.search(output)
    if not folder:
        sys.exit(f"{bench}: signoff sim named no run folder\n{output}")
    log = ROOT / folder.group(1) / bench / CORNER / "run.log"
    if not log.is_file():
        sys.exit(f"{bench}: no run log at {log}")
    return parse(bench, log)


def parse(bench, log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            sys.exit(f"{bench}: {name} printed twice with different values in {log}")
        found[name] = value
    figures = {}
    for name in FIGURES[bench]:
        if name not in found:
            sys.exit(f"{bench}: figure {name} missing or unparsed in {log}")
        if not math.isfinite(found[name]):
            sys.exit(f"{bench}: figure {name} is not finite in {log}")
        figures[name] = found[name]
    return figures


def check(limiter, latch, slope):
    for bench, figures in (("noise_limiter", limiter), ("noise_latch", latch), ("clock_slope", slope)):
        for name, value in figures.items():
            if value <= 0:
                sys.exit(f"{bench}: {name} = {value} where only a positive figure makes sense")
    for amplitude in AMPLITUDES:
        count = slope[f"crossings_{amplitude}mv"]
        # a glitch or a missed crossing means the secant slopes are not those of a clean clock
        if count != CROSSINGS:
            sys.exit(f"clock_slope: {count:g} crossings at {amplitude} mV, expected {CROSSINGS}")


def floor_dbc(sigma_t):
    return 10 * math.log10(2 * math.pi ** 2 * F_OUT * sigma_t ** 2)


def close_in_dbc(density, slope):
    return 10 * math.log10((2 * math.pi * F_OUT / slope) ** 2 * density ** 2 / 2)


def write_report(limiter, latch, slope):
    v_limiter = limiter["limiter_noise_v"]
    v_latch = latch["latch_noise_v"]
    v_total = math.hypot(v_limiter, v_latch)
    sigma = {a: v_total / slope[f"slope_{a}mv_v_per_s"] for a in AMPLITUDES}
    slope_100 = slope["slope_100mv_v_per_s"]
    close_in = close_in_dbc(limiter["density_100m_v_per_rthz"], slope_100)

    limiter_kind = "estimate from .noise, schematic limiter and bias, extracted core as the limiter's load"
    latch_kind = "estimate from .noise, schematic latch, bias and clock follower"
    slope_kind = "transient, schematic limiter and bias, extracted core"
    derived_kind = "computed from the rows above"
    source_density = math.sqrt(4 * 1.380649e-23 * 300.15 * 100)

    rows = [
        ("limiter and follower noise at the first clock pair's bases, 1 to 100 GHz",
         f"{v_limiter * 1e3:.3f} mV rms", limiter_kind),
        ("its density at 24 GHz", f"{limiter['density_24g_v_per_rthz'] * 1e9:.2f} nV/rtHz", limiter_kind),
        ("the same referred to the source's open-circuit differential voltage (the source's own 100 ohm "
         f"gives {source_density * 1e9:.2f})", f"{limiter['input_density_24g_v_per_rthz'] * 1e9:.2f} nV/rtHz",
         limiter_kind),
        ("below the band, 10 MHz to 1 GHz", f"{limiter['below_band_noise_v'] * 1e3:.3f} mV rms", limiter_kind),
        ("its density at 100 MHz", f"{limiter['density_100m_v_per_rthz'] * 1e9:.2f} nV/rtHz", limiter_kind),
        ("above the band, 100 to 400 GHz", f"{limiter['above_band_noise_v'] * 1e3:.3f} mV rms", limiter_kind),
        ("latch noise referred to its clock pair's differential base voltage, 1 to 100 GHz",
         f"{v_latch * 1e3:.3f} mV rms", latch_kind),
        ("its density at 24 GHz", f"{latch['input_density_24g_v_per_rthz'] * 1e9:.2f} nV/rtHz", latch_kind),
        ("clock pair transconductance at 1, 24 and 100 GHz",
         f"{latch['gm_1g_s'] * 1e3:.2f}, {latch['gm_24g_s'] * 1e3:.2f}, {latch['gm_100g_s'] * 1e3:.2f} mS", latch_kind),
        ("both together", f"{v_total * 1e3:.3f} mV rms", derived_kind),
    ]
    for amplitude in AMPLITUDES:
        value = slope[f"slope_{amplitude}mv_v_per_s"]
        rows.append((f"clock slope at the bases' zero crossing, {amplitude} mV in",
                     f"{value:.3e} V/s ({value * 1e-9:.1f} mV/ps)", slope_kind))
    for amplitude in AMPLITUDES:
        rows.append((f"additive jitter sigma_t, {amplitude} mV in", f"{sigma[amplitude] * 1e15:.1f} fs rms",
                     derived_kind))
    for amplitude in AMPLITUDES:
        rows.append((f"phase-noise floor at 4 GHz, {amplitude} mV in", f"{floor_dbc(sigma[amplitude]):.1f} dBc/Hz",
                     derived_kind))
    rows.append(("close-in part from the noise below the band, 100 MHz offset, 100 mV in",
                 f"{close_in:.1f} dBc/Hz", derived_kind))

    out = [
        "# Noise of the prescaler",
        "",
        "Generated by tools/noise_estimate.py (`make noise`). ngspice has no periodic noise analysis and its "
        "devices are silent in transient, so the prescaler's additive jitter is an estimate from .noise at rest "
        "points and the clock slope from a transient. Every figure is at tt (3.3 V, 27 C).",
        "",
        f"At 100 mV in we estimate {sigma[100] * 1e15:.0f} fs rms of additive jitter on each output edge and a "
        f"phase-noise floor of {floor_dbc(sigma[100]):.1f} dBc/Hz at the 4 GHz output.",
        "",
        "## Figures",
        "",
        "| figure | value | kind |",
        "|---|---|---|",
    ]
    out += [f"| {name} | {value} | {kind} |" for name, value, kind in rows]
    out += [
        "",
        "Each bench ran once, one after the other:",
        "",
        "| bench | deck | command |",
        "|---|---|---|",
    ]
    decks = {"noise_limiter": "benches/blocks/noise_limiter.sp", "noise_latch": "benches/blocks/noise_latch.sp",
             "clock_slope": "benches/blocks/clock_slope.sp"}
    out += [f"| {bench} | {decks[bench]} | `{' '.join(command(bench))}` |" for bench in FIGURES]
    out += [
        "",
        "## Method",
        "",
        "An output edge of divp/divn is set by one crossing of S3's differential clock, so a noise voltage v at "
        "its clock pair's bases at that moment moves the edge by v / slope. Two independent parts of v are added "
        "in power. The first is what the limiter and the clock follower put on the bases, read at the first "
        "clock pair (xcore.k1p, xcore.k1n), where clock_slope also reads the slope. That pair is flip-flop 1's, "
        "with five clock bases on a 1.25 mA follower, while S3 is clocked from k3p/k3n, three bases on a 0.8 mA "
        "follower, so both figures are k1's and not exactly S3's. The first part "
        "includes the base current noise of the latches on that pair. The second is the latch's own noise "
        "referred to its clock pair. Both of its clock bases sit on one node, so the differential drive is ideal "
        "and its base current noise is not counted twice. The latch rests at a balanced clock (both clock bases "
        "at vck) with its data switched, and its outputs are held at mid-swing, where the hold pair is balanced "
        "as it is at an output edge. With open outputs a latch at a balanced clock simply follows its data, "
        "so it has no rest point that moves with the clock. The differential current into the held outputs "
        "carries the track clock device's current and the noise of every device and load at the outputs. It is "
        "divided by the "
        "clock pair's transconductance at 24 GHz, because the 24 GHz clock is what moves the edge. The latch is "
        "the schematic, since the drawn core is flat after extraction. The C-only extraction adds only "
        "capacitance, which is noiseless, so the drawn latch has the same noise sources. Both parts are "
        "integrated from 1 to 100 GHz, which holds the clock and everything the latch outputs follow (106 ohm "
        "against 30 to 40 fF, a pole near 45 GHz by hand). Neither is weighted by that pole, so both lean high. "
        "Noise below 1 GHz moves the edges slowly and appears as close-in phase noise instead, "
        "L(f) = (2 pi f0 / slope)^2 S_v(f) / 2. Below the 400 MHz corner of the follower's coupling, its two "
        "2 kohm base resistors alone give 8.1 nV/rtHz differential by hand.",
        "",
        "Every output edge, rising and falling, carries its own sigma_t, so both edges count. The output phase "
        "is sampled at 2 f0 and is white up to f0, which gives S_phi = (2 pi f0 sigma_t)^2 / f0 and "
        "L = S_phi / 2 = 2 pi^2 f0 sigma_t^2 with f0 = 4 GHz. A phase detector that uses only the rising "
        "edges sees 3 dB more.",
        "",
        "## Left out",
        "",
        "- The output buffer's noise, which adds to the edges at outp/outn.",
        "- The bias's noise beyond what reaches the differential clock and outputs at the rest points. A slow "
        "change of the tail currents moves the latch delay and the limiter's gain, which .noise cannot show.",
        "- Flicker noise and its upconversion. The band starts at 1 GHz, and a rest-point .noise mixes nothing "
        "to the carrier.",
        "- Cyclostationary noise. Shot noise follows each device's current through the cycle, while .noise "
        "sees only the rest point and the transient sees noise only as a mean.",
        "- The 50 ohm source's own noise (noiseless in the bench, since it belongs to the VCO), the supply's "
        "noise, mismatch and the other corners.",
        "- The noise of the latches other than S3, which reaches an output edge only when its data arrives late.",
        "",
    ]
    REPORT.write_text("\n".join(out))
    return sigma, v_total


def main():
    results = {bench: run_bench(bench) for bench in FIGURES}
    check(results["noise_limiter"], results["noise_latch"], results["clock_slope"])
    sigma, v_total = write_report(results["noise_limiter"], results["noise_latch"], results["clock_slope"])
    print(f"noise at the bases {v_total * 1e3:.3f} mV rms; sigma_t {sigma[100] * 1e15:.1f} fs at 100 mV, "
          f"floor {floor_dbc(sigma[100]):.1f} dBc/Hz; wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
