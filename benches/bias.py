import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netlist import NetlistError, subcircuits  # noqa: E402

HELPER = "xhelper"
RUN_DECK = "bias_loop.sp"
RUN_LOG = "bias_loop.log"
RESULT = "bias_loop.txt"


def fail(message):
    print(f"bias.py: {message}", file=sys.stderr)
    sys.exit(1)


def definitions(text):
    try:
        return subcircuits(text)
    except NetlistError as error:
        fail(str(error))


def broken_bias(found):
    # The copy takes the helper's base out on port loopx and the node that drove it on loopy.
    if "bias" not in found:
        fail("no subcircuit bias in the netlist")
    ports, body = found["bias"]
    body = list(body)
    helpers = [index for index, line in enumerate(body) if line.split()[0] == HELPER]
    if len(helpers) != 1:
        fail(f"found {len(helpers)} instances named {HELPER} in the bias subcircuit, expected one")
    tokens = body[helpers[0]].split()
    if len(tokens) < 5:
        fail(f"cannot read the terminals of {HELPER}: {body[helpers[0]]}")
    driver = tokens[2]
    tokens[2] = "loopx"
    body[helpers[0]] = " ".join(tokens)
    body.append(f"vloopwire {driver} loopy 0")
    return "\n".join([f".subckt bias_loop {' '.join(ports)} loopx loopy", *body, ".ends bias_loop"])


def require(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no subcircuit {', '.join(missing)} in the netlist")


LOADS = """
* SUPPLY AND REFERENCE
vsupply vcc 0 {vdd}
iref vcc iref dc 200u
xbias vcc 0 iref vbt vfb vin loopx loopy bias_loop

* LOOP PROBE
vinj loopx loopy dc 0 ac 1
iinj 0 loopx dc 0 ac 0

* LIMITER, INPUTS ON THE 50 OHM SOURCE
rsrcp inp 0 50
rsrcn inn 0 50
xlim vcc 0 inp inn ckp ckn vbt vin limiter

* DIVIDER CORE ON THE LIMITER
* With the clock at rest the ring sits at its balanced point, which .ac linearises; the tails
* load vbt the same way in any state.
xcore vcc 0 ckp ckn qp qn vbt vfb divcore

* OUTPUT BUFFER ON THE LAST LATCH
xbuf vcc 0 qp qn outp outn vbt vfb outbuf
rload outp outn 100
cload outp outn 50f
"""

CONTROL = """
.control
set num_threads=1
op
let vbt_op = v(vbt)
echo vbt_op = $&vbt_op
* voltage injection
ac dec 40 1e3 1e11
let tv = -v(loopy)/v(loopx)

* current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1e3 1e11
let iy = -i(vinj)
let ti = -iy/(iy + 1)

* Middlebrook's combination, equal to Tian's loop gain
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata {result} loop_re loop_im
echo bias loop done
.endc
.end
"""


def margins(rows):
    # Tian's loop gain as rows of (frequency, real, imaginary); the worst unity crossing counts.
    freq = [row[0] for row in rows]
    gain = [math.hypot(row[1], row[2]) for row in rows]
    phase = [math.degrees(math.atan2(rows[0][2], rows[0][1]))]
    for row in rows[1:]:
        step = math.degrees(math.atan2(row[2], row[1])) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    if gain[0] <= 1:
        fail(f"loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, not above 1")
    if abs(phase[0]) > 30:
        fail(f"loop phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, so the loop is not negative feedback")
    found = []
    for index in range(1, len(rows)):
        if gain[index - 1] >= 1 > gain[index]:
            share = math.log(gain[index - 1]) / (math.log(gain[index - 1]) - math.log(gain[index]))
            unity = freq[index - 1] * (freq[index] / freq[index - 1]) ** share
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            found.append((180 + angle, unity))
    if not found:
        fail("the loop gain never falls through 1 in the swept range")
    return min(found)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; run this bench through signoff")

    cells = netlist.read_text()
    found = definitions(cells)
    require(found, ["limiter", "divcore", "outbuf"])
    deck = "\n".join(
        [
            "bias mirror loop gain at the beta-helper",
            f'.include "{header}"',
            cells,
            broken_bias(found),
            LOADS,
            CONTROL.replace("{result}", RESULT),
        ]
    )
    (folder / RUN_DECK).write_text(deck)
    (folder / RESULT).unlink(missing_ok=True)

    with open(folder / RUN_LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / RUN_LOG).read_text()
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / RUN_LOG}")
    trouble = re.findall(r"(?im)^.*(error|singular|timestep too small|aborted|transient op).*$", text)
    if trouble or "bias loop done" not in text:
        fail(f"ngspice run is not clean ({trouble[:1]}); see {folder / RUN_LOG}")
    vbt = re.search(r"vbt_op = (\S+)", text)
    if not vbt or not 0.9 < float(vbt.group(1)) < 1.5:
        fail(f"operating point of vbt is off ({vbt.group(1) if vbt else 'missing'}); see {folder / RUN_LOG}")

    rows = []
    for line in (folder / RESULT).read_text().split("\n"):
        numbers = line.split()
        if numbers:
            if len(numbers) != 4:
                fail(f"garbled line in {RESULT}: {line}")
            rows.append((float(numbers[0]), float(numbers[1]), float(numbers[3])))
    if len(rows) < 100:
        fail(f"{RESULT} holds {len(rows)} points")

    margin, unity = margins(rows)
    print(f"vbt_op_v = {float(vbt.group(1)):.4f}")
    print(f"dc_loop_gain_db = {20 * math.log10(math.hypot(rows[0][1], rows[0][2])):.2f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.2f}")


if __name__ == "__main__":
    main()
