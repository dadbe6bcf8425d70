import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import iip2, offset_run, simulation
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "iip2"

_spec = importlib.util.spec_from_file_location("iip2_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


# source power

def test_available_power_of_a_50_ohm_source():
    assert iip2.emf(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert iip2.emf(0) == pytest.approx(0.63246, rel=1e-4)
    assert iip2.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert iip2.available_dbm(iip2.emf(-17.3)) == pytest.approx(-17.3, abs=1e-9)


# intercept from generated records

def expected():
    a = cases.AMPLITUDE
    fundamental = cases.GAIN * a + cases.THIRD * 2.25 * a**3
    im2 = cases.SECOND * a**2
    return fundamental, im2, abs(cases.THIRD) * 0.75 * a**3


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    return cases.write(tmp_path_factory.mktemp("iip2"))


def test_records_known_answer(records):
    plus, offset = iip2.read_record(records / "plus_wave.txt")
    minus, _ = iip2.read_record(records / "minus_wave.txt")
    result = iip2.intercept(plus, minus, -30.0)

    fundamental, im2, im3 = expected()
    assert result["fundamentals"] == pytest.approx([fundamental] * 2, rel=1e-6)
    assert result["im2"] == pytest.approx(im2, rel=1e-4)
    assert result["im3"] == pytest.approx(im3, rel=1e-4)
    assert result["floor"] == pytest.approx(cases.FLOOR, rel=1e-3)
    assert offset == pytest.approx(cases.OFFSET + im2, rel=1e-6)
    # -30 + 20 log10(70.38 mV / 36 uV)
    assert result["iip2_dbm"] == pytest.approx(35.823, abs=0.01)


def test_records_in_either_order(records):
    plus, _ = iip2.read_record(records / "plus_wave.txt")
    minus, _ = iip2.read_record(records / "minus_wave.txt")
    forward = iip2.intercept(plus, minus, -30.0)
    backward = iip2.intercept(minus, plus, -30.0)
    assert backward["iip2_dbm"] == pytest.approx(forward["iip2_dbm"], abs=1e-9)
    assert backward["im3"] == pytest.approx(forward["im3"], rel=1e-9)


def test_one_run_alone_is_not_the_answer(records):
    # IM3 lands on IM2 at 1 MHz, so a record against itself must not pass for the pair
    plus, _ = iip2.read_record(records / "plus_wave.txt")
    with pytest.raises(MeasureError):
        iip2.intercept(plus, plus, -30.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        iip2.read_record(tmp_path / "plus_wave.txt")


def test_garbled_record_fails(tmp_path, records):
    lines = (records / "plus_wave.txt").read_text().split("\n")
    lines[100] = lines[100].replace("e-07", "e-O7", 1)
    path = tmp_path / "plus_wave.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        iip2.read_record(path)


def test_short_record_fails(tmp_path, records):
    lines = (records / "plus_wave.txt").read_text().split("\n")
    path = tmp_path / "plus_wave.txt"
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(MeasureError):
        iip2.read_record(path)


# floor and inputs, on phasors

def phasor_pair(im2=36e-6, floor=1e-6):
    plus = {1e6: im2 + 500e-6j, 2e6: 0.07 + floor, 3e6: -0.069j}
    minus = {1e6: im2 - 500e-6j, 2e6: -0.07 + floor, 3e6: 0.069j}
    return plus, minus


def test_phasor_known_answer():
    result = iip2.intercept(*phasor_pair(), -30.0)
    assert result["iip2_dbm"] == pytest.approx(-30 + 20 * np.log10(np.sqrt(0.07 * 0.069) / 36e-6), abs=1e-6)
    assert result["im3"] == pytest.approx(500e-6)
    assert result["floor"] == pytest.approx(1e-6)


def test_im2_near_the_floor_fails():
    with pytest.raises(MeasureError):
        iip2.intercept(*phasor_pair(im2=36e-6, floor=4e-6), -30.0)
    with pytest.raises(MeasureError):
        iip2.intercept(*phasor_pair(im2=0.0, floor=0.0), -30.0)


def test_missing_or_bad_phasor_fails():
    plus, minus = phasor_pair()
    del minus[1e6]
    with pytest.raises(MeasureError):
        iip2.intercept(plus, minus, -30.0)
    plus, minus = phasor_pair()
    plus[3e6] = complex(np.nan, 0)
    with pytest.raises(MeasureError):
        iip2.intercept(plus, minus, -30.0)


# trim code

def linear_levels(offset, step=2e-3, codes=iip2.TRIM_CODES):
    return {code: offset - step * (code - 31.5) for code in codes}


def sar_search(level, half_step):
    """The SAR's decisions: a trial bit stays while if_p is above if_n with the shift on."""
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if level(code | bit) + half_step > 0:
            code |= bit
    return code


@pytest.mark.parametrize("offset", [-5e-3, 5e-3, -0.9e-3, 0.9e-3, -20.2e-3, 33.1e-3])
def test_sar_code_follows_the_search(offset):
    step = 2e-3
    code = iip2.sar_code(linear_levels(offset, step))
    assert code == sar_search(lambda c: offset - step * (c - 31.5), step / 2)
    assert abs(offset - step * (code - 31.5)) <= step / 2


def test_sar_code_known_answers():
    assert iip2.sar_code(linear_levels(-5e-3)) == 29
    assert iip2.sar_code(linear_levels(5e-3)) == 34
    assert iip2.sar_code(linear_levels(-0.8e-3)) == 31
    assert iip2.sar_code(linear_levels(0.8e-3)) == 32


def test_sar_code_interpolates_between_measured_codes():
    # the step from 0 to 31 is 1.5 mV, twice the one from 32 to 63
    levels = {0: 46.5e-3, 31: 0.0, 32: -1.0e-3, 63: -24.25e-3}
    assert iip2.sar_code(levels) == 31
    levels = {0: 46.5e-3 + 6e-3, 31: 6e-3, 32: 5.0e-3, 63: -18.25e-3}
    # 5 mV at 32 falls to zero near code 38.7 at 0.75 mV a code
    assert iip2.sar_code(levels) == 39


def test_sar_code_beyond_reach():
    assert iip2.sar_code(linear_levels(80e-3)) == 63
    assert iip2.sar_code(linear_levels(-80e-3)) == 0


def test_sar_code_bad_levels_fail():
    with pytest.raises(MeasureError):
        iip2.sar_code({31: 1e-3, 32: -1e-3})
    with pytest.raises(MeasureError):
        iip2.sar_code({0: 60e-3, 31: 1e-3, 32: 2e-3, 63: -60e-3})
    with pytest.raises(MeasureError):
        iip2.sar_code({0: 60e-3, 31: np.nan, 32: -1e-3, 63: -60e-3})


# deck

def test_inverted_deck_differs_only_in_the_tones(monkeypatch):
    monkeypatch.setattr(simulation, "netlist", lambda header, extra=(): "* models and cells")
    plus = iip2.deck("", 29, 1.2, -30.0, 1).splitlines()
    minus = iip2.deck("", 29, 1.2, -30.0, -1).splitlines()
    assert plus[2].startswith("Xdut ")
    changed = [(a, b) for a, b in zip(plus, minus) if a != b]
    assert len(changed) == 2
    for a, b in changed:
        assert a.startswith("Vtone") and f"sin(0 {iip2.emf(-30):.6e}" in a
        assert b == a.replace("sin(0 ", "sin(0 -")


def test_deck_starts_the_slow_nodes_and_steps_with_the_offset_run(monkeypatch):
    monkeypatch.setattr(simulation, "netlist", lambda header, extra=(): "* models and cells")
    text = iip2.deck("", 29, 1.2, -30.0, 1, {"v(xdut.xcore.xgm_vcas)": 0.844155})
    assert ".ic v(xdut.xcore.xgm_vcas)=0.844155" in text
    assert ".ic" not in iip2.deck("", 29, 1.2, -30.0, 1)
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    step, stop, _, largest = line.split()[1:]
    assert float(step) == float(largest) == pytest.approx(offset_run.TIME_STEP, rel=1e-6)
    assert float(stop) > iip2.WINDOW[1]


def test_trim_levels_are_the_offset_run_at_the_trim_codes(monkeypatch, tmp_path):
    asked = {}

    class Result:
        levels = type("Levels", (), {"differential": {32: 1e-3, 31: 2e-3, 0: 40e-3, 63: -38e-3}})

    def run(header, codes, vdd, folder, probes=(), done=True, count=None):
        asked.update(codes=codes, count=count)
        return Result
    monkeypatch.setattr(iip2.offset_run, "run", run)
    assert iip2.trim_levels("", 1.2, tmp_path)[63] == -38e-3
    assert asked == {"codes": iip2.TRIM_CODES, "count": None}
