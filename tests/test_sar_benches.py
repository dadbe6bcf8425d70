"""The SAR's Icarus benches (benches/sar.py): log reading, clean runs and planted bugs."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import sar  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sar"
FAULT = ROOT / "tests" / "faults" / "sar_single_flop_synchroniser.patch"
COMP_EN_BUG = CASES / "comp_en_without_reset.patch"


def log(name):
    return (CASES / name).read_text()


def run_bench(mode, root, folder):
    """benches/sar.py as signoff starts it, from root with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sar.py"), mode], cwd=root,
                            env=environment, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


def patched_copy(tmp_path, patch):
    """The RTL, model and benches copied and patched, as a planted fault is."""
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy


# log reading

def test_bench_log_read():
    assert sar.read_bench(log("model_bench_pass.log")) == {"cases": 3, "failures": 0}


def test_bench_failures_read_with_unchecked_case():
    assert sar.read_bench(log("model_bench_fail.log")) == {"cases": 3, "failures": 3}


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("failures = 0\n", ""),
    lambda text: text.replace("cases = 3\n", ""),
    lambda text: text.replace("failures = 0", "failures = 0\nfailures = 0"),
    lambda text: text.replace("failures = 0", "failures = zero"),
    lambda text: text.replace("failures = 0", "failures = 1"),
    lambda text: text.replace("cases = 3", "cases = 4"),
    lambda text: text.replace("case 1:", "case 0:"),
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text + "VCD warning: something else\n",
    lambda text: text.replace("residual 0.3200 mV", "residual nan mV"),
])
def test_garbled_bench_log_fails(damage):
    with pytest.raises(sar.BenchError):
        sar.read_bench(damage(log("model_bench_pass.log")))


def test_bench_log_with_uncounted_failure_fails():
    text = log("model_bench_fail.log").replace("failures = 3", "failures = 2")
    with pytest.raises(sar.BenchError):
        sar.read_bench(text)


def test_reset_log_read():
    found = sar.read_reset(log("reset_pass.log"))
    assert (found["unknown_outputs"], found["reset_failures"], found["samples"]) == (0, 0, 149)


def test_reset_unknowns_read():
    found = sar.read_reset(log("reset_unknown.log"))
    assert (found["unknown_outputs"], found["reset_failures"]) == (2, 1)


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("unknown_outputs = 2\n", ""),
    lambda text: text.replace("unknown_outputs = 2", "unknown_outputs = 1"),
    lambda text: text.replace("unknown_outputs = 2", "unknown_outputs = 3"),
    lambda text: text.replace("reset_failures = 1", "reset_failures = 0"),
    lambda text: text.replace("samples = 149", "samples = 0"),
    lambda text: text.replace("UNKNOWN at 51 ns", "UNKNOWN at fifty ns"),
    lambda text: "\n".join(text.splitlines()[:-1]),
])
def test_garbled_reset_log_fails(damage):
    with pytest.raises(sar.BenchError):
        sar.read_reset(damage(log("reset_unknown.log")))


# whole runs

def test_model_bench_passes_on_the_product(tmp_path):
    code, figures = run_bench("bench", ROOT, tmp_path)
    assert code == 0
    assert figures == {"cases": 438, "failures": 0}


def test_reset_test_passes_on_the_product(tmp_path):
    code, figures = run_bench("reset", ROOT, tmp_path)
    assert code == 0
    assert figures["unknown_outputs"] == 0 and figures["samples"] > 100


def test_planted_fault_fails_every_case(tmp_path):
    # the one-flop synchroniser puts done one edge early in every case
    code, figures = run_bench("bench", patched_copy(tmp_path, FAULT), tmp_path)
    assert code == 0
    assert figures == {"cases": 438, "failures": 438}


def test_reset_test_counts_unreset_comp_en(tmp_path):
    code, figures = run_bench("reset", patched_copy(tmp_path, COMP_EN_BUG), tmp_path)
    assert figures["unknown_outputs"] == 1
    assert code != 0


def test_missing_sources_fail(tmp_path):
    code, figures = run_bench("bench", tmp_path, tmp_path)
    assert code != 0 and figures == {}


def test_unknown_mode_fails(tmp_path):
    code, figures = run_bench("timing", ROOT, tmp_path)
    assert code != 0 and figures == {}
