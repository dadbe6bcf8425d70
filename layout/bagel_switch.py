"""bagel_switch: M1 and M2 as A B B A units of two 5 um fingers, dummies at both ends."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

UNIT_PITCH = 1.02        # two fingers; neighbours share the source strip
FINGER = 5.0
ORDER = "ABBA"
# rows below the devices, top down: gate pads, g_p (Metal2), g_n (Metal3), tail bar (Metal1)
PAD = (-0.62, -0.22)
GATE_P = (-1.45, -1.05)
GATE_N = (-2.15, -1.75)
TAIL = (-3.05, -2.55)
# IF lines above the devices
IF_P = (6.0, 6.4)
IF_N = (6.9, 7.3)
SIDE = 1.6               # gate and IF lines run past the dummies to the cell's sides


def draw(canvas):
    right = len(ORDER) * UNIT_PITCH + 0.30
    for index, device in enumerate(ORDER):
        x = index * UNIT_PITCH
        canvas.device("nmos", x, 0, w="10u", l="0.13u", ng=2)
        # gate bar and pad below the fingers
        canvas.rect("GatPoly", x + 0.34, PAD[0], x + 0.98, -0.18)
        canvas.contact("GatPoly", x + 0.50, PAD[0], x + 0.82, PAD[1])
        # Drain up to its IF line from the strip's top end only: Metal2 along the whole finger
        # added about 1.3 fF between each IF net and the tail.
        canvas.via("Metal1", "Metal2", x + 0.50, FINGER - 0.9, x + 0.82, FINGER - 0.1)
        line = IF_P if device == "A" else IF_N
        canvas.rect("Metal2", x + 0.50, FINGER - 0.9, x + 0.82, line[1])
        canvas.via("Metal2", "Metal3", x + 0.50, line[0], x + 0.82, line[1])
        # gate pad down to its gate line
        if device == "A":
            canvas.via("Metal1", "Metal2", x + 0.50, PAD[0] - 0.1, x + 0.82, PAD[1])
            canvas.rect("Metal2", x + 0.50, GATE_P[0], x + 0.82, PAD[1])
        else:
            canvas.via("Metal1", "Metal3", x + 0.50, PAD[0] - 0.1, x + 0.82, PAD[1])
            canvas.rect("Metal3", x + 0.50, GATE_N[0], x + 0.82, PAD[1])
    # source strips down to the tail bar
    for index in range(len(ORDER) + 1):
        x = index * UNIT_PITCH
        canvas.rect("Metal1", x + 0.07, TAIL[0], x + 0.23, 0)
    canvas.rect("Metal1", 0.07, TAIL[0], right - 0.07, TAIL[1])
    # gate and IF lines
    canvas.rect("Metal2", -SIDE, GATE_P[0], right + SIDE, GATE_P[1])
    canvas.rect("Metal3", -SIDE, GATE_N[0], right + SIDE, GATE_N[1])
    canvas.rect("Metal3", -SIDE, IF_P[0], right + SIDE, IF_P[1])
    canvas.rect("Metal3", -SIDE, IF_N[0], right + SIDE, IF_N[1])
    # dummies, every terminal on vss, and a tie beside each
    for x, tie in ((-1.02, -2.52), (right + 0.21, right + 1.52)):
        canvas.device("nmos", x, 0, w="5u", l="0.13u", ng=1)
        canvas.rect("GatPoly", x + 0.34, FINGER + 0.18, x + 0.47, FINGER + 0.62)
        canvas.contact("GatPoly", x + 0.25, FINGER + 0.30, x + 0.57, FINGER + 0.62)
        canvas.rect("Metal1", x + 0.07, FINGER, x + 0.74, FINGER + 0.62)
        canvas.device("ptap1", tie, 0, w="1u", l="5u")
        canvas.rect("Metal1", tie + 0.08, 0.1, tie + 0.92, FINGER + 0.62)
        canvas.rect("Metal1", min(x + 0.07, tie + 0.08), FINGER, max(x + 0.74, tie + 0.92), FINGER + 0.62)
    return right


def build(layout=None):
    canvas = Canvas("bagel_switch", layout)
    right = draw(canvas)
    canvas.label("Metal3", "if_p", -SIDE, IF_P[0], -SIDE + 0.4, IF_P[1])
    canvas.label("Metal3", "if_n", -SIDE, IF_N[0], -SIDE + 0.4, IF_N[1])
    canvas.label("Metal2", "g_p", right + SIDE - 0.4, GATE_P[0], right + SIDE, GATE_P[1])
    canvas.label("Metal3", "g_n", right + SIDE - 0.4, GATE_N[0], right + SIDE, GATE_N[1])
    canvas.label("Metal1", "tail", 0.07, TAIL[0], right - 0.07, TAIL[1])
    canvas.label("Metal1", "vss", -2.44, 0.5, -1.68, 4.5)
    return canvas


if __name__ == "__main__":
    build().write(os.environ.get("BAGEL_GDS", "build/gds/bagel_switch.gds"))
