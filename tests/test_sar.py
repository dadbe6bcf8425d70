"""The SAR logic through ngspice's d_cosim, around a stand-in comparator."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sar" / "cosim_smoke.sp"
PROGRAM = ROOT / "build" / "rtl" / "bagel_sar_cosim.vvp"
KIT = "ihp-sg13g2"



def smoke(tmp_path, offset_mv, kit=KIT):
    """Run the smoke deck at one stand-in offset and return its measures."""
    assert PROGRAM.is_file(), f"{PROGRAM} is missing: run make -C rtl"
    models = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "ngspice"
    cells = Path(os.environ["PDK_ROOT"]) / kit / "libs.ref" / "sg13g2_stdcell" / "spice"
    if not (models / ".spiceinit").is_file():
        raise RuntimeError(f"no ngspice set-up for kit {kit}")
    deck = CASE.read_text().replace("$ROOT", str(ROOT))
    deck = deck.replace(".include sg13g2_stdcell.spice",
                        f".lib {models}/models/cornerMOSlv.lib mos_tt\n"
                        f".include {cells}/sg13g2_stdcell.spice\n.param dvdd=1.2")
    deck = re.sub(r"^\.param offset_mv=\S+", f".param offset_mv={offset_mv}", deck, flags=re.M)
    io = (ROOT / "benches" / "include" / "bagel_sar_io.spice").read_text()
    (tmp_path / "bagel_sar_io.spice").write_text(io.replace("$ROOT", str(ROOT)))
    deck = deck.replace(f".include {ROOT}/benches/include/bagel_sar_io.spice",
                        ".include bagel_sar_io.spice")
    (tmp_path / "smoke.sp").write_text(deck)
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK=kit)
    result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    names = ("done_us", "comp_clk_pulses", "comp_clk_after_done", "code", "first_decision_ns",
             "before_d5_min", "before_d4_max", "before_d3_max", "before_d2_max", "before_d1_max",
             "before_d0_max")
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"measures missing: {missing}")
    return {name: float(found[name]) for name in names}


@pytest.mark.parametrize("offset_mv, code", [(10, 39), (-10, 23)])
def test_search_ends_at_known_code(tmp_path, offset_mv, code):
    # final code is the largest one at which the residual is still positive
    result = smoke(tmp_path, offset_mv)
    assert result["code"] == code
    assert 1.0 < result["done_us"] < 2.0
    assert result["comp_clk_pulses"] == pytest.approx(6, abs=0.2)
    assert result["comp_clk_after_done"] < 0.1


@pytest.mark.parametrize("offset_mv", [10, -10])
def test_reset_code_is_midscale_until_first_decision(tmp_path, offset_mv):
    # d5 high and d4 to d0 low on the analog side from reset to the MSB decision
    result = smoke(tmp_path, offset_mv)
    assert result["first_decision_ns"] == pytest.approx(550, abs=2)
    assert result["before_d5_min"] > 0.9 * 1.2
    for bit in range(5):
        assert result[f"before_d{bit}_max"] < 0.1 * 1.2


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(RuntimeError):
        smoke(tmp_path, 10, kit="nokit")


def test_rtl_bench_against_behavioural_comparator(tmp_path):
    program = tmp_path / "tb_bagel_sar.vvp"
    rtl = ROOT / "rtl"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(rtl / "bagel_sar.sv"),
                    str(rtl / "tb" / "tb_bagel_sar.sv")], check=True, capture_output=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(cases|failures) = (\d+)$", result.stdout, re.M))
    assert found == {"cases": "18", "failures": "0"}, result.stdout[-2000:]
