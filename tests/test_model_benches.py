"""The model benches' runs, parsing and arithmetic: model_run, model_gain and the trim bench's model part."""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import model_gain, model_run
from benches.model_gain import ModelGainError
from benches.model_run import ModelError

CASES = Path(__file__).parent / "cases" / "model"
LO = 2.44e9


# Icarus output

def sample_log(gain, count=1000, frequency=1e6, delay_ns=0):
    lines = []
    for n in range(count + 1):
        t = n * 1e-9
        baseband = 1e-3 * math.sin(2 * math.pi * frequency * t)
        output = gain * 1e-3 * math.sin(2 * math.pi * frequency * (t - delay_ns * 1e-9)) - 5e-4
        lines.append(f"sample {n} {baseband:.9e} {output:.9e}")
    return "\n".join(lines) + "\n"


def test_tone_gain_of_a_known_signal():
    time, baseband, if_v = model_run.parse_samples(sample_log(3.5, delay_ns=20))
    assert model_run.tone_gain(time, baseband, if_v, 1e6, 0, 1e-6) == pytest.approx(3.5, rel=1e-4)


def test_garbled_sample_fails():
    with pytest.raises(ModelError):
        model_run.parse_samples((CASES / "tone_garbled.log").read_text())


def test_missing_samples_fail():
    with pytest.raises(ModelError):
        model_run.parse_samples("VCD info: nothing\n")


def test_tone_window_of_part_of_a_period_fails():
    time, baseband, if_v = model_run.parse_samples(sample_log(2.0))
    with pytest.raises(ModelError):
        model_run.tone_gain(time, baseband, if_v, 1e6, 0, 0.7e-6)


def test_model_conversion_gain_in_icarus(tmp_path):
    # GAIN 2 with a far pole reads 6.02 dB; a pole at the tone takes 3 dB off
    assert model_run.conversion_gain(2.0, 1e9, tmp_path) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert model_run.conversion_gain(2.0, 1e6, tmp_path) == pytest.approx(20 * math.log10(2) - 3.01, abs=0.05)


def test_icarus_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(ModelError):
        model_run.icarus("broken", [broken], {}, tmp_path, "broken")


# Trim

def test_parse_trim():
    result = model_run.parse_trim("decision 550 32 1e-3 1\ntrim 1450 39 6.250038272e-04 1\n")
    assert (result.time_ns, result.code, result.if_v) == (1450, 39, pytest.approx(6.25e-4, abs=1e-8))


@pytest.mark.parametrize("name", ["trim_timeout.log", "trim_two_results.log"])
def test_unfinished_or_doubled_trim_fails(name):
    with pytest.raises(ModelError):
        model_run.parse_trim((CASES / name).read_text())


@pytest.mark.parametrize("log", ["", "trim 1450 39 6.25e-04 0\n", "trim 1450 39 abc 1\n", "trim 1450 64 1e-4 1\n"])
def test_missing_or_garbled_trim_fails(log):
    with pytest.raises(ModelError):
        model_run.parse_trim(log)


@pytest.mark.parametrize("offset, comparator, code, residual", [
    (10.3e-3, 0.0, 40, -0.325e-3),
    (-10.3e-3, 0.0, 23, 0.325e-3),
    # a positive threshold keeps fewer bits, a negative one more
    (10.3e-3, 2e-3, 38, 2.175e-3),
    (10.3e-3, -2e-3, 41, -1.575e-3),
])
def test_sar_trims_the_model_to_the_known_code(tmp_path, offset, comparator, code, residual):
    result = model_run.trim(offset, 1.25e-3, comparator, 10e6, tmp_path, "trim")
    assert result.code == code
    assert result.if_v == pytest.approx(residual, abs=5e-6)
    assert 1400 <= result.time_ns <= 1600


def test_fractional_offsets():
    assert model_run.fractional_offsets(2e-3) == pytest.approx([0.5e-3, -0.5e-3, 1.5e-3, -1.5e-3])
    with pytest.raises(ModelError):
        model_run.fractional_offsets(-1e-3)


