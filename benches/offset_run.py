"""IF offset of the whole top cell with the LO running, at a sequence of fixed DAC codes."""
import pathlib
from dataclasses import dataclass

import numpy as np

import measure
from benches import extracted, simulation

# Slow bias nodes
# At the LO's start the tail rises by about 0.25 V, and the charge that this couples into
# the cascode bias (0.6 pF behind a 5 uA diode) and into M3's gate (4 pF behind 20 kohm)
# leaks away with about 60 and 90 ns, while both settle where their operating point put
# them. The run therefore starts them below their operating point by the step that a
# probe of a few LO periods from the same operating point reads, so that they start where
# they settle and only the IF is left to settle.
SLOW_NODES = ("vcas", "gate")
PROBE_PERIODS = 4
CORE_PATH = "xdut.xcore"

# Segments and windows
# The IF differential settles with the IF pole, about 16.5 ns at tt. Each code's level is
# extrapolated from three windows at the end of its segment, which cancels a single
# exponential; a segment is as long as the transient before that exponential needs
# (doc/design_notes.md, "Offset run extrapolated from three windows").
FIRST_SEGMENT = 47e-9      # after the LO's start: the IF common mode and its coupling to the differential
STEP_SEGMENT = 27e-9       # one code
WIDE_SEGMENT = 33e-9       # across the range, where the IF's time constant moves with the level
EDGE = 0.5e-9
RUN_ON = 0.1e-9
# A 41st of an LO period, about 10 ps: the time points then fall at the same LO phases in
# every period, where 10 ps steps drift through them once in 61 periods (25 ns), and the
# error of the integration wanders with it by a few uV, which the extrapolation magnifies.
TIME_STEP = simulation.lo_periods(1) / 41
WINDOW_PERIODS = 10
WINDOWS = 3
# Below this change between the first two windows the segment has settled to the
# waveform's own jitter (about 0.3 uV), and the last window is taken as it is.
SETTLED = 3e-6
# a ratio of successive window changes above this is no longer the IF settling
LARGEST_RATIO = 0.95
NODES = ("v(if_p)", "v(if_n)")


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


def slow_nodes(cells):
    """The slow bias nodes' names in the deck, in the extraction or in the schematic core."""
    if extracted.is_extracted(cells):
        return [f"v({CORE_PATH}.xgm_{node})" for node in SLOW_NODES]
    return [f"v({CORE_PATH}.xgm.{node})" for node in SLOW_NODES]


