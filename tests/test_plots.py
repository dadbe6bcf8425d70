"""Log readers of the datasheet's plot script."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

GAIN_LOG = "# 0.5 MHz: 11.41 dB\n# 1 MHz: 11.38 dB\n# 8 MHz: 9.19 dB\n# 32 MHz: -0.91 dB\ncg_db = 11.378\n"


def test_figure_reads_its_own_line():
    assert plots.figure("a = 1\ncg_db = 11.378\nbw_mhz = 9.6\n", "cg_db") == pytest.approx(11.378)


@pytest.mark.parametrize("text", ["bw_mhz = 9.6\n", "cg_db = 1\ncg_db = 2\n", "xcg_db = 3\n"])
def test_figure_missing_or_twice_fails(text):
    with pytest.raises(plots.PlotError):
        plots.figure(text, "cg_db")


def test_figure_that_is_no_number_fails():
    with pytest.raises(ValueError):
        plots.figure("cg_db = nan!\n", "cg_db")
    with pytest.raises(plots.PlotError):
        plots.figure("cg_db = nan\n", "cg_db")


def test_gain_points_keep_frequency_order_and_sign():
    points = plots.gain_points(GAIN_LOG)
    assert points[0] == (0.5, 11.41) and points[-1] == (32.0, -0.91) and len(points) == 4


def test_gain_log_without_tones_fails():
    with pytest.raises(plots.PlotError):
        plots.gain_points("cg_db = 11.378\n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.main(tmp_path / "none", tmp_path)
