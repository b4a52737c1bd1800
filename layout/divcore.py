#!/usr/bin/env python3
"""Draws the divider core from the kit's fixed npn13G2 and ptap1 cells and the device file, into build/gds/divcore.gds.

The masters sit in the upper row, mirrored so that their loads face the slaves below. The
followers sit in the channel between the rows, each midway between its master's and its
slave's clock tracks, so both clock branches have the same length. Wires between cells run on
Metal4 (vertical) and Metal5 (horizontal); the cells use Metal1 to Metal3 and Metal4 pads only.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import follower                                       # noqa: E402
import latch                                          # noqa: E402
from devices import CORE, DEVICE_FILE, instances      # noqa: E402
from geometry import ROOT, Library                    # noqa: E402
from netlist import source_with_includes              # noqa: E402

OUT = ROOT / "build" / "gds" / "divcore.gds"
PINS = ROOT / "build" / "layout" / "pins.json"

BUDGET = 120.0               # core area budget, um on each side
GAP = 5.0                    # between columns
PITCH = 0.8                  # Metal3 track pitch under the coupling caps
DATA_PITCH = 1.3             # Metal5 track pitch below them
WIRE = 0.3
EDGE = 4.0                   # room left of the first column for the supply and reference risers
RISER = 6.7                  # latch output risers, from a column centre
DATA = 10.55                 # latch data inputs of the lowest pair row

# latch instances: name, cell, flip-flop column, master or slave, data in, data out
LATCHES = [
    ("xm1", "latch_fix", 0, "master"),
    ("xs1", "latch", 0, "slave"),
    ("xm2", "latch", 1, "master"),
    ("xs2", "latch", 1, "slave"),
    ("xm3", "latch", 2, "master"),
    ("xs3", "latch", 2, "slave"),
]


class Placed:
    """A cell instance: masters are flipped top to bottom, slaves left to right."""

    def __init__(self, top, library, cell, pins, x, y, kind):
        self.pins, self.x, self.y, self.kind = pins, x, y, kind
        if kind == "master":
            top.place(cell, x, y, mirror_x=True)
        elif kind == "slave":
            top.place(cell, x, y, rotation=180, mirror_x=True)
        else:
            top.place(cell, x, y)

    def point(self, x, y):
        if self.kind == "master":
            return self.x + x, self.y - y
        if self.kind == "slave":
            return self.x - x, self.y + y
        return self.x + x, self.y + y

    def pin(self, port):
        layer, x, y = self.pins[port]
        return self.point(x, y)


def half_width(library, name):
    x0, _, x1, _ = library.bbox(name)
    return max(-x0, x1)


def main():
    if not DEVICE_FILE.is_file():
        sys.exit(f"no device file {DEVICE_FILE}; run layout/devices.py first")
    sizes = instances(source_with_includes(CORE))
    library = Library(DEVICE_FILE)
    pins = {}
    _, pins["follower"] = follower.draw(library, sizes["follower"])
    _, pins["follower_fix"] = follower.draw(library, sizes["follower_fix"], "follower_fix")
    clock_x = abs(pins["follower"]["op"][1])
    for name in ("latch", "latch_fix"):
        _, pins[name] = latch.draw(library, sizes[name], name, clock_span=clock_x + 0.5)
    PINS.parent.mkdir(parents=True, exist_ok=True)
    PINS.write_text(json.dumps(pins, indent=1))
    for name in ("follower", "follower_fix", "latch", "latch_fix"):
        library.write(OUT.with_name(f"{name}.gds"), name)
    top = library.new("divcore")
    draw_core(top, library, pins, clock_x)
    library.write(OUT, "divcore")
    x0, y0, x1, y1 = library.bbox("divcore")
    width, height = x1 - x0, y1 - y0
    print(f"divcore: {width:.1f} um by {height:.1f} um")
    if width > BUDGET or height > BUDGET:
        sys.exit(f"divcore is {width:.1f} by {height:.1f} um, over the {BUDGET:g} by {BUDGET:g} um core budget")


class Wires:
    """Top-level wiring: Metal4 runs vertical, Metal3 horizontal in the channel, Metal5 along the rows.

    The Metal4 runs are kept, so that two nets that would touch are found here first.
    """

    def __init__(self, top):
        self.top = top
        self.verticals = []

    def vertical(self, net, x, y0, y1):
        self.top.wire("m4", [(x, y0), (x, y1)], WIRE)
        self.verticals.append((net, x, min(y0, y1), max(y0, y1)))

    def horizontal(self, net, y, x0, x1, layer="m3"):
        self.top.wire(layer, [(x0, y), (x1, y)], WIRE)

    def check(self):
        for index, (net, x, y0, y1) in enumerate(self.verticals):
            for other, ox, oy0, oy1 in self.verticals[index + 1:]:
                if net != other and abs(x - ox) < 0.57 and y0 < oy1 + 0.5 and oy0 < y1 + 0.5:
                    raise ValueError(f"Metal4 runs of {net} at x {x:.2f} and {other} at x {ox:.2f} clash")


def columns(library):
    """Column centres; the gap after the first column keeps the clock split points clear of column 2's runs."""
    half = {name: half_width(library, name) for name in ("latch", "latch_fix", "follower", "follower_fix")}
    widths = [max(half["latch_fix"], half["latch"], half["follower_fix"]),
              max(half["latch"], half["follower"]), max(half["latch"], half["follower"])]
    offset = -3.5                                   # (c1 + c3) / 2 - c2
    second_gap = GAP
    first_gap = second_gap + widths[2] - widths[0] - 2 * offset
    centres = [EDGE + widths[0]]
    centres.append(centres[0] + widths[0] + first_gap + widths[1])
    centres.append(centres[1] + widths[1] + second_gap + widths[2])
    return centres, centres[2] + widths[2] + 1.0


