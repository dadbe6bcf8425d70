"""Reading the frozen-phase noise runs (format in the package docstring)."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASE_COUNT = 64
KINDS = ("white", "coherent", "bounded", "rf", "commutation")
GRID_TOLERANCE = 1e-6
LO_FREQUENCY = 2.44e9

PHASE_HEADER = ("source", "kind", "freq_hz", "onoise_v2_per_hz", "h_re", "h_im")
RF_HEADER = ("source", "freq_hz", "tail_a2_per_hz", "is_source")
PHASE_NAME = re.compile(r"phase_(\d{2})\.csv")
SOURCE_NAME = re.compile(r"[^\s,=\"']([^,=\"']*[^\s,=\"'])?")


class LptvInputError(ValueError):
    """A phase or rf file that is missing, incomplete or garbled."""


@dataclass(frozen=True)
class PhaseData:
    """The 64 frozen phases, indexed [phase, frequency]."""

    frequencies: np.ndarray
    kinds: dict
    density: dict
    transfer: dict

    @property
    def phase_count(self):
        return self.transfer["tail"].shape[0]

    def sources(self, kind):
        return [source for source, own in self.kinds.items() if own == kind]


@dataclass(frozen=True)
class RfData:
    """Tail-current densities of the RF-side sources, in A^2/Hz."""

    frequencies: np.ndarray
    if_density: dict
    lo_density: dict
    third_density: dict
    source: str


# line parsing

def _lines(path, header):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise LptvInputError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LptvInputError(f"{path}: not plain ASCII text") from None

    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise LptvInputError(f"{path}: empty file")
    if tuple(field.strip() for field in lines[0].split(",")) != header:
        raise LptvInputError(f"{path}:1: the header must be '{','.join(header)}'")
    if len(lines) == 1:
        raise LptvInputError(f"{path}: no rows under the header")

    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise LptvInputError(
                f"{path}:{number}: {len(fields)} fields where {len(header)} are expected")
        yield f"{path}:{number}", fields


def _number(where, column, text):
    try:
        value = float(text)
    except ValueError:
        raise LptvInputError(f"{where}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LptvInputError(f"{where}: {column} is {text}, not a finite number")
    return value


def _source(where, text):
    if not SOURCE_NAME.fullmatch(text):
        raise LptvInputError(f"{where}: '{text}' is not a valid source name")
    return text


def _same_grid(grid, reference):
    return len(grid) == len(reference) and np.allclose(
        grid, reference, rtol=GRID_TOLERANCE, atol=0.0)


def _sorted_grid(where, frequencies):
    grid = np.array(sorted(frequencies))
    if np.any(grid[1:] <= grid[:-1] * (1 + GRID_TOLERANCE)):
        raise LptvInputError(f"{where}: two frequencies closer than the grid tolerance")
    return grid


# phase files

def _read_phase_file(path):
    kinds = {}
    rows = {}
    for where, (source, kind, frequency, density, real, imaginary) in _lines(path, PHASE_HEADER):
        source = _source(where, source)
        if kind not in KINDS:
            raise LptvInputError(f"{where}: unknown kind '{kind}' (known: {', '.join(KINDS)})")
        frequency = _number(where, "freq_hz", frequency)
        density = _number(where, "onoise_v2_per_hz", density)
        transfer = complex(_number(where, "h_re", real), _number(where, "h_im", imaginary))
        if frequency <= 0:
            raise LptvInputError(f"{where}: freq_hz must be positive")
        if density < 0:
            raise LptvInputError(f"{where}: onoise_v2_per_hz must not be negative")

        if kinds.setdefault(source, kind) != kind:
            raise LptvInputError(f"{where}: {source} is {kinds[source]} on an earlier line, {kind} here")
        if frequency in rows.setdefault(source, {}):
            raise LptvInputError(f"{where}: a second row for {source} at {frequency:g} Hz")
        rows[source][frequency] = (density, transfer)

    # one grid for every source
    grid = None
    for source, by_frequency in rows.items():
        own = _sorted_grid(f"{path}: {source}", by_frequency)
        if grid is None:
            grid, first = own, source
        elif not _same_grid(own, grid):
            raise LptvInputError(f"{path}: {source} has a different frequency grid from {first}")

    order = {source: sorted(by_frequency) for source, by_frequency in rows.items()}
    density = {s: np.array([rows[s][f][0] for f in order[s]]) for s in rows}
    transfer = {s: np.array([rows[s][f][1] for f in order[s]], dtype=complex) for s in rows}
    return kinds, grid, density, transfer


def read_phases(paths, phase_count=PHASE_COUNT):
    """Read phase_NN.csv files given in any order; the name sets the phase."""
    files = {}
    for path in map(Path, paths):
        match = PHASE_NAME.fullmatch(path.name)
        if not match:
            raise LptvInputError(f"{path}: not a phase file name (phase_NN.csv)")
        phase = int(match.group(1))
        if phase >= phase_count:
            raise LptvInputError(f"{path}: phase {phase} is outside 0 to {phase_count - 1}")
        if phase in files:
            raise LptvInputError(f"{path}: phase {phase} is given twice (also {files[phase]})")
        files[phase] = path
    missing = [f"phase_{k:02d}.csv" for k in range(phase_count) if k not in files]
    if missing:
        raise LptvInputError(f"missing phase files: {', '.join(missing)}")

    tables = [_read_phase_file(files[k]) for k in range(phase_count)]
    kinds, grid = tables[0][0], tables[0][1]
    for k, (own_kinds, own_grid, _, _) in enumerate(tables):
        if own_kinds != kinds:
            changed = sorted(set(own_kinds.items()) ^ set(kinds.items()))
            raise LptvInputError(
                f"{files[k]}: sources or kinds differ from {files[0]} ({changed[0][0]})")
        if not _same_grid(own_grid, grid):
            raise LptvInputError(f"{files[k]}: frequency grid differs from {files[0]}")

    commutation = [source for source, kind in kinds.items() if kind == "commutation"]
    if commutation != ["tail"]:
        raise LptvInputError(
            f"{files[0]}: the commutation transfer must be exactly one source named tail, "
            f"found {commutation or 'none'}")

    return PhaseData(
        frequencies=grid,
        kinds=dict(kinds),
        density={s: np.array([table[2][s] for table in tables]) for s in kinds},
        transfer={s: np.array([table[3][s] for table in tables]) for s in kinds},
    )


# rf file

def read_rf(path, phases, lo_frequency=LO_FREQUENCY):
    """Read rf.csv for the rf sources of the phase files."""
    targets = list(phases.frequencies) + [lo_frequency, 3 * lo_frequency]
    values = {}
    flags = {}
    for where, (source, frequency, density, flag) in _lines(path, RF_HEADER):
        source = _source(where, source)
        frequency = _number(where, "freq_hz", frequency)
        density = _number(where, "tail_a2_per_hz", density)
        if density < 0:
            raise LptvInputError(f"{where}: tail_a2_per_hz must not be negative")
        if flag not in ("0", "1"):
            raise LptvInputError(f"{where}: is_source must be 0 or 1, not '{flag}'")
        if flags.setdefault(source, flag) != flag:
            raise LptvInputError(f"{where}: is_source of {source} differs from an earlier line")

        slot = [i for i, target in enumerate(targets)
                if abs(frequency - target) <= GRID_TOLERANCE * target]
        if not slot:
            raise LptvInputError(
                f"{where}: {frequency:g} Hz is neither on the IF grid nor f_LO or 3 f_LO")
        if slot[0] in values.setdefault(source, {}):
            raise LptvInputError(f"{where}: a second row for {source} at {frequency:g} Hz")
        values[source][slot[0]] = density

    expected = set(phases.sources("rf"))
    if set(values) != expected:
        extra = sorted(set(values) - expected)
        absent = sorted(expected - set(values))
        raise LptvInputError(
            f"{path}: rf sources differ from the phase files "
            f"(only in rf.csv: {extra or 'none'}, only in the phase files: {absent or 'none'})")
    for source, by_slot in values.items():
        if len(by_slot) != len(targets):
            raise LptvInputError(
                f"{path}: {source} has {len(by_slot)} of its {len(targets)} rows "
                f"(the IF grid, f_LO and 3 f_LO)")
    flagged = [source for source, flag in flags.items() if flag == "1"]
    if len(flagged) != 1:
        raise LptvInputError(f"{path}: exactly one source must have is_source 1, found {len(flagged)}")

    count = len(phases.frequencies)
    return RfData(
        frequencies=phases.frequencies,
        if_density={s: np.array([values[s][i] for i in range(count)]) for s in values},
        lo_density={s: values[s][count] for s in values},
        third_density={s: values[s][count + 1] for s in values},
        source=flagged[0],
    )


def read_folder(folder, lo_frequency=LO_FREQUENCY):
    """Read phase_00.csv to phase_63.csv and rf.csv from one folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LptvInputError(f"{folder}: not a folder")
    paths = sorted(path for path in folder.iterdir() if path.name.startswith("phase"))
    phases = read_phases(paths)
    return phases, read_rf(folder / "rf.csv", phases, lo_frequency)
