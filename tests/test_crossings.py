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
    text = crossings.table(figures, rows, ("ss_hot_low", "ff_cold_high"), ("gain",), ["bagel_comp", "bagel_locm"])
    assert "| cg_db | 9.5 | failed |" in text


# what the figures come from

EXTRACTED = "Not a sign-off. Schematic of bagel_locm, bagel_comp; runs in build/crossings/gain/spec\n"
SCHEMATIC = ("Not a sign-off. Schematic of bagel_gm, bagel_switch, bagel_load, bagel_locm, bagel_trimdac and 1 more; "
             "runs in build/crossings/gain/spec\n")


def test_extracted_core_is_named_in_the_table():
    cells = crossings.schematic_cells(OUTPUT + EXTRACTED + EXTRACTED.replace("gain", "trim"))
    assert cells == ["bagel_comp", "bagel_locm"]
    figures, rows = crossings.parse(OUTPUT)
    text = crossings.table(figures, rows, ("ss_hot_low",), ("gain",), cells)
    assert "from the extracted core" in text and "bagel_comp and bagel_locm from their schematics" in text


def test_schematic_core_is_named_in_the_table():
    cells = crossings.schematic_cells(SCHEMATIC)
    assert "bagel_gm" in cells
    assert crossings.source(cells).startswith("the schematic core")
    assert "extracted" not in crossings.source(cells)


def test_runs_that_disagree_or_do_not_say_fail():
    with pytest.raises(crossings.CrossingsError):
        crossings.schematic_cells(OUTPUT)
    with pytest.raises(crossings.CrossingsError):
        crossings.schematic_cells(EXTRACTED + SCHEMATIC)
    with pytest.raises(crossings.CrossingsError):
        crossings.schematic_cells(EXTRACTED.replace("bagel_comp", "bagel_comp and 2 more"))


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("gain tt: cg_db=nine\nrow conversion_gain, met: 9 dB\n")


def test_output_without_rows_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("gain tt: cg_db=9.5\n")
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("")
