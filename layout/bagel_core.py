"""bagel_core: the transconductor, switching pair, loads and trim DAC placed and wired as one cell.

The switching pair sits on the cascode's drains, so the tail is the two blocks' tail bars laid
one on the other. The load lies above, with its first if_p and if_n straps over the pair; its
second straps feed the DAC, which stands mirrored to the right of the transconductor. if_p and
if_n run side by side on both sides and never cross.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402

import bagel_gm  # noqa: E402
import bagel_load  # noqa: E402
import bagel_switch  # noqa: E402
import bagel_trimdac  # noqa: E402
from draw import Canvas  # noqa: E402

DAC_GAP = 4.5            # between the transconductor and the DAC
LOAD_Y = 90.0            # load's bottom edge, above the pair and the DAC's IF pins
IF_N_RIGHT = (84.6, 85.4)    # Metal3 to the DAC's if_n
IF_P_RIGHT = (86.6, 87.4)    # Metal3 to the DAC's if_p, above if_n so neither crosses the other
GATE_LEFT = -4.5         # LO gate lines end at the core's left edge
NBIAS_X = (-2.8, -2.2)   # nbias up the core's left side
NBIAS_Y = (-6.3, -5.7)   # and along its bottom to the DAC
VDD_LEFT = (-34.0, -33.0)
VDD_TOP = 1.0            # Metal4 rail above the load
VDD_RIGHT = 2.0          # from the DAC's right edge


def ports(canvas, block, transform):
    return {name: box for name, (_, box) in canvas.ports(block.top, transform).items()}


def build(layout=None):
    if layout is None:
        layout = pya.Layout()
        layout.dbu = 0.001
    gm = bagel_gm.build(layout)
    switch = bagel_switch.build(layout)
    load = bagel_load.build(layout)
    dac = bagel_trimdac.build(layout)
    core = Canvas("bagel_core", layout)

    # transconductor, and the pair on its tail
    gm_at = core.place(gm.top, 0, 0)
    gm_ports = ports(core, gm, gm_at)
    tail = gm_ports["tail"]
    switch_tail = ports(core, switch, pya.DTrans())["tail"]
    switch_at = core.place(switch.top, tail.center().x - switch_tail.center().x, tail.bottom - switch_tail.bottom)
    switch_ports = ports(core, switch, switch_at)

    # DAC mirrored about its vertical axis: d0 to done face out, nbias faces the transconductor
    gm_box = gm.top.dbbox()
    dac_box = dac.top.dbbox()
    dac_left = gm_box.right + DAC_GAP
    dac_at = core.place(dac.top, dac_left + dac_box.right, 0, rotation=2, mirror=True)
    dac_ports = ports(core, dac, dac_at)

    # load: its first if_n strap over the pair's IF lines
    load_ports = ports(core, load, pya.DTrans())
    load_x = tail.center().x - load_ports["if_n"].center().x
    load_at = core.place(load.top, load_x, LOAD_Y)
    load_ports = ports(core, load, load_at)
    second = bagel_load.PITCH
    load_if_n_second = load_ports["if_n"].moved(second, 0)
    load_if_p_second = load_ports["if_p"].moved(3 * second, 0)

    # pair side: if_p straight down to its line's left end, if_n down onto its line
    line_p, line_n = switch_ports["if_p"], switch_ports["if_n"]
    strap_p = load_ports["if_p"]
    core.rect("Metal2", strap_p.left, line_p.bottom, line_n.left - 0.5, LOAD_Y + 0.5)
    core.rect("Metal3", strap_p.left, line_p.bottom, line_n.left, line_p.top)
    core.via("Metal2", "Metal3", strap_p.left, line_p.bottom, line_n.left - 0.5, line_p.top)
    strap_n = load_ports["if_n"]
    # This strap lands on the top ends of the pair's if_n drain straps, whose own Via2 cuts join
    # the line, so it takes no cut of its own (a second array there breaks the cut spacing).
    core.rect("Metal2", strap_n.left, line_n.bottom, strap_n.right, LOAD_Y + 0.5)

    # DAC side: the second straps down to two Metal3 lines, then Metal4 down to the DAC's pins
    for strap, level, pin in ((load_if_n_second, IF_N_RIGHT, dac_ports["if_n"]),
                              (load_if_p_second, IF_P_RIGHT, dac_ports["if_p"])):
        core.rect("Metal2", strap.left, level[0], strap.right, LOAD_Y + 0.5)
        core.via("Metal2", "Metal3", strap.left, level[0], strap.right, level[1])
        core.rect("Metal3", strap.left, level[0], pin.right, level[1])
        core.rect("Metal4", pin.left, pin.bottom, pin.right, level[1])
        core.via("Metal3", "Metal4", pin.left, level[0], pin.right, level[1])

    # LO gate lines out to the left edge, over the transconductor's top edge
    for gate, metal in (("g_p", "Metal2"), ("g_n", "Metal3")):
        box = switch_ports[gate]
        core.rect(metal, GATE_LEFT, box.bottom, box.right, box.top)
        core.label(metal, gate, GATE_LEFT, box.bottom, GATE_LEFT + 0.4, box.top)

    # nbias from the DAC's pin, under both blocks, up the left side to the transconductor's pin
    dac_nbias, gm_nbias = dac_ports["nbias"], gm_ports["nbias"]
    core.rect("Metal3", dac_nbias.left, NBIAS_Y[0], dac_nbias.right, dac_nbias.top)
    core.rect("Metal3", NBIAS_X[0], NBIAS_Y[0], dac_nbias.right, NBIAS_Y[1])
    core.rect("Metal3", NBIAS_X[0], NBIAS_Y[0], NBIAS_X[1], gm_nbias.top)
    core.rect("Metal3", NBIAS_X[0], gm_nbias.bottom, gm_nbias.right, gm_nbias.top)
    core.label("Metal3", "nbias", NBIAS_X[0], 0.0, NBIAS_X[1], 1.0)

    # rf and ibias out to the left edge
    rf, ibias = gm_ports["rf"], gm_ports["ibias"]
    core.rect("TopMetal1", GATE_LEFT, rf.bottom, rf.right, rf.top)
    core.label("TopMetal1", "rf", GATE_LEFT, rf.bottom, GATE_LEFT + 1.0, rf.top)
    core.rect("Metal2", GATE_LEFT, ibias.bottom, ibias.right, ibias.top)
    core.label("Metal2", "ibias", GATE_LEFT, ibias.bottom, GATE_LEFT + 0.4, ibias.top)

    # vss: the DAC's rail joins the transconductor's, which carries the port
    gm_vss, dac_vss = gm_ports["vss"], dac_ports["vss"]
    core.rect("Metal2", gm_vss.left, gm_vss.bottom, dac_box.width() + dac_left, gm_vss.top)
    for x in (dac_left + 10.0, dac_left + dac_box.width() - 12.0):
        core.rect("Metal1", x, gm_vss.bottom, x + 2.0, dac_vss.bottom + 0.9)
        core.via("Metal1", "Metal2", x, gm_vss.bottom, x + 2.0, gm_vss.top)
    core.label("Metal2", "vss", gm_vss.left, gm_vss.bottom, gm_vss.left + 1.0, gm_vss.top)

    # vdd: a Metal4 ring from the transconductor's rail over the load to the DAC's rail
    gm_vdd, dac_vdd, load_vdd = gm_ports["vdd"], dac_ports["vdd"], load_ports["vdd"]
    top = load_vdd.top + 1.0
    right = dac_left + dac_box.width() + VDD_RIGHT
    core.rect("Metal4", VDD_LEFT[0], gm_vdd.bottom, gm_vdd.left + 2.0, gm_vdd.top)
    core.via("Metal2", "Metal4", gm_vdd.left, gm_vdd.bottom, gm_vdd.left + 2.0, gm_vdd.top)
    core.rect("Metal4", VDD_LEFT[0], gm_vdd.bottom, VDD_LEFT[1], top + VDD_TOP)
    core.rect("Metal4", VDD_LEFT[0], top, right, top + VDD_TOP)
    core.rect("Metal2", load_vdd.left, load_vdd.top - 0.5, load_vdd.right, top + VDD_TOP)
    core.via("Metal2", "Metal4", load_vdd.left, top, load_vdd.right, top + VDD_TOP)
    core.rect("Metal4", right - 1.0, dac_vdd.bottom, right, top + VDD_TOP)
    core.rect("Metal4", dac_vdd.right - 2.0, dac_vdd.bottom, right, dac_vdd.top)
    core.via("Metal3", "Metal4", dac_vdd.right - 2.0, dac_vdd.bottom, dac_vdd.right, dac_vdd.top)
    core.label("Metal4", "vdd", VDD_LEFT[0], top, VDD_LEFT[0] + 1.0, top + VDD_TOP)

    # remaining ports on the blocks' own pins
    core.label("Metal1", "tail", tail.left, tail.bottom, tail.right, tail.top)
    for name in ("d0", "d1", "d2", "d3", "d4", "d5", "done"):
        box = dac_ports[name]
        core.label("Metal2", name, box.left, box.bottom, box.right, box.top)
    core.label("Metal2", "if_p", strap_p.left, LOAD_Y - 2.0, line_n.left - 0.5, LOAD_Y - 1.0)
    core.label("Metal2", "if_n", strap_n.left, LOAD_Y - 2.0, strap_n.right, LOAD_Y - 1.0)
    return core


if __name__ == "__main__":
    build().write(os.environ.get("BAGEL_GDS", "build/gds/bagel_core.gds"))
