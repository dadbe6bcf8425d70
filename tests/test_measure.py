import random
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    average,
    bandwidth_3db,
    conversion_gain_db,
    dc_offset,
    parse_log,
    read_log,
    read_wrdata,
    resample,
    tone,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases" / "measure"
NAMES = ["v(a)", "v(b)", "v(c)"]
LO = 2.44e9


# wrdata from ngspice (tests/cases/measure/wrdata.sp)

def test_wrdata_layouts_agree():
    time, values = read_wrdata(CASES / "wrdata_pairs.txt", NAMES)
    assert len(time) == 101
    assert time[0] == 0 and time[-1] == pytest.approx(2e-6, rel=1e-12)
    assert np.all(values["v(c)"] == 0.5)
    for name, single in (("wrdata_named.txt", False), ("wrdata_single.txt", True)):
        other_time, other = read_wrdata(CASES / name, NAMES, single_scale=single)
        assert np.array_equal(other_time, time)
        for vector in NAMES:
            assert np.array_equal(other[vector], values[vector])


def test_wrdata_tones_known_answer():
    # v(a) = 0.1 + sin(2 pi 1 MHz t) + 0.3 cos(2 pi 3 MHz t + 0.5), into 1 kohm and 100 pF
    time, values = read_wrdata(CASES / "wrdata_pairs.txt", NAMES)
    a = values["v(a)"]
    assert tone(time, a, 1e6, 0, 2e-6) == pytest.approx((1.0, -np.pi / 2), abs=2e-5)
    assert tone(time, a, 3e6, 0, 2e-6) == pytest.approx((0.3, 0.5), abs=2e-5)
    assert average(time, a, 0, 2e-6) == pytest.approx(0.1, abs=1e-6)

    # one pole at 1.59 MHz, ten time constants on
    x = 2 * np.pi * 1e6 * 1e3 * 100e-12
    amplitude, phase = tone(time, values["v(b)"], 1e6, 1e-6, 2e-6)
    assert amplitude == pytest.approx(1 / np.sqrt(1 + x**2), rel=1e-3)
    assert phase == pytest.approx(-np.pi / 2 - np.arctan(x), abs=2e-3)


def corrupt(tmp_path, source, edit):
    lines = (CASES / source).read_text().split("\n")
    edit(lines)
    path = tmp_path / source
    path.write_text("\n".join(lines))
    return path


WRDATA_FAULTS = [
    ("a number", "wrdata_pairs.txt", lambda l: l.__setitem__(5, l[5].replace("e-0", "x-0", 1)), "not a number"),
    ("a short row", "wrdata_pairs.txt", lambda l: l.__setitem__(5, " ".join(l[5].split()[:5])), "5 columns where 6"),
    ("a NaN", "wrdata_pairs.txt", lambda l: l.__setitem__(5, l[5].replace("5.00000000e-01", "nan")), "not finite"),
    ("time order", "wrdata_pairs.txt", lambda l: l.__setitem__(slice(5, 7), l[6:4:-1]), "not strictly increasing"),
    ("scales", "wrdata_pairs.txt",
     lambda l: l.__setitem__(5, " ".join(f if i != 2 else "1.0e-3" for i, f in enumerate(l[5].split()))),
     "v\\(b\\) is on other time points"),
    ("header", "wrdata_named.txt", lambda l: l.__setitem__(0, l[0].replace("v(b)", "v(x)")), "header names"),
    ("empty", "wrdata_pairs.txt", lambda l: l.__setitem__(slice(None), []), "empty file"),
    ("one row", "wrdata_pairs.txt", lambda l: l.__setitem__(slice(1, None), []), "fewer than two"),
]


