"""The model's conversion gain from block runs at this corner, against a transistor run of the top cell.

Each model parameter comes from its own blocks: G_c from bagel_gm, bagel_switch and
bagel_locm with the LO running and the IF held, R_eff from bagel_load in parallel with the
pair's and the DAC's output resistances, C_IF from the same runs. bagel_model forms the
gain and the pole from them. With the argument "blocks" the bench stops at the model.
"""
import math
import os
import pathlib
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import extracted, model_run, noise_circuit, simulation  # noqa: E402

# -40 dBm available from 50 ohm, as in the gain bench
RF_EMF = 6.32e-3
# Held IF. A first run held at GUESS_DROP below vdd gives the pair's mean current, and the
# load run puts the IF where that current and the DAC's leave it. The pair's current and G_c
# settle over about 200 ns after the LO starts, as M3's gate relaxes, so the conversion run
# reads them from 200 ns on; a hold 20 mV off moves G_c by under 0.02 dB. The pair's
# admittance tone is 40 mV: at 10 mV its 30 to 50 fF drew too little current to read against
# the commutated 0.5 mA, and came out between -0.03 and 0.19 pF from corner to corner.
GUESS_DROP = 0.3
SETTLE_STOP = 100e-9
CONVERSION_OFFSET = 20e6
ADMITTANCE_FREQUENCY = 10e6
ADMITTANCE_AMPLITUDE = 40e-3
CONVERSION_WINDOW = (200e-9, 300e-9)
HOLD_PERIODS = 40
HELD_STEP = 10e-12
# small-signal runs: conductance at the tone, capacitance at the admittance frequency
RESISTANCE_FREQUENCY = 1e6
# Transistor run: one tone at f_LO + 1 MHz over one IF period from the operating point.
# At the project's reltol of 1e-4 the truncation error, not the largest step, sets the step
# (about 9 ps on average with 10 ps and with 20 ps alike), so this run alone takes reltol
# 1e-3, which gives 20 ps steps at 2.5 times less CPU; its gain reads within 0.01 dB of
# 10 ps steps at reltol 1e-4 at each corner.
TRANSISTOR_OFFSET = 1e6
TRANSISTOR_WINDOW = (0.0, 1e-6)
TRANSISTOR_STEP = 20e-12
TRANSISTOR_OPTIONS = ".options reltol=1e-3"
CODE_LINES = [
    "* code 32 with done high",
    "Vcode code_high 0 {vdd}",
    "Rd5 code_high d5 50",
    "Rdone code_high done 50",
    *[f"Rd{bit} d{bit} 0 50" for bit in range(5)],
]
NUMBER = model_run.NUMBER

# blocks of each run
HELD = ("bagel_gm", "bagel_switch", "bagel_locm")
DAC = ("bagel_trimdac",)
LOAD = ("bagel_load", "bagel_comp")
IF_NETS = ("if_p", "if_n")
SUPPLIES = ("vdd", noise_circuit.GROUND)


class ModelGainError(RuntimeError):
    """A block or transistor run that did not give its figure."""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# The top cell split into its blocks

def library():
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = [text, *simulation.levels_above(text), simulation.BENCH_INCLUDE.read_text()]
    return noise_circuit.read_subcircuits("\n".join(parts))


def top_devices(cells):
    """The top cell at one level, each extracted finger under its schematic block.

    Dummy devices and the resistors that hold floating wiring nets are left out.
    """
    ports = cells["bagel"].ports
    devices = noise_circuit.flatten(cells, "bagel", {port: "0" if port == "vss" else port for port in ports})
    devices = extracted.annotate(devices, cells)
    return [device for device in devices
            if device.block != extracted.DUMMY and not (device.letter == "r" and not device.model)]


def block_nets(devices, blocks):
    """Nets that the blocks' own devices touch, the IF and the supplies left out."""
    return {node for device in devices if device.block in blocks and not extracted.is_wiring(device)
            for node in device.nodes} - set(IF_NETS) - set(SUPPLIES)


def wiring_owner(device, held_nets, dac_nets):
    """The run that takes a wiring capacitor: the first block run that owns one of its nets.

    A capacitor between the IF and a supply, the other IF node or a floating net belongs
    to the load; one that touches no block net and no IF node belongs to no run.
    """
    nodes = set(device.nodes)
    if nodes & held_nets:
        return HELD
    if nodes & dac_nets:
        return DAC
    if nodes & set(IF_NETS):
        return LOAD
    return None


