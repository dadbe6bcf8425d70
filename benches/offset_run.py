"""IF offset of the whole top cell with the LO running, at a sequence of fixed DAC codes."""
from benches import simulation

SEGMENT = 100e-9
FIRST_SEGMENT = 150e-9
EDGE = 0.5e-9
WINDOW_PERIODS = 100


def schedule(codes):
    """Start and end of each code's segment; the first is longer for LO CM start-up."""
    segments = []
    start = 0.0
    for index, code in enumerate(codes):
        length = FIRST_SEGMENT if index == 0 else SEGMENT
        segments.append((code, start, start + length))
        start += length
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
    """The averaging window at the end of each segment: 100 whole LO periods."""
    length = simulation.lo_periods(WINDOW_PERIODS)
    return [(code, end - length, end) for code, _, end in schedule(codes)]