def test_search_cases_end_within_half_an_lsb(tmp_path):
    cases = model_run.search_cases(1.25e-3, 10e6, tmp_path)
    assert [round(offset / 1.25e-3, 2) for offset, _, _ in cases] == [0.25, -0.25, 0.75, -0.75]
    assert [residual for _, residual, _ in cases] == pytest.approx([0.25] * 4, abs=0.01)
    assert [result.code for _, _, result in cases] == [32, 31, 32, 31]


@pytest.mark.parametrize("values", [[0.1, 0.3], [0.3, 0.1]])
def test_worst_residual_in_both_orders(values):
    assert model_run.worst_residual(values) == 0.3


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [-0.2]])
def test_worst_residual_of_nothing_or_garbage_fails(values):
    with pytest.raises(ModelError):
        model_run.worst_residual(values)


# IF impedance

def test_pole_of_a_one_pole_impedance():
    frequency = np.logspace(4, 9, 201)
    impedance = 1000 / np.sqrt(1 + (frequency / 10e6) ** 2)
    resistance, corner = model_run.pole(frequency, impedance)
    assert resistance == pytest.approx(1000, rel=1e-6)
    assert corner == pytest.approx(10e6, rel=0.01)


def test_impedance_with_no_pole_fails():
    frequency = np.logspace(4, 6, 81)
    with pytest.raises(ModelError):
        model_run.pole(frequency, 1000 / np.sqrt(1 + (frequency / 10e6) ** 2))


def test_garbled_or_missing_impedance_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model_run.read_impedance(CASES / "impedance_garbled.txt")
    with pytest.raises(ModelError):
        model_run.read_impedance(tmp_path / "impedance.txt")


def test_if_levels():
    assert model_run.if_levels("x\nif_levels 1.03165 1.03226\n") == (1.03165, 1.03226)
    with pytest.raises(ModelError):
        model_run.if_levels("if_levels 1.03 \n")
    with pytest.raises(ModelError):
        model_run.if_levels("if_levels 1 1\nif_levels 1 1\n")


# Held IF run

def held_wave(conversion, resistance, capacitance, tail=0.3, rf_amplitude=3e-3, drawn=(0.0, 0.0)):
    """Sources' currents for a circuit that converts the RF tone and loads the IF with R and C."""
    time = np.linspace(0, 200e-9, 40001)
    rf = rf_amplitude * np.cos(2 * np.pi * (LO + model_gain.CONVERSION_OFFSET) * time)
    converted = conversion * rf_amplitude * np.cos(2 * np.pi * model_gain.CONVERSION_OFFSET * time)
    omega = 2 * np.pi * model_gain.ADMITTANCE_FREQUENCY
    differential = model_gain.ADMITTANCE_AMPLITUDE * np.sin(omega * time)
    # half the differential current that the circuit draws is v_d / R + C dv_d/dt
    half = differential / resistance + capacitance * model_gain.ADMITTANCE_AMPLITUDE * omega * np.cos(omega * time)
    drawn_p = drawn[0] + half + converted / 2
    drawn_n = drawn[1] - half - converted / 2
    ripple = 0.05 * np.sin(2 * np.pi * LO * time)
    wave = {"v(rf)": rf, "i(vhold_p)": -drawn_p, "i(vhold_n)": -drawn_n, "v(xdut.tail)": tail + ripple}
    return time, wave


def test_held_figures_of_a_known_circuit():
    time, wave = held_wave(6.8e-3, 1070.0, 7.4e-12)
    conversion, resistance, tail = model_gain.held_figures(time, wave, 100e-9, 200e-9)
    assert conversion == pytest.approx(6.8e-3, rel=1e-3)
    assert resistance == pytest.approx(1070.0, rel=0.01)
    assert tail == pytest.approx(0.3, abs=1e-3)


def test_held_figures_with_a_negative_conductance_fail():
    time, wave = held_wave(6.8e-3, -1070.0, 7.4e-12)
    with pytest.raises(ModelGainError):
        model_gain.held_figures(time, wave, 100e-9, 200e-9)


