"""bagel_trimdac: common-centroid array of unit sinks, switch and inverter rows above it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

# unit sink: one 2.05u/2u finger of XU and one of XL, sharing the midpoint strip
UNIT_W = 2.05
STRIP = 2.38             # strip pitch of a 2 um finger
PAIR = 9.82              # two units, vss at both ends, shared source strip
HALF = 5.06              # one unit
SLOT = 10.52             # two halves with 0.4 um between their source strips
TAP = 0.5                # ptap column width
GAP = 0.6                # ptap to unit active
ROW = 4.3
TRACK = 0.52
PAD = 0.31

# pair slots, bottom row first; A = bit 1 | bit 0, B = shift | bit 1, so that every
# bit, bit 1 included, has its centroid at the array's centre
GRID = ["4554", "5555", "5445", "3A23", "32B3", "5445", "5555", "4554"]
NET_ORDER = ["s5", "t5", "s4", "t4", "s3", "t3", "s2", "t2", "s1", "t1", "s0", "ss"]

# switch rows, bottom first: bit, fingers a side, gate, complement, upper drain, inverter widths
SWITCHES = [("5", 32, "d5", "b5", "if_p", 2, 1), ("4", 16, "d4", "b4", "if_p", 2, 1),
            ("3", 8, "d3", "b3", "if_p", 1, 0.5), ("2", 4, "d2", "b2", "if_p", 1, 0.5),
            ("1", 2, "d1", "b1", "if_p", 1, 0.5), ("0", 1, "d0", "b0", "if_p", 1, 0.5),
            ("s", 1, "done", "bs", "vdd", 1, 0.5)]
SWITCH_ROW = 4.3
FINGER = 0.51            # strip pitch of a 0.13 um finger
SWITCH_X = 7.4           # left end of the XP devices
TIE_X = 5.8              # ptap column shared by the inverters and the array


def um(value):
    return "%gu" % round(value, 4)


def unit_strips(x, y, nets, strips):
    """Record each strip's net and centre for the routing pass."""
    for index, net in enumerate(nets):
        strips.append((net, x + index * STRIP + 0.15, y))


def unit_gate(canvas, x, y, fingers, tie=None):
    """Poly bar under the fingers with one contact; nbias on Metal2, or tied to vss."""
    canvas.rect("GatPoly", x + 0.34, y - 0.62, x + 0.34 + (fingers - 1) * STRIP + 2.0, y - 0.14)
    canvas.contact("GatPoly", x + 1.18, y - 0.62, x + 1.50, y - 0.30)
    if tie is None:
        canvas.via("Metal1", "Metal2", x + 1.18, y - 0.62, x + 1.50, y - 0.30)
    else:
        canvas.rect("Metal1", tie, y - 0.62, x + 1.50, y - 0.30)


def tie_strip(canvas, tap_x, strip_x, y):
    """vss end strip to the neighbouring ptap column."""
    left, right = sorted((tap_x + TAP / 2, strip_x))
    canvas.rect("Metal1", left - 0.08, y, right + 0.08, y + UNIT_W)


def dummy(canvas, x, y, fingers, left_tap, right_tap):
    canvas.device("nmos", x, y, w=um(UNIT_W * fingers), l="2u", ng=fingers)
    unit_gate(canvas, x, y, fingers, tie=left_tap + TAP / 2)
    for index in range(fingers + 1):
        canvas.rect("Metal1", x + index * STRIP + 0.07, y, x + index * STRIP + 0.23, y + 2.55)
    canvas.rect("Metal1", left_tap + 0.2, y + 2.25, right_tap + TAP - 0.2, y + 2.55)


