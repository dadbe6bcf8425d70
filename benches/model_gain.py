"""The model's conversion gain from block runs at this corner, against a transistor run of the top cell."""
import math
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import model_run, simulation  # noqa: E402

# -40 dBm available from 50 ohm, as in the gain bench
RF_EMF = 6.32e-3
# Held IF: a short run with the LO and the IF held at the idle operating point gives the
# current that the sources supply, and the hold levels are moved by it to where the IF sits
# with the LO running (about 0.12 V lower). After 30 ns the hold lands about 10 mV under the
# running level, which reads the model's gain about 0.05 dB low at tt; the 70 ns more that
# would close it cost about 20 CPU-seconds a corner. The converted current at 20 MHz and the
# IF admittance at 10 MHz are read over the last 100 ns of the second run.
CONVERSION_OFFSET = 20e6
ADMITTANCE_FREQUENCY = 10e6
ADMITTANCE_AMPLITUDE = 10e-3
SETTLE_STOP = 30e-9
CONVERSION_WINDOW = (100e-9, 200e-9)
HOLD_PERIODS = 40
# transistor run: one tone at f_LO + 1 MHz, one IF period after 100 ns
TRANSISTOR_OFFSET = 1e6
TRANSISTOR_WINDOW = (100e-9, 1100e-9)
CODE_LINES = [
    "* code 32 with done high",
    "Vcode code_high 0 {vdd}",
    "Rd5 code_high d5 50",
    "Rdone code_high done 50",
    *[f"Rd{bit} d{bit} 0 50" for bit in range(5)],
]
NUMBER = model_run.NUMBER


