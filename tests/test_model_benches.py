"""The model benches' runs, parsing and arithmetic: model_run, model_gain and the trim bench's model part."""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import model_gain, model_run, noise_circuit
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


def test_model_gain_and_pole_from_block_parameters_in_icarus(tmp_path):
    # 6 mS into 500 ohm is a gain of 3 (9.54 dB); with 20 pF the pole sits at 15.92 MHz,
    # which takes 0.017 dB off at the 1 MHz tone
    tone = model_run.conversion_gain(6e-3, 500.0, 20e-12, tmp_path)
    assert tone.gain == pytest.approx(3.0, rel=1e-6)
    assert tone.pole_hz == pytest.approx(1 / (2 * math.pi * 500.0 * 20e-12), rel=1e-6)
    assert tone.gain_db == pytest.approx(20 * math.log10(3.0) - 10 * math.log10(1 + (1e6 / tone.pole_hz) ** 2),
                                         abs=0.003)
    # a pole at the tone takes 3 dB off
    at_tone = model_run.conversion_gain(6e-3, 500.0, 1 / (2 * math.pi * 500.0 * 1e6), tmp_path)
    assert at_tone.gain_db == pytest.approx(20 * math.log10(3.0) - 3.01, abs=0.05)


@pytest.mark.parametrize("log", [
    "",
    "parameters 3.0\n",
    "parameters 3.0 abc\n",
    "parameters -3.0 1e7\n",
    "parameters 3.0 1e7\nparameters 3.0 1e7\n",
])
def test_missing_or_garbled_model_parameters_fail(log):
    with pytest.raises(ModelError):
        model_run.parse_parameters(log)


def test_model_parameters_are_read():
    assert model_run.parse_parameters("x\nparameters 3.7228e+00 9.955e+06\n") == (3.7228, 9.955e6)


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


# The top cell split into block runs

def device(name, block, nodes, model=""):
    return noise_circuit.Device(name, ("core", name[1:]), block, nodes, model, "1f" if not model else "w=1u")


TOP = [
    device("xm3", "bagel_gm", ("core_xgm_x", "core_xgm_gate", "0", "0"), "sg13_lv_nmos"),
    device("xm1", "bagel_switch", ("if_p", "g_p", "tail", "0"), "sg13_lv_nmos"),
    device("xcp", "bagel_locm", ("lo_p", "g_p"), "cap_cmim"),
    device("xp5", "bagel_trimdac", ("if_p", "d5", "core_xdac_s5", "0"), "sg13_lv_nmos"),
    device("xrp", "bagel_load", ("vdd", "if_p", "0"), "rppd"),
    device("xrfp", "bagel_comp", ("if_p", "fp", "0"), "rppd"),
    device("cw1", "bagel_core", ("g_p", "if_p")),
    device("cw2", "bagel_core", ("if_p", "d5")),
    device("cw3", "bagel_core", ("if_p", "if_n")),
    device("cw4", "bagel_core", ("if_p", "vdd")),
    device("cw5", "bagel_core", ("core_xgm_x", "core_xdac_s5")),
    device("cw6", "bagel_core", ("core_net_1", "if_p")),
    device("cw7", "bagel_core", ("core_net_1", "0")),
    device("cw8", "bagel_core", ("vdd", "0")),
]


def wiring(devices):
    return {item.name: item.nodes for item in devices if item.letter == "c" and not item.model}


def test_each_wiring_capacitor_goes_to_one_run():
    held, dac, load = (model_gain.run_devices(TOP, blocks)
                       for blocks in (model_gain.HELD, model_gain.DAC, model_gain.LOAD))
    assert {item.name for item in held if item.model} == {"xm3", "xm1", "xcp"}
    assert {item.name for item in dac if item.model} == {"xp5"}
    assert {item.name for item in load if item.model} == {"xrp", "xrfp"}
    # an end on a net of no block of the run is grounded; the IF, held or driven, stays
    assert wiring(held) == {"cw1": ("g_p", "if_p"), "cw5": ("core_xgm_x", "0")}
    assert wiring(dac) == {"cw2": ("if_p", "d5")}
    assert wiring(load) == {"cw3": ("if_p", "if_n"), "cw4": ("if_p", "vdd"), "cw6": ("0", "if_p")}


def test_a_run_with_no_device_of_its_blocks_fails():
    with pytest.raises(ModelGainError):
        model_gain.run_devices([item for item in TOP if item.block != "bagel_trimdac"], model_gain.DAC)


# Held IF run

