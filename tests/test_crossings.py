"""The crossing table's reading of signoff sim's output."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

OUTPUT = """# a comment
gain ss_hot_low: cg_db=9.5, bw_mhz=7.25
gain ff_hot_low: cg_db=8.75, bw_mhz=12
trim ss_hot_low mismatch: pretrim_offset_mv=1.5..2.9(sigma 0.9)
row conversion_gain, met on the schematic: 8.75 dB (at least 8) at ff_hot_low
row if_bandwidth, met on the schematic: 7.25 MHz (at least 4) at ss_hot_low
"""


def test_nominal_figures_and_row_verdicts_are_read():
    figures, rows = crossings.parse(OUTPUT)
    assert figures[("gain", "ss_hot_low")] == {"cg_db": 9.5, "bw_mhz": 7.25}
    assert figures[("gain", "ff_hot_low")]["cg_db"] == 8.75
    assert ("trim", "ss_hot_low") not in figures
    assert rows["conversion_gain"].startswith("met on the schematic: 8.75 dB")


def test_a_corner_without_figures_reads_failed():
    figures, rows = crossings.parse(OUTPUT)
    text = crossings.table(figures, rows, ("ss_hot_low", "ff_cold_high"), ("gain",))
    assert "| cg_db | 9.5 | failed |" in text


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("gain tt: cg_db=nine\nrow conversion_gain, met: 9 dB\n")


def test_output_without_rows_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("gain tt: cg_db=9.5\n")
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("")
