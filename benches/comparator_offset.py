"""Comparator offset inside the top cell, and the nbias reference current, from one ngspice session."""
import re
from dataclasses import dataclass

from benches import extracted, simulation

# Trials
# The first common mode's search starts from +-6.25 mV (the largest threshold of the last
# whole run was 4.22 mV) and the second from +-4 steps about the first's threshold, since
# the two have differed by tens of uV. An end that does not decide its way moves out by
# four widths of the first bracket, then 16 and 64, so the searches reach 1 V and 33 mV.
# Bisection ends at the resolution of a bisection of +-50 mV in 11 steps.
RESOLUTION = 100e-3 / 2**11
FIRST_HALF_WIDTH = 128 * RESOLUTION
NEXT_HALF_WIDTH = 4 * RESOLUTION
WIDENINGS = 3
# a bracket within this of RESOLUTION has ended: the node differentials differ from the
# applied ones by the hold resistors' drop
RESOLUTION_TOLERANCE = 0.05
# hold the IF through small resistances; the node values are read back
HOLD_OHMS = 1
CLOCK_RISE = 1e-9
CLOCK_EDGE = 0.1e-9
EVALUATE = 20e-9
LATCH_READ = CLOCK_RISE + EVALUATE - 0.2e-9
HELD_READ = CLOCK_RISE + EVALUATE + 2e-9
# The latch sets its own steps while it regenerates; outside that, 1 ns steps decide as
# 0.2 ns steps did, in 0.8 of the time.
TIME_STEP = 1e-9
# cmp must be at full swing, and the latch must have moved the right way by half the supply
FULL_SWING = 0.1
LATCH_SPLIT = 0.5
CORE_PATH = "xdut.xcore"
MIRROR_TOLERANCE = 0.01
# bias nodes that carry the draw of the blocks before the comparator; the logs print 6 digits
DRAW_NODES = ("xdut.nbias", "xdut.vcm")
DRAW_TOLERANCE = 2e-6


class ComparatorError(RuntimeError):
    """A trial that did not decide, a bracket that does not hold the threshold, or a garbled log."""


@dataclass(frozen=True)
class Trial:
    case: int
    applied: float
    if_p: float
    if_n: float
    latch_p: float
    latch_n: float
    held: float

    @property
    def differential(self):
        return self.if_p - self.if_n


def _trial(case):
    """One decision from a fresh operating point: the input RC starts settled and the latch precharged."""
    return [
        "let vp = cm + trial / 2",
        "let vn = cm - trial / 2",
        "alter vhold_p dc = vp",
        "alter vhold_n dc = vn",
        f"tran {TIME_STEP:.4e} {HELD_READ + 1e-9:.4e}",
        f"meas tran input_p find v(if_p) at={LATCH_READ:.4e}",
        f"meas tran input_n find v(if_n) at={LATCH_READ:.4e}",
        f"meas tran latch_p find v(xdut.xcomp.op) at={LATCH_READ:.4e}",
        f"meas tran latch_n find v(xdut.xcomp.on) at={LATCH_READ:.4e}",
        f"meas tran held find v(cmp) at={HELD_READ:.4e}",
        f"echo trial {case} $&trial $&input_p $&input_n $&latch_p $&latch_n $&held",
        'set decision = "$&held"',
        "destroy all",
        "setplot const",
    ]


def _flag(name, threshold, above=True):
    """A const-plot vector that is 1 where the last decision was high (or low)."""
    return [f"if $decision {'>' if above else '<'} {threshold:.4f}", f"let {name} = 1", "else",
            f"let {name} = 0", "end"]


