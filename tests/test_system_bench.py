"""Figures of the system, system_offset and clock-delay runs from known waveforms and logs."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import clock_delay, system, system_offset, worst_seed
from benches.simulation import LO_FREQUENCY, SimulationError
from measure import MeasureError

DVDD = 1.2
CASES = Path(__file__).resolve().parent / "cases" / "clock_delay"


# system: offsets before and after calibration

def waveform(before=28e-3, after=1.2e-3, done_at=1.65e-6, first_clock=550e-9):
    """IF offset `before` until done, `after` from then on, with LO ripple and no tone."""
    time = np.linspace(0, system.STOP, 330001)
    ripple = 3e-3 * np.sin(2 * np.pi * LO_FREQUENCY * time)
    offset = np.where(time < done_at, before, after)
    rf_amplitude = 3e-3
    tone = np.where(time >= system.TONE_START,
                    rf_amplitude * 2 * np.cos(2 * np.pi * system.TONE_OFFSET * time), 0.0)
    wave = {
        "v(rf)": rf_amplitude * np.sin(2 * np.pi * (LO_FREQUENCY + system.TONE_OFFSET) * time),
        "v(if_p)": 0.9 + 0.5 * (offset + ripple + tone),
        "v(if_n)": 0.9 - 0.5 * (offset + ripple + tone),
        "v(done)": np.where(time >= done_at, DVDD, 0.0),
        "v(comp_clk)": np.where((time >= first_clock) & (time < first_clock + 50e-9), DVDD, 0.0),
        "v(xdut.vcm)": np.full_like(time, 0.35),
    }
    for bit in range(6):
        wave[f"v(d{bit})"] = np.full_like(time, DVDD if (45 >> bit) & 1 else 0.0)
    return time, wave


@pytest.mark.parametrize("before, after", [(28e-3, 1.2e-3), (-31e-3, -0.4e-3)])
def test_reset_and_trimmed_offsets_come_from_their_own_windows(before, after):
    result = system.figures(*waveform(before, after), DVDD)
    assert result["reset_offset"] == pytest.approx(before, abs=0.02e-3)
    assert result["offset"] == pytest.approx(after, abs=0.02e-3)
    # a tone of twice the RF amplitude is 6.02 dB
    assert result["cg_db"] == pytest.approx(6.02, abs=0.05)
    assert result["code"] == 45


def test_without_the_tone_the_offset_record_is_enough():
    time, wave = waveform(-31e-3, 0.7e-3)
    keep = time <= system.OFFSET_TIME + 1e-9
    result = system.figures(time[keep], {name: values[keep] for name, values in wave.items()}, DVDD, tone=False)
    assert result["offset"] == pytest.approx(0.7e-3, abs=0.02e-3)
    assert "cg_db" not in result
    with pytest.raises(Exception):
        system.figures(time[keep], {name: values[keep] for name, values in wave.items()}, DVDD)


@pytest.mark.parametrize("phase", [0.0, 1.3, 2.9])
def test_vcm_step_ignores_the_lo_ripple(phase):
    # vcm settles by 4 mV with 100 ns under 20 mV of LO ripple at any phase
    time, wave = waveform()
    ripple = 20e-3 * np.sin(2 * np.pi * LO_FREQUENCY * time + phase)
    wave["v(xdut.vcm)"] = 0.35 - 4e-3 * np.exp(-(time - 200e-9) / 100e-9) * (time > 200e-9) + ripple
    result = system.figures(time, wave, DVDD)
    expected = 4e-3 * np.exp(-3.5) * np.sinh(0.205) / 0.205
    assert result["vcm_step"] == pytest.approx(expected, abs=2e-6)


def test_windows_keep_their_order():
    assert system.RESET_RELEASE < system.OFFSET_START < system.OFFSET_TIME == system.TONE_START
    assert system.TONE_START < system.WINDOW[0] < system.WINDOW[1] == system.STOP
    assert system.WINDOW[1] - system.WINDOW[0] == pytest.approx(1 / system.TONE_OFFSET, abs=1e-15)
    periods = (system.OFFSET_TIME - system.OFFSET_START) * LO_FREQUENCY
    assert periods == pytest.approx(system.OFFSET_PERIODS, abs=1e-6)


def test_done_too_late_for_the_offset_window_fails():
    # done 50 ns before the window leaves the IF too little time
    with pytest.raises(SimulationError, match="settle"):
        system.figures(*waveform(done_at=system.OFFSET_START - 50e-9), DVDD)


def test_comparator_clocked_before_reset_release_fails():
    with pytest.raises(SimulationError, match="before reset release"):
        system.figures(*waveform(first_clock=100e-9), DVDD)


def test_first_rise_interpolates_and_fails_on_a_high_start():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert system.first_rise(time, np.array([0.0, 0.0, 1.2, 1.2]), 0.3, "x") == pytest.approx(1.25)
    with pytest.raises(SimulationError):
        system.first_rise(time, np.array([1.2, 0.0, 1.2, 1.2]), 0.6, "x")
    with pytest.raises(SimulationError):
        system.first_rise(time, np.zeros(4), 0.6, "x")


# system: bench parameter and header

def test_clock_delay_defaults_to_zero(monkeypatch):
    monkeypatch.delenv(system.CLOCK_DELAY_VARIABLE, raising=False)
    assert system.clock_delay() == 0.0
    monkeypatch.setenv(system.CLOCK_DELAY_VARIABLE, "307")
    assert system.clock_delay() == pytest.approx(307e-12)


@pytest.mark.parametrize("text", ["1o2", "-5", "2000"])
def test_clock_delay_garbled_or_out_of_range_fails(monkeypatch, text):
    monkeypatch.setenv(system.CLOCK_DELAY_VARIABLE, text)
    with pytest.raises(SimulationError):
        system.clock_delay()


def test_deck_moves_only_the_clock(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    plain = system.deck("* header\n")
    moved = system.deck("* header\n", 205e-12, ["Xplant if_n 0 0 rppd w=1u l=72u"], system.OFFSET_TIME)
    assert "pulse(0 {dvdd} 5.000000e-08 " in plain
    assert "pulse(0 {dvdd} 5.020500e-08 " in moved
    # the plant comes after the top cell, so the draw of a seed does not move
    assert moved.index("Xplant") > moved.index("Xdut ")
    assert "set xtrtol=7" in plain
    # Trapezoidal integration stalled at the delayed clock's first edge (tt, 205 ps), so the deck keeps gear
    assert "method=trap" not in plain
    assert f"tran 10p {system.STOP:.4e} 0 10p" in plain
    assert f"tran 10p {system.OFFSET_TIME:.4e} 0 10p" in moved


def test_header_dvdd():
    assert system.header_dvdd("* tt\n.param vdd=1.32\n.param dvdd=1.32\n") == pytest.approx(1.32)
    with pytest.raises(SimulationError):
        system.header_dvdd("* tt\n.param vdd=1.2\n")
    with pytest.raises(SimulationError):
        system.header_dvdd(".param dvdd=1.2\n.param dvdd=1.08\n")


# worst seed

@pytest.mark.parametrize("worst, sign", [(13, -1), (19, 1)])
def test_search_picks_the_largest_magnitude_of_either_sign(monkeypatch, tmp_path, worst, sign):
    # 3.53 mV against 3.52 mV, in both orders and signs
    offsets = {seed: 0.1e-3 * seed * (-1) ** seed for seed in worst_seed.SEEDS}
    offsets[13], offsets[19] = (-3.53e-3, 3.52e-3) if worst == 13 else (-3.52e-3, 3.53e-3)
    monkeypatch.setattr(worst_seed, "pretrim_offset", lambda header, seed, vdd, folder: offsets[seed])
    assert worst_seed.search("* header", 1.2, tmp_path) == (worst, pytest.approx(sign * 3.53e-3))


def test_search_fails_on_an_offset_that_is_not_finite(monkeypatch, tmp_path):
    monkeypatch.setattr(worst_seed, "pretrim_offset",
                        lambda header, seed, vdd, folder: float("nan") if seed == 7 else 1e-3)
    with pytest.raises(MeasureError):
        worst_seed.search("* header", 1.2, tmp_path)


def test_search_cuts_the_trim_bench_offset_run(monkeypatch, tmp_path):
    # the same codes in the same order as the trim bench's first two, so the same levels
    from benches import trim
    assert worst_seed.CODES == trim.CODES[:2]


# system_offset: the plant must have its sign and size

def test_plant_of_the_right_sign_and_size_passes():
    system_offset.check_plant("pos", 1, 28e-3)
    system_offset.check_plant("neg", -1, -31e-3)


@pytest.mark.parametrize("sign, offset", [(1, 12e-3), (1, -30e-3), (-1, 30e-3), (-1, -5e-3)])
def test_plant_too_small_or_of_the_wrong_sign_fails(sign, offset):
    with pytest.raises(SimulationError):
        system_offset.check_plant("case", sign, offset)


# clock delay table

def make_run(folder, corner, delay, status="0", log="good.log"):
    name = clock_delay.run_name(corner, delay)
    (folder / f"{name}.status").write_text(status + "\n")
    bench = folder / name / "spec" / "system" / corner
    bench.mkdir(parents=True)
    shutil.copy(CASES / log, bench / "command.log")


def test_read_run_over_the_limit_misses(tmp_path):
    make_run(tmp_path, "ff_hot", 205, status="1", log="over.log")
    run = clock_delay.read_run(tmp_path, "ff_hot", 205)
    assert run["state"] == "misses 10 mV, signoff sim exit 1"
    assert run["trimmed_offset_signed_mv"] == pytest.approx(12.5)


def test_read_run_names_the_rows_that_missed(tmp_path):
    make_run(tmp_path, "tt", 0, status="1")
    shutil.copy(CASES / "signoff_gain_missed.log", tmp_path / "tt-0.log")
    run = clock_delay.read_run(tmp_path, "tt", 0)
    assert run["state"] == "met, signoff sim exit 1 (main_function_tt, main_function missed)"


def test_read_run_known_answer(tmp_path):
    make_run(tmp_path, "tt", 102)
    run = clock_delay.read_run(tmp_path, "tt", 102)
    assert run["state"] == "met"
    assert run["trimmed_offset_signed_mv"] == pytest.approx(-0.4125)
    assert run["final_code"] == 28


def test_read_run_failures(tmp_path):
    make_run(tmp_path, "tt", 0, status="1", log="truncated.log")
    make_run(tmp_path, "tt", 205, log="garbled.log")
    make_run(tmp_path, "tt", 307, log="truncated.log")
    assert clock_delay.read_run(tmp_path, "tt", 0)["state"] == "failed"
    assert clock_delay.read_run(tmp_path, "tt", 205)["state"] == "failed"
    assert clock_delay.read_run(tmp_path, "tt", 307)["state"] == "failed"
    assert clock_delay.read_run(tmp_path, "tt", 102) == {"state": "not run"}


@pytest.mark.parametrize("values", [(0.1, -0.3, 0.2, 0.05), (0.05, 0.2, -0.3, 0.1)])
def test_spread_in_both_orders(values):
    runs = [{"trimmed_offset_signed_mv": value} for value in values]
    value, verdict = clock_delay.spread(runs)
    assert value == pytest.approx(0.5)
    assert verdict.startswith("not under")
    value, verdict = clock_delay.spread([{"trimmed_offset_signed_mv": value} for value in (0.1, 0.3, 0.3, 0.3)])
    assert value == pytest.approx(0.2)
    assert verdict.startswith("under")


def test_spread_with_a_failed_run_is_not_shown():
    value, verdict = clock_delay.spread([{"trimmed_offset_signed_mv": 0.1}, {"state": "failed"}])
    assert value is None
    assert verdict.startswith("not shown")


def test_table_keeps_failed_and_missing_runs(tmp_path):
    for delay in clock_delay.DELAYS_PS:
        make_run(tmp_path, "tt", delay, log="good.log" if delay else "truncated.log", status="0" if delay else "1")
    make_run(tmp_path, "ff_hot", 0, status="1")
    text = clock_delay.table(tmp_path)
    assert "| tt | 0 | failed (signoff sim exit 1, not in the log: " in text
    assert "| ff_hot | 0 | met, signoff sim exit 1 | 28 | -0.4125 |" in text
    assert "| tt | 102 | met | 28 | -0.4125 |" in text
    assert "| ff_hot | 307 | not run |" in text
    assert "| tt | 0.0000 mV | not shown, 1 of 4 runs have no figure |" in text
    assert "make clock_delay" in text


@pytest.mark.parametrize("line, words", [
    ("Not a sign-off. Schematic of bagel_locm, bagel_comp; runs in build/clock_delay/tt-0/spec",
     "extracted core, bagel_locm and bagel_comp from their schematics"),
    ("Not a sign-off. Schematic of bagel_gm, bagel_switch, bagel_load, bagel_locm, bagel_trimdac and 1 more; "
     "runs in build/clock_delay/tt-0/spec", "schematic core")])
def test_table_says_what_the_runs_simulated(tmp_path, line, words):
    make_run(tmp_path, "tt", 0)
    (tmp_path / "tt-0.log").write_text("system tt: trimmed_offset_mv=0.4125\n" + line + "\n")
    assert words in clock_delay.table(tmp_path)


def test_runs_on_different_cells_fail(tmp_path):
    for delay, cells in ((0, "bagel_locm, bagel_comp"), (102, "bagel_core, bagel_locm, bagel_comp")):
        make_run(tmp_path, "tt", delay)
        (tmp_path / f"tt-{delay}.log").write_text(f"Not a sign-off. Schematic of {cells}; runs in x\n")
    with pytest.raises(MeasureError):
        clock_delay.table(tmp_path)