def test_held_figures_outside_the_run_fail():
    time, wave = held_wave(6.8e-3, 1070.0, 7.4e-12)
    with pytest.raises(ModelGainError):
        model_gain.held_figures(time, wave, 150e-9, 250e-9)


def test_running_levels_follow_the_supplied_current():
    time, wave = held_wave(0.0, 1e12, 0.0, drawn=(224e-6, 200e-6))
    drawn = model_gain.drawn_currents(time, wave, 100e-9)
    assert drawn == pytest.approx((224e-6, 200e-6), rel=0.01)
    # a source that has to supply current holds its node above where the circuit sits
    levels = model_gain.running_levels((1.03, 1.04), drawn, 500.0)
    assert levels == pytest.approx((1.03 - 0.112, 1.04 - 0.100), abs=1e-3)
    with pytest.raises(ModelGainError):
        model_gain.running_levels((1.03, 1.04), drawn, 0.0)


def test_conversion_deck_holds_each_node_with_opposite_tones(monkeypatch):
    monkeypatch.setattr(model_gain.simulation, "netlist", lambda header, extra=(): header)
    deck = model_gain.conversion_deck("* header", (0.91, 0.92), 200e-9)
    assert "Vhold_p if_p 0 dc 0.910000 sin(0.910000 5.000000e-03 1.000000e+07)" in deck
    assert "Vhold_n if_n 0 dc 0.920000 sin(0.920000 -5.000000e-03 1.000000e+07)" in deck
    assert "Vrf rf_emf 0 dc 0 sin(0 0.00632 2.460000e+09)" in deck
    settle = model_gain.conversion_deck("* header", (0.91, 0.92), 100e-9, tones=False, name="settle")
    assert "Vrf" not in settle and "sin(0.910000 0.000000e+00" in settle
    assert "wrdata settle_wave.txt" in settle


# Transconductance and gain

def test_parse_transconductance():
    assert model_gain.parse_transconductance("x\ntransconductance 0.0149078\n") == pytest.approx(0.0149078)
    for log in ("", "transconductance -0.01\n", "transconductance 1\ntransconductance 1\n"):
        with pytest.raises(ModelGainError):
            model_gain.parse_transconductance(log)


def test_model_gain_arithmetic():
    loss = model_gain.switching_loss(2 / math.pi * 15e-3 * 0.7, 15e-3)
    assert loss == pytest.approx(0.7)
    assert model_gain.model_gain(15e-3, loss, 540.0) == pytest.approx(2 / math.pi * 15e-3 * 0.7 * 540)
    with pytest.raises(ModelGainError):
        model_gain.switching_loss(6e-3, 0.0)


def test_transistor_gain_of_a_known_signal():
    time = np.linspace(0, 1.1e-6, 110001)
    rf = 3e-3 * np.cos(2 * np.pi * (LO + 1e6) * time)
    differential = 3.5 * 3e-3 * np.cos(2 * np.pi * 1e6 * time + 0.4)
    wave = {"v(rf)": rf, "v(if_p)": 0.9 + differential / 2 + 0.002 * np.sin(2 * np.pi * LO * time),
            "v(if_n)": 0.9 - differential / 2}
    assert model_gain.transistor_gain_db(time, wave, *model_gain.TRANSISTOR_WINDOW) == \
        pytest.approx(20 * math.log10(3.5), abs=0.01)
    wave["v(if_n)"] = wave["v(if_p)"]
    with pytest.raises(ModelGainError):
        model_gain.transistor_gain_db(time, wave, *model_gain.TRANSISTOR_WINDOW)


@pytest.mark.parametrize("model_db, transistor_db", [(11.26, 11.41), (11.41, 11.26)])
def test_error_in_both_orders(model_db, transistor_db):
    assert model_gain.error_db(model_db, transistor_db) == pytest.approx(0.15)


def test_error_of_a_missing_gain_fails():
    with pytest.raises(ModelGainError):
        model_gain.error_db(float("nan"), 11.0)