def _search(case, threshold, centre, half_width):
    """Both bracket ends, each moved out until it decides its way, then bisection to RESOLUTION."""
    lines = [f"let low = {centre} - {half_width:.6e}", f"let high = {centre} + {half_width:.6e}"]
    for end, above, outward in (("high", True, "+"), ("low", False, "-")):
        inner = "low" if end == "high" else "high"
        lines += [f"let trial = {end}", *_trial(case), *_flag("held_way", threshold, above),
                  "let widen = 0", f"let reach = {8 * half_width:.6e}",
                  f"while widen < {WIDENINGS}",
                  "if held_way > 0.5", "break", "end",
                  f"let {inner} = {end}", f"let {end} = {end} {outward} reach",
                  f"let trial = {end}", *_trial(case), *_flag("held_way", threshold, above),
                  "let widen = widen + 1", "let reach = 4 * reach",
                  "end"]
    lines += [
        "let step = 0",
        f"while high - low > {RESOLUTION * (1 + RESOLUTION_TOLERANCE):.6e}",
        "let trial = (low + high) / 2",
        *_trial(case),
        f"if $decision > {threshold:.4f}",
        "let high = trial",
        "else",
        "let low = trial",
        "end",
        "let step = step + 1",
        "if step > 20", "break", "end",
        "end",
        "let centre = (low + high) / 2",
    ]
    return lines


