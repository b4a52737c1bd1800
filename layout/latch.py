"""Current-mode latches (latch and latch_fix): loads, input and hold pairs, clock devices, tails.

Drawn with the loads at the top and the tails at the bottom. The left half carries qn and the
right half qp, and each differential pair is a mirror image about x = 0. The hold pair sits in
the middle of the lowest pair row, so its cross-coupling crosses over once at the centre.
"""

from geometry import Npn, Resistor, device_name

PITCH = Npn.PITCH_X
STUB = 0.3                   # Metal1 and Metal2 stub width
TRACK = 0.3                  # Metal3 track width
TRACK_PITCH = 0.7
BASE_STUB = -0.6             # stub offsets from a device's centre line
EMITTER_STUB = 0.6
INNER_X = 0.5 * PITCH        # pair device centres in a pair row
OUTER_X = 1.5 * PITCH
RISER_X = PITCH              # collector risers between the pair devices
DROPS = (INNER_X + 2.55, OUTER_X - 2.55)   # emitter drops of an upper pair row through the row below
GND_DEPTH = 3.4              # gnd rail below the emitter resistors' upper contacts


def roles(sizes):
    """The latch's devices sorted by what they do, from its subcircuit's instances."""
    found = {"pairs": {}, "clocks": [], "tails": [], "emitter": {}, "series": {}}
    for name, (kind, values, nodes) in sorted(sizes.items()):
        if kind == "npn13g2":
            collector, base, emitter = nodes[:3]
            if base in ("ckp", "ckn"):
                found["clocks"].append((base, collector, emitter))
            elif base == "vbt":
                found["tails"].append(emitter)
            else:
                pair = found["pairs"].setdefault(emitter, {})
                pair["qn" if collector == "qn" else "qp"] = base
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
                found["series"][first] = device
    for emitter, pair in found["pairs"].items():
        if set(pair) != {"qp", "qn"}:
            raise ValueError(f"pair on {emitter} is not a differential pair")
    return found


def centred(count):
    return [(index - (count - 1) / 2) * PITCH for index in range(count)]


def track(cell, y, xs, layer="m3"):
    cell.wire(layer, [(min(xs), y), (max(xs), y)], TRACK)


def pair_rows(pairs):
    """Rows of (outer pair, inner pair) emitters, lowest first; the hold pair is the lowest inner pair."""
    hold = [emitter for emitter, pair in pairs.items() if pair["qn"] == "qp"]
    if len(hold) != 1:
        raise ValueError("expected one cross-coupled hold pair")
    inputs = sorted(emitter for emitter in pairs if emitter not in hold)
    # the data pair (bases dp, dn) shares the lowest row with the hold pair
    inputs.sort(key=lambda emitter: pairs[emitter]["qn"] != "dp")
    rows = [(inputs[0], hold[0])]
    rest = inputs[1:]
    while rest:
        rows.append((rest[0], rest[1] if len(rest) > 1 else None))
        rest = rest[2:]
    return rows


def clock_order(clocks, row_emitters):
    """Hold clock devices split to both ends, input-pair clock devices in the middle."""
    hold = [clock for clock in clocks if clock[0] == "ckn"]
    track_clocks = sorted((clock for clock in clocks if clock[0] == "ckp"), key=lambda clock: row_emitters.index(clock[1]))
    half = len(hold) // 2
    return hold[:half] + track_clocks + hold[half:]


