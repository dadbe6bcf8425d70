"""Code schedule, windows, settled levels, slow-node start and code sources of the offset run."""
import re

import numpy as np
import pytest

from benches import offset_run
from benches.simulation import LO_FREQUENCY
from measure import MeasureError

FIRST, STEP, WIDE = offset_run.FIRST_SEGMENT, offset_run.STEP_SEGMENT, offset_run.WIDE_SEGMENT
CODES = (32, 31, 0, 63)


def lengths(codes):
    return [stop - start for _, start, stop in offset_run.schedule(codes)]


def test_segment_lengths_follow_the_step_into_them():
    assert lengths(CODES) == pytest.approx([FIRST, STEP, WIDE, WIDE])
    assert lengths((31, 32, 63, 62)) == pytest.approx([FIRST, STEP, WIDE, STEP])
    assert lengths((32, 31)) == pytest.approx([FIRST, STEP])


def test_segments_follow_each_other():
    segments = offset_run.schedule(CODES)
    assert segments[0][1] == 0
    for (_, _, stop), (_, start, _) in zip(segments, segments[1:]):
        assert start == pytest.approx(stop)


def test_windows_end_each_segment_on_whole_lo_periods():
    for (code, parts), (segment_code, segment_start, segment_stop) in zip(
            offset_run.spans(CODES), offset_run.schedule(CODES)):
        assert code == segment_code
        assert len(parts) == offset_run.WINDOWS
        assert parts[-1][1] == pytest.approx(segment_stop)
        for (_, stop), (start, _) in zip(parts, parts[1:]):
            assert start == pytest.approx(stop)
        for start, stop in parts:
            periods = (stop - start) * LO_FREQUENCY
            assert periods == pytest.approx(offset_run.WINDOW_PERIODS, abs=1e-6)
        # the step's own transient comes before the first window
        assert parts[0][0] > segment_start + offset_run.EDGE + 10e-9
    for (code, start, stop), (_, parts) in zip(offset_run.windows(CODES), offset_run.spans(CODES)):
        assert (start, stop) == (parts[0][0], parts[-1][1])


# settled level from three windows

def exponential_means(level, residual, ratio):
    return [level + residual * ratio**index for index in range(3)]


@pytest.mark.parametrize("level, residual, ratio", [(1.146e-3, 0.21e-3, 0.78), (-38.2e-3, 9.3e-3, 0.77),
                                                   (41.8e-3, -9.3e-3, 0.77), (2.45e-3, -0.05e-3, 0.6)])
def test_extrapolate_recovers_the_level_of_an_exponential(level, residual, ratio):
    assert offset_run.extrapolate(exponential_means(level, residual, ratio)) == pytest.approx(level, abs=1e-9)


def test_extrapolate_is_not_the_last_window():
    # the last mean is 0.17 mV off; the settled level is not
    means = exponential_means(1.0e-3, 0.28e-3, 0.78)
    assert abs(means[-1] - 1.0e-3) > 0.15e-3
    assert offset_run.extrapolate(means) == pytest.approx(1.0e-3, abs=1e-9)


def test_settled_segment_keeps_its_last_window():
    # jitter of a fraction of a uV is not a ratio
    assert offset_run.extrapolate([1.1462e-3, 1.1464e-3, 1.1461e-3]) == pytest.approx(1.1461e-3)


@pytest.mark.parametrize("means", [[1e-3, 1.2e-3, 1.1e-3], [1e-3, 1.1e-3, 1.2e-3], [1e-3, 1.1e-3, 1.3e-3]])
def test_extrapolate_fails_where_the_windows_do_not_settle(means):
    # overshoot, a ramp and a growth are not one exponential settling
    with pytest.raises(MeasureError, match="one exponential"):
        offset_run.extrapolate(means)


def test_extrapolate_fails_on_a_garbled_mean():
    with pytest.raises(MeasureError):
        offset_run.extrapolate([1e-3, float("nan"), 1.1e-3])