def deck(header, vdd, common_modes):
    """Top cell first, so that the comparator has the same draw as in the offset run.

    With no common mode the deck reads the nbias reference at the operating point alone,
    with the IF free.
    """
    threshold = vdd / 2
    cells = simulation.project_cells()
    control = [
        "set num_threads=1",
        "op",
        f"let reference = {extracted.probe_sum(cells, 'bagel_gm', 'xmref', CORE_PATH)}",
        f"let mirror = {extracted.probe_sum(cells, 'bagel_gm', 'xmps', CORE_PATH)}",
        "echo reference_current $&reference $&mirror",
        "destroy all",
        "setplot const",
    ]
    for case, common_mode in enumerate(common_modes):
        control += [f"let cm = {common_mode:.6f}"]
        if case == 0:
            control += _search(case, threshold, "0", FIRST_HALF_WIDTH)
        else:
            control += _search(case, threshold, "centre", NEXT_HALF_WIDTH)
    hold = []
    if common_modes:
        hold = [
            f"Vhold_p hold_p 0 dc {common_modes[0]:.6f}",
            f"Rhold_p hold_p if_p {HOLD_OHMS}",
            f"Vhold_n hold_n 0 dc {common_modes[0]:.6f}",
            f"Rhold_n hold_n if_n {HOLD_OHMS}",
        ]
    body = [
        "* BAGEL comparator offset inside the top cell",
        simulation.netlist(header),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "* LO idle: the IF is held, so only the bias network matters",
        "Rlo_p lo_p 0 50",
        "Rlo_n lo_n 0 50",
        "Rrf rf 0 50",
        *hold,
        f"Vclk clock_source 0 pulse(0 {{vdd}} {CLOCK_RISE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
        f"{EVALUATE - CLOCK_EDGE:.4e} 1)",
        "Rclk clock_source comp_clk 50",
        "* code 32 with done high, as in receive",
        "Vcode code_high 0 {vdd}",
        "Rd5 code_high d5 50",
        "Rdone code_high done 50",
        *[f"Rd{bit} d{bit} 0 50" for bit in range(5)],
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIAL_LINE = re.compile(rf"^trial (\d+)((?: {NUMBER}){{6}})\s*$", re.MULTILINE)
REFERENCE_LINE = re.compile(rf"^reference_current ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)


def parse_trials(log):
    trials = []
    for match in TRIAL_LINE.finditer(log):
        values = [float(value) for value in match.group(2).split()]
        trials.append(Trial(int(match.group(1)), *values))
    if len(trials) != log.count("\ntrial ") + log.startswith("trial "):
        raise ComparatorError("a trial line is garbled")
    return trials


def decision(trial, vdd):
    """True when cmp is high: the SR latch holds high after the StrongARM pulled op below on."""
    low, high = FULL_SWING * vdd, (1 - FULL_SWING) * vdd
    split = trial.latch_n - trial.latch_p
    if trial.held > high and split > LATCH_SPLIT * vdd:
        return True
    if trial.held < low and split < -LATCH_SPLIT * vdd:
        return False
    raise ComparatorError(
        f"trial at {trial.applied * 1e3:.4f} mV did not decide: op {trial.latch_p:.3f} V, "
        f"on {trial.latch_n:.3f} V, cmp {trial.held:.3f} V")


def threshold(trials, vdd):
    """Differential at which cmp flips, from the trials of one common mode.

    Every trial must decide, some high and some low, monotonically in the differential
    at the nodes, and the closest high and low trials must have been applied within the
    search's resolution. The threshold is the midpoint of their node differentials.
    """
    if len(trials) < 3:
        raise ComparatorError(f"{len(trials)} trials, where the two bracket ends and a bisection are expected")
    decided = [(trial, decision(trial, vdd)) for trial in trials]
    highs = [trial for trial, high in decided if high]
    lows = [trial for trial, high in decided if not high]
    if not highs or not lows:
        applied = [trial.applied for trial in trials]
        raise ComparatorError(
            f"the trials from {min(applied) * 1e3:.1f} to {max(applied) * 1e3:.1f} mV "
            f"do not hold the threshold (cmp is {'high' if highs else 'low'} at every one)")
    high = min(highs, key=lambda trial: trial.differential)
    low = max(lows, key=lambda trial: trial.differential)
    if high.differential <= low.differential:
        raise ComparatorError("decisions are not monotonic in the input differential")
    # The echoed node voltages carry about 10 uV of differential resolution, so the
    # search's end is judged on the applied differentials.
    applied = min(trial.applied for trial in highs) - max(trial.applied for trial in lows)
    if applied > RESOLUTION * (1 + RESOLUTION_TOLERANCE):
        raise ComparatorError(
            f"the closest decisions were applied {applied * 1e6:.1f} uV apart, so the search stopped "
            f"before its resolution of {RESOLUTION * 1e6:.1f} uV")
    return 0.5 * (high.differential + low.differential), high.differential - low.differential


def reference_current(log):
    """XMREF's drain current, checked against the PMOS mirror that feeds it."""
    matches = REFERENCE_LINE.findall(log)
    if len(matches) != 1:
        raise ComparatorError(f"{len(matches)} reference current lines, where one is expected")
    reference, mirror = (float(value) for value in matches[0])
    if not reference > 0:
        raise ComparatorError(f"the nbias reference carries {reference:g} A")
    if abs(abs(mirror) - reference) > MIRROR_TOLERANCE * reference:
        raise ComparatorError(
            f"the reference diode carries {reference:g} A but its PMOS feed {abs(mirror):g} A")
    return reference


def initial_voltage(log, node):
    """A node's voltage in the first initial transient solution that a log prints."""
    match = re.search(rf"^{re.escape(node)}\s+({NUMBER})\s*$", log, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ComparatorError(f"the log prints no initial voltage of {node}")
    return float(match.group(1))


def same_draw(offset_log, comparator_log):
    """Fail unless both decks start from the same bias, as the same mismatch draw does.

    The two decks differ only in bench devices after the top cell, and neither bias
    node depends on the IF, the LO or the clock at the start of a transient.
    """
    for node in DRAW_NODES:
        offset, comparator = initial_voltage(offset_log, node), initial_voltage(comparator_log, node)
        if abs(offset - comparator) > DRAW_TOLERANCE:
            raise ComparatorError(
                f"{node} starts at {offset:.6f} V in the offset run but {comparator:.6f} V in the "
                "comparator deck, so the two do not have the same mismatch draw")


def measure(log, vdd, cases):
    """(signed offset, bracket width) for each common mode, and the reference current."""
    trials = parse_trials(log)
    results = []
    for case in range(cases):
        own = [trial for trial in trials if trial.case == case]
        if not own:
            raise ComparatorError(f"common mode {case}: no trials")
        results.append(threshold(own, vdd))
    if any(trial.case >= cases for trial in trials):
        raise ComparatorError("a trial names a common mode that was not asked for")
    return results, reference_current(log)


def reference(header, vdd, folder):
    """The nbias reference current alone, from the operating point."""
    return reference_current(simulation.run(deck(header, vdd, ()), folder, "reference"))


def run(header, vdd, common_modes, folder, offset_log):
    log = simulation.run(deck(header, vdd, common_modes), folder, "comparator")
    same_draw(offset_log, log)
    return measure(log, vdd, len(common_modes))
