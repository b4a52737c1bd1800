"""Current-mode latch: loads, track and hold pairs, clock devices, tails with emitter resistors.

Drawn with its loads at the top and its tails at the bottom. The left half carries qn and the
right half qp, and each differential pair is a mirror image about x = 0.
"""

from geometry import Npn, Resistor, device_name

PITCH = Npn.PITCH_X
STUB = 0.3                   # Metal1 and Metal2 stub width
TRACK = 0.3                  # Metal3 track width
TRACK_PITCH = 0.7
BASE_STUB = -0.6             # stub offsets from a device's centre line
EMITTER_STUB = 0.6


def roles(sizes):
    """The latch's devices sorted by what they do, from its subcircuit's instances."""
    found = {"track_clock": [], "hold_clock": [], "tail": [], "emitter": {}, "track_emitter": {}}
    for name, (kind, values, nodes) in sorted(sizes.items()):
        if kind == "npn13g2":
            collector, base, emitter = nodes[:3]
            if base == "ckp":
                found["track_clock"].append(emitter)
            elif base == "ckn":
                found["hold_clock"].append(emitter)
            elif base == "vbt":
                found["tail"].append(emitter)
        else:
            first, second = nodes[:2]
            device = device_name(kind, values["w"], values["l"])
            if first == "vcc":
                found["common"] = device
            elif first == "top" and second in ("qp", "qn"):
                found["load"] = device
            elif second == "gnd":
                found["emitter"][first] = device
            elif second == "ec":
                found["track_emitter"][first] = device
    return found


def centred(count):
    return [(index - (count - 1) / 2) * PITCH for index in range(count)]


def track(cell, layer, y, xs):
    cell.wire(layer, [(min(xs), y), (max(xs), y)], TRACK)


def draw_tails(cell, devices, pins, y_tail, ec_y):
    """Tail row: devices, emitter resistors below, vbt track, gnd rail; returns the x of the row's right end."""
    library = cell.library
    tails = devices["tail"]
    xs = centred(len(tails))
    vbt_y = y_tail + Npn.BOTTOM - 0.5
    contact_y = vbt_y - 0.8
    gnd_y = None
    for x, emitter in zip(xs, tails):
        npn = Npn(cell, x, y_tail)
        cell.wire("m1", [(x + BASE_STUB, npn.b[1]), (x + BASE_STUB, vbt_y)], STUB)
        cell.via(x + BASE_STUB, vbt_y, "m1", "m3")
        cell.wire("m1", [(x - 0.4, npn.c[1]), (x - 0.4, ec_y)], STUB)
        cell.via(x - 0.4, ec_y, "m1", "m3")

        # emitter resistor hangs below the vbt track
        name = devices["emitter"][emitter]
        probe = Resistor.measure(library, name)
        resistor = Resistor(cell, name, x + EMITTER_STUB, contact_y - probe["high"])
        cell.wire("m2", [(x + EMITTER_STUB, npn.e[1]), (x + EMITTER_STUB, resistor.top[1])], STUB)
        cell.via(x + EMITTER_STUB, resistor.top[1], "m1", "m2")
        gnd_y = resistor.bottom[1] if gnd_y is None else min(gnd_y, resistor.bottom[1])
    track(cell, "m3", vbt_y, [x + BASE_STUB for x in xs])
    cell.via(xs[0] + BASE_STUB, vbt_y, "m3", "m4")
    pins["vbt"] = ("m4", xs[0] + BASE_STUB, vbt_y)
    return xs, gnd_y


