"""Comparator offset and nbias current read from the comparator deck, and the centre common mode."""
import pathlib

import numpy as np
import pytest

from benches import comparator_offset, extracted, offset_run, trim
from benches.comparator_offset import RESOLUTION, ComparatorError
from measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "trim"
VDD = 1.2


def trial_line(case, applied, threshold, common_mode=0.8, vdd=VDD, held=None):
    """A trial as the deck echoes it, deciding high above the threshold."""
    high = applied > threshold
    latch_p, latch_n = (0.05, 1.15) if high else (1.15, 0.05)
    if held is None:
        held = vdd if high else 1e-5
    return (f"trial {case} {applied:.9g} {common_mode + applied / 2:.9g} {common_mode - applied / 2:.9g} "
            f"{latch_p} {latch_n} {held}")


def search(case, threshold, centre=0.0, half_width=comparator_offset.FIRST_HALF_WIDTH):
    """The deck's own trial order: both ends, each moved out until it decides its way, then halvings."""
    lines = []
    low, high = centre - half_width, centre + half_width
    for end in ("high", "low"):
        reach = 8 * half_width
        for moves in range(comparator_offset.WIDENINGS + 1):
            applied = high if end == "high" else low
            lines.append(trial_line(case, applied, threshold))
            if (applied > threshold) == (end == "high") or moves == comparator_offset.WIDENINGS:
                break
            if end == "high":
                low, high = high, high + reach
            else:
                high, low = low, low - reach
            reach *= 4
    while high - low > RESOLUTION * (1 + comparator_offset.RESOLUTION_TOLERANCE):
        middle = 0.5 * (low + high)
        lines.append(trial_line(case, middle, threshold))
        if middle > threshold:
            high = middle
        else:
            low = middle
    return lines


def bisection(case, threshold, centre=0.0):
    """The first common mode's search, or the second's about the first's threshold."""
    if case == 0:
        return search(case, threshold)
    return search(case, threshold, centre, comparator_offset.NEXT_HALF_WIDTH)


def log(thresholds, reference=20e-6, mirror=-20e-6):
    lines = ["Note: noise from ngspice", f"reference_current {reference:.6e} {mirror:.6e}"]
    centre = 0.0
    for case, threshold in enumerate(thresholds):
        lines += bisection(case, threshold, centre)
        centre = threshold
    return "\n".join(lines) + "\n"


# threshold

@pytest.mark.parametrize("offsets", [(3.1e-3, -1.7e-3), (-1.7e-3, 3.1e-3), (2.21e-3, 2.18e-3),
                                     (-4.2e-3, -4.15e-3), (9.3e-3, -0.2e-3), (-61e-3, -60e-3)])
def test_threshold_of_each_common_mode_in_either_order(offsets):
    # close pairs start the second search in its first bracket, far ones move it out
    results, _ = comparator_offset.measure(log(offsets), VDD, 2)
    for (threshold, width), expected in zip(results, offsets):
        assert threshold == pytest.approx(expected, abs=RESOLUTION)
        assert 0 < width <= RESOLUTION * 1.001


def test_resolution_is_that_of_the_former_bisection():
    # +-50 mV in 11 halvings
    assert RESOLUTION == pytest.approx(100e-3 / 2**11)
    assert 2 * comparator_offset.FIRST_HALF_WIDTH / RESOLUTION == pytest.approx(2**8)


def test_close_second_common_mode_takes_few_trials():
    text = log((1.3e-3, 1.32e-3))
    assert text.count("\ntrial 1 ") <= 6
    assert text.count("\ntrial 0 ") <= 10


def test_threshold_uses_the_node_differential():
    # a drop of 0.3 mV on if_p: the node differential is what cmp sees
    lines = []
    for line in bisection(0, 2e-3):
        words = line.split()
        words[3] = f"{float(words[3]) - 0.3e-3:.9g}"
        lines.append(" ".join(words))
    text = "reference_current 2e-05 -2e-05\n" + "\n".join(lines) + "\n"
    (threshold, _), = comparator_offset.measure(text, VDD, 1)[0]
    assert threshold == pytest.approx(2e-3 - 0.3e-3, abs=0.5 * RESOLUTION)


def test_recorded_log():
    text = (CASES / "comparator_tt_seed1.log").read_text()
    results, reference = comparator_offset.measure(text, VDD, 2)
    assert results[0][0] == pytest.approx(-1.3980e-3, abs=0.001e-3)
    assert results[1][0] == pytest.approx(-1.2030e-3, abs=0.001e-3)
    assert reference == pytest.approx(20.5932e-6, rel=1e-4)


