import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "layout_rules" / "generate.py"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

# case: the rules that it must break (all others must read zero)
EXPECTED = {
    "clean": set(),
    "lu_inside": set(),
    "lu_outside": {"LU.b"},
    "lu_strip": {"LU.b"},
    "lu_no_tie": {"LU.b"},
    "lu_nwell": set(),
    "m1e_inside": set(),
    "m1e_space": {"M1.e"},
    "m1e_width_inside": set(),
    "m1e_width": {"M1.e"},
    "m1e_run_inside": set(),
    "m1e_run": {"M1.e"},
    "m1f_inside": set(),
    "m1f_space": {"M1.f"},
    "m2e_inside": set(),
    "m2e_space": {"M2.e"},
    "m2e_width_inside": set(),
    "m2e_width": {"M2.e"},
    "m2e_run_inside": set(),
    "m2e_run": {"M2.e"},
    "m3e_space": {"M3.e"},
    "m4e_space": {"M4.e"},
    "m5e_inside": set(),
    "m5e_space": {"M5.e"},
    "m2f_inside": set(),
    "m2f_space": {"M2.f"},
    "m2f_width_inside": set(),
    "m2f_run_inside": set(),
    "m3f_space": {"M3.f"},
    "m4f_space": {"M4.f"},
    "m5f_space": {"M5.f"},
    "m2e_hierarchy": {"M2.e"},
    "tm2_inside": set(),
    "tm2_space": {"TM2.bR"},
    "tm2_width_inside": set(),
    "tm2_run_inside": set(),
    "tm2_inductor": set(),
}

def check(path, *extra):
    command = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={path}"] + list(extra)
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def counts(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\S+) = (\d+)", line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    result = subprocess.run(["klayout", "-b", "-r", str(GENERATOR), "-rd", f"out={folder}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder


# known answers

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, name):
    result = check(cases / f"{name}.gds")
    found = counts(result.stdout)
    assert set(RULES) <= set(found), result.stdout + result.stderr
    broken = {rule for rule in RULES if found[rule] > 0}
    assert broken == EXPECTED[name], result.stdout
    assert found["violations"] == sum(found[rule] for rule in RULES)
    assert result.returncode == (1 if broken else 0), result.stderr


def test_places_given(cases):
    result = check(cases / "lu_outside.gds")
    line = next(line for line in result.stdout.splitlines() if line.startswith("LU.b"))
    # the offending Activ is x 20.5 to 22.5, y 0 to 2; its part beyond the reach is centred near (22.5, 1)
    x, y = map(float, re.search(r"at \(([-\d.]+), ([-\d.]+)\)", line).groups())
    assert 22.0 <= x <= 22.5 and 0.5 <= y <= 1.5


# unusable inputs

@pytest.mark.parametrize("name", ["missing", "garbled", "no_cell", "two_tops"])
def test_unusable_input_fails(cases, name):
    result = check(cases / f"{name}.gds")
    assert result.returncode == 2
    assert "error:" in result.stderr
    assert "violations" not in result.stdout


def test_no_gds_given():
    result = subprocess.run(["klayout", "-b", "-r", str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


def test_named_cell_of_two_tops(cases):
    result = check(cases / "two_tops.gds", "-rd", "cell=second")
    assert result.returncode == 0
    assert counts(result.stdout)["violations"] == 0