@pytest.mark.parametrize("label, source, edit, message", WRDATA_FAULTS, ids=[f[0] for f in WRDATA_FAULTS])
def test_garbled_wrdata_fails(tmp_path, label, source, edit, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(corrupt(tmp_path, source, edit), NAMES)


def test_wrdata_with_other_vectors_fails(tmp_path):
    with pytest.raises(MeasureError, match="6 columns where 4"):
        read_wrdata(CASES / "wrdata_pairs.txt", NAMES[:2])
    with pytest.raises(MeasureError, match="6 columns where 4"):
        read_wrdata(CASES / "wrdata_pairs.txt", NAMES, single_scale=True)
    with pytest.raises(MeasureError, match="each vector name once"):
        read_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(a)", "v(c)"])
    with pytest.raises(MeasureError, match="cannot be read"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


# resampling and tones

def test_resample_ramp():
    grid, values = resample([0.0, 1e-9, 3e-9], [0.0, 1.0, 5.0], 0.5e-9)
    assert np.allclose(grid, np.arange(7) * 0.5e-9, rtol=0, atol=1e-24)
    assert np.allclose(values, [0, 0.5, 1, 2, 3, 4, 5])
    with pytest.raises(MeasureError, match="not inside"):
        resample([0.0, 1e-9], [0.0, 1.0], 0.1e-9, stop=2e-9)


def two_tones(time):
    return 0.25 + 0.8 * np.cos(2 * np.pi * 1e6 * time + 0.7) + 0.3 * np.sin(2 * np.pi * 3e6 * time)


def test_tone_sine_dc_and_second_tone():
    time = np.arange(3001) * 1e-9
    values = two_tones(time)
    assert tone(time, values, 1e6, 0.5e-6, 2.5e-6) == pytest.approx((0.8, 0.7), abs=1e-12)
    assert tone(time, values, 3e6, 0.5e-6, 2.5e-6) == pytest.approx((0.3, -np.pi / 2), abs=1e-12)

    # uneven simulator steps, resampled on the window
    rng = np.random.default_rng(3)
    uneven = np.concatenate(([0.0], np.sort(rng.uniform(0, 3e-6, 6000)), [3e-6]))
    amplitude, phase = tone(uneven, two_tones(uneven), 1e6, 0.5e-6, 2.5e-6)
    assert amplitude == pytest.approx(0.8, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-4)


def test_tone_needs_whole_periods_inside_the_waveform():
    time = np.arange(3001) * 1e-9
    values = two_tones(time)
    with pytest.raises(MeasureError, match="2.500000 periods"):
        tone(time, values, 1e6, 0.5e-6, 3e-6)
    with pytest.raises(MeasureError, match="not inside"):
        tone(time, values, 1e6, 1.5e-6, 3.5e-6)
    with pytest.raises(MeasureError, match="cannot resolve"):
        tone(time, values, 1e6, 0.5e-6, 2.5e-6, points=6)


# gain and bandwidth

def test_conversion_gain():
    assert conversion_gain_db(0.05, 0.01) == pytest.approx(20 * np.log10(5), abs=1e-12)
    assert conversion_gain_db(0.01, 0.05) == pytest.approx(-20 * np.log10(5), abs=1e-12)
    with pytest.raises(MeasureError):
        conversion_gain_db(0.0, 0.01)
    with pytest.raises(MeasureError):
        conversion_gain_db(0.05, float("nan"))


TONES = [0.5e6, 1e6, 2e6, 4e6, 8e6, 12e6, 16e6, 24e6, 32e6]


def one_pole(tones, pole, gain_db=13.0):
    return [gain_db - 10 * np.log10(1 + (f / pole) ** 2) for f in tones]


def test_bandwidth_of_a_one_pole_response():
    reading = bandwidth_3db(TONES, one_pole(TONES, 10e6))
    assert reading == pytest.approx(10e6, rel=0.02)

    shuffled = list(zip(TONES, one_pole(TONES, 10e6)))
    random.Random(5).shuffle(shuffled)
    for pairs in (list(zip(TONES, one_pole(TONES, 10e6)))[::-1], shuffled):
        assert bandwidth_3db(*zip(*pairs)) == reading


def test_bandwidth_interpolates_in_db_on_log_frequency():
    half = 10 * np.log10(2)
    # half power halfway in dB between 2 and 4 MHz, so at their geometric mean
    assert bandwidth_3db([4e6, 1e6, 2e6], [11 - 2 * half + 1, 11.0, 10.0]) == pytest.approx(
        np.sqrt(8) * 1e6, rel=1e-12)
    # relative to the lowest tone, not the largest gain
    assert bandwidth_3db([1e6, 2e6, 4e6], [10.0, 12.0, 10 - half]) == pytest.approx(4e6, rel=1e-12)


def test_bandwidth_without_a_crossing_fails():
    with pytest.raises(MeasureError, match="no two tones bracket"):
        bandwidth_3db(TONES, one_pole(TONES, 100e6))
    with pytest.raises(MeasureError, match="twice"):
        bandwidth_3db([1e6, 1e6, 4e6], [0.0, -1.0, -5.0])
    with pytest.raises(MeasureError, match="each of two tones"):
        bandwidth_3db([1e6, 2e6], [0.0])


# offset

def offset_waveform():
    # 3 mV of DC under 40 mV of LO ripple and 10 mV at 2 f_LO, after a 20 mV start-up step
    time = np.arange(int(100e-9 * LO * 40) + 1) / (LO * 40)
    step = np.where(time < 20e-9, 0.020, 0.0)
    ripple = 0.040 * np.sin(2 * np.pi * LO * time + 0.4) + 0.010 * np.cos(4 * np.pi * LO * time)
    return time, 0.003 + step + ripple


def test_offset_under_large_ripple():
    time, differential = offset_waveform()
    assert dc_offset(time, differential, time[-1], 100) == pytest.approx(0.003, abs=1e-9)
    # half a period more and the ripple shows
    assert abs(average(time, differential, time[-1] - 100.5 / LO, time[-1]) - 0.003) > 5e-5


def test_offset_needs_whole_periods_inside():
    time, differential = offset_waveform()
    for periods in (100.5, 0, True):
        with pytest.raises(MeasureError, match="whole number"):
            dc_offset(time, differential, time[-1], periods)
    with pytest.raises(MeasureError, match="not inside"):
        dc_offset(time, differential, time[-1], 300)


# worst of a list

def test_worst_in_both_orders():
    values = [4.0, -2.5, 6.0, 1.0]
    assert worst(values) == (2, 6.0)
    assert worst(values[::-1]) == (1, 6.0)


def test_worst_negative():
    values = [1.5, -8.0, 7.9]
    assert worst(values) == (1, -8.0)
    assert worst(values[::-1]) == (1, -8.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


# ngspice log

def test_log_from_ngspice():
    assert read_log(CASES / "wrdata.log", ["gain", "cg_db"]) == {"gain": 3.5, "cg_db": 12.5}
    # linearize runs the measures again, so vmax is printed twice
    with pytest.raises(MeasureError, match="vmax is printed a second time"):
        read_log(CASES / "wrdata.log", ["vmax"])
    with pytest.raises(MeasureError, match="not in the log: vfail"):
        read_log(CASES / "wrdata.log", ["gain", "vfail"])


def test_log_values_must_parse():
    assert parse_log("CG_DB =  1.25e+01 at=  3.0e-07\n", ["cg_db"]) == {"cg_db": 12.5}
    with pytest.raises(MeasureError, match="'failed' is not a number"):
        parse_log("cg_db = failed\n", ["cg_db"])
    with pytest.raises(MeasureError, match="cg_db = '' is not a number"):
        parse_log("cg_db =\n", ["cg_db"])
    with pytest.raises(MeasureError, match="cg_db is nan"):
        parse_log("cg_db = nan\n", ["cg_db"])
    with pytest.raises(MeasureError, match="not in the log: bw_mhz"):
        parse_log("cg_db = 12.5\n", ["cg_db", "bw_mhz"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        read_log(tmp_path / "absent.log", ["cg_db"])
