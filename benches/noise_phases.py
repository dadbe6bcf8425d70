"""Frozen LO phases from a transient, ngspice noise and transfer files, and the estimator's input files."""
import math
import re
from pathlib import Path

import numpy as np

PHASE_COUNT = 64
CURRENT_RATIO_LIMITS = (0.9, 1.1)
SUM_TOLERANCE = 1e-6
GRID_TOLERANCE = 1e-6
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
FLICKER = re.compile(r"flicker|1/f|1overf")

# Transconductor devices by the path of their noise. The RF side sets the current into the
# tail and nothing else: M3 and its cascode, M3's reference diode and its cascode with the
# PMOS that feeds them, the gate resistor and coupling cap, and the cascode gate bias (the
# xmv diodes and the PMOS that feeds them). The cascode gate has no filter, so their noise
# reaches the tail at f_LO and 3 f_LO too and is commutated like M3's. The long-channel
# copy pair, its PMOS mirror and the nbias reference also feed the DAC and the replica, and
# the large gates on their nodes band-limit them well below the LO, so they are coherent.
RF_SIDE = ("xm3", "xmc", "xmb", "xmbc", "xmpb", "xmpv", "xrg", "xcc", "xcv")
RF_SIDE_PREFIXES = ("xmv",)
REFERENCE_SIDE = ("xmbl", "xmcopy", "xmcc", "xmpd", "xmps", "xmref")
SOURCE_RESISTOR = "rrf"
# The coherent sources that are counted by their mean square over phase, with no transfer
# run, may add together at most this share of the part of the estimate known without
# transfers (white and rf sources), at every IF frequency: 1e-5 of the noise power moves
# out_noise_uv and nf_dsb_db by under half of their last printed digit.
BOUND_SHARE = 1e-5

PHASE_HEADER = "source,kind,freq_hz,onoise_v2_per_hz,h_re,h_im"
RF_HEADER = "source,freq_hz,tail_a2_per_hz,is_source"


class NoiseBenchError(ValueError):
    """A missing or garbled simulator output, or a figure outside its bench limits."""


# transient