def deck(header, codes, vdd, probes=(), initial=None, stop=None, saved=None, output="offset_wave.txt",
         done=True):
    """Top cell first, so that its mismatch draw does not depend on the bench.

    initial maps a node to the voltage that the operating point holds it at before the
    transient releases it; stop cuts the run short of the schedule (the probe); with
    done low the search-shift unit adds its half LSB to the IF.
    """
    segments = schedule(codes)
    # a little past the last window, so that rounding of the last time point cannot cut it
    stop = segments[-1][2] + RUN_ON if stop is None else stop
    saved = " ".join(saved or (list(NODES) + list(probes)))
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
        f"Vdone done_source 0 {'{vdd}' if done else 0}",
        "Rdone done_source done 50",
        *code_sources(codes, vdd),
        "* Integrate by trapezoid: at 10 ps it gives the offset of gear at 5 ps, in 0.7 of the",
        "* time of gear at 10 ps, which reads 0.04 mV off.",
        ".options method=trap",
    ]
    if initial:
        body.append(".ic " + " ".join(f"{node}={value:.6f}" for node, value in initial.items()))
    body += [
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {TIME_STEP:.6e} {stop:.4e} 0 {TIME_STEP:.6e}",
        f"linearize {saved}",
        f"wrdata {output} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def start_levels(time, wave, names):
    """Where the probe starts each node (its operating point) and where the LO's start puts it.

    The second is the mean over LO periods 1 to PROBE_PERIODS - 1, after the tail's rise.
    """
    period = simulation.lo_periods(1)
    result = {}
    for name in names:
        values = wave[name]
        if not time[0] == 0:
            raise measure.MeasureError(f"the probe's record of {name} does not start at 0")
        result[name] = (float(values[0]), measure.average(time, values, period, PROBE_PERIODS * period))
    return result


def initial_conditions(levels):
    """Each slow node held below its operating point by the step that the LO's start gives it."""
    return {name: operating - (landed - operating) for name, (operating, landed) in levels.items()}


def kick(header, codes, vdd, folder, done=True):
    """Initial conditions of the slow bias nodes from a probe of PROBE_PERIODS LO periods."""
    names = slow_nodes(simulation.project_cells())
    probe = deck(header, codes, vdd, stop=simulation.lo_periods(PROBE_PERIODS) + RUN_ON, saved=names,
                 output="probe_wave.txt", done=done)
    simulation.run(probe, folder, "probe")
    time, wave = measure.read_wrdata(pathlib.Path(folder) / "probe_wave.txt", names)
    return initial_conditions(start_levels(time, wave, names))


def spans(codes):
    """The WINDOWS windows at the end of each segment, on whole LO periods: (code, [(start, stop)])."""
    length = simulation.lo_periods(WINDOW_PERIODS)
    return [(code, [(end - (WINDOWS - index) * length, end - (WINDOWS - 1 - index) * length)
                    for index in range(WINDOWS)])
            for code, _, end in schedule(codes)]


def windows(codes):
    """(code, start, stop) of the stretch that each code's windows cover together."""
    return [(code, parts[0][0], parts[-1][1]) for code, parts in spans(codes)]


def extrapolate(averages):
    """Settled level from three successive window means of one exponential settling.

    With d1 and d2 the changes between them and r = d2 / d1, the level is the last
    mean plus d2 r / (1 - r). A segment that has settled to SETTLED keeps its last mean;
    one whose ratio is not that of a settling (0 < r < LARGEST_RATIO) fails.
    """
    first, second, third = (float(value) for value in averages)
    if not all(np.isfinite((first, second, third))):
        raise measure.MeasureError("a window mean is not finite")
    change, last_change = second - first, third - second
    if abs(change) <= SETTLED:
        return third
    ratio = last_change / change
    if not 0 < ratio < LARGEST_RATIO:
        raise measure.MeasureError(
            f"window means {first * 1e3:.4f}, {second * 1e3:.4f}, {third * 1e3:.4f} mV do not settle "
            f"as one exponential (ratio {ratio:.3f})")
    return third + last_change * ratio / (1 - ratio)


def window_means(time, values, parts):
    return [measure.average(time, values, start, stop) for start, stop in parts]


@dataclass(frozen=True)
class Levels:
    """Settled IF differential and common mode at each code."""
    differential: dict
    common_mode: dict

    def node(self, code, name):
        half = 0.5 * self.differential[code]
        return self.common_mode[code] + (half if name == "v(if_p)" else -half)


def levels(time, wave, codes):
    """Settled differential (extrapolated) and common mode (last window) at each code.

    The common mode settles within a few ns of a step, faster than the differential.
    """
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    common = 0.5 * (wave["v(if_p)"] + wave["v(if_n)"])
    settled, common_modes = {}, {}
    for code, parts in spans(codes):
        settled[code] = extrapolate(window_means(time, differential, parts))
        start, stop = parts[-1]
        common_modes[code] = measure.average(time, common, start, stop)
    return Levels(settled, common_modes)


@dataclass(frozen=True)
class Run:
    time: np.ndarray
    wave: dict
    levels: Levels
    log: str


def run(header, codes, vdd, folder, probes=(), done=True, count=None):
    """The probe, then the offset run from its initial conditions, read back.

    count ends the run after the first count codes. The sources still carry every code,
    so that those codes' levels are the whole run's to the last digit.
    """
    folder = pathlib.Path(folder)
    measured = codes if count is None else codes[:count]
    if not measured:
        raise measure.MeasureError("the offset run has no code to measure")
    stop = None if count is None else schedule(codes)[len(measured) - 1][2] + RUN_ON
    initial = kick(header, codes, vdd, folder, done)
    log = simulation.run(deck(header, codes, vdd, probes, initial, stop=stop, done=done), folder, "offset")
    time, wave = measure.read_wrdata(folder / "offset_wave.txt", list(NODES) + list(probes))
    return Run(time, wave, levels(time, wave, measured), log)