def array(canvas, x0, y0, tie_top):
    # column plan: tap, dummy, tap, 4 slots between taps, dummy, tap
    taps, slots = [], []
    x = x0
    taps.append(x)
    x += TAP + GAP
    left_dummy = x
    x += HALF + GAP
    for _ in range(4):
        taps.append(x)
        x += TAP + GAP
        slots.append(x)
        x += SLOT + GAP
    taps.append(x)
    x += TAP + GAP
    right_dummy = x
    x += HALF + GAP
    taps.append(x)
    right = x + TAP
    top = y0 + (len(GRID) + 1) * ROW + 2.55
    for index, tap in enumerate(taps):
        end = tie_top if index == 0 else top
        canvas.device("ptap1", tap, 0.2, w=um(TAP), l=um(end - 0.2))

    # dummy rows
    for y in (y0, y0 + (len(GRID) + 1) * ROW):
        dummy(canvas, left_dummy, y, 2, taps[0], taps[1])
        for column in range(4):
            dummy(canvas, slots[column] + (SLOT - PAIR) / 2, y, 4, taps[column + 1], taps[column + 2])
        dummy(canvas, right_dummy, y, 2, taps[5], taps[6])

    strips, tracks = [], {}
    for row, pattern in enumerate(GRID):
        y = y0 + (row + 1) * ROW
        dummy(canvas, left_dummy, y, 2, taps[0], taps[1])
        dummy(canvas, right_dummy, y, 2, taps[5], taps[6])
        for column, kind in enumerate(pattern):
            left_tap, right_tap = taps[column + 1], taps[column + 2]
            x = slots[column]
            if kind in ("A", "B"):
                halves = (("1", "0") if kind == "A" else ("s", "1"))
                first, second = x, x + HALF + 0.4
                for part in (first, second):
                    canvas.device("nmos", part, y, w=um(2 * UNIT_W), l="2u", ng=2)
                    unit_gate(canvas, part, y, 2)
                # the shift unit's nets are ss and ts
                (left_source, left_middle), (right_source, right_middle) = [
                    ("s" + bit, "t" + bit) for bit in halves]
                unit_strips(first, y, ["vss", left_middle, left_source], strips)
                unit_strips(second, y, [right_source, right_middle, "vss"], strips)
                tie_strip(canvas, left_tap, first + 0.15, y)
                tie_strip(canvas, right_tap, second + 2 * STRIP + 0.15, y)
            else:
                x += (SLOT - PAIR) / 2
                canvas.device("nmos", x, y, w=um(4 * UNIT_W), l="2u", ng=4)
                unit_gate(canvas, x, y, 4)
                unit_strips(x, y, ["vss", "t" + kind, "s" + kind, "t" + kind, "vss"], strips)
                tie_strip(canvas, left_tap, x + 0.15, y)
                tie_strip(canvas, right_tap, x + 4 * STRIP + 0.15, y)
        # Metal2 tracks over the row, one a net; single-unit midpoints need none
        present = [net for net in NET_ORDER if any(s[0] == net and s[2] == y for s in strips)]
        for index, net in enumerate(present):
            tracks[(net, y)] = y + index * TRACK
        canvas.rect("Metal2", slots[0] + 1.0, y - 0.62, right, y - 0.30)

    # strips up to their tracks
    for net, cx, y in strips:
        if (net, y) not in tracks:
            continue
        track = tracks[(net, y)]
        canvas.rect("Metal1", cx - 0.08, y, cx + 0.08, track + PAD)
        canvas.via("Metal1", "Metal2", cx - 0.155, track, cx + 0.155, track + PAD)
    rows = [y0 + (row + 1) * ROW for row in range(len(GRID))]
    return {"right": right, "top": top, "tracks": tracks, "rows": rows, "taps": taps,
            "left": slots[0]}