def phase_values(time, values, frequency, stop, periods, count=PHASE_COUNT):
    """Value at each of `count` LO phases, averaged over the last `periods` whole periods before stop.

    Phase k is at t = (m + k / count) / frequency, so phase 0 is the LO source's
    own zero crossing; stop must fall on a whole period.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise NoiseBenchError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise NoiseBenchError("the waveform has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise NoiseBenchError("time is not strictly increasing")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise NoiseBenchError(f"periods must be a whole number of one or more, not {periods}")
    last = stop * frequency
    if abs(last - round(last)) > 1e-6 * max(1.0, last):
        raise NoiseBenchError(f"stop {stop:g} s is not a whole number of LO periods")
    last = int(round(last))
    first = last - int(periods)
    if first / frequency < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-12):
        raise NoiseBenchError(
            f"{periods} periods before {stop:g} s are not inside the waveform ({time[0]:g} to {time[-1]:g} s)")

    cycles = np.arange(first, last)[:, None]
    phases = np.arange(count)[None, :] / count
    return np.interp((cycles + phases) / frequency, time, values).mean(axis=0)


def crossings(difference):
    """Phase indices nearest each sign change of a periodic difference, in phase order."""
    difference = np.asarray(difference, dtype=float)
    if difference.ndim != 1 or len(difference) < 2 or not np.all(np.isfinite(difference)):
        raise NoiseBenchError("give a finite difference at two phases or more")
    found = []
    for k in range(len(difference)):
        following = (k + 1) % len(difference)
        if difference[k] == 0 or np.sign(difference[k]) != np.sign(difference[following]):
            if difference[k] == 0:
                found.append(k)
            elif difference[following] != 0:
                found.append(k if abs(difference[k]) <= abs(difference[following]) else following)
    if not found:
        raise NoiseBenchError("the gates never cross")
    return sorted(set(found))


def crossing_shares(gate_p, gate_n, current_p, current_n, tail_current):
    """min(I(M1), I(M2)) / I(M3) at the phase nearest each gate crossing."""
    tail_current = np.asarray(tail_current, dtype=float)
    smaller = np.minimum(np.asarray(current_p, dtype=float), np.asarray(current_n, dtype=float))
    indices = crossings(np.asarray(gate_p, dtype=float) - np.asarray(gate_n, dtype=float))
    if np.any(tail_current[indices] <= 0):
        raise NoiseBenchError("M3 carries no current at a crossing")
    return {k: float(smaller[k] / tail_current[k]) for k in indices}


def current_ratio(frozen, transient_average, limits=CURRENT_RATIO_LIMITS):
    """Phase-averaged frozen M3 current over the transient average; outside the limits is an error."""
    frozen = np.asarray(frozen, dtype=float)
    if frozen.ndim != 1 or len(frozen) == 0 or not np.all(np.isfinite(frozen)):
        raise NoiseBenchError("give a finite frozen current at every phase")
    if not (math.isfinite(transient_average) and transient_average > 0):
        raise NoiseBenchError(f"the transient average M3 current must be positive, not {transient_average}")
    ratio = float(frozen.mean() / transient_average)
    if not limits[0] <= ratio <= limits[1]:
        raise NoiseBenchError(
            f"phase-averaged M3 current is {ratio:.3f} of the transient's, outside {limits[0]} to {limits[1]}")
    return ratio


# ngspice output

def read_raw(path):
    """(names, values[point, variable]) of a one-plot real ASCII raw file."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise NoiseBenchError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NoiseBenchError(f"{path}: not plain ASCII text") from None

    fields = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseBenchError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real":
        raise NoiseBenchError(f"{path}: flags '{fields.get('Flags')}', where real data is expected")
    if index + variables + 1 >= len(lines) or lines[index + variables + 1] != "Values:":
        raise NoiseBenchError(f"{path}: the variable list is not {variables} lines long")

    names = []
    for number in range(index + 1, index + 1 + variables):
        parts = lines[number].split("\t")
        if len(parts) < 4 or parts[1] != str(len(names)):
            raise NoiseBenchError(f"{path}:{number + 1}: not a variable line")
        names.append(parts[2])

    numbers = []
    for number in range(index + variables + 2, len(lines)):
        words = lines[number].split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise NoiseBenchError(f"{path}:{number + 1}: '{words[-1]}' is not a number") from None
    if len(numbers) != variables * points:
        raise NoiseBenchError(f"{path}: {len(numbers)} values where {variables} x {points} are expected")
    values = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise NoiseBenchError(f"{path}: a value is not finite")
    return names, values


def noise_sources(names, values):
    """(frequencies, {instance: {source: density}}) from a noise spectral density plot.

    ngspice prints each source's density in V/sqrt(Hz) under the device's
    total; the result is squared, to V^2/Hz. The sources must add up to
    onoise_spectrum, so nothing is counted twice or left out.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseBenchError("the noise plot has no frequency or onoise_spectrum")
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, []).append(index)
    frequencies = values[:, names.index("frequency")]
    total = values[:, names.index("onoise_spectrum")] ** 2

    generators = sorted(name for name in column if name.startswith("onoise_") and name != "onoise_spectrum")
    devices = [name for name in generators if any(other.startswith(name + "_") for other in generators)]
    sources = {}
    added = np.zeros_like(total)
    for name in generators:
        if name in devices:
            continue
        owner = max((device for device in devices if name.startswith(device + "_")), key=len, default=name)
        instance = owner[len("onoise_"):]
        if "." in instance:
            instance = instance.split(".")[1]
        suffix = name[len(owner) + 1:] if owner != name else "total"
        for copy, index in enumerate(column[name], start=1):
            label = suffix if copy == 1 else f"{suffix} {copy}"
            density = values[:, index] ** 2
            sources.setdefault(instance, {})[label] = density
            added += density
    if not np.allclose(added, total, rtol=SUM_TOLERANCE, atol=0):
        worst = int(np.argmax(np.abs(added / total - 1)))
        raise NoiseBenchError(
            f"the sources add up to {added[worst]:.6e} V^2/Hz at {frequencies[worst]:g} Hz, "
            f"where onoise_spectrum gives {total[worst]:.6e}")
    return frequencies, sources


def device_groups(sources):
    """Each device's sources summed into a flicker group and a thermal group (everything else)."""
    groups = {}
    for instance, own in sources.items():
        for source, density in own.items():
            group = "flicker" if FLICKER.search(source) else "thermal"
            held = groups.setdefault(instance, {})
            held[group] = held[group] + density if group in held else density.copy()
    return groups