def test_recorded_log_with_coarse_node_readings():
    # the closest decisions of the second common mode read 60 uV apart at the nodes,
    # though applied 48.8 uV apart, which the search's end must accept
    text = (CASES / "comparator_ff_cold_high_sample2.log").read_text()
    results, _ = comparator_offset.measure(text, 1.32, 2)
    assert results[0][0] == pytest.approx(1.770e-3, abs=0.001e-3)
    assert results[1] == (pytest.approx(1.700e-3, abs=0.001e-3), pytest.approx(60e-6, abs=1e-9))


def test_undecided_trial_fails():
    text = log((1e-3,)).replace(" 1.2\n", " 0.6\n", 1)
    with pytest.raises(ComparatorError, match="did not decide"):
        comparator_offset.measure(text, VDD, 1)


def test_latch_against_cmp_fails():
    # cmp high while the StrongARM pulled on below op
    lines = bisection(0, 1e-3)
    words = lines[0].split()
    words[5], words[6] = words[6], words[5]
    lines[0] = " ".join(words)
    text = "reference_current 2e-05 -2e-05\n" + "\n".join(lines) + "\n"
    with pytest.raises(ComparatorError, match="did not decide"):
        comparator_offset.measure(text, VDD, 1)


def test_threshold_beyond_the_widest_bracket_fails():
    # moves of 50, 200 and 800 mV reach 1.056 V
    with pytest.raises(ComparatorError, match="do not hold the threshold"):
        comparator_offset.measure(log((1.2,)), VDD, 1)
    with pytest.raises(ComparatorError, match="do not hold the threshold"):
        comparator_offset.measure(log((-1.2,)), VDD, 1)


def test_swapped_polarity_fails():
    # cmp high below the threshold and low above it
    lines = []
    for line in bisection(0, 1e-3):
        words = line.split()
        high = words[7] == "1.2"
        words[5], words[6], words[7] = ("1.15", "0.05", "1e-05") if high else ("0.05", "1.15", "1.2")
        lines.append(" ".join(words))
    text = "reference_current 2e-05 -2e-05\n" + "\n".join(lines) + "\n"
    with pytest.raises(ComparatorError, match="monotonic"):
        comparator_offset.measure(text, VDD, 1)


def test_non_monotonic_decisions_fail():
    lines = bisection(0, 1e-3)
    lines.append(trial_line(0, 20e-3, 30e-3))
    text = "reference_current 2e-05 -2e-05\n" + "\n".join(lines) + "\n"
    with pytest.raises(ComparatorError):
        comparator_offset.measure(text, VDD, 1)


def test_missing_trials_fail():
    text = log((1e-3, 2e-3))
    cut = text[:text.rindex("\ntrial ")] + "\n"
    with pytest.raises(ComparatorError, match="resolution"):
        comparator_offset.measure(cut, VDD, 2)
    first = text[:text.index("\ntrial 1 ")] + "\n"
    with pytest.raises(ComparatorError, match="no trials"):
        comparator_offset.measure(first, VDD, 2)


def test_garbled_trial_fails():
    first = bisection(0, 1e-3)[0]
    words = first.split()
    words[2] += "x"
    text = log((1e-3,)).replace(first, " ".join(words), 1)
    with pytest.raises(ComparatorError, match="garbled"):
        comparator_offset.measure(text, VDD, 1)


def test_empty_log_fails():
    with pytest.raises(ComparatorError):
        comparator_offset.measure("", VDD, 2)


# nbias reference

def test_reference_current():
    assert comparator_offset.reference_current(log((0,), 19.2e-6, -19.2e-6)) == pytest.approx(19.2e-6)


def test_reference_against_its_feed_fails():
    with pytest.raises(ComparatorError, match="feed"):
        comparator_offset.reference_current(log((0,), 20e-6, -22e-6))


@pytest.mark.parametrize("reference", [0.0, -20e-6])
def test_reference_without_current_fails(reference):
    with pytest.raises(ComparatorError):
        comparator_offset.reference_current(log((0,), reference, -reference))


def test_missing_reference_fails():
    text = "\n".join(bisection(0, 1e-3)) + "\n"
    with pytest.raises(ComparatorError, match="reference"):
        comparator_offset.measure(text, VDD, 1)


# deck

