"""Clock follower pair: two coupling caps, base bias resistors, emitter followers and pull-downs.

The p half sits at x > 0 and the n half is its mirror image, so both sides see the same wiring.
"""

from geometry import device_name, via_stack_name

NPN_HALF_WIDTH = 3.35
NPN_TOP = 3.78
NPN_BOTTOM = -3.33
COLLECTOR_Y = 1.13
BASE_Y = -1.14
GAP = 1.0            # between device outlines of different kinds


def resistor(kind, values):
    return device_name(kind, values["w"], values["l"])


def contacts(library, name):
    """x centre, bottom contact y and top contact y of a vertical resistor placed at its origin."""
    x0, y0, x1, y1 = library.bbox(name)
    if name.startswith("rppd"):
        return (x0 + x1) / 2, y0 + 0.33, y1 - 0.33
    return (x0 + x1) / 2, y0 + 0.33, y1 - 0.33


def draw(library, sizes, name="follower"):
    cell = library.new(name)
    pins = {}
    cap = resistor("cap_cmim", sizes["xcp"][1])
    bias = resistor("rppd", sizes["xrbp"][1])
    collector = resistor("rppd", sizes["xrc"][1])
    pull = resistor("rppd", sizes["xrep"][1])

    device_x = GAP / 2 + NPN_HALF_WIDTH + 0.8
    pull_x0, _, pull_x1, pull_top = library.bbox(pull)
    bias_x0, _, bias_x1, bias_top = library.bbox(bias)
    pull_origin = device_x + NPN_HALF_WIDTH + GAP - pull_x0
    bias_origin = pull_origin + pull_x1 + 1.6 - bias_x0

    for side in (1, -1):
        port = "p" if side > 0 else "n"
        x = side * device_x

        # FOLLOWER DEVICE
        cell.place("npn13G2", x, 0)

        # PULL-DOWN, emitter to gnd
        origin_x = side * pull_origin if side > 0 else -pull_origin - (pull_x1 + pull_x0)
        pull_centre = origin_x + (pull_x0 + pull_x1) / 2
        pull_bottom = -13.0
        pull_origin_y = pull_bottom - library.bbox(pull)[1]
        cell.place(pull, origin_x, pull_origin_y)
        top_contact = pull_origin_y + pull_top - 0.33
        bottom_contact = pull_origin_y + library.bbox(pull)[1] + 0.33
        cell.wire("m2", [(x, 0), (pull_centre, 0), (pull_centre, top_contact)])
        cell.via(pull_centre, top_contact, "m1", "m2")
        cell.wire("m1", [(pull_centre, bottom_contact), (pull_centre, -14.0)], 0.4)
        cell.via(x, 0, "m2", "m4")
        pins["o" + port] = ("m4", x, 0)

        # BASE BIAS from vfb
        origin_x = side * bias_origin if side > 0 else -bias_origin - (bias_x1 + bias_x0)
        bias_centre = origin_x + (bias_x0 + bias_x1) / 2
        bias_origin_y = -2.0 - bias_top + 0.33
        cell.place(bias, origin_x, bias_origin_y)
        bias_upper = bias_origin_y + bias_top - 0.33
        bias_lower = bias_origin_y + library.bbox(bias)[1] + 0.33
        cell.via(bias_centre, bias_lower, "m1", "m2")
        cell.wire("m2", [(bias_centre, bias_lower), (0, bias_lower)])

        # COUPLING CAP, bottom plate on the clock input
        cap_x0, cap_y0, cap_x1, cap_y1 = library.bbox(cap)
        cap_origin_x = side * (GAP / 2 - cap_x0) if side > 0 else -(GAP / 2) - cap_x1
        cap_origin_y = NPN_TOP + 6.5
        cell.place(cap, cap_origin_x, cap_origin_y)
        plate_x = cap_origin_x + (cap_x0 + cap_x1) / 2
        pins["i" + port] = ("m5", plate_x, cap_origin_y + (cap_y0 + cap_y1) / 2)

        # top plate out past the bottom plate's edge, down to the base and the bias resistor
        stack_x = bias_centre
        stack_y = cap_origin_y + 2.0
        edge = cap_origin_x + cap_x1 if side > 0 else cap_origin_x + cap_x0
        cell.rect("tm1", edge - side * 1.5, stack_y - 0.82, stack_x + side * 0.82, stack_y + 0.82)
        cell.place(via_stack_name("tm1"), stack_x, stack_y)
        cell.wire("m1", [(stack_x, stack_y), (stack_x, bias_upper)], 0.3)
        cell.wire("m1", [(stack_x, BASE_Y), (x, BASE_Y)], 0.24)

        # collector up to the shared collector resistor
        cell.wire("m1", [(x, COLLECTOR_Y), (x, NPN_TOP + 0.8), (0, NPN_TOP + 0.8)], 0.3)

    # SHARED COLLECTOR RESISTOR
    rc_x0, rc_y0, rc_x1, rc_y1 = library.bbox(collector)
    rc_origin_x = -(rc_x0 + rc_x1) / 2
    rc_origin_y = NPN_TOP + 1.6 - rc_y0
    cell.place(collector, rc_origin_x, rc_origin_y)
    cell.wire("m1", [(0, NPN_TOP + 0.8), (0, rc_origin_y + rc_y0 + 0.33)], 0.3)
    vcc_y = rc_origin_y + rc_y1 - 0.33
    cell.via(0, vcc_y, "m1", "m4")
    pins["vcc"] = ("m4", 0, vcc_y)

    # VFB AND GND
    pins["vfb"] = ("m2", 0, bias_lower)
    cell.wire("m1", [(-bias_origin - 2, -14.0), (bias_origin + 2, -14.0)], 0.4)
    cell.place("ptap1", -0.39, -14.39)
    pins["gnd"] = ("m1", 0, -14.0)
    return cell, pins
