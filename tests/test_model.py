"""bagel_model in Icarus against known answers: pole, gain, code step, search shift and comparator."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import model_run

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "cases" / "model" / "model_probe.sv"
BLOCK_PROBE = ROOT / "tests" / "cases" / "model" / "model_block_probe.sv"
GAIN, POLE_HZ, OFFSET, STEP, THRESHOLD = 2.0, 10e6, 0.25e-3, 1e-3, 0.2e-3
PROBE_LINE = re.compile(r"^probe (\w+) (\d+) (\S+) ([01x])$", re.MULTILINE)


def probe(folder, top="model_probe", source=PROBE, **parameters):
    log = model_run.icarus(top, [model_run.MODEL, source], parameters, folder, "probe")
    rows = {}
    for name, time, value, cmp in PROBE_LINE.findall(log):
        rows.setdefault(name, []).append((int(time), float(value), cmp))
    assert rows, "the probe printed nothing"
    return rows


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return probe(tmp_path_factory.mktemp("probe"))


def target(baseband, code, done=True):
    return GAIN * baseband + OFFSET - STEP * (code - 31.5) + (0 if done else STEP / 2)


def test_step_settles_with_the_pole(rows):
    # a step from -0.25 to 1.75 mV decays as exp(-2 pi f t)
    start, final = target(0, 32), target(1e-3, 32)
    assert start == pytest.approx(-0.25e-3) and final == pytest.approx(1.75e-3)
    samples = [(time, value) for time, value, _ in rows["step"] if 505 <= time <= 560]
    times = np.array([time for time, _ in samples]) * 1e-9
    remaining = np.log(np.array([(final - value) / (final - start) for _, value in samples]))
    slope = np.polyfit(times, remaining, 1)[0]
    assert -slope / (2 * math.pi) == pytest.approx(POLE_HZ, rel=1e-3)
    # one time constant after the step, within one step of the update grid
    at_tau = dict(((time, value) for time, value, _ in rows["step"]))[516]
    assert (at_tau - start) / (final - start) == pytest.approx(1 - math.exp(-1), abs=0.03)


def test_gain_and_offset_settle_exactly(rows):
    assert rows["settled_gain"][0][1] == pytest.approx(target(1e-3, 32), abs=1e-9)


def test_higher_code_lowers_the_if_by_one_step(rows):
    change = rows["settled_code"][0][1] - rows["settled_gain"][0][1]
    assert change == pytest.approx(-STEP, abs=1e-9)


def test_search_shift_is_half_a_step_while_done_is_low(rows):
    assert rows["settled_search"][0][1] - rows["settled_code"][0][1] == pytest.approx(STEP / 2, abs=1e-9)
    assert rows["settled_done"][0][1] == pytest.approx(rows["settled_code"][0][1], abs=1e-9)


def test_comparator_decides_on_the_rising_edge_only(rows):
    decisions = {name: rows[name][0][2] for name in
                 ("rise_high", "no_edge", "rise_low", "level_high", "falling", "rise_again")}
    assert decisions == {"rise_high": "1", "no_edge": "1", "rise_low": "0", "level_high": "0",
                         "falling": "0", "rise_again": "1"}
    # the IF had crossed the threshold both ways while the decision held
    assert rows["no_edge"][0][1] < THRESHOLD < rows["level_high"][0][1]


def test_comparator_threshold_is_signed(rows):
    # 0.1 mV is above zero and above -0.2 mV, but below the +0.2 mV threshold
    assert rows["below_threshold"][0][1] == pytest.approx(0.1e-3, abs=1e-9)
    assert rows["below_threshold"][0][2] == "0"
    assert rows["above_threshold"][0][1] == pytest.approx(0.3e-3, abs=1e-9)
    assert rows["above_threshold"][0][2] == "1"


def test_a_fractional_time_step_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        probe(tmp_path, TIME_STEP_S=1.5e-9)


def test_a_longer_time_step_keeps_the_pole(tmp_path):
    rows = probe(tmp_path, TIME_STEP_S=2e-9)
    final = target(1e-3, 32)
    even = [(time, value) for time, value, _ in rows["step"] if 506 <= time <= 560 and time % 2 == 0]
    times = np.array([time for time, _ in even]) * 1e-9
    remaining = np.log(np.array([(final - value) / (final - target(0, 32)) for _, value in even]))
    assert -np.polyfit(times, remaining, 1)[0] / (2 * math.pi) == pytest.approx(POLE_HZ, rel=1e-3)


# Gain and pole from the block parameters

def block_probe(folder, **parameters):
    return probe(folder, "model_block_probe", BLOCK_PROBE, **parameters)


def test_gain_is_conversion_times_resistance(tmp_path):
    # 6 mS into 500 ohm: 1 mV in settles 3 mV up, from half a step of the DAC at code 32 below zero
    rows = block_probe(tmp_path)
    assert rows["settled"][0][1] == pytest.approx(3.0e-3 - 0.5e-3, abs=1e-9)


def test_pole_is_one_over_two_pi_r_c(tmp_path):
    # 500 ohm and 20 pF: 15.92 MHz, a 10 ns time constant
    rows = block_probe(tmp_path)
    start, final = -0.5e-3, 2.5e-3
    samples = [(time, value) for time, value, _ in rows["step"] if 505 <= time <= 540]
    times = np.array([time for time, _ in samples]) * 1e-9
    remaining = np.log(np.array([(final - value) / (final - start) for _, value in samples]))
    assert -np.polyfit(times, remaining, 1)[0] / (2 * math.pi) == pytest.approx(1 / (2 * math.pi * 500 * 20e-12),
                                                                              rel=1e-3)


def test_block_parameters_move_gain_and_pole_apart(tmp_path):
    # twice the resistance doubles the gain; half the capacitance with it keeps the pole
    rows = block_probe(tmp_path, RESISTANCE_OHM=1000.0, CAPACITANCE_F=10e-12)
    assert rows["settled"][0][1] == pytest.approx(6.0e-3 - 0.5e-3, abs=1e-9)
    samples = [(time, value) for time, value, _ in rows["step"] if 505 <= time <= 540]
    times = np.array([time for time, _ in samples]) * 1e-9
    remaining = np.log(np.array([(5.5e-3 - value) / 6e-3 for _, value in samples]))
    assert -np.polyfit(times, remaining, 1)[0] / (2 * math.pi) == pytest.approx(15.915e6, rel=1e-3)
