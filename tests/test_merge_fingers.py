"""Parallel fingers of an extraction merged into one device each."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = ".subckt cell a b g t vss vdd\n"
TAIL = "Cw0 a t 2e-15\nCw1 g vss 1.5e-16\n.ends cell\n"


def devices(text):
    return {line.split()[0]: merge_fingers.split(line) for line in text.splitlines() if line.startswith("X")}


def test_fingers_become_one_device_with_their_areas_added():
    text = HEAD + ("X0 a g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0\n"
                   "X1 a g t vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.13u pre_layout=0\n") + TAIL
    merged = devices(merge_fingers.merge(text))
    assert list(merged) == ["X0"]
    _, nodes, model, parameters = merged["X0"]
    assert nodes == ["a", "g", "t", "vss"] and model == "sg13_lv_nmos"
    assert float(parameters["w"]) == pytest.approx(10e-6) and parameters["ng"] == "2"
    assert float(parameters["ad"]) == pytest.approx(2e-12) and float(parameters["as"]) == pytest.approx(5e-12)
    assert float(parameters["ps"]) == pytest.approx(14e-6) and parameters["pre_layout"] == "0"


def test_a_finger_written_source_first_gives_its_areas_to_the_right_side():
    text = HEAD + ("X0 a g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u\n"
                   "X1 t g a vss sg13_lv_nmos ad=7p pd=9u as=1p ps=4u w=5u l=0.13u\n") + TAIL
    _, _, _, parameters = devices(merge_fingers.merge(text))["X0"]
    assert float(parameters["ad"]) == pytest.approx(2e-12) and float(parameters["as"]) == pytest.approx(9e-12)
    assert float(parameters["pd"]) == pytest.approx(8e-6) and float(parameters["ps"]) == pytest.approx(15e-6)


@pytest.mark.parametrize("second", [
    "X1 a g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.5u l=0.13u",
    "X1 a g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.25u",
    "X1 b g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u",
    "X1 a t t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u",
    "X1 a g t vss sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u",
])
def test_devices_that_differ_stay_apart(second):
    text = HEAD + "X0 a g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u\n" + second + "\n" + TAIL
    assert len(devices(merge_fingers.merge(text))) == 2


def test_shorted_dummies_are_left_out():
    text = HEAD + ("X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u\n"
                   "X1 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=2u\n"
                   "X2 vss vss vss rppd l=17.3u w=4u b=0\n"
                   "X3 a g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u\n") + TAIL
    assert list(devices(merge_fingers.merge(text))) == ["X3"]


def test_resistor_segments_in_parallel_add_their_widths():
    text = HEAD + ("X0 vdd a vss rppd l=17.3u w=4u b=0\nX1 a vdd vss rppd l=17.3u w=4u b=0\n"
                   "X2 vdd b vss rppd l=17.3u w=4u b=0\nX3 vdd b vss rppd l=8u w=4u b=0\n") + TAIL
    merged = devices(merge_fingers.merge(text))
    assert float(merged["X0"][3]["w"]) == pytest.approx(8e-6)
    assert float(merged["X2"][3]["w"]) == pytest.approx(4e-6) and "X3" in merged


def test_wiring_and_capacitors_pass_unchanged():
    text = HEAD + "X5 a b cap_cmim l=66u w=66u\nRfloat0 net_1 0 1e15\n" + TAIL
    assert merge_fingers.merge(text) == text


def test_sixty_fingers_make_the_whole_width():
    lines = [f"X{k} vss g x vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u" for k in range(60)]
    merged = devices(merge_fingers.merge(HEAD + "\n".join(lines) + "\n" + TAIL))
    assert len(merged) == 1
    parameters = merged["X0"][3]
    assert float(parameters["w"]) == pytest.approx(300e-6) and parameters["ng"] == "60"


@pytest.mark.parametrize("line", [
    "X0 a g t vss sg13_lv_nmos ad=1q w=5u l=0.13u",
    "X0 a g t sg13_lv_nmos w=5u l=0.13u",
    "X0 a rppd w=4u",
])
def test_garbled_devices_fail(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEAD + line + "\n" + TAIL)
