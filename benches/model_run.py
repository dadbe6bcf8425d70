"""The real-number model in Icarus, and the IF impedance run that gives its pole."""
import math
import pathlib
import re
import subprocess
from dataclasses import dataclass

import numpy as np

import measure
from benches import simulation

MODEL = simulation.ROOT / "model" / "bagel_model.sv"
TONE_BENCH = simulation.ROOT / "model" / "bagel_model_tone.sv"
TRIM_BENCH = simulation.ROOT / "model" / "bagel_model_trim.sv"
SAR = simulation.ROOT / "rtl" / "bagel_sar.sv"

# model tone: 1 MHz, one period recorded after five of settling
TONE_FREQUENCY = 1e6
TONE_AMPLITUDE = 1e-3
RECORD_START_NS = 5000
STOP_NS = 6000

# IF impedance sweep
SWEEP = "dec 40 10k 1g"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(RuntimeError):
    """A model run that failed, or an output that is missing or garbled."""


def icarus(top, sources, parameters, folder, name):
    """Compile one top module with its parameters set, run it, and return its output."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)]
    command += [f"-P{top}.{key}={value!r}" if isinstance(value, float) else f"-P{top}.{key}={value}"
                for key, value in parameters.items()]
    command += [str(source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"iverilog {name} failed: {(built.stdout + built.stderr).strip()[-1000:]}")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|Error)", log, re.MULTILINE):
        raise ModelError(f"vvp {name} failed: {log.strip()[-1000:]}")
    return log


# Conversion gain

SAMPLE_LINE = re.compile(rf"^sample (\d+) ({NUMBER}) ({NUMBER})\s*$")


def parse_samples(log):
    """(time in s, baseband, IF) from the tone bench's sample lines; any other sample line fails."""
    rows = []
    for line in log.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            raise ModelError(f"garbled sample line: {line!r}")
        rows.append([float(value) for value in match.groups()])
    if len(rows) < 2:
        raise ModelError(f"the tone run printed {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError("a sample is not finite")
    return data[:, 0] * 1e-9, data[:, 1], data[:, 2]


def tone_gain(time, baseband, if_v, frequency, start, stop):
    """|IF tone| over |baseband tone| at one frequency, over a window of whole periods."""
    try:
        output, _ = measure.tone(time, if_v, frequency, start, stop)
        source, _ = measure.tone(time, baseband, frequency, start, stop)
    except measure.MeasureError as error:
        raise ModelError(f"model tone: {error}") from None
    if not source > 0:
        raise ModelError("the model's baseband tone has no amplitude")
    return output / source


PARAMETER_LINE = re.compile(rf"^parameters ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Tone:
    """The model's own GAIN and POLE_HZ, and its conversion gain in dB at TONE_FREQUENCY."""

    gain: float
    pole_hz: float
    gain_db: float


def parse_parameters(log):
    """(GAIN, POLE_HZ) as the model printed them; exactly one line of two positive numbers."""
    matches = PARAMETER_LINE.findall(log)
    if len(matches) != 1 or log.count("parameters") != 1:
        raise ModelError(f"{len(matches)} readable parameter lines, where one is expected")
    gain, pole_hz = (float(value) for value in matches[0])
    if not (math.isfinite(gain) and math.isfinite(pole_hz) and gain > 0 and pole_hz > 0):
        raise ModelError(f"the model's GAIN {gain:g} and POLE_HZ {pole_hz:g} must be positive")
    return gain, pole_hz


def conversion_gain(conversion_s, resistance_ohm, capacitance_f, folder, name="model_tone"):
    """The model run from its block parameters: its GAIN, POLE_HZ and gain in dB at the tone."""
    parameters = {"CONVERSION_S": float(conversion_s), "RESISTANCE_OHM": float(resistance_ohm),
                  "CAPACITANCE_F": float(capacitance_f), "TONE_HZ": TONE_FREQUENCY,
                  "AMPLITUDE_V": TONE_AMPLITUDE, "RECORD_START_NS": RECORD_START_NS,
                  "STOP_NS": STOP_NS}
    log = icarus("bagel_model_tone", [MODEL, TONE_BENCH], parameters, folder, name)
    gain, pole_hz = parse_parameters(log)
    time, baseband, if_v = parse_samples(log)
    ratio = tone_gain(time, baseband, if_v, TONE_FREQUENCY, RECORD_START_NS * 1e-9, STOP_NS * 1e-9)
    return Tone(gain, pole_hz, 20 * math.log10(ratio))


# Trim

@dataclass(frozen=True)
class Trim:
    time_ns: int
    code: int
    if_v: float


TRIM_LINE = re.compile(rf"^trim (\d+) (\d+) ({NUMBER}) (\d)\s*$", re.MULTILINE)


def parse_trim(log):
    """The SAR's time to done, its final code and the settled IF; exactly one result with done high."""
    if re.search(r"^timeout", log, re.MULTILINE):
        raise ModelError("the model's trim did not finish: " + log.strip().splitlines()[-1])
    results = TRIM_LINE.findall(log)
    if len(results) != 1 or log.count("\ntrim ") + log.startswith("trim ") != 1:
        raise ModelError(f"{len(results)} readable trim results, where one is expected")
    time_ns, code, if_v, done = results[0]
    if done != "1" or not 0 <= int(code) <= 63 or not math.isfinite(float(if_v)):
        raise ModelError(f"garbled trim result: done {done}, code {code}, IF {if_v}")
    return Trim(int(time_ns), int(code), float(if_v))


def trim(offset, step, comparator_offset, pole_hz, folder, name):
    """bagel_sar trims the model from reset release; the IF is read 200 ns after done."""
    parameters = {"OFFSET_V": float(offset), "STEP_V": float(step),
                  "COMPARATOR_OFFSET_V": float(comparator_offset), "POLE_HZ": float(pole_hz)}
    log = icarus("bagel_model_trim", [MODEL, TRIM_BENCH, SAR], parameters, folder, name)
    return parse_trim(log)


def fractional_offsets(step):
    """Offsets at a quarter and three quarters of an LSB from the DAC centre, in both signs."""
    if not step > 0:
        raise ModelError(f"the DAC step must be positive, not {step}")
    return [sign * fraction * step for fraction in (0.25, 0.75) for sign in (1, -1)]


def search_cases(step, pole_hz, folder):
    """(offset, residual in LSB, trim) of each fractional offset, trimmed with no comparator offset."""
    cases = []
    for case, offset in enumerate(fractional_offsets(step)):
        result = trim(offset, step, 0.0, pole_hz, folder, f"model_search_{case}")
        cases.append((offset, abs(result.if_v) / step, result))
    return cases


def worst_residual(residuals):
    """The largest residual; none, or one that is not a finite magnitude, fails."""
    residuals = list(residuals)
    if not residuals or not all(math.isfinite(value) and value >= 0 for value in residuals):
        raise ModelError(f"residuals must be finite magnitudes, not {residuals}")
    return max(residuals)


# IF impedance

def impedance_deck(header, vdd):
    """Differential impedance of the IF of the whole top cell, LO idle, code at the centre.

    A unit AC current is driven into if_p and out of if_n, with the 2 pF baseband
    load and the idle comparator on the IF as in the gain bench.
    """
    body = [
        "* BAGEL IF differential impedance",
        simulation.netlist(header),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xlo lo_p lo_n 0 lo_balun",
        "Rrf rf 0 50",
        "Xbb if_p if_n 0 baseband_load",
        "Rclk comp_clk 0 50",
        "* code 32 with done high",
        "Vcode code_high 0 {vdd}",
        "Rd5 code_high d5 50",
        "Rdone code_high done 50",
        *[f"Rd{bit} d{bit} 0 50" for bit in range(5)],
        "Itest if_n if_p dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let level_p = v(if_p)",
        "let level_n = v(if_n)",
        "echo if_levels $&level_p $&level_n",
        "ac " + SWEEP,
        "let impedance = mag(v(if_p) - v(if_n))",
        "wrdata impedance.txt impedance",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def read_impedance(path):
    """(frequency, |Z|) from the impedance run's wrdata."""
    try:
        frequency, values = measure.read_wrdata(path, ["impedance"])
    except measure.MeasureError as error:
        raise ModelError(f"IF impedance: {error}") from None
    impedance = values["impedance"]
    if np.any(impedance <= 0) or np.any(frequency <= 0):
        raise ModelError(f"{path}: a frequency or an impedance is not positive")
    return frequency, impedance


def pole(frequency, impedance):
    """(low-frequency |Z|, half-power frequency) of a differential impedance."""
    try:
        corner = measure.bandwidth_3db(frequency, 20 * np.log10(impedance))
    except measure.MeasureError as error:
        raise ModelError(f"IF impedance: {error}") from None
    return float(impedance[np.argmin(frequency)]), corner


def if_levels(log):
    """IF node voltages at the impedance run's operating point."""
    matches = re.findall(rf"^if_levels ({NUMBER}) ({NUMBER})\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        raise ModelError(f"{len(matches)} IF level lines, where one is expected")
    return tuple(float(value) for value in matches[0])


def if_impedance(header, vdd, folder):
    """(differential resistance, pole, IF node levels) of the top cell at this corner."""
    log = simulation.run(impedance_deck(header, vdd), folder, "impedance")
    resistance, corner = pole(*read_impedance(pathlib.Path(folder) / "impedance.txt"))
    return resistance, corner, if_levels(log)
