"""bagel_gm: M3 under its cascode, the cascoded reference, the PMOS mirror and the bias passives."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas  # noqa: E402

# M3 column origin (M3 active, lower left)
X0, Y0 = 46.0, 60.0
M3_PITCH, MC_PITCH = 0.51, 0.63
FINGER = 5.0
YC = Y0 + 6.8                      # cascode active, bottom

# PMOS mirror: row A above its tracks, row B mirrored below them
XP, YA = 4.5, 68.0
YB = YA - 3.72
P_PITCH = 2.38
ROW_A = "DSBSDV"                   # pairs of 2u/2u fingers, one XMPB finger appended
# Row B's order is bound by row A's: drains of both rows share each column, so a
# row A drain that runs down to a low track must face a row B drain that stops
# on a higher one, or on the same net.
ROW_B = "SBDBSD"
TRACK = {"D": 0, "S": 1, "B": 2, "V": 3}   # pfeed, nbias, mref, vcas

# metal 3 columns
NBIAS_X, PFEED_X = 0.3, 1.2
MREF_X, VCAS_X = X0 - 3.4, X0 - 2.6
TOP = Y0 + 12.7


def strip(x):
    """Left edge of a PCell's source or drain strip whose diffusion starts at x."""
    return x + 0.07


def gate_pad(canvas, cx, y1, y2, metal2=True):
    """Poly contact centred on cx, with a via to Metal2."""
    canvas.contact("GatPoly", cx - 0.16, y1, cx + 0.16, y2)
    if metal2:
        canvas.via("Metal1", "Metal2", cx - 0.16, y1, cx + 0.16, y2)


def shorted_dummy(canvas, x, y, w, l, pitch):
    """One-finger dummy at x whose gate and both strips join the vss bar below."""
    canvas.device("nmos", x, y, w=w, l=l, ng=1)
    poly = x + 0.34
    canvas.rect("GatPoly", poly, y - 0.62, poly + float(l[:-1]), y - 0.18)
    canvas.contact("GatPoly", x + pitch / 2 - 0.01, y - 0.62, x + pitch / 2 + 0.31, y - 0.30)
    canvas.rect("Metal1", strip(x), y - 0.62, strip(x + pitch) + 0.16, y - 0.30)