def run_devices(devices, blocks):
    """The blocks' devices and their wiring; a wiring end on no net of the run is grounded.

    Each wiring capacitor goes to one run only, so no capacitance is counted twice.
    """
    held_nets, dac_nets = block_nets(devices, HELD), block_nets(devices, DAC)
    own = [device for device in devices if device.block in blocks and not extracted.is_wiring(device)]
    if not own:
        raise ModelGainError(f"the top cell has no device of {', '.join(blocks)}")
    nets = {node for device in own for node in device.nodes} | set(IF_NETS) | set(SUPPLIES)
    wiring = []
    for device in devices:
        if not extracted.is_wiring(device) or wiring_owner(device, held_nets, dac_nets) != blocks:
            continue
        nodes = tuple(node if node in nets else noise_circuit.GROUND for node in device.nodes)
        if len(set(nodes)) == 2:
            wiring.append(noise_circuit.Device(device.name, device.path, device.block, nodes,
                                               device.model, device.parameters))
    return own + wiring


def flat_deck(title, header, devices, lines, control):
    body = [f"* {title}", simulation.netlist(header), *(device.line() for device in devices), *lines,
            ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(body) + "\n"


def rf_source(offset):
    return [f"Vrf rf_emf 0 dc 0 sin(0 {RF_EMF} {simulation.LO_FREQUENCY + offset:.6e})",
            "Rrf rf_emf rf 50"]


# Held run: bagel_gm, bagel_switch and bagel_locm, LO running, IF held

HELD_VECTORS = ["v(rf)", "i(vhold_p)", "i(vhold_n)", "v(tail)", "v(nbias)"]


def held_deck(header, devices, levels, stop, tones=True, name="held"):
    """The three blocks with the LO running and each IF node held by a source at its level.

    With tones, an RF tone is converted and the sources carry a differential tone for
    the pair's output admittance.
    """
    level_p, level_n = levels
    half = ADMITTANCE_AMPLITUDE / 2 if tones else 0.0
    lines = [
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xlo lo_p lo_n 0 lo_balun",
        *(rf_source(CONVERSION_OFFSET) if tones else ["Rrf rf 0 50"]),
        f"Vhold_p if_p 0 dc {level_p:.6f} sin({level_p:.6f} {half:.6e} {ADMITTANCE_FREQUENCY:.6e})",
        f"Vhold_n if_n 0 dc {level_n:.6f} sin({level_n:.6f} {-half:.6e} {ADMITTANCE_FREQUENCY:.6e})",
    ]
    saved = " ".join(HELD_VECTORS)
    control = [f"save {saved}",
               f"tran {HELD_STEP:.3e} {stop:.4e} 0 {HELD_STEP:.3e}",
               f"linearize {saved}",
               f"wrdata {name}_wave.txt {saved}"]
    return flat_deck("BAGEL transconductor, switching pair and LO bias with the IF held", header, devices,
                     lines, control)


def held_run(header, devices, folder, levels, stop, tones, name):
    simulation.run(held_deck(header, devices, levels, stop, tones, name), folder, name)
    return measure.read_wrdata(pathlib.Path(folder) / f"{name}_wave.txt", HELD_VECTORS)


def held_means(time, wave, start, stop):
    """(current drawn from each hold source, nbias, tail), averaged over start to stop."""
    try:
        drawn = tuple(measure.average(time, -wave[name], start, stop) for name in ("i(vhold_p)", "i(vhold_n)"))
        return drawn, measure.average(time, wave["v(nbias)"], start, stop), \
            measure.average(time, wave["v(tail)"], start, stop)
    except measure.MeasureError as error:
        raise ModelGainError(f"held IF run: {error}") from None


def held_figures(time, wave, start, stop):
    """(G_c in S, the pair's complex admittance of one side in S) from the held run.

    The circuit draws -i(vhold) from each source. G_c is the converted differential
    current i_p - i_n at the IF tone over the RF tone at the rf pin. With v_p - v_n the
    sources' differential tone, one side's admittance is (i_p - i_n) / (v_p - v_n).
    """
    drawn_p, drawn_n = -wave["i(vhold_p)"], -wave["i(vhold_n)"]
    try:
        converted, _ = measure.tone(time, drawn_p - drawn_n, CONVERSION_OFFSET, start, stop)
        rf, _ = measure.tone(time, wave["v(rf)"], simulation.LO_FREQUENCY + CONVERSION_OFFSET, start, stop)
        current, phase = measure.tone(time, drawn_p - drawn_n, ADMITTANCE_FREQUENCY, start, stop)
    except measure.MeasureError as error:
        raise ModelGainError(f"held IF run: {error}") from None
    if not rf > 0:
        raise ModelGainError("held IF run: no RF tone at the rf pin")
    # the sources' tone is a sine, the reference of measure.tone's phase is a cosine
    admittance = current * np.exp(1j * (phase + np.pi / 2)) / ADMITTANCE_AMPLITUDE
    return converted / rf, complex(admittance)


# Small-signal runs: bagel_trimdac, and bagel_load with the comparator

@dataclass(frozen=True)
class Admittance:
    """One side of the IF: conductance at the tone, capacitance at the admittance frequency."""

    conductance: float
    capacitance: float


ADMITTANCE_LINES = {name: re.compile(rf"^admittance_{name} ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)
                    for name in ("low", "high")}
CURRENT_LINE = re.compile(rf"^if_current ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)
LEVEL_LINE = re.compile(rf"^if_levels ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)
TRANSCONDUCTANCE_LINE = re.compile(rf"^transconductance ({NUMBER})\s*$", re.MULTILINE)


def admittance_control(side):
    """AC at the tone and at the admittance frequency, echoing one side's admittance.

    Two sweeps of one point each: ngspice 45 gives `ac lin 2 f1 f2` a single point.
    """
    control = []
    for name, frequency in (("low", RESISTANCE_FREQUENCY), ("high", ADMITTANCE_FREQUENCY)):
        control += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                    f"let side = {side}",
                    "let conductance = real(side)",
                    "let susceptance = imag(side)",
                    f"echo admittance_{name} $&conductance $&susceptance"]
    return control


def dac_deck(header, devices, levels, nbias):
    """bagel_trimdac alone at code 32 with done high, nbias and each IF node held at their levels.

    Half a volt of AC on each IF node in opposite phases gives one side's admittance as
    the difference of the currents drawn from the two sources.
    """
    level_p, level_n = levels
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vnbias nbias 0 dc {nbias:.6f}",
        f"Vhold_p if_p 0 dc {level_p:.6f} ac 0.5",
        f"Vhold_n if_n 0 dc {level_n:.6f} ac 0.5 180",
        *CODE_LINES,
    ]
    control = [
        "op",
        "let drawn_p = -i(vhold_p)",
        "let drawn_n = -i(vhold_n)",
        "echo if_current $&drawn_p $&drawn_n",
        *admittance_control("i(vhold_n) - i(vhold_p)"),
    ]
    return flat_deck("BAGEL trim DAC with the IF held", header, devices, lines, control)


def load_deck(header, devices, currents):
    """bagel_load with the idle comparator and the 2 pF baseband inputs, drawn on by the IF's currents.

    A unit AC current out of if_p and into if_n gives v_p - v_n = -2 Z of one side.
    """
    current_p, current_n = currents
    lines = [
        "Vdd vdd 0 {vdd}",
        "Rclk comp_clk 0 50",
        "Xbb if_p if_n 0 baseband_load",
        f"Idrawn_p if_p 0 dc {current_p:.6e} ac 1",
        f"Idrawn_n if_n 0 dc {current_n:.6e} ac 1 180",
    ]
    control = [
        "op",
        "let level_p = v(if_p)",
        "let level_n = v(if_n)",
        "echo if_levels $&level_p $&level_n",
        *admittance_control("-2 / (v(if_p) - v(if_n))"),
    ]
    return flat_deck("BAGEL IF load with the idle comparator", header, devices, lines, control)


def parse_numbers(pattern, log, what):
    """The numbers of the one line that the pattern matches; none, two or a non-finite value fails."""
    matches = pattern.findall(log)
    if len(matches) != 1:
        raise ModelGainError(f"{len(matches)} {what} lines, where one is expected")
    values = tuple(float(value) for value in (matches[0] if isinstance(matches[0], tuple) else (matches[0],)))
    if not all(math.isfinite(value) for value in values):
        raise ModelGainError(f"a {what} is not finite")
    return values


def parse_admittance(log, what):
    """One side's admittance from a small-signal run; a conductance that is not positive fails."""
    conductance, _ = parse_numbers(ADMITTANCE_LINES["low"], log, f"{what} admittance")
    _, susceptance = parse_numbers(ADMITTANCE_LINES["high"], log, f"{what} admittance")
    if not conductance > 0:
        raise ModelGainError(f"the {what} conductance reads {conductance:g} S")
    return Admittance(conductance, susceptance / (2 * math.pi * ADMITTANCE_FREQUENCY))


def pair_admittance(admittance):
    """The pair's Admittance from the held run's complex admittance at the admittance frequency."""
    if not admittance.real > 0:
        raise ModelGainError(f"the pair's output conductance reads {admittance.real:g} S")
    return Admittance(admittance.real, admittance.imag / (2 * math.pi * ADMITTANCE_FREQUENCY))


# bagel_gm alone, for the datasheet

def gm_devices(held):
    """bagel_gm's devices of the held run, with the wiring that touches them."""
    nets = block_nets(held, ("bagel_gm",))
    return [device for device in held if device.block == "bagel_gm" and not extracted.is_wiring(device)
            or extracted.is_wiring(device) and set(device.nodes) & nets]


def transconductance_deck(header, devices, tail_level, frequency):
    """bagel_gm with its tail held, and a unit AC tone at rf from 50 ohm."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Vsource source 0 dc 0 ac 1",
        "Rsource source rf 50",
        f"Vtail tail 0 dc {tail_level:.6f}",
    ]
    control = [
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        "let transconductance = mag(i(vtail)) / mag(v(rf))",
        "echo transconductance $&transconductance",
    ]
    return flat_deck("BAGEL transconductor from rf to the tail current", header, devices, lines, control)


def parse_transconductance(log):
    value, = parse_numbers(TRANSCONDUCTANCE_LINE, log, "transconductance")
    if not value > 0:
        raise ModelGainError(f"the transconductance reads {value:g} S")
    return value


# Model parameters

def effective(*admittances):
    """(R_eff, C_IF) of one side from the admittances of the blocks on the IF, in parallel."""
    if not admittances or not all(admittance.conductance > 0 for admittance in admittances):
        raise ModelGainError("every block's output conductance must be positive")
    return (1 / sum(admittance.conductance for admittance in admittances),
            sum(admittance.capacitance for admittance in admittances))


def error_db(model_db, transistor_db):
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if not math.isfinite(value):
            raise ModelGainError(f"the {name} gain is not finite")
    return abs(model_db - transistor_db)


# Transistor gain

TRANSISTOR_VECTORS = ["v(rf)", "v(if_p)", "v(if_n)"]


def transistor_deck(header, window=TRANSISTOR_WINDOW, step=TRANSISTOR_STEP, options=TRANSISTOR_OPTIONS):
    saved = " ".join(TRANSISTOR_VECTORS)
    body = [
        "* BAGEL conversion gain at one tone",
        simulation.netlist(header),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xlo lo_p lo_n 0 lo_balun",
        "Rclk comp_clk 0 50",
        *CODE_LINES,
        *rf_source(TRANSISTOR_OFFSET),
        "Xbb if_p if_n 0 baseband_load",
        options,
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {step:.3e} {window[1]:.4e} 0 {step:.3e}",
        f"linearize {saved}",
        f"wrdata transistor_wave.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def transistor_gain_db(time, wave, start, stop):
    try:
        if_amplitude, _ = measure.tone(time, wave["v(if_p)"] - wave["v(if_n)"], TRANSISTOR_OFFSET, start, stop)
        rf_amplitude, _ = measure.tone(time, wave["v(rf)"], simulation.LO_FREQUENCY + TRANSISTOR_OFFSET,
                                       start, stop)
        return measure.conversion_gain_db(if_amplitude, rf_amplitude)
    except measure.MeasureError as error:
        raise ModelGainError(f"transistor run: {error}") from None


# The bench

@dataclass(frozen=True)
class Parameters:
    conversion: float
    resistance: float
    capacitance: float
    transconductance: float


def block_runs(header, vdd, folder):
    """The model's parameters from the block runs at this corner, printed as they come."""
    devices = top_devices(library())
    held, dac, load = (run_devices(devices, blocks) for blocks in (HELD, DAC, LOAD))

    # pair's current, IF held at a first guess
    guess = (vdd - GUESS_DROP,) * 2
    time, wave = held_run(header, held, folder, guess, SETTLE_STOP, False, "settle")
    pair_current, nbias, _ = held_means(time, wave, SETTLE_STOP - HOLD_PERIODS / simulation.LO_FREQUENCY,
                                        SETTLE_STOP)
    log = simulation.run(dac_deck(header, dac, guess, nbias), folder, "dac_guess")
    dac_current = parse_numbers(CURRENT_LINE, log, "DAC current")

    # IF where the load puts it
    currents = tuple(pair + sink for pair, sink in zip(pair_current, dac_current))
    log = simulation.run(load_deck(header, load, currents), folder, "load")
    levels = parse_numbers(LEVEL_LINE, log, "IF level")
    load_admittance = parse_admittance(log, "load")
    print(f"# the pair draws {pair_current[0] * 1e6:.1f} and {pair_current[1] * 1e6:.1f} uA, the DAC "
          f"{dac_current[0] * 1e6:.2f} and {dac_current[1] * 1e6:.2f} uA (nbias {nbias:.4f} V): "
          f"IF at {levels[0]:.4f} and {levels[1]:.4f} V")

    # G_c and the pair's admittance with the IF held there
    time, wave = held_run(header, held, folder, levels, CONVERSION_WINDOW[1], True, "conversion")
    conversion, admittance = held_figures(time, wave, *CONVERSION_WINDOW)
    pair = pair_admittance(admittance)
    drawn, _, tail = held_means(time, wave, *CONVERSION_WINDOW)
    print(f"# held at that level the pair draws {drawn[0] * 1e6:.1f} and {drawn[1] * 1e6:.1f} uA, "
          f"tail mean {tail:.4f} V")

    # the DAC at the same level
    log = simulation.run(dac_deck(header, dac, levels, nbias), folder, "dac")
    dac_admittance = parse_admittance(log, "DAC")

    resistance, capacitance = effective(load_admittance, pair, dac_admittance)
    print(f"conversion_ms = {conversion * 1e3:.4f}")
    print(f"r_load_ohm = {1 / load_admittance.conductance:.2f}")
    print(f"r_pair_kohm = {1e-3 / pair.conductance:.3f}")
    print(f"r_dac_kohm = {1e-3 / dac_admittance.conductance:.1f}")
    print(f"r_eff_ohm = {resistance:.2f}")
    print(f"# C of one side: load {load_admittance.capacitance * 1e12:.3f}, pair {pair.capacitance * 1e12:.3f}, "
          f"DAC {dac_admittance.capacitance * 1e12:.3f} pF")
    print(f"c_if_pf = {capacitance * 1e12:.4f}", flush=True)

    # gm alone, tail held at the held run's mean, printed only
    log = simulation.run(transconductance_deck(header, gm_devices(held), tail,
                                               simulation.LO_FREQUENCY + CONVERSION_OFFSET),
                         folder, "transconductance")
    transconductance = parse_transconductance(log)
    print(f"gm_ms = {transconductance * 1e3:.4f}", flush=True)
    return Parameters(conversion, resistance, capacitance, transconductance)


def main():
    if sys.argv[1:] not in ([], ["blocks"]):
        raise SystemExit(f"usage: model_gain.py [blocks], not {' '.join(sys.argv[1:])}")
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]

    parameters = block_runs(header, run["vdd"], folder)
    model = model_run.conversion_gain(parameters.conversion, parameters.resistance, parameters.capacitance,
                                      folder)
    print(f"model_gain_vv = {model.gain:.4f}")
    print(f"model_pole_mhz = {model.pole_hz / 1e6:.4f}")
    print(f"model_cg_db = {model.gain_db:.3f}", flush=True)
    if sys.argv[1:] != ["blocks"]:
        simulation.run(transistor_deck(header), folder, "transistor")
        time, wave = measure.read_wrdata(pathlib.Path(folder) / "transistor_wave.txt", TRANSISTOR_VECTORS)
        transistor_db = transistor_gain_db(time, wave, *TRANSISTOR_WINDOW)
        print(f"transistor_cg_db = {transistor_db:.3f}")
        print(f"error_db = {error_db(model.gain_db, transistor_db):.3f}")
    print(f"# CPU {cpu_seconds():.1f} s in ngspice and Icarus")


if __name__ == "__main__":
    main()
