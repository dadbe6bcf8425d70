"""Figures that the trim and system benches compute from their waveforms."""
import numpy as np
import pytest

from benches import offset_run, system, trim
from measure import MeasureError
from benches.simulation import LO_FREQUENCY, SimulationError

DVDD = 1.2


# trim: offset, step and the margin on the side the offset needs

def test_trim_positive_offset_uses_code_63():
    # IF falls 2 mV a code; +5 mV at the centre; reach +60 mV at 0 and -58 mV at 63
    levels = {31: 6e-3, 32: 4e-3, 0: 60e-3, 63: -58e-3}
    offset, step, margin = trim.figures(levels)
    assert offset == pytest.approx(5e-3)
    assert step == pytest.approx(2e-3)
    assert margin == pytest.approx(58e-3)


def test_trim_negative_offset_uses_code_0():
    levels = {31: -4e-3, 32: -6e-3, 0: 60e-3, 63: -58e-3}
    offset, step, margin = trim.figures(levels)
    assert offset == pytest.approx(-5e-3)
    assert margin == pytest.approx(60e-3)


def test_trim_offset_beyond_reach_gives_negative_margin():
    levels = {31: -69e-3, 32: -71e-3, 0: -10e-3, 63: -130e-3}
    assert trim.figures(levels)[2] == pytest.approx(-10e-3)


def test_trim_lowest_node_picks_the_lower_side_at_any_code():
    codes = (32, 31, 0, 63)
    windows = offset_run.windows(codes)
    time = np.linspace(0, windows[-1][2], 20001)
    if_p = np.full_like(time, 0.80)
    if_n = np.full_like(time, 0.82)
    # code 0 pulls if_p to 0.75 V, code 63 pulls if_n to 0.71 V
    for code, start, stop in windows:
        inside = (time >= start - 1e-9) & (time <= stop)
        if code == 0:
            if_p[inside] = 0.75
        if code == 63:
            if_n[inside] = 0.71
    wave = {"v(if_p)": if_p, "v(if_n)": if_n}
    assert trim.lowest_node(time, wave, codes) == pytest.approx(0.71, abs=1e-4)
    wave = {"v(if_p)": if_n, "v(if_n)": if_p}
    assert trim.lowest_node(time, wave, codes) == pytest.approx(0.71, abs=1e-4)


# system: calibration time, trimmed offset, final code and gain

def waveform(done_at=1.65e-6, offset=1.5e-3, code=39, gain_db=12.0):
    time = np.linspace(0, system.STOP, 330001)
    done = np.where(time >= done_at, DVDD, 0.0)
    ripple = 2e-3 * np.sin(2 * np.pi * LO_FREQUENCY * time)
    rf_amplitude = 3e-3
    tone = np.where(time >= system.TONE_START,
                    rf_amplitude * 10 ** (gain_db / 20) * np.cos(2 * np.pi * system.TONE_OFFSET * time),
                    0.0)
    wave = {
        "v(rf)": rf_amplitude * np.sin(2 * np.pi * (LO_FREQUENCY + system.TONE_OFFSET) * time),
        "v(if_p)": 0.9 + 0.5 * (offset + ripple + tone),
        "v(if_n)": 0.9 - 0.5 * (offset + ripple + tone),
        "v(done)": done,
    }
    # first comparator clock at 550 ns; vcm settles from 0.30 V to 0.35 V with 100 ns
    wave["v(comp_clk)"] = np.where((time >= 550e-9) & (time < 600e-9), DVDD, 0.0)
    wave["v(xdut.vcm)"] = 0.35 - 0.05 * np.exp(-time / 100e-9)
    for bit in range(6):
        wave[f"v(d{bit})"] = np.full_like(time, DVDD if (code >> bit) & 1 else 0.0)
    return time, wave


def test_system_known_answers():
    result = system.figures(*waveform(), DVDD)
    # done crosses half dvdd within one step of 1.65 us, 1.45 us after reset release
    assert result["cal_time_us"] == pytest.approx(1.45, abs=0.02)
    assert result["offset"] == pytest.approx(1.5e-3, abs=0.05e-3)
    assert result["code"] == 39
    assert result["cg_db"] == pytest.approx(12.0, abs=0.05)
    assert result["first_decision_ns"] == pytest.approx(550, abs=0.02)
    assert result["vcm_step"] == pytest.approx(0.05 * np.exp(-5.5), rel=0.01)


def test_system_negative_offset_and_other_code():
    result = system.figures(*waveform(offset=-3e-3, code=24, gain_db=9.0), DVDD)
    assert result["offset"] == pytest.approx(-3e-3, abs=0.05e-3)
    assert result["code"] == 24
    assert result["cg_db"] == pytest.approx(9.0, abs=0.05)


def test_system_without_done_fails():
    time, wave = waveform(done_at=10e-6)
    with pytest.raises(SimulationError):
        system.figures(time, wave, DVDD)


def test_system_done_high_from_the_start_fails():
    time, wave = waveform(done_at=0)
    with pytest.raises(SimulationError):
        system.figures(time, wave, DVDD)


def test_system_short_record_fails():
    time, wave = waveform()
    keep = time < system.WINDOW[1] - 50e-9
    with pytest.raises(MeasureError):
        system.figures(time[keep], {name: values[keep] for name, values in wave.items()}, DVDD)