def draw(library, sizes, name="latch"):
    cell = library.new(name)
    pins = {}
    devices = roles(sizes)
    track_clocks = devices["track_clock"]
    hold_clocks = devices["hold_clock"]

    # ROW HEIGHTS
    y_tail = 0.0
    ec_y = y_tail + Npn.TOP + 0.5
    series = [emitter for emitter in track_clocks if emitter in devices["track_emitter"]]
    ect_y = {emitter: ec_y + TRACK_PITCH * (index + 1) for index, emitter in enumerate(series)}
    ckp_y = ec_y + TRACK_PITCH * (len(series) + 1)
    ckn_y = ckp_y + TRACK_PITCH
    y_clock = ckn_y + 0.5 - Npn.BOTTOM
    eh_y = y_clock + Npn.TOP + 0.5
    et_y = eh_y + TRACK_PITCH
    y_pair = et_y + 0.5 - Npn.BOTTOM

    # TAILS
    tail_xs, gnd_y = draw_tails(cell, devices, pins, y_tail, ec_y)
    ec_xs = [x - 0.4 for x in tail_xs]

    # CLOCK DEVICES
    # track clock devices in the middle, hold devices split to both ends
    order = (["hold"] * (len(hold_clocks) // 2) + ["track"] * len(track_clocks)
             + ["hold"] * (len(hold_clocks) - len(hold_clocks) // 2))
    clock_xs = centred(len(order))
    emitters = {"track": iter(track_clocks), "hold": iter(hold_clocks)}
    ck_xs = {"track": [], "hold": []}
    collector_xs = {"track": [], "hold": []}
    ect_xs = {}
    for x, kind in zip(clock_xs, order):
        npn = Npn(cell, x, y_clock)
        emitter = next(emitters[kind])
        base_y = ckp_y if kind == "track" else ckn_y
        cell.wire("m1", [(x + BASE_STUB, npn.b[1]), (x + BASE_STUB, base_y)], STUB)
        cell.via(x + BASE_STUB, base_y, "m1", "m3")
        ck_xs[kind].append(x + BASE_STUB)
        emitter_y = ect_y.get(emitter, ec_y)
        cell.wire("m2", [(x + EMITTER_STUB, npn.e[1]), (x + EMITTER_STUB, emitter_y)], STUB)
        cell.via(x + EMITTER_STUB, emitter_y, "m2", "m3")
        if emitter in ect_y:
            ect_xs[emitter] = [x + EMITTER_STUB]
        else:
            ec_xs.append(x + EMITTER_STUB)
        collector_y = et_y if kind == "track" else eh_y
        cell.wire("m1", [npn.c, (x, collector_y)], STUB)
        cell.via(x, collector_y, "m1", "m3")
        collector_xs[kind].append(x)

    # SERIES RESISTORS OF THE TRACK CLOCK EMITTERS, right of the tails
    x_resistor = max(tail_xs) + Npn.PITCH_X / 2 + 1.8
    for emitter in series:
        name = devices["track_emitter"][emitter]
        probe = Resistor.measure(library, name)
        resistor = Resistor(cell, name, x_resistor, ec_y - 0.8 - probe["high"])
        cell.wire("m1", [resistor.top, (x_resistor, ect_y[emitter])], STUB)
        cell.via(x_resistor, ect_y[emitter], "m1", "m3")
        ect_xs[emitter].append(x_resistor)
        side = x_resistor - resistor.width / 2 - 0.6
        cell.wire("m1", [resistor.bottom, (side, resistor.bottom[1]), (side, ec_y)], STUB)
        cell.via(side, ec_y, "m1", "m3")
        ec_xs.append(side)
        x_resistor += resistor.width + 2.4
    track(cell, "m3", ec_y, ec_xs)
    for emitter, xs in ect_xs.items():
        track(cell, "m3", ect_y[emitter], xs)
    for kind, y, port in (("track", ckp_y, "ckp"), ("hold", ckn_y, "ckn")):
        track(cell, "m3", y, ck_xs[kind])
        cell.via(ck_xs[kind][0], y, "m3", "m4")
        pins[port] = ("m4", ck_xs[kind][0], y)

    # TRACK AND HOLD PAIRS
    pair_x = {"track": 1.5 * PITCH, "hold": 0.5 * PITCH}
    emitter_xs = {"track": [], "hold": []}
    for kind in ("track", "hold"):
        for side in (-1, 1):
            x = side * pair_x[kind]
            npn = Npn(cell, x, y_pair)
            # emitter stubs on the outer side for the hold pair, the inner side for the track pair
            offset = -side * 0.5 if kind == "track" else side * 0.5
            stub_y = et_y if kind == "track" else eh_y
            cell.wire("m2", [(x + offset, npn.e[1]), (x + offset, stub_y)], STUB)
            cell.via(x + offset, stub_y, "m2", "m3")
            emitter_xs[kind].append(x + offset)
            if kind == "track":
                pin_x = x + side * 0.5
                cell.wire("m1", [(pin_x, npn.b[1]), (pin_x, y_pair - 2.6)], STUB)
                cell.via(pin_x, y_pair - 2.6, "m1", "m4")
                pins["dp" if side < 0 else "dn"] = ("m4", pin_x, y_pair - 2.6)
    track(cell, "m3", et_y, emitter_xs["track"] + collector_xs["track"])
    track(cell, "m3", eh_y, emitter_xs["hold"] + collector_xs["hold"])

    # collectors: qn on the left half, qp on the right
    for side in (-1, 1):
        cell.wire("m1", [(side * pair_x["hold"], y_pair + Npn.COLLECTOR), (side * pair_x["track"], y_pair + Npn.COLLECTOR)],
                  Npn.STRIP)

    # cross-coupled hold pair: qp over the right strip down to the left base, qn the mirror
    high, low = y_pair + 1.6, y_pair - 1.6
    tap, riser = 2.9, 0.35
    for side, net, upper, lower in ((1, "qp", "m2", "m3"), (-1, "qn", "m3", "m2")):
        cell.wire("m1", [(side * tap, y_pair + Npn.COLLECTOR + 0.12), (side * tap, high)], 0.4)
        cell.via(side * tap, high, "m1", upper)
        cell.wire(upper, [(side * tap, high), (side * riser, high)], STUB)
        cell.via(side * riser, high, *sorted((upper, lower)))
        cell.wire(lower, [(side * riser, high), (side * riser, low), (-side * tap, low)], STUB)
        cell.via(-side * tap, low, "m1", lower)
        cell.wire("m1", [(-side * tap, low), (-side * tap, y_pair + Npn.BASE - 0.12)], 0.4)

    # LOADS
    load = devices["load"]
    probe = Resistor.measure(library, load)
    load_y = y_pair + Npn.TOP + 1.0
    load_x = PITCH
    tops = []
    for side, port in ((-1, "qn"), (1, "qp")):
        resistor = Resistor(cell, load, side * load_x, load_y)
        cell.wire("m1", [(side * load_x, y_pair + Npn.COLLECTOR), resistor.bottom], STUB)
        pin_y = y_pair + 2.5
        cell.via(side * load_x, pin_y, "m1", "m4")
        pins[port] = ("m4", side * load_x, pin_y)
        tops.append(resistor.top)
    top_y = tops[0][1]
    cell.wire("m1", [(-load_x, top_y), (load_x, top_y)], 0.4)

    # common-mode resistor across the top, its right contact on the load top
    common = devices["common"]
    probe = Resistor.measure(library, common)
    rcm_y = top_y + 2.2
    rcm = Resistor(cell, common, probe["length"] / 2, rcm_y, rotation=90)
    cell.wire("m1", [rcm.bottom, (rcm.bottom[0], top_y)], STUB)
    cell.via(rcm.top[0], rcm.top[1], "m1", "m4")
    pins["vcc"] = ("m4", rcm.top[0], rcm.top[1])

    # GND RAIL AND SUBSTRATE TAP
    left = min(clock_xs + tail_xs) - Npn.PITCH_X / 2
    right = x_resistor
    cell.wire("m1", [(left, gnd_y), (right, gnd_y)], 0.4)
    cell.place("ptap1", left + 0.5, gnd_y - 0.39)
    cell.via(left + 1.6, gnd_y, "m1", "m4")
    pins["gnd"] = ("m4", left + 1.6, gnd_y)
    return cell, pins