def draw(library, sizes, name, clock_span=0.0):
    cell = library.new(name)
    pins = {}
    devices = roles(sizes)
    rows = pair_rows(devices["pairs"])
    row_emitters = [emitter for row in rows for emitter in row if emitter]
    clocks = clock_order(devices["clocks"], row_emitters)
    series = [clock[2] for clock in clocks if clock[2] in devices["series"]]

    # ROW HEIGHTS
    y_tail = 0.0
    ec_y = y_tail + Npn.TOP + 0.5
    ect_y = {emitter: ec_y + TRACK_PITCH * (index + 1) for index, emitter in enumerate(series)}
    ckp_y = ec_y + TRACK_PITCH * (len(series) + 1)
    ckn_y = ckp_y + TRACK_PITCH
    y_clock = ckn_y + 0.5 - Npn.BOTTOM
    emitter_y = {emitter: y_clock + Npn.TOP + 0.5 + TRACK_PITCH * index
                 for index, emitter in enumerate(sorted(row_emitters, key=lambda item: item != rows[0][1]))}
    y_rows = [max(emitter_y.values()) + 0.5 - Npn.BOTTOM]
    for _ in rows[1:]:
        y_rows.append(y_rows[-1] + Npn.PITCH_Y + 2.0)

    # TAILS
    tails = devices["tails"]
    tail_xs = centred(len(tails))
    vbt_y = y_tail + Npn.BOTTOM - 0.5
    contact_y = vbt_y - 0.8
    # every latch puts its gnd rail at the same depth, so the core's rows stay level whatever
    # the emitter resistors' lengths
    gnd_y = contact_y - GND_DEPTH
    ec_xs = []
    for x, emitter in zip(tail_xs, tails):
        npn = Npn(cell, x, y_tail)
        cell.wire("m1", [(x + BASE_STUB, npn.b[1]), (x + BASE_STUB, vbt_y)], STUB)
        cell.via(x + BASE_STUB, vbt_y, "m1", "m3")
        cell.wire("m1", [(x - 0.4, npn.c[1]), (x - 0.4, ec_y)], STUB)
        cell.via(x - 0.4, ec_y, "m1", "m3")
        ec_xs.append(x - 0.4)

        # emitter resistor hangs below the vbt track
        resistor_name = devices["emitter"][emitter]
        probe = Resistor.measure(library, resistor_name)
        resistor = Resistor(cell, resistor_name, x + EMITTER_STUB, contact_y - probe["high"])
        cell.wire("m2", [(x + EMITTER_STUB, npn.e[1]), (x + EMITTER_STUB, resistor.top[1])], STUB)
        cell.via(x + EMITTER_STUB, resistor.top[1], "m1", "m2")
        if resistor.bottom[1] < gnd_y + 0.4:
            raise ValueError(f"{resistor_name} reaches below the gnd rail; deepen GND_DEPTH")
        cell.wire("m1", [resistor.bottom, (resistor.bottom[0], gnd_y)], STUB)
    track(cell, vbt_y, [x + BASE_STUB for x in tail_xs])
    cell.via(tail_xs[0] + BASE_STUB, vbt_y, "m3", "m4")
    pins["vbt"] = ("m4", tail_xs[0] + BASE_STUB, vbt_y)

    # CLOCK DEVICES
    clock_xs = centred(len(clocks))
    ck_xs = {"ckp": [], "ckn": []}
    collector_xs = {emitter: [] for emitter in row_emitters}
    ect_xs = {}
    for x, (base, collector, emitter) in zip(clock_xs, clocks):
        npn = Npn(cell, x, y_clock)
        base_y = ckp_y if base == "ckp" else ckn_y
        cell.wire("m1", [(x + BASE_STUB, npn.b[1]), (x + BASE_STUB, base_y)], STUB)
        cell.via(x + BASE_STUB, base_y, "m1", "m3")
        ck_xs[base].append(x + BASE_STUB)
        down = ect_y.get(emitter, ec_y)
        cell.wire("m2", [(x + EMITTER_STUB, npn.e[1]), (x + EMITTER_STUB, down)], STUB)
        cell.via(x + EMITTER_STUB, down, "m2", "m3")
        if emitter in ect_y:
            ect_xs[emitter] = [x + EMITTER_STUB]
        else:
            ec_xs.append(x + EMITTER_STUB)
        cell.wire("m1", [npn.c, (x, emitter_y[collector])], STUB)
        cell.via(x, emitter_y[collector], "m1", "m3")
        collector_xs[collector].append(x)

    # SERIES RESISTORS OF THE CLOCK EMITTERS, right of the tails
    x_resistor = max(tail_xs) + Npn.PITCH_X / 2 + 0.9
    for emitter in series:
        resistor_name = devices["series"][emitter]
        probe = Resistor.measure(library, resistor_name)
        x_resistor += probe["width"] / 2
        resistor = Resistor(cell, resistor_name, x_resistor, ec_y - 0.8 - probe["high"])
        cell.wire("m1", [resistor.top, (x_resistor, ect_y[emitter])], STUB)
        cell.via(x_resistor, ect_y[emitter], "m1", "m3")
        ect_xs[emitter].append(x_resistor)
        # the lower contact returns to the ec track on the outer side, clear of the clock emitters
        side = x_resistor + resistor.width / 2 + 0.6
        while any(abs(side - x) < 0.65 for x in ec_xs):
            side += 0.1
        cell.wire("m1", [resistor.bottom, (side, resistor.bottom[1]), (side, ec_y)], STUB)
        cell.via(side, ec_y, "m1", "m3")
        ec_xs.append(side)
        x_resistor += resistor.width / 2 + 1.6
    track(cell, ec_y, ec_xs)
    for emitter, xs in ect_xs.items():
        track(cell, ect_y[emitter], xs)
    for base in ("ckp", "ckn"):
        y = ckp_y if base == "ckp" else ckn_y
        track(cell, y, ck_xs[base] + [-clock_span, clock_span])
        cell.via(ck_xs[base][0], y, "m3", "m4")
        pins[base] = ("m4", ck_xs[base][0], y)

    # PAIR ROWS
    emitter_xs = {emitter: [] for emitter in row_emitters}
    for index, (y_row, (outer, inner)) in enumerate(zip(y_rows, rows)):
        for emitter, x_pair in ((outer, OUTER_X), (inner, INNER_X)):
            if emitter is None:
                continue
            pair = devices["pairs"][emitter]
            for side in (-1, 1):
                x = side * x_pair
                npn = Npn(cell, x, y_row)
                if index == 0:
                    # lowest row: straight down to its track, on the side away from the other pair
                    offset = -side * 0.5 if x_pair == OUTER_X else side * 0.5
                    cell.wire("m2", [(x + offset, y_row), (x + offset, emitter_y[emitter])], STUB)
                    cell.via(x + offset, emitter_y[emitter], "m2", "m3")
                    emitter_xs[emitter].append(x + offset)
                else:
                    # upper rows drop past the lowest row between its devices
                    drop = side * (DROPS[0] if x_pair == INNER_X else DROPS[1])
                    cell.wire("m2", [(x, y_row), (drop, y_row), (drop, emitter_y[emitter])], STUB)
                    cell.via(drop, emitter_y[emitter], "m2", "m3")
                    emitter_xs[emitter].append(drop)
                base = pair["qn" if side < 0 else "qp"]
                if base not in ("qp", "qn"):
                    # upper rows put their pins on the inner side of the base strip: the outer pins stay clear
                    # of row 0's, the inner ones of the clock lines
                    pin_x = x + side * 0.5 if index == 0 else x - side * 0.5
                    cell.wire("m1", [(pin_x, npn.b[1]), (pin_x, y_row - 2.6)], STUB)
                    cell.via(pin_x, y_row - 2.6, "m1", "m4")
                    pins[base] = ("m4", pin_x, y_row - 2.6)

        # collectors: qn on the left half, qp on the right
        for side in (-1, 1):
            xs = [side * INNER_X if inner else side * RISER_X, side * OUTER_X]
            cell.wire("m1", [(xs[0], y_row + Npn.COLLECTOR), (xs[1], y_row + Npn.COLLECTOR)], Npn.STRIP)
    for emitter in row_emitters:
        track(cell, emitter_y[emitter], emitter_xs[emitter] + collector_xs[emitter])

    # cross-coupled hold pair: qp over the right strip down to the left base, qn the mirror
    y_pair = y_rows[0]
    high, low = y_pair + 1.6, y_pair - 1.6
    tap, riser = 2.9, 0.35
    for side, upper, lower in ((1, "m2", "m3"), (-1, "m3", "m2")):
        cell.wire("m1", [(side * tap, y_pair + Npn.COLLECTOR + 0.12), (side * tap, high)], 0.4)
        cell.via(side * tap, high, "m1", upper)
        cell.wire(upper, [(side * tap, high), (side * riser, high)], STUB)
        cell.via(side * riser, high, *sorted((upper, lower)))
        cell.wire(lower, [(side * riser, high), (side * riser, low), (-side * tap, low)], STUB)
        cell.via(-side * tap, low, "m1", lower)
        cell.wire("m1", [(-side * tap, low), (-side * tap, y_pair + Npn.BASE - 0.12)], 0.4)

    # LOADS
    top_row = y_rows[-1]
    load = devices["load"]
    load_y = top_row + Npn.TOP + 1.0
    tops = []
    for side, port in ((-1, "qn"), (1, "qp")):
        resistor = Resistor(cell, load, side * RISER_X, load_y)
        cell.wire("m1", [(side * RISER_X, y_pair + Npn.COLLECTOR), resistor.bottom], STUB)
        pin_y = top_row + 2.5
        cell.via(side * RISER_X, pin_y, "m1", "m4")
        pins[port] = ("m4", side * RISER_X, pin_y)
        tops.append(resistor.top)
    top_y = tops[0][1]
    cell.wire("m1", [(-RISER_X, top_y), (RISER_X, top_y)], 0.4)

    # common-mode resistor across the top, its right contact on the load top
    common = devices["common"]
    probe = Resistor.measure(library, common)
    rcm = Resistor(cell, common, probe["length"] / 2, top_y + probe["width"] / 2 + 1.0, rotation=90)
    cell.wire("m1", [rcm.bottom, (rcm.bottom[0], top_y)], STUB)
    cell.via(rcm.top[0], rcm.top[1], "m1", "m4")
    pins["vcc"] = ("m4", rcm.top[0], rcm.top[1])

    # GND RAIL AND SUBSTRATE TAP
    left = min(clock_xs + tail_xs) - Npn.PITCH_X / 2
    right = max(x_resistor, max(clock_xs) + Npn.PITCH_X / 2)
    cell.wire("m1", [(left, gnd_y), (right, gnd_y)], 0.4)
    cell.place("ptap1", left + 0.5, gnd_y - 0.39)
    cell.via(left + 1.6, gnd_y, "m1", "m4")
    pins["gnd"] = ("m4", left + 1.6, gnd_y)
    return cell, pins