def waveform(settled, common=0.913, tau=16.5e-9, step=10e-12):
    """IF nodes that settle with one time constant to each code's level, with LO ripple."""
    segments = offset_run.schedule(CODES)
    time = np.arange(0, segments[-1][2] + step / 2, step)
    differential = np.zeros_like(time)
    value = 0.0
    for code, start, stop in segments:
        inside = (time >= start) & (time < stop + step / 2)
        differential[inside] = settled[code] + (value - settled[code]) * np.exp(-(time[inside] - start) / tau)
        value = settled[code] + (value - settled[code]) * np.exp(-(stop - start) / tau)
    ripple = 0.4e-3 * np.sin(2 * np.pi * LO_FREQUENCY * time)
    return time, {"v(if_p)": common + 0.5 * differential + ripple, "v(if_n)": common - 0.5 * differential + ripple}


def test_levels_known_answer():
    settled = {32: 1.146e-3, 31: 2.451e-3, 0: 41.80e-3, 63: -38.21e-3}
    time, wave = waveform(settled)
    levels = offset_run.levels(time, wave, CODES)
    for code in CODES:
        assert levels.differential[code] == pytest.approx(settled[code], abs=2e-6)
        assert levels.common_mode[code] == pytest.approx(0.913, abs=1e-6)
    assert levels.node(0, "v(if_n)") == pytest.approx(0.913 - 20.90e-3, abs=5e-6)
    assert levels.node(63, "v(if_p)") == pytest.approx(0.913 - 19.105e-3, abs=5e-6)


# slow bias nodes

def probe(operating=0.8961, landed=0.9481):
    time = np.linspace(0, offset_run.PROBE_PERIODS / LO_FREQUENCY, 401)
    values = np.where(time > 0.1 / LO_FREQUENCY, landed, operating)
    return time, {"v(x.vcas)": values, "v(x.gate)": values - 0.4338}


def test_probe_reads_the_operating_point_and_the_step():
    levels = offset_run.start_levels(*probe(), ["v(x.vcas)", "v(x.gate)"])
    assert levels["v(x.vcas)"] == pytest.approx((0.8961, 0.9481), abs=1e-6)
    assert levels["v(x.gate)"] == pytest.approx((0.4623, 0.5143), abs=1e-6)


@pytest.mark.parametrize("operating, landed, start", [(0.8961, 0.9481, 0.8441), (0.4623, 0.4576, 0.4670)])
def test_initial_condition_is_below_the_operating_point_by_the_step(operating, landed, start):
    # a step up starts the node lower, a step down higher
    assert offset_run.initial_conditions({"v(n)": (operating, landed)}) == {"v(n)": pytest.approx(start)}


def test_probe_that_does_not_start_at_zero_fails():
    time, wave = probe()
    with pytest.raises(MeasureError):
        offset_run.start_levels(time + 1e-12, wave, ["v(x.vcas)"])


def test_slow_nodes_in_the_extraction_and_the_schematic(monkeypatch):
    monkeypatch.setattr(offset_run.extracted, "is_extracted", lambda cells: True)
    assert offset_run.slow_nodes({}) == ["v(xdut.xcore.xgm_vcas)", "v(xdut.xcore.xgm_gate)"]
    monkeypatch.setattr(offset_run.extracted, "is_extracted", lambda cells: False)
    assert offset_run.slow_nodes({}) == ["v(xdut.xcore.xgm.vcas)", "v(xdut.xcore.xgm.gate)"]