def read_transfers(path, count, frequencies):
    """Complex transfers, [injection, frequency], from wrdata blocks of (frequency, real, imaginary)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise NoiseBenchError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise NoiseBenchError(f"{path}: not plain ASCII text") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise NoiseBenchError(f"{path}:{number}: {len(words)} columns where 3 are expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseBenchError(f"{path}:{number}: a column is not a number") from None
    frequencies = np.asarray(frequencies, dtype=float)
    expected = count * len(frequencies)
    if len(rows) != expected:
        raise NoiseBenchError(f"{path}: {len(rows)} rows where {count} x {len(frequencies)} are expected")
    data = np.array(rows).reshape(count, len(frequencies), 3)
    if not np.all(np.isfinite(data)):
        raise NoiseBenchError(f"{path}: a value is not finite")
    if not np.allclose(data[:, :, 0], frequencies[None, :], rtol=GRID_TOLERANCE, atol=0):
        raise NoiseBenchError(f"{path}: the frequencies differ from the noise grid")
    return data[:, :, 1] + 1j * data[:, :, 2]


# sources and their kinds

def source_kind(device, group):
    """The estimator's rule for one group of a device's sources.

    The RF side of the transconductor and the 50 ohm source reach the IF through
    the tail current. Everything behind the LO coupling and in the transconductor's
    bias reference is band-limited below the LO, so it is averaged coherently like
    flicker noise. The rest is white unless it is flicker.
    """
    if device.block == "bagel_gm":
        side = transconductor_side(device)
        return "rf" if side == "rf" else "coherent"
    if device.block == "bagel_locm":
        return "coherent"
    if device.label == SOURCE_RESISTOR:
        return "rf"
    return "coherent" if group == "flicker" else "white"


def transconductor_side(device):
    """'rf' or 'reference' for a bagel_gm device; a device of neither list is an error, never a guess."""
    if device.local in RF_SIDE or device.local.startswith(RF_SIDE_PREFIXES):
        return "rf"
    if device.local in REFERENCE_SIDE:
        return "reference"
    raise NoiseBenchError(f"{device.label} in bagel_gm is neither on the RF side nor in the nbias reference; "
                          "add it to RF_SIDE or REFERENCE_SIDE in benches/noise_phases.py")


def resistor_drops(device, group, voltages):
    """A resistor's voltage at each phase when its 1/f source needs it, else None.

    Only resistors whose two terminals are held nets qualify (the LO CM resistors);
    the others carry a current that does not change over the LO cycle.
    """
    resistor = device.letter == "r" or any(kind in device.model for kind in RESISTOR_MODELS)
    if group != "flicker" or not resistor:
        return None
    a, b = terminals(device)
    if a not in voltages or b not in voltages:
        return None
    return np.asarray(voltages[a], dtype=float) - np.asarray(voltages[b], dtype=float)


def average_current_density(densities, transfers, drops):
    """A resistor's 1/f output density with its cycle-average current at every phase.

    The 1/f noise is the resistance fluctuation times the current. Only the current's
    average makes noise at the IF; the part at the LO puts it around the LO and its
    harmonics, where the gate and IF nodes are shunted. A frozen phase holds the
    whole instantaneous current, so each phase's density is taken again from the
    device's own coefficient (from the phase with the largest drop) with the average
    drop: S_k = |H_k|^2 K V_avg^2, K = S_j / (|H_j|^2 V_j^2).
    """
    densities = np.asarray(densities, dtype=float)
    transfers = np.asarray(transfers, dtype=complex)
    drops = np.asarray(drops, dtype=float)
    if densities.shape != transfers.shape or drops.shape != densities.shape[:1]:
        raise NoiseBenchError("densities, transfers and drops do not match in shape")
    j = int(np.argmax(np.abs(drops)))
    gain = np.abs(transfers[j]) ** 2 * drops[j] ** 2
    if drops[j] == 0 or not np.all(gain > 0):
        raise NoiseBenchError("a resistor with no drop or no transfer at any phase has no 1/f coefficient")
    coefficient = densities[j] / gain
    return np.abs(transfers) ** 2 * coefficient[None, :] * drops.mean() ** 2


def terminals(device):
    """The two nets that a device's noise current flows between: drain and source of a MOS."""
    if len(device.nodes) == 4 and "mos" in device.model.lower():
        return device.nodes[0], device.nodes[2]
    if len(device.nodes) < 2:
        raise NoiseBenchError(f"{device.name} has no two terminals")
    return device.nodes[0], device.nodes[1]


