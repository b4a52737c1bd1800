"""Clock follower pair: coupling caps, base bias resistors, emitter followers and pull-downs.

The p half sits at x > 0 and the n half is its mirror image, so both sides see the same wiring.
The caps sit above the devices. Each emitter rises on Metal2 below the clock line that runs
straight up to the master's clock track and down to the slave's, and the core joins the two
halfway between those tracks.
"""

from geometry import Npn, Resistor, device_name, via_stack_name

DEVICE_X = 4.65              # follower centre, and the clock line through its emitter
PULL_X = 9.4                 # pull-down resistors
BIAS_X = 11.3                # base bias resistors
LINK_X = 8.3                 # Metal1 from the top-plate stack down to the base
RISER_TOP = 5.0              # emitter risers end here
STUB = 0.3


def draw(library, sizes, name="follower"):
    cell = library.new(name)
    pins = {}

    def device(instance):
        kind, values, _ = sizes[instance]
        return device_name(kind, values["w"], values["l"])

    cap = device("xcp")
    bias = device("xrbp")
    collector = device("xrc")
    pull = device("xrep")

    cap_x0, cap_y0, cap_x1, cap_y1 = library.bbox(cap)
    cap_bottom = 9.68                                  # bottom plate edge
    stack_y = cap_bottom - 0.68                        # top-plate stack just below the bottom plate
    bias_probe = Resistor.measure(library, bias)
    pull_probe = Resistor.measure(library, pull)
    pull_body = -3.5
    bias_body = pull_body
    rail_y = pull_body + pull_probe["low"] - 0.7
    vfb_y = bias_body + bias_probe["low"]

    for side in (1, -1):
        port = "p" if side > 0 else "n"
        x = side * DEVICE_X
        npn = Npn(cell, x, 0)

        # emitter: Metal2 riser, which the core extends to its clock line, and over to the pull-down
        pull_res = Resistor(cell, pull, side * PULL_X, pull_body)
        cell.wire("m2", [(x, 0), (x, RISER_TOP), (side * PULL_X, RISER_TOP), pull_res.top], STUB)
        pins["o" + port] = ("m2", x, RISER_TOP)
        cell.via(*pull_res.top, "m1", "m2")
        cell.wire("m1", [pull_res.bottom, (side * PULL_X, rail_y)], STUB)

        # base bias from vfb, and the top plate's stack above it
        bias_res = Resistor(cell, bias, side * BIAS_X, bias_body)
        cell.place(via_stack_name("tm1"), side * BIAS_X, stack_y)
        cell.wire("m1", [(side * BIAS_X, stack_y), bias_res.top], STUB)
        cell.wire("m1", [(side * BIAS_X, stack_y), (side * LINK_X, stack_y), (side * LINK_X, Npn.BASE),
                         (x, Npn.BASE)], STUB)
        cell.via(*bias_res.bottom, "m1", "m2")

        # coupling cap, bottom plate on the clock input, top plate down to the stack
        origin_x = side * (0.5 - cap_x0) if side > 0 else -0.5 - cap_x1
        origin_y = cap_bottom - cap_y0
        cell.place(cap, origin_x, origin_y)
        cell.rect("tm1", side * BIAS_X - 0.82, stack_y - 0.82, side * BIAS_X + 0.82, origin_y + 1.5)
        pins["i" + port] = ("m5", origin_x + (cap_x0 + cap_x1) / 2, origin_y + (cap_y0 + cap_y1) / 2)

        # collector over to the shared collector resistor
        cell.wire("m1", [npn.c, (x, Npn.TOP + 0.8), (0, Npn.TOP + 0.8)], STUB)

    # SHARED COLLECTOR RESISTOR
    rc_probe = Resistor.measure(library, collector)
    rc = Resistor(cell, collector, 0, Npn.TOP + 1.4 - rc_probe["low"] + 0.0)
    cell.wire("m1", [(0, Npn.TOP + 0.8), rc.bottom], STUB)
    cell.via(*rc.top, "m1", "m4")
    pins["vcc"] = ("m4", *rc.top)

    # VFB AND GND, off the centre line so that the vcc line can pass
    cell.wire("m2", [(-BIAS_X, vfb_y), (BIAS_X, vfb_y)], STUB)
    cell.via(1.5, vfb_y, "m2", "m4")
    pins["vfb"] = ("m4", 1.5, vfb_y)
    cell.wire("m1", [(-PULL_X - 0.5, rail_y), (PULL_X + 0.5, rail_y)], 0.4)
    cell.place("ptap1", -0.39, rail_y - 0.39)
    cell.via(-1.5, rail_y, "m1", "m4")
    pins["gnd"] = ("m4", -1.5, rail_y)
    return cell, pins