def held_wave(conversion, resistance, capacitance, rf_amplitude=3e-3, drawn=(480e-6, 480e-6), stop=300e-9):
    """Sources' currents for a circuit that converts the RF tone and loads each IF side with R and C."""
    time = np.linspace(0, stop, int(stop / 5e-12) + 1)
    rf = rf_amplitude * np.cos(2 * np.pi * (LO + model_gain.CONVERSION_OFFSET) * time)
    converted = conversion * rf_amplitude * np.cos(2 * np.pi * model_gain.CONVERSION_OFFSET * time + 0.3)
    omega = 2 * np.pi * model_gain.ADMITTANCE_FREQUENCY
    # v_p - v_n = A sin(wt); each side draws (v / R + C dv/dt), so i_p - i_n is A / R sin + A w C cos
    amplitude = model_gain.ADMITTANCE_AMPLITUDE
    differential = amplitude * np.sin(omega * time) / resistance + capacitance * amplitude * omega * np.cos(omega * time)
    square = 480e-6 * np.sign(np.sin(2 * np.pi * LO * time))
    drawn_p = drawn[0] + square + (differential + converted) / 2
    drawn_n = drawn[1] - square - (differential + converted) / 2
    wave = {"v(rf)": rf, "i(vhold_p)": -drawn_p, "i(vhold_n)": -drawn_n,
            "v(tail)": 0.3 + 0.05 * np.sin(4 * np.pi * LO * time), "v(nbias)": np.full_like(time, 0.33)}
    return time, wave


def test_held_figures_of_a_known_circuit():
    time, wave = held_wave(6.8e-3, 11.4e3, 0.19e-12)
    conversion, admittance = model_gain.held_figures(time, wave, *model_gain.CONVERSION_WINDOW)
    assert conversion == pytest.approx(6.8e-3, rel=1e-3)
    pair = model_gain.pair_admittance(admittance)
    assert 1 / pair.conductance == pytest.approx(11.4e3, rel=0.01)
    assert pair.capacitance == pytest.approx(0.19e-12, rel=0.02)


def test_held_means_of_a_known_circuit():
    time, wave = held_wave(6.8e-3, 11.4e3, 0.19e-12, drawn=(478e-6, 470e-6))
    drawn, nbias, tail = model_gain.held_means(time, wave, *model_gain.CONVERSION_WINDOW)
    assert drawn == pytest.approx((478e-6, 470e-6), rel=1e-3)
    assert (nbias, tail) == (pytest.approx(0.33), pytest.approx(0.3, abs=1e-3))


def test_a_pair_with_negative_conductance_fails():
    time, wave = held_wave(6.8e-3, -11.4e3, 0.19e-12)
    _, admittance = model_gain.held_figures(time, wave, *model_gain.CONVERSION_WINDOW)
    with pytest.raises(ModelGainError):
        model_gain.pair_admittance(admittance)


def test_held_figures_outside_the_run_fail():
    time, wave = held_wave(6.8e-3, 11.4e3, 0.19e-12, stop=250e-9)
    with pytest.raises(ModelGainError):
        model_gain.held_figures(time, wave, *model_gain.CONVERSION_WINDOW)
    with pytest.raises(ModelGainError):
        model_gain.held_means(time, wave, *model_gain.CONVERSION_WINDOW)


def test_held_deck_holds_each_node_with_opposite_tones(monkeypatch):
    monkeypatch.setattr(model_gain.simulation, "netlist", lambda header, extra=(): header)
    deck = model_gain.held_deck("* header", TOP, (0.91, 0.92), 300e-9)
    assert "Vhold_p if_p 0 dc 0.910000 sin(0.910000 2.000000e-02 1.000000e+07)" in deck
    assert "Vhold_n if_n 0 dc 0.920000 sin(0.920000 -2.000000e-02 1.000000e+07)" in deck
    assert "Vrf rf_emf 0 dc 0 sin(0 0.00632 2.460000e+09)" in deck
    assert "xm1 if_p g_p tail 0 sg13_lv_nmos w=1u" in deck
    settle = model_gain.held_deck("* header", TOP, (0.91, 0.92), 100e-9, tones=False, name="settle")
    assert "Vrf" not in settle and "sin(0.910000 0.000000e+00" in settle
    assert "wrdata settle_wave.txt" in settle


# Small-signal runs, on resistors and capacitors in ngspice

def passive(monkeypatch, tmp_path, deck, *arguments):
    monkeypatch.setattr(model_gain.simulation, "netlist",
                        lambda header, extra=(): ".param vdd=1.2\n" + model_gain.simulation.BENCH_INCLUDE.read_text())
    return model_gain.simulation.run(deck("", *arguments), tmp_path, "passive")


def element(name, nodes, value):
    return noise_circuit.Device(name, (name,), "test", nodes, "", value)