def top_via(canvas, cx, cy):
    """Metal3 up to TopMetal1 on a 1.64 um landing, one TopVia1 in its centre."""
    for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        canvas.rect(metal, cx - 0.82, cy - 0.82, cx + 0.82, cy + 0.82)
    canvas.via("Metal3", "Metal5", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
    canvas.rect("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def strips(canvas, left, bottom, pitch, fingers, drain_top, source_bottom):
    """Gate pads under the drain strips, which rise to drain_top; the source strips drop to source_bottom."""
    for index in range(fingers + 1):
        x = strip(left + index * pitch)
        if index % 2:
            gate_pad(canvas, x + 0.08, bottom - 0.62, bottom - 0.30)
            canvas.rect("Metal1", x, bottom + FINGER, x + 0.16, drain_top)
        else:
            canvas.rect("Metal1", x, source_bottom, x + 0.16, bottom)


def draw_core(canvas):
    """M3, the cascode XMC, the reference XMB under XMBC, dummies and the ties."""
    # M3, 60 fingers: even strips vss, odd strips x
    canvas.device("nmos", X0, Y0, w="300u", l="0.13u", ng=60)
    canvas.rect("GatPoly", X0 + 0.34, Y0 - 0.62, X0 + 59 * M3_PITCH + 0.47, Y0 - 0.18)
    strips(canvas, X0, Y0, M3_PITCH, 60, Y0 + 5.9, Y0 - 0.9)
    canvas.rect("Metal2", X0 + 0.50, Y0 - 0.66, X0 + 59 * M3_PITCH + 0.31, Y0 - 0.26)

    # x bar between M3 drains and cascode sources
    canvas.rect("Metal1", X0 + 0.07, Y0 + 5.4, X0 + 59 * M3_PITCH + 0.23, Y0 + 5.9)

    # XMB: one M3 finger, mirrored to share M3's first source strip
    canvas.device("nmos", X0 + 0.30, Y0, rotation=2, mirror=True, w="5u", l="0.13u", ng=1)
    canvas.rect("GatPoly", X0 - 0.52, Y0 - 0.62, X0 - 0.04, Y0 - 0.18)
    gate_pad(canvas, X0 - 0.36, Y0 - 0.62, Y0 - 0.30)
    canvas.rect("Metal2", MREF_X, Y0 - 0.66, X0 - 0.20, Y0 - 0.26)
    canvas.via("Metal2", "Metal3", MREF_X, Y0 - 0.66, MREF_X + 0.4, Y0 - 0.26)
    canvas.rect("Metal1", X0 - 0.44, Y0 + FINGER, X0 - 0.28, Y0 + 5.9)

    # dummies at both ends of the M3 row
    shorted_dummy(canvas, X0 - 1.53, Y0, "5u", "0.13u", M3_PITCH)
    for x in (X0 - 1.53, X0 - 1.02):
        canvas.rect("Metal1", strip(x), Y0 - 0.9, strip(x) + 0.16, Y0 + FINGER)
    right = X0 + 60 * M3_PITCH
    shorted_dummy(canvas, right, Y0, "5u", "0.13u", M3_PITCH)
    canvas.rect("Metal1", strip(right + M3_PITCH), Y0 - 0.9, strip(right + M3_PITCH) + 0.16, Y0 + FINGER)

    # vss bar on a substrate tie
    canvas.device("ptap1", X0 - 1.6, Y0 - 1.95, w="33.2u", l="1u")
    canvas.rect("Metal1", X0 - 1.6, Y0 - 1.95, X0 + 33.5, Y0 - 0.9)

    # XMC, 16 fingers: even strips x, odd strips tail
    canvas.device("nmos", X0, YC, w="80u", l="0.25u", ng=16)
    strips(canvas, X0, YC, MC_PITCH, 16, YC + 5.9, Y0 + 5.9)

    # XMBC beside XMC, on the same vcas poly bar
    xs = X0 - 1.20
    canvas.device("nmos", xs, YC, w="1.4u", l="0.25u", ng=1)
    canvas.rect("GatPoly", xs + 0.34, YC - 0.62, X0 + 15 * MC_PITCH + 0.59, YC - 0.18)
    canvas.rect("Metal2", VCAS_X, YC - 0.66, X0 + 15 * MC_PITCH + 0.31, YC - 0.26)
    canvas.via("Metal2", "Metal3", VCAS_X, YC - 0.66, VCAS_X + 0.4, YC - 0.26)
    # xb between XMB's drain and XMBC's source
    canvas.rect("Metal1", xs + 0.07, Y0 + 5.4, X0 - 0.28, Y0 + 5.9)
    canvas.rect("Metal1", xs + 0.07, Y0 + 5.9, xs + 0.23, YC)
    # XMBC drain to mref
    canvas.rect("Metal1", xs + 0.70, YC + 1.4, xs + 0.86, YC + 2.1)
    canvas.via("Metal1", "Metal2", xs + 0.62, YC + 1.7, xs + 0.94, YC + 2.1)
    canvas.rect("Metal2", MREF_X, YC + 1.7, xs + 0.94, YC + 2.1)
    canvas.via("Metal2", "Metal3", MREF_X, YC + 1.7, MREF_X + 0.4, YC + 2.1)

    # tail bar over the cascode drains
    canvas.rect("Metal1", X0 + MC_PITCH + 0.07, YC + 5.4, X0 + 15 * MC_PITCH + 0.23, YC + 5.9)


def draw_mirror(canvas):
    """PMOS mirror: two rows of 2u/2u fingers in one NWell, drains on four Metal2 tracks."""
    tracks_a = [YA - 0.66 - 0.7 * k for k in range(4)]
    track_b = YA - 3.46
    drains = {}
    for row, order, y, mirror in (("A", ROW_A, YA, False), ("B", ROW_B, YB, True)):
        sign = -1 if mirror else 1
        for k, device in enumerate(order):
            x = XP + 2 * P_PITCH * k
            canvas.device("pmos", x, y, mirror=mirror, w="4u", l="2u", ng=2)
            drains.setdefault(device, []).append((row, x + P_PITCH))
        count = 2 * len(order)
        if row == "A":
            # XMPB's seventh finger
            canvas.device("pmos", XP + count * P_PITCH, y, w="2u", l="2u", ng=1)
            drains["B"].append((row, XP + (count + 1) * P_PITCH))
            count += 1
        # gate bar and pads at the source columns
        inner = y - 0.62 if not mirror else y + 0.18
        canvas.rect("GatPoly", XP + 0.34, inner, XP + (count - 1) * P_PITCH + 2.34, inner + 0.44)
        for k in range(1, len(order)):
            cx = strip(XP + 2 * P_PITCH * k) + 0.08
            pad = (y - 0.62, y - 0.30) if not mirror else (y + 0.30, y + 0.62)
            gate_pad(canvas, cx, *pad)
        # sources up (row A) or down (row B) to the n-tap
        for k in range(len(order) + 1):
            x = strip(XP + 2 * P_PITCH * k)
            if mirror:
                canvas.rect("Metal1", x, y - 3.3, x + 0.16, y - 2.0)
            else:
                canvas.rect("Metal1", x, y + 2.0, x + 0.16, y + 3.3)
        # dummies: the left one shares the first source strip, the right one stands apart
        left = XP - P_PITCH
        right = XP + count * P_PITCH + 0.51 if row == "A" else XP + count * P_PITCH
        for x in (left, right):
            canvas.device("pmos", x, y, mirror=mirror, w="2u", l="2u", ng=1)
            outer = (y + 2.18, y + 2.62) if not mirror else (y - 2.62, y - 2.18)
            canvas.rect("GatPoly", x + 0.34, min(outer[0], y + sign * 2.0), x + 2.34, max(outer[1], y + sign * 2.0))
            canvas.contact("GatPoly", x + 1.18, outer[0], x + 1.50, outer[1])
            for s in (strip(x), strip(x + P_PITCH)):
                if mirror:
                    canvas.rect("Metal1", s, y - 3.3, s + 0.16, y)
                else:
                    canvas.rect("Metal1", s, y, s + 0.16, y + 3.3)
            canvas.rect("Metal1", strip(x), outer[0], strip(x + P_PITCH) + 0.16, outer[1])
        # n-tap along the row
        span = (XP - P_PITCH - 0.3, XP + count * P_PITCH + 3.2)
        ytap = y + 3.2 if not mirror else y - 4.2
        canvas.device("ntap1", span[1], ytap, rotation=1, w="1u", l=str(round(span[1] - span[0], 3)) + "u")
        canvas.rect("Metal1", span[0], ytap + 0.05, span[1], ytap + 0.95)
    # drains to their tracks
    for device, places in drains.items():
        for row, x in places:
            s = strip(x)
            if row == "A":
                top, bottom = YA, tracks_a[TRACK[device]]
                canvas.rect("Metal1", s, bottom, s + 0.16, top)
                canvas.via("Metal1", "Metal2", s - 0.08, bottom, s + 0.24, bottom + 0.4)
            else:
                level = track_b if device == "D" else tracks_a[TRACK[device]]
                canvas.rect("Metal1", s, YB, s + 0.16, level + 0.4)
                canvas.via("Metal1", "Metal2", s - 0.08, level, s + 0.24, level + 0.4)
    # tracks
    last = XP + 13 * P_PITCH
    canvas.rect("Metal2", PFEED_X, tracks_a[0], last, tracks_a[0] + 0.4)
    canvas.rect("Metal2", PFEED_X, track_b, last, track_b + 0.4)
    canvas.rect("Metal2", NBIAS_X, tracks_a[1], last, tracks_a[1] + 0.4)
    canvas.rect("Metal2", XP + P_PITCH - 0.1, tracks_a[2], MREF_X + 0.4, tracks_a[2] + 0.4)
    canvas.rect("Metal2", XP + 2 * P_PITCH * 5, tracks_a[3], VCAS_X + 0.4, tracks_a[3] + 0.4)
    for x, y in ((PFEED_X, tracks_a[0]), (PFEED_X, track_b), (NBIAS_X, tracks_a[1]),
                 (MREF_X, tracks_a[2]), (VCAS_X, tracks_a[3])):
        canvas.via("Metal2", "Metal3", x, y, x + 0.4, y + 0.4)
    # NWell, vdd strap between the taps, vdd rail on the top edge
    canvas.rect("NWell", XP - P_PITCH - 0.6, YB - 4.5, XP + 14 * P_PITCH + 1.8, YA + 4.5)
    canvas.rect("Metal1", XP - P_PITCH - 0.7, YB - 4.15, XP - P_PITCH - 0.3, YA + 4.15)
    canvas.rect("Metal2", PFEED_X + 0.7, YA + 3.2, XP + 14 * P_PITCH + 1.8, TOP)
    canvas.cuts("Via1", XP - P_PITCH + 0.1, YA + 3.25, XP + 14 * P_PITCH - 1.0, YA + 4.15)


def draw_references(canvas):
    """XMREF as two mirrored rows round a tie, the copy pair, XMV, XRG."""
    # XMREF: two rows of ten 1u/2u fingers, drains and gates on nbias bars
    xn, ya = 3.0, 57.0
    yb = ya - 2.2
    for y, mirror in ((ya, False), (yb, True)):
        canvas.device("nmos", xn, y, mirror=mirror, w="10u", l="2u", ng=10)
        # gate side away from the tie; "out" steps away from it
        out = -1 if mirror else 1
        edge = y + 1.0 if not mirror else y - 1.0

        def span(a, b):
            return (min(edge + out * a, edge + out * b), max(edge + out * a, edge + out * b))
        bar, pad, rail = span(0.18, 0.62), span(0.30, 0.62), span(0.9, 1.4)
        canvas.rect("GatPoly", xn + 0.34, bar[0], xn + 9 * P_PITCH + 2.34, bar[1])
        canvas.rect("Metal1", NBIAS_X, rail[0], xn + 10 * P_PITCH - 0.2, rail[1])
        canvas.via("Metal1", "Metal3", NBIAS_X, rail[0], NBIAS_X + 0.4, rail[1])
        for i in range(11):
            x = strip(xn + i * P_PITCH)
            if i % 2:
                lo, hi = span(0.0, 1.4)
                canvas.rect("Metal1", x, lo, x + 0.16, hi)
                continue
            if 0 < i < 10:
                gate_pad(canvas, x + 0.08, *pad, metal2=False)
                lo, hi = span(0.30, 1.4)
                canvas.rect("Metal1", x - 0.08, lo, x + 0.24, hi)
            canvas.rect("Metal1", x, min(y, y - out * 0.7), x + 0.16, max(y, y - out * 0.7))
    canvas.device("ptap1", xn, 55.4, w="24.1u", l="1u")
    canvas.rect("Metal1", xn, 55.45, xn + 24.1, 56.35)

    # copy pair sharing its source strip: XMBL left, XMCOPY right
    xc, yc = 34.0, 54.0
    canvas.device("nmos", xc, yc, w="4u", l="4u", ng=1)
    canvas.device("nmos", xc + 0.30, yc, rotation=2, mirror=True, w="4u", l="4u", ng=1)
    canvas.rect("GatPoly", xc - 4.04, yc + 4.18, xc + 4.34, yc + 4.62)
    canvas.contact("GatPoly", xc - 3.6, yc + 4.26, xc - 0.4, yc + 4.62)
    canvas.rect("Metal1", xc - 4.31, yc + 4.0, xc - 4.15, yc + 4.62)
    canvas.rect("Metal1", xc - 4.31, yc + 4.26, xc - 3.6, yc + 4.62)
    canvas.via("Metal1", "Metal2", xc - 3.6, yc + 4.22, xc - 3.1, yc + 4.62)
    canvas.rect("Metal2", 0.0, yc + 4.22, xc - 3.1, yc + 4.62)
    canvas.rect("Metal1", xc + 4.45, yc + 4.0, xc + 4.61, yc + 5.4)
    canvas.via("Metal1", "Metal2", xc + 4.37, yc + 5.0, xc + 4.69, yc + 5.4)
    canvas.rect("Metal2", PFEED_X, yc + 5.0, xc + 4.69, yc + 5.4)
    canvas.via("Metal2", "Metal3", PFEED_X, yc + 5.0, PFEED_X + 0.4, yc + 5.4)
    canvas.rect("Metal1", xc + 0.07, yc - 1.1, xc + 0.23, yc)

    # XMV, the long narrow vcas diode
    xv = 39.2
    canvas.device("nmos", xv, yc, w="0.25u", l="4u", ng=1)
    canvas.rect("GatPoly", xv + 2.0, yc + 0.40, xv + 2.7, yc + 0.90)
    canvas.contact("GatPoly", xv + 2.19, yc + 0.54, xv + 2.51, yc + 0.86)
    canvas.rect("Metal1", xv + 2.19, yc + 0.54, xv + 4.67, yc + 0.86)
    canvas.rect("Metal1", xv + 4.51, yc + 0.2, xv + 4.67, yc + 0.86)
    canvas.via("Metal1", "Metal3", VCAS_X + 0.05, yc + 0.50, xv + 4.67, yc + 0.86)
    canvas.rect("Metal1", xv + 0.07, yc - 1.1, xv + 0.23, yc + 0.1)
    canvas.device("ptap1", 29.5, yc - 2.0, w="14.5u", l="1u")
    canvas.rect("Metal1", 29.5, yc - 1.95, 44.0, yc - 1.05)

    # XRG, laid flat between mref and the gate; its body shows in the extraction as a floating net
    xr, yr = 59.0, 55.6
    canvas.device("rhigh", xr, yr, rotation=1, w="1u", l="13.5u", b="0")
    canvas.rect("Metal1", xr - 14.4, yr + 0.02, xr - 13.65, yr + 0.98)
    canvas.via("Metal1", "Metal2", xr - 14.4, yr + 0.3, xr - 14.0, yr + 0.7)
    canvas.rect("Metal2", MREF_X, yr + 0.3, xr - 14.0, yr + 0.7)
    canvas.via("Metal2", "Metal3", MREF_X, yr + 0.3, MREF_X + 0.4, yr + 0.7)
    canvas.rect("Metal1", xr + 0.15, yr + 0.02, xr + 0.9, yr + 0.98)
    canvas.via("Metal1", "Metal2", xr + 0.5, yr + 0.3, xr + 0.9, yr + 0.7)
    canvas.rect("Metal2", xr + 0.5, 52.0, xr + 0.9, Y0 - 0.26)
    canvas.via("Metal2", "Metal5", xr + 0.5, 52.0, xr + 0.9, 52.4)

    # vss: the two ties up to Metal4 and over to the M3 bar
    canvas.via("Metal1", "Metal4", 5.0, 55.5, 6.0, 56.3)
    canvas.via("Metal1", "Metal4", 36.0, yc - 1.9, 37.0, yc - 1.1)
    canvas.rect("Metal4", 5.0, 55.5, 47.0, 56.3)
    canvas.rect("Metal4", 36.0, yc - 1.9, 37.0, 56.3)
    canvas.rect("Metal4", 46.0, 55.5, 47.0, Y0 - 1.0)
    canvas.via("Metal1", "Metal4", 46.0, Y0 - 1.85, 47.0, Y0 - 1.0)


def draw_passives(canvas):
    """XCC under the bias, XCV to its right, the supplies and the Metal3 columns."""
    # XCC: rf on the top plate, the gate on the bottom plate
    canvas.device("cmim", 1.0, -1.0, w="51u", l="51u")
    canvas.rect("TopMetal1", 0.0, 20.0, 2.5, 24.0)
    canvas.rect("Metal5", 50.0, 49.0, 51.0, 52.4)
    canvas.rect("Metal5", 50.0, 51.6, 59.9, 52.4)

    # XCV: vcas on the top plate, vss on the bottom plate
    canvas.device("cmim", 56.0, 28.0, w="20u", l="20u")
    canvas.rect("TopMetal1", 56.8, 47.0, 58.44, 51.24)
    top_via(canvas, 57.62, 50.42)
    canvas.rect("Metal3", VCAS_X, 51.0, 57.2, 51.4)
    canvas.rect("Metal5", 76.0, 30.0, 79.5, 32.0)
    canvas.via("Metal2", "Metal5", 78.0, 30.0, 79.5, 32.0)

    # vss strap on the right edge and rail on the bottom edge
    canvas.rect("Metal2", 78.0, -3.6, 79.5, Y0 - 0.9)
    canvas.cuts("Via1", 78.0, Y0 - 1.95, 79.5, Y0 - 0.9)
    canvas.rect("Metal1", 0.0, -3.6, 79.5, -2.6)
    canvas.rect("Metal2", 0.0, -3.6, 79.5, -2.6)
    canvas.cuts("Via1", 0.0, -3.6, 79.5, -2.6)

    # Metal3 columns
    canvas.rect("Metal3", NBIAS_X, 52.4, NBIAS_X + 0.4, TOP)
    canvas.rect("Metal3", PFEED_X, 59.0, PFEED_X + 0.4, YA - 0.26)
    canvas.rect("Metal3", MREF_X, 55.9, MREF_X + 0.4, YC + 2.1)
    canvas.rect("Metal3", VCAS_X, 51.0, VCAS_X + 0.4, YC - 0.26)


def build(layout=None):
    canvas = Canvas("bagel_gm", layout)
    draw_core(canvas)
    draw_mirror(canvas)
    draw_references(canvas)
    draw_passives(canvas)
    canvas.label("TopMetal1", "rf", 0.0, 20.0, 1.0, 24.0)
    canvas.label("Metal2", "ibias", 0.0, 58.22, 0.5, 58.62)
    canvas.label("Metal3", "nbias", NBIAS_X, TOP - 0.5, NBIAS_X + 0.4, TOP)
    canvas.label("Metal1", "tail", X0 + MC_PITCH + 0.07, YC + 5.4, X0 + 15 * MC_PITCH + 0.23, YC + 5.9)
    canvas.label("Metal2", "vdd", PFEED_X + 0.7, TOP - 0.5, XP + 14 * P_PITCH + 1.8, TOP)
    canvas.label("Metal2", "vss", 0.0, -3.6, 79.5, -2.6)
    return canvas


if __name__ == "__main__":
    build().write(os.environ.get("BAGEL_GDS", "build/gds/bagel_gm.gds"))
