import importlib.util
import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lptv import (
    LptvInputError,
    coherent_density,
    estimate,
    harmonic_transfer,
    read_folder,
    read_phases,
    report,
    rf_density,
    white_density,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lptv"

_spec = importlib.util.spec_from_file_location("lptv_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

K = cases.PHASES
R = cases.LOAD
THETA = 2 * np.pi * np.arange(K) / K


# case writing

def write_case(folder, extra_rows, tail=cases.square_wave):
    """Phase files with a tail, a flat 50 ohm source and extra_rows(k, f)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for k in range(K):
        rows = []
        for f in cases.GRID:
            rows.append(("tail", "commutation", f, 0.0, complex(tail(k))))
            rows.append(("source", "rf", f, 0.0, 0j))
            rows += extra_rows(k, f)
        cases.write_phase(folder, k, rows)
    cases.write_rf(folder, [("source", f, 1e-22, True) for f in list(cases.GRID) + [cases.LO, 3 * cases.LO]])
    return folder


def phase_paths(folder):
    return [Path(folder) / f"phase_{k:02d}.csv" for k in range(K)]


# rules on known circuits

def test_phase_independent_circuit_gives_its_density_by_both_rules(tmp_path):
    # resistor of 1 kohm into a fixed IF transfer of 600 ohm at -30 degrees
    transfer = R * np.exp(-1j * np.pi / 6)
    known = cases.FOUR_KT / 1e3 * R**2

    def rows(k, f):
        density = cases.FOUR_KT / 1e3 * abs(transfer) ** 2
        return [("resistor_white", "white", f, density, transfer),
                ("resistor_flicker", "coherent", f, density, transfer)]

    result = estimate(*read_folder(write_case(tmp_path, rows)))
    for source in ("resistor_white", "resistor_flicker"):
        assert np.allclose(result.contributions[source], known, rtol=1e-12, atol=0)


def test_alternating_sign_cancels_coherently_but_not_in_mean_square(tmp_path):
    transfer = R * np.exp(1j * 0.3)
    density = cases.FOUR_KT * R

    def rows(k, f):
        sign = 1 if k % 2 == 0 else -1
        return [("alternating_white", "white", f, density, sign * transfer),
                ("alternating_flicker", "coherent", f, density, sign * transfer)]

    result = estimate(*read_folder(write_case(tmp_path, rows)))
    assert np.all(np.abs(result.contributions["alternating_flicker"]) <= 1e-12 * density)
    assert np.allclose(result.contributions["alternating_white"], density, rtol=1e-12, atol=0)


def test_bounded_source_counts_its_mean_square_and_ignores_its_transfer(tmp_path):
    # density 1 at even phases and 3 at odd ones, alternating sign: coherent near zero, bounded the mean 2
    density = cases.FOUR_KT * R

    def rows(k, f):
        own = density * (1 if k % 2 == 0 else 3)
        sign = 1 if k % 2 == 0 else -1
        return [("small_flicker", "bounded", f, own, 0j),
                ("same_flicker", "coherent", f, own, sign * R + 0j)]

    result = estimate(*read_folder(write_case(tmp_path, rows)))
    assert result.kinds["small_flicker"] == "bounded"
    assert np.allclose(result.contributions["small_flicker"], 2 * density, rtol=1e-12, atol=0)
    assert np.all(result.contributions["same_flicker"] < result.contributions["small_flicker"])


def test_rules_on_arrays():
    density = np.full((K, 3), 2.0)
    transfer = np.where(np.arange(K) < 16, 5.0, 0.0)[:, None] * np.ones((1, 3))
    assert np.allclose(white_density(density), 2.0)
    # a quarter of the phases at unit sign, the rest at zero transfer
    assert np.allclose(coherent_density(density, transfer), 2.0 / 16)


def test_harmonic_transfer_convention():
    transfer = np.exp(1j * THETA)
    assert abs(harmonic_transfer(transfer, 1) - 1) < 1e-12
    assert abs(harmonic_transfer(transfer, -1)) < 1e-12
    assert abs(harmonic_transfer(transfer, 0)) < 1e-12


def test_rf_rule_weights_each_harmonic_at_its_frequency():
    # H_tail = A + B cos(theta) + C sin(3 theta): P_0 = A, |P_+-1| = B/2, |P_+-3| = C/2
    a, b, c = 30.0, 700.0, 200.0
    tail = (a + b * np.cos(THETA) + c * np.sin(3 * THETA))[:, None]
    s_if, s_lo, s_third = np.array([5e-21]), 3e-22, 7e-23
    known = a**2 * s_if + b**2 / 2 * s_lo + c**2 / 2 * s_third
    assert np.allclose(rf_density(tail, s_if, s_lo, s_third), known, rtol=1e-12, atol=0)


# ideal commutator

def square_tail():
    return np.array([cases.square_wave(k) for k in range(K)], dtype=complex)


def test_ideal_commutator_harmonics():
    tail = square_tail()
    # 64 samples of a square wave: |P_n| = R / (32 sin(n pi / 64)) for odd n, which is above
    # 2R/(n pi) by 0.04% at n = 1 and by 0.36% at n = 3
    assert abs(harmonic_transfer(tail, 0)) < 1e-12 * R
    for n in (1, -1, 3, -3):
        assert abs(abs(harmonic_transfer(tail, n)) - R / (32 * np.sin(abs(n) * np.pi / 64))) < 1e-12 * R
    assert abs(harmonic_transfer(tail, 1)) == pytest.approx(2 * R / np.pi, rel=5e-4)
    assert abs(harmonic_transfer(tail, 3)) == pytest.approx(2 * R / (3 * np.pi), rel=4e-3)
    assert abs(harmonic_transfer(tail, 2)) < 1e-12 * R


def test_noiseless_commutator_reads_the_third_harmonic_share_only(tmp_path):
    # Only the flat 50 ohm source. Counting every odd harmonic, NF = (sum |P_n|^2) / (2 |P_1|^2),
    # pi^2/8 or 0.91 dB. The estimator counts n = +-1 and +-3, which gives 1 + |P_3|^2 / |P_1|^2:
    # 10/9 (0.46 dB) for a continuous square wave, 1 + (sin(pi/64) / sin(3 pi/64))^2 at 64 phases.
    result = estimate(*read_folder(write_case(tmp_path, lambda k, f: [])))
    counted = 10 * np.log10(1 + (np.sin(np.pi / 64) / np.sin(3 * np.pi / 64)) ** 2)
    assert result.nf_dsb_db == pytest.approx(counted, abs=1e-9)
    assert result.nf_dsb_db == pytest.approx(10 * np.log10(10 / 9), abs=0.005)
    assert result.nf_dsb_db == pytest.approx(0.4604, abs=0.0005)

    tail = square_tail()
    every_odd = sum(abs(harmonic_transfer(tail, n)) ** 2 for n in range(-31, 33, 2))
    textbook = 10 * np.log10(every_odd / (2 * abs(harmonic_transfer(tail, 1)) ** 2))
    assert textbook == pytest.approx(10 * np.log10(np.pi**2 / 8), abs=0.005)
    assert textbook - result.nf_dsb_db == pytest.approx(0.45, abs=0.01)


def commutator_known(gate_resistance):
    """Closed-form total density at f of the generated commutator case, and its NF."""
    p1 = R / (32 * np.sin(np.pi / 64))
    p3 = R / (32 * np.sin(3 * np.pi / 64))
    source_lo, gate_lo = cases.gate_densities(cases.LO, gate_resistance)
    source_third, gate_third = cases.gate_densities(3 * cases.LO, gate_resistance)
    flat = (2 * p1**2 * (source_lo + gate_lo) + 2 * p3**2 * (source_third + gate_third)
            + 2 * cases.FOUR_KT * R)

    def total(f):
        # four crossing phases of 64 at one sign
        return flat + (4 / 64) ** 2 * cases.FLICKER_TRANSFER**2 * cases.flicker_current(f)

    nf = 10 * np.log10(total(1e5) / (2 * p1**2 * source_lo))
    return total, nf


def test_commutator_case_known_answer():
    phases, rf = read_folder(CASES / "commutator")
    result = estimate(phases, rf)
    total, nf = commutator_known(cases.GATE_RESISTANCE)

    assert result.frequencies[result.spot_index] == 1e5
    assert result.nf_dsb_db == pytest.approx(nf, abs=1e-9)
    assert np.allclose(result.total, [total(f) for f in cases.GRID], rtol=1e-9, atol=0)
    assert result.contributions["switch_flicker"][result.spot_index] == pytest.approx(
        cases.FLICKER_TRANSFER**2 * 1e-20 / 256, rel=1e-9)

    # trapezoids on the five-point grid, 10 kHz to 1 MHz
    f = cases.GRID
    area = sum((total(f[i]) + total(f[i + 1])) / 2 * (f[i + 1] - f[i]) for i in range(4))
    assert result.out_noise_uv == pytest.approx(1e6 * np.sqrt(area), rel=1e-9)


def test_gate_resistor_behind_coupling_cap_hardly_moves_nf(tmp_path):
    figures = {}
    frozen = {}
    for gate_resistance in (20e3, 200e3):
        folder = tmp_path / f"rg_{gate_resistance:.0f}"
        cases.write_commutator(folder, gate_resistance)
        phases, rf = read_folder(folder)
        figures[gate_resistance] = estimate(phases, rf).nf_dsb_db
        assert figures[gate_resistance] == pytest.approx(commutator_known(gate_resistance)[1], abs=1e-9)

        # the mistake this guards against: the frozen .noise of the rf rows, in mean square
        index = int(np.flatnonzero(phases.frequencies == 1e5)[0])
        gate = white_density(phases.density["gate"])[index]
        source_lo = rf.lo_density["source"] * 2 * abs(harmonic_transfer(phases.transfer["tail"][:, index], 1)) ** 2
        frozen[gate_resistance] = 10 * np.log10(1 + gate / source_lo)

    assert abs(figures[200e3] - figures[20e3]) < 0.2
    assert frozen[200e3] - frozen[20e3] > 3
    assert frozen[20e3] > 20


# order of the phase files

def test_phase_order_does_not_matter(tmp_path):
    # a tail transfer that no reordering leaves alone
    def tail(k):
        return R * np.cos(THETA[k]) + 0.3 * R * np.sin(2 * THETA[k]) + 5.0 * k

    def rows(k, f):
        return [("switch_flicker", "coherent", f, (k + 1) * 1e-18, complex(np.cos(THETA[k]) + 0.5))]

    folder = write_case(tmp_path, rows, tail=tail)
    paths = phase_paths(folder)
    shuffled = paths[:]
    random.Random(7).shuffle(shuffled)

    reference = estimate(read_phases(paths), read_folder(folder)[1])
    for order in (paths[::-1], shuffled):
        phases = read_phases(order)
        assert np.allclose(phases.transfer["tail"][:, 0], [tail(k) for k in range(K)], rtol=1e-11, atol=0)
        result = estimate(phases, read_folder(folder)[1])
        assert result.nf_dsb_db == reference.nf_dsb_db
        assert result.out_noise_uv == reference.out_noise_uv
        for source in reference.contributions:
            assert np.array_equal(result.contributions[source], reference.contributions[source])

    # the file order taken as the phase order would have moved |P_1|
    in_phase_order = np.array([complex(tail(k)) for k in range(K)])
    in_file_order = np.array([complex(tail(int(path.stem[-2:]))) for path in shuffled])
    assert abs(abs(harmonic_transfer(in_file_order, 1)) - abs(harmonic_transfer(in_phase_order, 1))) > 1


# inputs that must fail

@pytest.fixture
def case(tmp_path):
    return Path(shutil.copytree(CASES / "commutator", tmp_path / "case"))


def edit_line(path, number, text):
    lines = path.read_text().split("\n")
    lines[number - 1] = text
    path.write_text("\n".join(lines))


def test_missing_phase_file_fails(case):
    (case / "phase_31.csv").unlink()
    with pytest.raises(LptvInputError, match="phase_31.csv"):
        read_folder(case)
    with pytest.raises(LptvInputError, match="phase_31.csv"):
        read_phases([p for p in phase_paths(case) if p.name != "phase_31.csv"])


def test_duplicate_phase_fails(case, tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    shutil.copy(case / "phase_05.csv", other / "phase_05.csv")
    with pytest.raises(LptvInputError, match="phase 5 is given twice"):
        read_phases(phase_paths(case) + [other / "phase_05.csv"])


@pytest.mark.parametrize("name, message", [
    ("phase_64.csv", "outside 0 to 63"),
    ("phase_7.csv", "not a phase file name"),
    ("phase_07.csv.orig", "not a phase file name"),
])
def test_stray_phase_file_fails(case, name, message):
    shutil.copy(case / "phase_07.csv", case / name)
    with pytest.raises(LptvInputError, match=message):
        read_folder(case)


GARBLED = [
    ("tail,commutation,1.0e4,0,600", "5 fields where 6"),
    ("tail,commutation,1.0e4,0,600,0,0", "7 fields where 6"),
    ("tail,commutation,1.0e4,0,6OO,0", "h_re '6OO' is not a number"),
    ("tail,commutation,1.0e4,nan,600,0", "not a finite number"),
    ("tail,commutation,1.0e4,0,inf,0", "not a finite number"),
    ("load_p,flicker,1.0e4,1e-17,600,0", "unknown kind 'flicker'"),
    ("load_p,coherent,1.0e4,1e-17,600,0", "load_p is white on an earlier line"),
    ("load_p,white,1.0e4,-1e-17,600,0", "must not be negative"),
    ("load_p,white,-1.0e4,1e-17,600,0", "freq_hz must be positive"),
    ("load p=1,white,1.0e4,1e-17,600,0", "not a valid source name"),
    ("", "1 fields where 6"),
]


@pytest.mark.parametrize("line, message", GARBLED)
def test_garbled_line_fails(case, line, message):
    edit_line(case / "phase_12.csv", 4, line)
    with pytest.raises(LptvInputError, match=message) as error:
        read_folder(case)
    assert "phase_12.csv:4" in str(error.value)


def test_duplicate_row_fails(case):
    path = case / "phase_12.csv"
    lines = path.read_text().split("\n")
    edit_line(path, 4, lines[2])
    with pytest.raises(LptvInputError, match="phase_12.csv:4: a second row for load_p"):
        read_folder(case)


def test_missing_row_fails(case):
    path = case / "phase_12.csv"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:3] + lines[4:]))
    with pytest.raises(LptvInputError, match="different frequency grid"):
        read_folder(case)


def test_grid_that_differs_between_phases_fails(case):
    path = case / "phase_40.csv"
    path.write_text(path.read_text().replace("1.000000000000e+05", "1.010000000000e+05"))
    with pytest.raises(LptvInputError, match="phase_40.csv: frequency grid differs"):
        read_folder(case)


def test_source_missing_from_one_phase_fails(case):
    path = case / "phase_40.csv"
    path.write_text("\n".join(l for l in path.read_text().split("\n") if not l.startswith("load_n")))
    with pytest.raises(LptvInputError, match="phase_40.csv: sources or kinds differ"):
        read_folder(case)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("source,kind,freq_hz,onoise,h_re,h_im\n", "header must be"),
    ("source,kind,freq_hz,onoise_v2_per_hz,h_re,h_im\n", "no rows"),
])
def test_empty_or_headless_phase_file_fails(case, text, message):
    (case / "phase_00.csv").write_text(text)
    with pytest.raises(LptvInputError, match=message):
        read_folder(case)


def test_rf_file_faults(case):
    original = (case / "rf.csv").read_text()
    lines = original.split("\n")

    faults = {
        "only in the phase files: \\['gate'\\]": "\n".join(l for l in lines if not l.startswith("gate")),
        "source has 6 of its 7 rows": "\n".join(
            l for l in lines if not l.startswith("source,2.440000000000e+09")),
        "neither on the IF grid": original.replace("7.320000000000e+09", "7.000000000000e+09", 1),
        "exactly one source must have is_source 1, found 2": "\n".join(
            l[:-1] + "1" if l.startswith("gate") else l for l in lines if l),
        "is_source of source differs": original.replace(",1\n", ",0\n", 1),
        "not a finite number": lines[0] + "\nsource,1e4,nan,1\n",
        "cannot be read": None,
    }
    for message, text in faults.items():
        if text is None:
            (case / "rf.csv").unlink()
        else:
            (case / "rf.csv").write_text(text)
        with pytest.raises(LptvInputError, match=message):
            read_folder(case)


def test_tail_must_be_the_one_commutation(case):
    for k in range(K):
        path = case / f"phase_{k:02d}.csv"
        path.write_text(path.read_text().replace("tail,commutation", "tail,white"))
    with pytest.raises(LptvInputError, match="exactly one source named tail"):
        read_folder(case)


def test_missing_spot_frequency_fails(case):
    phases, rf = read_folder(case)
    with pytest.raises(LptvInputError, match="no point at 120000 Hz"):
        estimate(phases, rf, spot_frequency=1.2e5)


# command line

def run_cli(folder):
    return subprocess.run([sys.executable, "-m", "lptv", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line_prints_labelled_figures_and_table():
    run = run_cli(CASES / "commutator")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()

    figures = {}
    for i, line in enumerate(lines):
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            figures[name] = float(value)
            assert lines[i - 1].startswith("# LPTV estimate")
    assert set(figures) == {"nf_dsb_db", "out_noise_uv"}

    total, nf = commutator_known(cases.GATE_RESISTANCE)
    assert figures["nf_dsb_db"] == pytest.approx(nf, abs=1e-4)

    table = lines[lines.index(next(l for l in lines if l.startswith("# LPTV estimate") and "contributors" in l)) + 1:]
    assert table[0].split()[0] == "source"
    assert [row.split()[0] for row in table[1:]] == ["source", "load_n", "load_p", "switch_flicker", "gate"]
    shares = [float(row.split()[-1]) for row in table[1:]]
    assert sum(shares) == pytest.approx(100, abs=0.05)


def test_command_line_fails_on_a_broken_folder(case):
    (case / "phase_63.csv").unlink()
    run = run_cli(case)
    assert run.returncode != 0
    assert "phase_63.csv" in run.stderr
    assert "=" not in run.stdout


def test_report_labels_every_figure():
    result = estimate(*read_folder(CASES / "commutator"))
    lines = report(result).splitlines()
    assert lines[0] == "# LPTV estimate from 64 frozen phases, DSB noise figure at 100 kHz"
    assert lines[2] == "# LPTV estimate from 64 frozen phases, output noise from 10 kHz to 1 MHz"


def test_committed_case_matches_its_generator(tmp_path):
    cases.write_commutator(tmp_path)
    committed = sorted(p.name for p in (CASES / "commutator").iterdir())
    assert committed == sorted(p.name for p in tmp_path.iterdir())
    for name in committed:
        assert (CASES / "commutator" / name).read_text() == (tmp_path / name).read_text(), name