class ModelGainError(RuntimeError):
    """A block or transistor run that did not give its figure."""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _top(header, title, lines, control):
    body = [
        f"* {title}",
        simulation.netlist(header),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xlo lo_p lo_n 0 lo_balun",
        "Rclk comp_clk 0 50",
        *CODE_LINES,
        *lines,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def rf_source(offset):
    return [f"Vrf rf_emf 0 dc 0 sin(0 {RF_EMF} {simulation.LO_FREQUENCY + offset:.6e})",
            "Rrf rf_emf rf 50"]


# Converted current and IF admittance, IF held

CONVERSION_VECTORS = ["v(rf)", "i(vhold_p)", "i(vhold_n)", "v(xdut.tail)"]


def conversion_deck(header, levels, stop, tones=True, name="conversion"):
    """The top cell with the LO running and each IF node held by a source at its level.

    With tones, an RF tone is converted and the sources carry a differential tone for
    the IF admittance with the LO running.
    """
    level_p, level_n = levels
    half = ADMITTANCE_AMPLITUDE / 2 if tones else 0.0
    lines = [
        *(rf_source(CONVERSION_OFFSET) if tones else ["Rrf rf 0 50"]),
        f"Vhold_p if_p 0 dc {level_p:.6f} sin({level_p:.6f} {half:.6e} {ADMITTANCE_FREQUENCY:.6e})",
        f"Vhold_n if_n 0 dc {level_n:.6f} sin({level_n:.6f} {-half:.6e} {ADMITTANCE_FREQUENCY:.6e})",
    ]
    saved = " ".join(CONVERSION_VECTORS)
    control = [f"save {saved}",
               f"tran 10p {stop:.4e} 0 10p",
               f"linearize {saved}",
               f"wrdata {name}_wave.txt {saved}"]
    return _top(header, "BAGEL converted IF current with the IF held", lines, control)


def drawn_currents(time, wave, stop, periods=HOLD_PERIODS):
    """Mean current that each hold source supplies into its IF node over the last LO periods."""
    start = stop - periods / simulation.LO_FREQUENCY
    try:
        return tuple(measure.average(time, -wave[name], start, stop) for name in ("i(vhold_p)", "i(vhold_n)"))
    except measure.MeasureError as error:
        raise ModelGainError(f"held IF run: {error}") from None


def running_levels(levels, drawn, side_resistance):
    """IF levels moved by the current that each source supplied, through one side's resistance."""
    if not side_resistance > 0:
        raise ModelGainError(f"the IF resistance must be positive, not {side_resistance}")
    return tuple(level - current * side_resistance for level, current in zip(levels, drawn))


def held_figures(time, wave, start, stop):
    """Conversion transconductance, differential IF resistance with the LO running, and the tail's mean.

    The circuit draws -i(vhold) from each source. The converted differential current is
    i_p - i_n at the IF tone; the differential admittance is half of it over v_p - v_n
    at the admittance tone, so that two loads R to vdd read 2 R.
    """
    drawn_p, drawn_n = -wave["i(vhold_p)"], -wave["i(vhold_n)"]
    try:
        converted, _ = measure.tone(time, drawn_p - drawn_n, CONVERSION_OFFSET, start, stop)
        rf, _ = measure.tone(time, wave["v(rf)"], simulation.LO_FREQUENCY + CONVERSION_OFFSET, start, stop)
        current, current_phase = measure.tone(time, 0.5 * (drawn_p - drawn_n), ADMITTANCE_FREQUENCY,
                                              start, stop)
        tail = measure.average(time, wave["v(xdut.tail)"], start, stop)
    except measure.MeasureError as error:
        raise ModelGainError(f"held IF run: {error}") from None
    if not rf > 0:
        raise ModelGainError("held IF run: no RF tone at the rf pin")
    # the sources' tone is a sine, the reference of measure.tone's phase is a cosine
    admittance = current * np.exp(1j * (current_phase + np.pi / 2)) / ADMITTANCE_AMPLITUDE
    if not admittance.real > 0:
        raise ModelGainError(f"held IF run: the IF conductance reads {admittance.real:g} S")
    return converted / rf, 1 / admittance.real, tail


# Transconductance, tail held

def transconductance_deck(header, tail_level, frequency):
    """The core alone with its tail held, switches off, and a unit AC tone at rf from 50 ohm."""
    body = [
        "* BAGEL transconductance from rf to the tail current",
        simulation.netlist(header),
        "Xcore rf if_p if_n g_p g_n tail d0 d1 d2 d3 d4 d5 done ibias nbias vdd 0 bagel_core",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Vsource source 0 dc 0 ac 1",
        "Rsource source rf 50",
        f"Vtail tail 0 dc {tail_level:.6f}",
        "Vg_p g_p 0 0",
        "Vg_n g_n 0 0",
        *CODE_LINES,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        "let transconductance = mag(i(vtail)) / mag(v(rf))",
        "echo transconductance $&transconductance",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def parse_transconductance(log):
    matches = re.findall(rf"^transconductance ({NUMBER})\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        raise ModelGainError(f"{len(matches)} transconductance lines, where one is expected")
    value = float(matches[0])
    if not (math.isfinite(value) and value > 0):
        raise ModelGainError(f"the transconductance reads {value:g} S")
    return value


# Transistor gain

TRANSISTOR_VECTORS = ["v(rf)", "v(if_p)", "v(if_n)"]


def transistor_deck(header):
    lines = [*rf_source(TRANSISTOR_OFFSET), "Xbb if_p if_n 0 baseband_load"]
    saved = " ".join(TRANSISTOR_VECTORS)
    control = [f"save {saved}",
               f"tran 10p {TRANSISTOR_WINDOW[1]:.4e} 0 10p",
               f"linearize {saved}",
               f"wrdata transistor_wave.txt {saved}"]
    return _top(header, "BAGEL conversion gain at one tone", lines, control)


def transistor_gain_db(time, wave, start, stop):
    try:
        if_amplitude, _ = measure.tone(time, wave["v(if_p)"] - wave["v(if_n)"], TRANSISTOR_OFFSET, start, stop)
        rf_amplitude, _ = measure.tone(time, wave["v(rf)"], simulation.LO_FREQUENCY + TRANSISTOR_OFFSET,
                                       start, stop)
        return measure.conversion_gain_db(if_amplitude, rf_amplitude)
    except measure.MeasureError as error:
        raise ModelGainError(f"transistor run: {error}") from None


# Model parameters

def switching_loss(conversion, transconductance):
    """Converted current over the square-wave commutator's (2/pi) gm."""
    if not (conversion > 0 and transconductance > 0):
        raise ModelGainError("the conversion transconductance and gm must be positive")
    return conversion / (2 / math.pi * transconductance)


def model_gain(transconductance, loss, load):
    """GAIN = (2/pi) gm eta R_L, with R_L the resistance of one side."""
    return 2 / math.pi * transconductance * loss * load


def error_db(model_db, transistor_db):
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if not math.isfinite(value):
            raise ModelGainError(f"the {name} gain is not finite")
    return abs(model_db - transistor_db)


def held_run(header, folder, levels, stop, tones, name):
    simulation.run(conversion_deck(header, levels, stop, tones, name), folder, name)
    return measure.read_wrdata(folder / f"{name}_wave.txt", CONVERSION_VECTORS)


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]

    # IF impedance, LO idle
    idle_resistance, idle_pole, idle_levels = model_run.if_impedance(header, run["vdd"], folder)
    capacitance = 1 / (2 * math.pi * idle_resistance * idle_pole)
    print(f"# LO idle: IF at {idle_levels[0]:.4f} and {idle_levels[1]:.4f} V, "
          f"{idle_resistance:.1f} ohm differential, pole {idle_pole / 1e6:.3f} MHz")
    print(f"c_if_pf = {capacitance * 1e12:.4f}", flush=True)

    # converted current and IF resistance, LO running
    time, wave = held_run(header, folder, idle_levels, SETTLE_STOP, False, "settle")
    drawn = drawn_currents(time, wave, SETTLE_STOP)
    levels = running_levels(idle_levels, drawn, idle_resistance / 2)
    time, wave = held_run(header, folder, levels, CONVERSION_WINDOW[1], True, "conversion")
    residual = drawn_currents(time, wave, CONVERSION_WINDOW[1])
    conversion, resistance, tail = held_figures(time, wave, *CONVERSION_WINDOW)
    print(f"# LO running: IF held at {levels[0]:.4f} and {levels[1]:.4f} V, sources supply "
          f"{residual[0] * 1e6:.2f} and {residual[1] * 1e6:.2f} uA")
    print(f"conversion_ms = {conversion * 1e3:.4f}")
    print(f"r_load_ohm = {resistance / 2:.2f}")
    print(f"tail_mean_v = {tail:.4f}", flush=True)

    # transconductance, tail held at its running mean
    log = simulation.run(transconductance_deck(header, tail, simulation.LO_FREQUENCY + CONVERSION_OFFSET),
                         folder, "transconductance")
    transconductance = parse_transconductance(log)
    loss = switching_loss(conversion, transconductance)
    gain = model_gain(transconductance, loss, resistance / 2)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    print(f"gm_ms = {transconductance * 1e3:.4f}")
    print(f"switching_loss = {loss:.4f}")
    print(f"model_gain_vv = {gain:.4f}")
    print(f"model_pole_mhz = {pole / 1e6:.4f}", flush=True)

    # model and transistors
    model_db = model_run.conversion_gain(gain, pole, folder)
    print(f"model_cg_db = {model_db:.3f}", flush=True)
    simulation.run(transistor_deck(header), folder, "transistor")
    time, wave = measure.read_wrdata(folder / "transistor_wave.txt", TRANSISTOR_VECTORS)
    transistor_db = transistor_gain_db(time, wave, *TRANSISTOR_WINDOW)
    print(f"transistor_cg_db = {transistor_db:.3f}")
    print(f"error_db = {error_db(model_db, transistor_db):.3f}")
    print(f"# CPU {cpu_seconds():.1f} s in ngspice and Icarus")


if __name__ == "__main__":
    main()
