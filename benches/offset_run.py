"""IF offset of the whole top cell with the LO running, at a sequence of fixed DAC codes."""
from benches import simulation

# Segment lengths from settling runs at tt and ss_cold (doc/design_notes.md). The IF pole
# (about 17 ns at tt) sets every segment after the first.
FIRST_SEGMENT = 140e-9     # power-up: the M3 gate and cascode biases settle
STEP_SEGMENT = 80e-9       # one code: the centre offset to 0.04 mV
WIDE_SEGMENT = 95e-9       # across the range: the end codes to 1 mV, always short of their reach
EDGE = 0.5e-9
WINDOW_PERIODS = 20


def schedule(codes):
    """Start and end of each code's segment, as long as the step into it needs."""
    segments = []
    start = 0.0
    previous = None
    for code in codes:
        if previous is None:
            length = FIRST_SEGMENT
        elif abs(code - previous) <= 1:
            length = STEP_SEGMENT
        else:
            length = WIDE_SEGMENT
        segments.append((code, start, start + length))
        start += length
        previous = code
    return segments


def code_sources(codes, vdd):
    """One PWL source a bit, with 0.5 ns edges through 50 ohm."""
    lines = []
    segments = schedule(codes)
    for bit in range(6):
        points = []
        for code, start, _ in segments:
            level = vdd if (code >> bit) & 1 else 0.0
            if points:
                points.append(f"{start:.4e} {points[-1].split()[1]}")
                points.append(f"{start + EDGE:.4e} {level}")
            else:
                points.append(f"0 {level}")
        lines.append(f"Vd{bit} d{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"Rd{bit} d{bit}_source d{bit} 50")
    return lines


def deck(header, codes, vdd, probes=()):
    """Top cell first, so that its mismatch draw does not depend on the bench."""
    segments = schedule(codes)
    stop = segments[-1][2]
    saved = " ".join(["v(if_p)", "v(if_n)"] + list(probes))
    body = [
        "* BAGEL IF offset at fixed DAC codes",
        simulation.netlist(header),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xlo lo_p lo_n 0 lo_balun",
        "Rrf rf 0 50",
        "Xbb if_p if_n 0 baseband_load",
        "Rclk comp_clk 0 50",
        "Vdone done_source 0 {vdd}",
        "Rdone done_source done 50",
        *code_sources(codes, vdd),
        "* Integrate by trapezoid: at 10 ps it gives the offset of gear at 5 ps, in 0.7 of the",
        "* time of gear at 10 ps, which reads 0.04 mV off.",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 10p {stop:.4e} 0 10p",
        f"linearize {saved}",
        f"wrdata offset_wave.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def windows(codes):
    """The averaging window at the end of each segment, on whole LO periods."""
    length = simulation.lo_periods(WINDOW_PERIODS)
    return [(code, end - length, end) for code, _, end in schedule(codes)]