def test_deck_holds_the_slow_nodes_and_sets_done(monkeypatch):
    monkeypatch.setattr(offset_run.simulation, "netlist", lambda header: header)
    text = offset_run.deck("* header", CODES, 1.2, initial={"v(xdut.xcore.xgm_vcas)": 0.844155})
    assert ".ic v(xdut.xcore.xgm_vcas)=0.844155" in text
    assert "Vdone done_source 0 {vdd}" in text
    assert ".ic" not in offset_run.deck("* header", CODES, 1.2)
    low = offset_run.deck("* header", (32,), 1.2, done=False, stop=1e-9)
    assert "Vdone done_source 0 0" in low and "1.0000e-09 0 " in low
    lines = text.splitlines()
    assert lines[2].startswith("Xdut ")


def cut_run(monkeypatch, tmp_path, count):
    """offset_run.run on a waveform of known levels, with the decks that it would run."""
    settled = {32: 1.146e-3, 31: 2.451e-3, 0: 41.80e-3, 63: -38.21e-3}
    decks = {}
    monkeypatch.setattr(offset_run, "kick", lambda header, codes, vdd, folder, done=True: {})
    monkeypatch.setattr(offset_run.simulation, "netlist", lambda header: header)
    monkeypatch.setattr(offset_run.simulation, "run", lambda deck, folder, name: decks.setdefault(name, deck))
    monkeypatch.setattr(offset_run.measure, "read_wrdata", lambda path, names: waveform(settled))
    return offset_run.run("* header", CODES, 1.2, tmp_path, count=count), decks["offset"], settled


def test_cut_run_stops_after_its_codes_with_every_source(monkeypatch, tmp_path):
    result, text, settled = cut_run(monkeypatch, tmp_path, 2)
    assert sorted(result.levels.differential) == [31, 32]
    assert result.levels.differential[31] == pytest.approx(settled[31], abs=2e-6)
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(line.split()[2]) == pytest.approx(offset_run.schedule(CODES)[1][2] + offset_run.RUN_ON, rel=1e-4)
    # the same sources as the whole run, so the first two codes' levels are the whole run's
    assert all(line in text for line in offset_run.code_sources(CODES, 1.2))


def test_whole_run_reads_every_code(monkeypatch, tmp_path):
    result, text, _ = cut_run(monkeypatch, tmp_path, None)
    assert sorted(result.levels.differential) == sorted(CODES)
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(line.split()[2]) == pytest.approx(offset_run.schedule(CODES)[-1][2] + offset_run.RUN_ON, rel=1e-4)


def test_run_without_codes_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        cut_run(monkeypatch, tmp_path, 0)


def test_time_step_is_a_whole_fraction_of_the_lo_period(monkeypatch):
    monkeypatch.setattr(offset_run.simulation, "netlist", lambda header: header)
    steps = 1 / (LO_FREQUENCY * offset_run.TIME_STEP)
    assert steps == pytest.approx(round(steps), abs=1e-9)
    assert 9.9e-12 < offset_run.TIME_STEP < 10e-12
    line = next(line for line in offset_run.deck("* header", CODES, 1.2).splitlines() if line.startswith("tran "))
    step, stop, _, largest = line.split()[1:]
    assert float(step) == float(largest) == pytest.approx(offset_run.TIME_STEP, rel=1e-6)
    assert float(stop) > offset_run.schedule(CODES)[-1][2]


# code sources

def bit_levels(lines, time):
    """Level of each bit source at a time, from its PWL points."""
    levels = []
    for bit in range(6):
        line = next(line for line in lines if line.startswith(f"Vd{bit} "))
        values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        points = np.array(values).reshape(-1, 2)
        levels.append(float(np.interp(time, points[:, 0], points[:, 1])))
    return levels


@pytest.mark.parametrize("codes", [CODES, (63, 0, 31, 32)])
def test_code_sources_hold_each_code_in_its_window(codes):
    lines = offset_run.code_sources(codes, 1.2)
    for code, start, stop in offset_run.windows(codes):
        levels = bit_levels(lines, 0.5 * (start + stop))
        assert sum(1 << bit for bit, level in enumerate(levels) if level > 0.6) == code
        assert all(level in (0.0, 1.2) for level in levels)
