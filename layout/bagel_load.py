"""bagel_load: rppd loads as D A B B A D segments between the two cmim halves."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

ORDER = "DABBAD"         # A: XRP on if_p, B: XRN on if_n, D: dummy on vss
SEGMENT = 4.0            # two 4 um segments in parallel make each 8 um load
LENGTH = 17.3
PITCH = 5.0
MIM = 66.0
CENTRE = 84.8
RESISTOR_Y = 9.0
MIM_Y = 9.0
IF_N_BUS = (1.0, 3.0)    # lower Metal3 bus
IF_P_BUS = (4.0, 6.0)    # upper Metal3 bus
RAIL = (29.0, 30.0)


def top_via(canvas, x1, y1, x2, y2):
    """Metal5 island under a TopMetal1 box, TopVia1 kept 0.42 um inside TopMetal1."""
    canvas.rect("Metal5", x1, y1, x2, y2)
    canvas.rect("TopMetal1", x1, y1, x2, y2)
    canvas.cuts("TopVia1", x1 + 0.32, y1 + 0.32, x2 - 0.32, y2 - 0.32)


def via_stack(canvas, x1, y1, x2, y2):
    """Metal3 to Metal5 over the box, cuts in its middle 1.1 um so that no array has more than three rows."""
    for metal in ("Metal3", "Metal4", "Metal5"):
        canvas.rect(metal, x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    canvas.via("Metal3", "Metal5", x1, middle - 0.55, x2, middle + 0.55)


def draw_resistors(canvas):
    left = CENTRE - (len(ORDER) - 1) * PITCH / 2 - SEGMENT / 2
    columns = [left + index * PITCH for index in range(len(ORDER))]
    top = RESISTOR_Y + LENGTH
    for x, role in zip(columns, ORDER):
        canvas.device("rppd", x, RESISTOR_Y, w="4u", l="17.3u")
        if role == "D":
            # dummy: both heads and body strapped to the vss rail
            canvas.rect("Metal1", x + 0.02, RESISTOR_Y - 0.43, x + 3.98, RAIL[1])
            continue
        # bottom head down to its IF bus
        canvas.rect("Metal1", x + 0.02, RESISTOR_Y - 1.4, x + 3.98, RESISTOR_Y - 0.13)
        canvas.via("Metal1", "Metal2", x + 0.5, RESISTOR_Y - 1.4, x + 3.5, RESISTOR_Y - 0.4)
        canvas.rect("Metal2", x + 0.5, 0.0, x + 3.5, RESISTOR_Y - 0.4)
        bus = IF_P_BUS if role == "A" else IF_N_BUS
        canvas.via("Metal2", "Metal3", x + 0.5, bus[0] + 0.45, x + 3.5, bus[1] - 0.45)
        # top head up to the vdd bar
        canvas.rect("Metal1", x + 0.02, top + 0.13, x + 3.98, top + 1.4)
        canvas.via("Metal1", "Metal2", x + 0.5, top + 0.4, x + 3.5, top + 1.4)
    canvas.rect("Metal2", columns[1] + 0.5, top + 0.2, columns[-2] + 3.5, top + 1.4)

    # substrate tie under the vss rail
    canvas.device("ptap1", columns[0], RAIL[0], w=str(round(columns[-1] + SEGMENT - columns[0], 3)) + "u", l="1u")
    return top


def draw_capacitors(canvas):
    # XCD1 on the left (top plate if_p), XCD2 mirrored on the right (top plate if_n)
    right_origin = 2 * CENTRE - 0.6 - MIM
    canvas.device("cmim", 0.6, MIM_Y, w="66u", l="66u")
    canvas.device("cmim", right_origin, MIM_Y, w="66u", l="66u")
    plate_bottom = MIM_Y - 0.6
    for mirror, top_bus, bottom_bus in ((False, IF_P_BUS, IF_N_BUS), (True, IF_N_BUS, IF_P_BUS)):
        def span(x1, x2):
            return (2 * CENTRE - x2, 2 * CENTRE - x1) if mirror else (x1, x2)
        # top plate: TopMetal1 tab down to a Metal5 island on its bus
        x1, x2 = span(56.0, 62.0)
        canvas.rect("TopMetal1", x1, top_bus[0], x2, MIM_Y + 1.0)
        top_via(canvas, x1, top_bus[0], x2, top_bus[1])
        via_stack(canvas, x1, top_bus[0], x2, top_bus[1])
        # bottom plate: Metal5 tab down to its bus
        x1, x2 = span(44.0, 50.0)
        canvas.rect("Metal5", x1, bottom_bus[0], x2, plate_bottom + 0.6)
        via_stack(canvas, x1, bottom_bus[0], x2, bottom_bus[1])
    return MIM_Y + MIM + 0.6


def build(layout=None):
    canvas = Canvas("bagel_load", layout)
    resistor_top = draw_resistors(canvas)
    height = draw_capacitors(canvas)
    width = 2 * CENTRE

    # IF buses under the whole block
    for bus in (IF_N_BUS, IF_P_BUS):
        canvas.rect("Metal3", 44.0, bus[0], width - 44.0, bus[1])

    # vss rail across the block, vdd up to the top edge
    canvas.rect("Metal1", 0.0, RAIL[0], width, RAIL[1])
    canvas.rect("Metal2", CENTRE - 1.0, resistor_top + 0.2, CENTRE + 1.0, height)

    # ports
    a_left = CENTRE - 1.5 * PITCH - SEGMENT / 2
    b_left = CENTRE - 0.5 * PITCH - SEGMENT / 2
    canvas.label("Metal2", "if_p", a_left + 0.5, 0.0, a_left + 3.5, 1.0)
    canvas.label("Metal2", "if_n", b_left + 0.5, 0.0, b_left + 3.5, 1.0)
    canvas.label("Metal2", "vdd", CENTRE - 1.0, height - 1.0, CENTRE + 1.0, height)
    canvas.label("Metal1", "vss", 0.0, RAIL[0], 1.5, RAIL[1])
    return canvas


if __name__ == "__main__":
    build().write(os.environ.get("BAGEL_GDS", "build/gds/bagel_load.gds"))