def switch_row(canvas, base, fingers, gate, complement, drain, wp, wn, right_end):
    # inverter: PMOS in the NWell column, NMOS beside it
    canvas.device("pmos", 2.8, base, w=um(wp), l="0.13u", ng=1)
    canvas.device("nmos", 4.4, base, w=um(wn), l="0.13u", ng=1)
    canvas.rect("Metal1", 1.0, base, 3.03, base + wp)
    canvas.rect("Metal1", 3.38, base, 4.63, base + 0.5)
    canvas.rect("Metal1", 4.98, base, TIE_X + 0.2, base + wn)
    canvas.rect("GatPoly", 3.14, base + wp, 3.27, base + 2.50)
    canvas.rect("GatPoly", 4.74, base + wn, 4.87, base + 2.50)
    canvas.rect("GatPoly", 3.14, base + 2.18, 4.87, base + 2.50)
    canvas.contact("GatPoly", 3.85, base + 2.18, 4.17, base + 2.50)
    canvas.via("Metal1", "Metal2", 3.85, base + 2.18, 4.17, base + 2.50)
    canvas.via("Metal1", "Metal2", 3.85, base + 0.05, 4.16, base + 0.36)
    canvas.rect("Metal2", 3.85, base - 1.30, 4.16, base + 0.36)

    # gate line from the left edge to the inverter and the XP gate bar
    canvas.rect("Metal2", 0.0, base + 2.18, SWITCH_X - 0.23, base + 2.50)
    canvas.rect("Metal2", 0.0, base + 2.13, 0.6, base + 2.55)
    canvas.label("Metal2", gate, 0.0, base + 2.13, 0.6, base + 2.55)

    # switches XP (upper drain) and XN (if_n)
    xn = SWITCH_X + 0.3 + 32 * FINGER + 1.2
    for x, bar_net in ((SWITCH_X, gate), (xn, complement)):
        canvas.device("nmos", x, base, w=um(0.5 * fingers), l="0.13u", ng=fingers)
        last = x + (fingers - 1) * FINGER + 0.47
        canvas.rect("GatPoly", x - 0.55, base + 0.62, last, base + 0.98)
        canvas.contact("GatPoly", x - 0.55, base + 0.65, x - 0.23, base + 0.95)
        canvas.via("Metal1", "Metal2", x - 0.55, base + 0.65, x - 0.23, base + 0.95)
        for index in range(fingers + 1):
            sx = x + index * FINGER
            if index % 2 == 0:
                canvas.rect("Metal1", sx + 0.07, base - 0.80, sx + 0.23, base + 0.5)
            else:
                canvas.rect("Metal1", sx + 0.07, base + 0.5, sx + 0.23, base + 1.51)
                canvas.via("Metal1", "Metal2", sx - 0.005, base + 1.2, sx + 0.305, base + 1.51)
        end = x + fingers * FINGER + 0.3
        canvas.rect("Metal2", x + 0.5, base + 1.2, max(end - 0.07, x + 0.81), base + 1.51)
    canvas.rect("Metal2", SWITCH_X - 0.55, base + 0.65, SWITCH_X - 0.23, base + 2.50)
    canvas.rect("Metal2", xn - 0.55, base - 1.30, xn - 0.23, base + 0.95)
    canvas.rect("Metal2", 3.85, base - 1.30, xn - 0.23, base - 0.99)

    # upper drains: if_p, or vdd for the search-shift unit
    if drain == "if_p":
        canvas.via("Metal2", "Metal4", SWITCH_X + 0.5, base + 1.2, SWITCH_X + 0.81, base + 1.69)
    else:
        canvas.via("Metal2", "Metal3", SWITCH_X + 0.5, base + 1.2, SWITCH_X + 0.81, base + 1.69)
        canvas.rect("Metal3", 1.08, base + 1.2, SWITCH_X + 0.81, base + 1.51)
        canvas.via("Metal1", "Metal3", 1.08, base + 1.2, 1.92, base + 1.51)
    canvas.via("Metal2", "Metal4", xn + 0.5, base + 1.2, xn + 0.81, base + 1.69)

    # source line out to the trunks, tie strip above
    canvas.rect("Metal1", SWITCH_X + 0.07, base - 0.80, right_end, base - 0.49)
    xn_end = xn + 32 * FINGER + 0.3
    canvas.device("ptap1", TIE_X + TAP + 0.5, base + 1.9, w=um(xn_end - TIE_X - TAP - 0.5), l="0.4u")
    canvas.rect("Metal1", TIE_X + 0.2, base + 1.98, TIE_X + TAP + 0.8, base + 2.22)
    return xn