def source_name(device, group):
    return f"{device.label} {group}"


def bounded_sources(bounds, floor, share=BOUND_SHARE):
    """Coherent sources that may be counted by their mean square over phase, smallest first.

    bounds gives each candidate's mean square over phase on the IF grid, and floor
    the part of the estimate that needs no transfer. The mean square is never below
    the coherent average, so the estimate can only read high by what is returned,
    and by at most `share` of the floor at any frequency.
    """
    floor = np.asarray(floor, dtype=float)
    if floor.ndim != 1 or len(floor) == 0 or not np.all(np.isfinite(floor)) or np.any(floor <= 0):
        raise NoiseBenchError("the floor of the estimate must be positive and finite at every frequency")
    if not 0 <= share < 1:
        raise NoiseBenchError(f"the bounded share must lie in 0 to 1, not {share}")
    ratios = {}
    for name, bound in bounds.items():
        bound = np.asarray(bound, dtype=float)
        if bound.shape != floor.shape or not np.all(np.isfinite(bound)) or np.any(bound < 0):
            raise NoiseBenchError(f"{name}: the mean square must be finite and not negative on the floor's grid")
        ratios[name] = bound / floor
    chosen = []
    added = np.zeros_like(floor)
    for name in sorted(ratios, key=lambda name: (ratios[name].max(), name)):
        if np.any(added + ratios[name] > share):
            break
        added += ratios[name]
        chosen.append(name)
    return chosen


# estimator inputs

def _number(value):
    return f"{value:.12e}"


def write_phase_file(folder, k, rows):
    """rows: (source, kind, freq_hz, onoise_v2_per_hz, complex transfer)."""
    lines = [PHASE_HEADER]
    for source, kind, frequency, density, transfer in rows:
        lines.append(f"{source},{kind},{_number(frequency)},{_number(density)},"
                     f"{_number(transfer.real)},{_number(transfer.imag)}")
    path = Path(folder) / f"phase_{k:02d}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_rf_file(folder, rows):
    """rows: (source, freq_hz, tail_a2_per_hz, is_source)."""
    lines = [RF_HEADER] + [f"{source},{_number(frequency)},{_number(density)},{int(bool(flag))}"
                           for source, frequency, density, flag in rows]
    path = Path(folder) / "rf.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# current matching

def matched(value, target, tolerance):
    """Relative mismatch of value against target; beyond the tolerance is an error."""
    if not (math.isfinite(value) and math.isfinite(target) and target != 0):
        raise NoiseBenchError(f"cannot match {value} against {target}")
    error = value / target - 1
    if abs(error) > tolerance:
        raise NoiseBenchError(f"{value:.6g} misses {target:.6g} by {100 * error:.2f}%, beyond {100 * tolerance:g}%")
    return error