def test_deck_puts_the_top_cell_before_any_bench_device(monkeypatch):
    monkeypatch.setattr(comparator_offset.simulation, "netlist", lambda header: header)
    monkeypatch.setattr(comparator_offset.simulation, "project_cells", extracted.schematic_cells)
    text = comparator_offset.deck("* header", VDD, (0.85, 0.70))
    lines = text.splitlines()
    assert lines[2].startswith("Xdut ") and lines[2].endswith(" bagel")
    assert "let cm = 0.850000" in text and "let cm = 0.700000" in text
    assert text.count("while high - low > ") == 2
    # the second search starts about the first's threshold
    assert text.count("let low = centre - ") == 1 and text.count("let low = 0 - ") == 1


def test_reference_deck_holds_no_trial_and_frees_the_if(monkeypatch):
    monkeypatch.setattr(comparator_offset.simulation, "netlist", lambda header: header)
    monkeypatch.setattr(comparator_offset.simulation, "project_cells", extracted.schematic_cells)
    text = comparator_offset.deck("* header", VDD, ())
    assert "tran" not in text and "Vhold" not in text
    assert "echo reference_current" in text


# centre common mode from the offset run

def test_centre_common_mode_reads_codes_31_and_32_only():
    codes = (32, 31, 0, 63)
    windows = offset_run.windows(codes)
    time = np.linspace(0, windows[-1][2], 20001)
    common = {32: 0.86, 31: 0.84, 0: 0.80, 63: 0.78}
    if_p = np.zeros_like(time)
    if_n = np.zeros_like(time)
    for code, start, stop in offset_run.schedule(codes):
        inside = (time >= start) & (time <= stop)
        if_p[inside] = common[code] + 0.01
        if_n[inside] = common[code] - 0.01
    wave = {"v(if_p)": if_p, "v(if_n)": if_n}
    assert trim.centre_common_mode(time, wave, codes) == pytest.approx(0.85, abs=1e-4)


def test_centre_common_mode_without_centre_codes_fails():
    codes = (0, 63)
    time = np.linspace(0, offset_run.windows(codes)[-1][2], 2001)
    wave = {"v(if_p)": np.full_like(time, 0.8), "v(if_n)": np.full_like(time, 0.8)}
    with pytest.raises(MeasureError):
        trim.centre_common_mode(time, wave, codes)


# same draw in the offset run and the comparator deck

def solution(nbias, vcm):
    return ("Initial Transient Solution\n--------------------------\n\nNode    Voltage\n----    -------\n"
            f"xdut.nbias                            {nbias}\nxdut.vcm                              {vcm}\n"
            "xdut.g_p                              0.41\n")


def test_same_draw_passes_on_equal_bias():
    comparator_offset.same_draw(solution(0.342568, 0.4102), solution(0.342568, 0.4102) * 3)


@pytest.mark.parametrize("first, second", [((0.342568, 0.4102), (0.342568, 0.4112)),
                                           ((0.342568, 0.4112), (0.342568, 0.4102)),
                                           ((0.343568, 0.4102), (0.342568, 0.4102))])
def test_same_draw_fails_on_another_bias(first, second):
    with pytest.raises(ComparatorError, match="same mismatch draw"):
        comparator_offset.same_draw(solution(*first), solution(*second))


def test_same_draw_reads_the_first_solution_only():
    # a later transient that starts elsewhere does not hide the first
    with pytest.raises(ComparatorError):
        comparator_offset.same_draw(solution(0.342568, 0.4102),
                                    solution(0.342568, 0.4122) + solution(0.342568, 0.4102))


def test_same_draw_without_the_node_fails():
    with pytest.raises(ComparatorError, match="no initial voltage"):
        comparator_offset.same_draw(solution(0.342568, 0.4102).replace("xdut.vcm", "xdut.vxx"),
                                    solution(0.342568, 0.4102))


def test_deck_probes_the_reference_and_its_mirror(monkeypatch):
    monkeypatch.setattr(comparator_offset.simulation, "netlist", lambda header: header)
    monkeypatch.setattr(comparator_offset.simulation, "project_cells", extracted.schematic_cells)
    text = comparator_offset.deck("* header", VDD, (0.85,))
    assert "let reference = (@n.xdut.xcore.xgm.xmref.nsg13_lv_nmos[ids])" in text
    assert "let mirror = (@n.xdut.xcore.xgm.xmps.nsg13_lv_pmos[ids])" in text