def build(layout=None):
    canvas = Canvas("bagel_trimdac", layout)

    # unit array over the vss rail
    first = 2.0 + (len(GRID) + 1) * ROW + 2.55 + 2.4
    last = first + (len(SWITCHES) - 1) * SWITCH_ROW
    geometry = array(canvas, TIE_X, 2.0, last + 2.3)
    right, array_top = geometry["right"], geometry["top"]
    trunk_x = right + 0.8
    trunks = {}
    for index, net in enumerate(["t1", "t2", "t3", "t4", "t5", "nbias", "ss", "s0", "s1", "s2", "s3",
                                 "s4", "s5"]):
        trunks[net] = trunk_x + index * 0.62
    width = trunk_x + 13 * 0.62 + 0.6

    # switch rows above the array
    spans = {net: [] for net in trunks}
    xn = None
    for index, (bit, fingers, gate, complement, drain, wp, wn) in enumerate(SWITCHES):
        base = first + index * SWITCH_ROW
        source = "s" + bit
        xn = switch_row(canvas, base, fingers, gate, complement, drain, wp, wn,
                        trunks[source] + PAD)
        canvas.via("Metal1", "Metal3", trunks[source], base - 0.98, trunks[source] + PAD, base - 0.49)
        spans[source].append(base - 0.98)
    height = last + 4.0

    # NWell column with its ntap, ptap column down to the rail
    canvas.rect("NWell", 0.76, first - 1.0, 3.92, last + 2.2)
    canvas.device("ntap1", 1.0, first - 0.76, w="1u", l=um(last + 1.96 - first))
    canvas.rect("Metal1", 1.08, first - 0.7, 1.92, height)

    # array tracks to the trunks
    for (net, y), track in geometry["tracks"].items():
        if net not in trunks:
            continue
        canvas.rect("Metal2", geometry["left"], track, trunks[net] + PAD, track + PAD)
        canvas.via("Metal2", "Metal3", trunks[net], track, trunks[net] + PAD, track + PAD)
        spans[net].append(track)
    for y in geometry["rows"]:
        canvas.rect("Metal2", right, y - 0.62, trunks["nbias"] + PAD, y - 0.30)
        canvas.via("Metal2", "Metal3", trunks["nbias"], y - 0.62, trunks["nbias"] + PAD, y - 0.31)
        spans["nbias"].append(y - 0.62)
    spans["nbias"].append(0.0)
    for net, ys in spans.items():
        canvas.rect("Metal3", trunks[net], min(ys), trunks[net] + PAD, max(ys) + PAD)

    # if buses to the top edge
    if_p_x = SWITCH_X + 0.35
    for x in (if_p_x, xn + 0.35):
        canvas.rect("Metal4", x, first + 1.2, x + 0.6, height)

    # rails: vss on Metal1 along the bottom, vdd on Metal3 along the top
    canvas.rect("Metal1", 0.0, 0.0, width, 1.0)
    canvas.rect("Metal3", 0.0, height - 0.6, width, height)
    canvas.via("Metal1", "Metal3", 1.08, height - 0.6, 1.92, height)

    # ports
    canvas.rect("Metal3", trunks["nbias"] - 0.1, 0.0, trunks["nbias"] + 0.41, 0.6)
    canvas.label("Metal3", "nbias", trunks["nbias"] - 0.1, 0.0, trunks["nbias"] + 0.41, 0.6)
    canvas.label("Metal4", "if_p", if_p_x, height - 0.6, if_p_x + 0.6, height)
    canvas.label("Metal4", "if_n", xn + 0.35, height - 0.6, xn + 0.95, height)
    canvas.label("Metal1", "vss", 0.0, 0.0, 1.0, 1.0)
    canvas.label("Metal3", "vdd", 0.0, height - 0.6, 1.0, height)
    return canvas


if __name__ == "__main__":
    build().write(os.environ.get("BAGEL_GDS", "build/gds/bagel_trimdac.gds"))