def track_slots(low, high, forbidden, count):
    """count Metal3 track heights from low upwards, each clear of the forbidden heights."""
    slots, y = [], low
    while len(slots) < count:
        if y > high:
            raise ValueError(f"the channel holds only {len(slots)} of {count} tracks")
        if all(abs(y - bad) >= 0.65 for bad in forbidden):
            slots.append(y)
        y = round(y + PITCH, 3)
    return slots


def draw_core(top, library, pins, clock_x):
    wires = Wires(top)
    centres, right = columns(library)
    left = 0.0
    latch_pins = pins["latch"]
    _, _, _, latch_top = library.bbox("latch")
    _, _, _, fix_top = library.bbox("latch_fix")
    boxes = [library.bbox(name) for name in ("follower", "follower_fix")]
    follower_bottom = min(box[1] for box in boxes)
    follower_top = max(box[3] for box in boxes)
    drop = clock_x + 1.35                            # clock input drops onto the coupling caps

    # ROWS: slaves with their top edge on y = 0, masters with their tail rows level above the channel
    slave_y = -latch_top
    follower_y = 3.6 - follower_bottom
    master_y = follower_y + follower_top + 0.9 + fix_top

    masters, slaves, followers = [], [], []
    for column, centre in enumerate(centres):
        cell = "latch_fix" if column == 0 else "latch"
        masters.append(Placed(top, library, cell, pins[cell], centre, master_y, "master"))
        slaves.append(Placed(top, library, "latch", latch_pins, centre, slave_y, "slave"))
        branch = "follower_fix" if column == 0 else "follower"
        followers.append(Placed(top, library, branch, pins[branch], centre, follower_y, "plain"))

    # CLOCK LINES
    # Each follower emitter joins its clock line halfway between the master's and the slave's clock
    # tracks, so both branches have the same length.
    taps = []
    for column, centre in enumerate(centres):
        for side, master_port, slave_port, net, riser in ((1, "ckp", "ckn", f"k{column + 1}p", "op"),
                                                          (-1, "ckn", "ckp", f"k{column + 1}n", "on")):
            x = centre + side * clock_x
            upper = masters[column].pin(master_port)[1]
            lower = slaves[column].pin(slave_port)[1]
            middle = (upper + lower) / 2
            rise_x, rise_y = followers[column].pin(riser)
            if abs(rise_x - x) > 1e-6 or middle < rise_y:
                raise ValueError(f"{net}: the follower's emitter riser does not reach its clock line")
            wires.vertical(net, x, lower, upper)
            top.via(x, upper, "m3", "m4")
            top.via(x, lower, "m3", "m4")
            top.wire("m2", [(x, rise_y), (x, middle)], 0.3)
            top.via(x, middle, "m2", "m4")
            top.label("m4", net, x, middle)
            taps.append(middle)

    # CHANNEL TRACKS
    # Data and supplies run on Metal5 below the coupling caps, each data pair split by a quiet
    # track so that no long run lies beside its own complement. The clock tree and the short
    # master jogs run on Metal3 under the caps, clear of the clock taps.
    low_names = ["a_jog", "q1p", "vcc", "q1n", "fgnd", "q2p", "vcc_2", "q2n", "gnd_2", "qp", "vfb", "qn"]
    stacks = follower_y + 9.0
    track = {name: 1.2 + DATA_PITCH * index for index, name in enumerate(low_names)}
    if max(track.values()) > stacks - 0.8:
        raise ValueError("the Metal5 tracks reach the followers' top-plate stacks")
    # clock polarities apart, the short master jogs between them
    ck_names = ["branch_p", "meander_p", "feed_p", "m_jog", "feed_n", "meander_n", "branch_n"]
    plate_low = follower_y + 9.68 + 0.5
    channel_top = follower_y + follower_top - 0.5
    track.update(zip(ck_names, track_slots(plate_low, channel_top, taps, len(ck_names))))
    metal5 = set(low_names)

    def layer(name):
        return "m5" if name in metal5 else "m3"

    def land(x, name):
        top.via(x, track[name], "m4", layer(name)) if layer(name) == "m5" else top.via(x, track[name], "m3", "m4")

    # CLOCK TREE: a feed from the left edge to a split point, equal branches to the three caps
    for side, suffix in ((1, "p"), (-1, "n")):
        net = "ck" + suffix
        feed, branch, meander = track["feed_" + suffix], track["branch_" + suffix], track["meander_" + suffix]
        targets = [centre + side * drop for centre in centres]
        split = (targets[0] + targets[2]) / 2
        wires.horizontal(net, feed, left, split)
        top.via(split, feed, "m3", "m4")
        wires.vertical(net, split, branch, feed)
        top.via(split, branch, "m3", "m4")
        wires.horizontal(net, branch, targets[0], targets[2])
        for column in (0, 2):
            top.via(targets[column], branch, "m3", "m5")
        # the middle cap's branch runs out along the feed and back on its own track
        reach = split - targets[0] + abs(feed - branch)
        middle = targets[1]
        out = (reach - abs(feed - meander) - abs(split - middle)) / 2
        turn = split + out if middle <= split else split - out
        wires.horizontal(net, feed, split, turn)
        top.via(turn, feed, "m3", "m4")
        wires.vertical(net, turn, meander, feed)
        top.via(turn, meander, "m3", "m4")
        wires.horizontal(net, meander, middle, turn)
        top.via(middle, meander, "m3", "m5")
        top.label("m3", net, left + 0.3, feed)

    # DATA: master to slave in each column
    for column, centre in enumerate(centres):
        for side, out_port, in_port in ((1, "qp", "dp"), (-1, "qn", "dn")):
            net = f"m{column + 1}{out_port[1]}"
            start = masters[column].pin(out_port)
            target = slaves[column].pin(in_port)
            x_down = centre + side * (RISER + 1.5)
            wires.vertical(net, start[0], track["m_jog"], start[1])
            land(start[0], "m_jog")
            wires.horizontal(net, track["m_jog"], start[0], x_down, layer("m_jog"))
            land(x_down, "m_jog")
            wires.vertical(net, x_down, track["a_jog"], track["m_jog"])
            land(x_down, "a_jog")
            wires.horizontal(net, track["a_jog"], x_down, target[0], layer("a_jog"))
            land(target[0], "a_jog")
            wires.vertical(net, target[0], target[1], track["a_jog"])
            top.label("m4", net, x_down, (track["a_jog"] + track["m_jog"]) / 2)

    # DATA: slave outputs up to the next masters; the last slave closes the ring on M1 and leaves at the right
    routes = {
        "q1p": (slaves[0].pin("qp"), [masters[1].pin("dp"), masters[0].pin("ap")]),
        "q1n": (slaves[0].pin("qn"), [masters[1].pin("dn"), masters[0].pin("an")]),
        "q2p": (slaves[1].pin("qp"), [masters[2].pin("dp"), masters[0].pin("bn")]),
        "q2n": (slaves[1].pin("qn"), [masters[2].pin("dn"), masters[0].pin("bp")]),
        "qp": (slaves[2].pin("qp"), [masters[0].pin("dn")]),
        "qn": (slaves[2].pin("qn"), [masters[0].pin("dp")]),
    }
    for net, (start, targets) in routes.items():
        y = track[net]
        wires.vertical(net, start[0], start[1], y)
        land(start[0], net)
        xs = [start[0]] + [target[0] for target in targets] + ([right] if net in ("qp", "qn") else [])
        wires.horizontal(net, y, min(xs), max(xs), layer(net))
        for target in targets:
            land(target[0], net)
            wires.vertical(net, target[0], y, target[1])
        top.label(layer(net), net, right - 0.3 if net in ("qp", "qn") else start[0], y)

    # SUPPLIES AND REFERENCES
    for placed in masters + slaves + followers:
        x, y = placed.pin("vcc")
        wires.vertical("vcc", x, y, track["vcc"])
        land(x, "vcc")
    for placed in followers:
        for port, name in (("vfb", "vfb"), ("gnd", "fgnd")):
            x, y = placed.pin(port)
            wires.vertical(port, x, track[name], y)
            land(x, name)
    for name in ("vcc", "vcc_2"):
        wires.horizontal("vcc", track[name], left + 2.4, right, "m5")
    for name in ("fgnd", "gnd_2"):
        wires.horizontal("gnd", track[name], left + 1.5, right, "m5")
    wires.horizontal("vfb", track["vfb"], left, right, "m5")
    top.label("m5", "vfb", left + 0.3, track["vfb"])

    rails = {}
    for row in (masters, slaves):
        for port in ("vbt", "gnd"):
            ys = {round(placed.pin(port)[1], 3) for placed in row}
            if len(ys) != 1:
                raise ValueError(f"{port} pads of a row are not level")
            y = ys.pop()
            for placed in row:
                top.via(placed.pin(port)[0], y, "m4", "m5")
            wires.horizontal(port, y, left + (0.6 if port == "vbt" else 1.5), right, layer="m5")
            rails.setdefault(port, []).append(y)
    risers = ((0.6, "vbt", [], []), (1.5, "gnd", [track["fgnd"], track["gnd_2"]], rails["gnd"]),
              (2.4, "vcc", [track["vcc"], track["vcc_2"]], []))
    for x, port, channel, _ in risers:
        row_ys = rails.get(port, [])
        ys = row_ys + channel
        wires.vertical(port, left + x, min(ys), max(ys))
        for y in row_ys:
            top.via(left + x, y, "m4", "m5")
        for y in channel:
            top.via(left + x, y, "m4", "m5")
        top.label("m4", port, left + x, (min(ys) + max(ys)) / 2)
    wires.check()


if __name__ == "__main__":
    main()