def test_load_run_reads_one_side_of_a_known_load(monkeypatch, tmp_path):
    # 570 ohm to vdd on each side and 13 pF across: one side is 570 ohm and 2 x 13 + 2 pF
    load = [element("rp", ("vdd", "if_p"), "570"), element("rn", ("vdd", "if_n"), "570"),
            element("cd", ("if_p", "if_n"), "13p"), element("rc", ("comp_clk", "0"), "1k")]
    log = passive(monkeypatch, tmp_path, model_gain.load_deck, load, (500e-6, 400e-6))
    admittance = model_gain.parse_admittance(log, "load")
    assert 1 / admittance.conductance == pytest.approx(570, rel=1e-3)
    assert admittance.capacitance == pytest.approx(28e-12, rel=1e-3)
    levels = model_gain.parse_numbers(model_gain.LEVEL_LINE, log, "IF level")
    assert levels == pytest.approx((1.2 - 0.285, 1.2 - 0.228), abs=1e-4)


def test_dac_run_reads_one_side_of_a_known_sink(monkeypatch, tmp_path):
    # 1.6 Mohm and 40 fF from each IF node to ground, 36 uA into each
    dac = [element("rp", ("if_p", "0"), "1.6meg"), element("rn", ("if_n", "0"), "1.6meg"),
           element("cp", ("if_p", "0"), "40f"), element("cn", ("if_n", "0"), "40f"),
           element("ip", ("if_p", "0"), "dc 36u"), element("in", ("if_n", "0"), "dc 36u")]
    log = passive(monkeypatch, tmp_path, model_gain.dac_deck, dac, (0.89, 0.89), 0.33)
    admittance = model_gain.parse_admittance(log, "DAC")
    assert 1 / admittance.conductance == pytest.approx(1.6e6, rel=1e-3)
    assert admittance.capacitance == pytest.approx(40e-15, rel=1e-3)
    current = model_gain.parse_numbers(model_gain.CURRENT_LINE, log, "DAC current")
    assert current == pytest.approx((36e-6 + 0.89 / 1.6e6,) * 2, rel=1e-4)


@pytest.mark.parametrize("log", [
    "",
    "admittance_low 1.75e-3 2e-6\n",
    "admittance_low 1.75e-3 2e-6\nadmittance_high 1.75e-3 garbled\n",
    "admittance_low -1.75e-3 2e-6\nadmittance_high 1.75e-3 1.7e-3\n",
    "admittance_low 1.75e-3 2e-6\nadmittance_high 1.75e-3 1.7e-3\nadmittance_low 1.75e-3 2e-6\n",
])
def test_missing_garbled_or_negative_admittance_fails(log):
    with pytest.raises(ModelGainError):
        model_gain.parse_admittance(log, "load")


def test_admittance_of_a_known_log():
    log = "admittance_low 1.754386e-3 1.759e-4\nadmittance_high 1.75e-3 1.759292e-3\n"
    admittance = model_gain.parse_admittance(log, "load")
    assert 1 / admittance.conductance == pytest.approx(570, rel=1e-6)
    assert admittance.capacitance == pytest.approx(28e-12, rel=1e-4)


# Model parameters

@pytest.mark.parametrize("order", [0, 1])
def test_effective_resistance_and_capacitance(order):
    load = model_gain.Admittance(1 / 570.0, 29.2e-12)
    pair = model_gain.Admittance(1 / 11.4e3, 0.19e-12)
    dac = model_gain.Admittance(1 / 1.6e6, 0.04e-12)
    blocks = [load, pair, dac] if order == 0 else [dac, pair, load]
    resistance, capacitance = model_gain.effective(*blocks)
    assert resistance == pytest.approx(1 / (1 / 570 + 1 / 11.4e3 + 1 / 1.6e6), rel=1e-9)
    assert resistance == pytest.approx(542.6, abs=0.1)
    assert capacitance == pytest.approx(29.43e-12, rel=1e-9)


def test_effective_of_a_block_with_no_conductance_fails():
    with pytest.raises(ModelGainError):
        model_gain.effective(model_gain.Admittance(1 / 570.0, 29e-12), model_gain.Admittance(0.0, 0.2e-12))
    with pytest.raises(ModelGainError):
        model_gain.effective()


def test_parse_transconductance():
    assert model_gain.parse_transconductance("x\ntransconductance 0.0149078\n") == pytest.approx(0.0149078)
    for log in ("", "transconductance -0.01\n", "transconductance 1\ntransconductance 1\n", "transconductance x\n"):
        with pytest.raises(ModelGainError):
            model_gain.parse_transconductance(log)


# Transistor gain

def test_transistor_deck_loosens_reltol_for_its_own_steps(monkeypatch):
    monkeypatch.setattr(model_gain.simulation, "netlist", lambda header, extra=(): header)
    deck = model_gain.transistor_deck("* header .option reltol=1e-4")
    assert deck.index(".options reltol=1e-3") > deck.index("reltol=1e-4")
    assert deck.index(".options reltol=1e-3") < deck.index(".control")
    assert "tran 2.000e-11 1.0000e-06 0 2.000e-11" in deck


def test_transistor_gain_of_a_known_signal():
    time = np.linspace(0, 1e-6, 200001)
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
