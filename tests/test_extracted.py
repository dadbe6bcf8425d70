"""Extracted core devices matched to the schematic's, on extractions made from the schematic itself."""
import re

import pytest

from benches import extracted, noise_circuit
from benches.extracted import ExtractionError


def extraction(split=2, swap=None, drop=None, dummy=True, rename=None):
    """A flat core as signoff writes one: each device split into fingers, renumbered, inner nets xgm_x."""
    schematic = extracted.schematic_cells()
    ports = schematic[extracted.CORE].ports
    lines = [f".subckt {extracted.CORE} {' '.join(ports)}"]
    count = 0
    for device in noise_circuit.flatten(schematic, extracted.CORE):
        if device.letter == "c" and not device.model:
            continue
        if device.local == drop:
            continue
        nodes = [node if node in ports else "x" + node for node in device.nodes]
        if device.local == swap:
            nodes = [{"if_p": "if_n", "if_n": "if_p"}.get(node, node) for node in nodes]
        if rename and device.local in rename:
            nodes = [rename[device.local].get(node, node) for node in nodes]
        copies = split if "mos" in device.model else 1
        for finger in range(copies):
            order = nodes if finger % 2 == 0 or "mos" not in device.model else [nodes[2], nodes[1], nodes[0], nodes[3]]
            lines.append(f"X{count} {' '.join(order)} {device.model} w=1u l=1u")
            count += 1
    if dummy:
        lines.append(f"X{count} vss vss vss vss sg13_lv_nmos w=1u l=0.13u")
    lines += ["Cw0 tail vss 1.5e-15", "Cw1 if_p xgm_x 2e-16", "Cw2 net_4_5 vss 2e-15", "Rfloat0 net_4_5 0 1e15",
              f".ends {extracted.CORE}"]
    return noise_circuit.read_subcircuits("\n".join(lines))


def test_every_finger_finds_its_schematic_device():
    cells = extraction()
    roles = extracted.roles(cells)
    m3 = [local for local, role in roles.items() if (role.block, role.local) == ("bagel_gm", "xm3")]
    assert len(m3) == 2
    assert {role.local for role in roles.values() if role.block == "bagel_switch"} == {"xm1", "xm2"}
    assert sum(role.block == extracted.DUMMY for role in roles.values()) == 1


def test_schematic_core_is_not_extracted():
    assert not extracted.is_extracted(extracted.schematic_cells())
    assert extracted.is_extracted(extraction())


def test_crossed_if_wires_are_refused():
    with pytest.raises(ExtractionError, match="stands for no schematic device"):
        extracted.roles(extraction(swap="xm1"))


def test_missing_device_is_refused():
    with pytest.raises(ExtractionError, match="xmv"):
        extracted.roles(extraction(drop="xmv"))


def test_unknown_net_is_refused():
    with pytest.raises(ExtractionError):
        extracted.roles(extraction(rename={"xm3": {"xgm_gate": "xgm_floating"}}))


def test_mim_plates_are_not_exchangeable():
    # the two IF capacitor halves differ only in which plate is on if_p
    roles = extracted.roles(extraction())
    assert {role.local for role in roles.values() if role.block == "bagel_load"} >= {"xcd1", "xcd2"}


def test_annotate_keeps_names_and_marks_fingers():
    cells = extraction()
    devices = noise_circuit.flatten(cells, extracted.CORE)
    devices = [device for device in devices]
    annotated = extracted.annotate(devices, cells)
    names = [device.name for device in annotated]
    assert len(names) == len(set(names))
    m3 = [device for device in annotated if device.block == "bagel_gm" and device.local == "xm3"]
    assert len(m3) == 2 and all("#" in device.label for device in m3)
    assert m3[0].label.split("#")[0] == "gm/xm3"
    wiring = [device for device in annotated if extracted.is_wiring(device)]
    assert len(wiring) == 4 and all(device.block == extracted.CORE for device in wiring)


def test_annotate_leaves_a_schematic_core_alone():
    cells = extracted.schematic_cells()
    devices = noise_circuit.flatten(cells, extracted.CORE)
    assert extracted.annotate(devices, cells) == devices


def test_probe_sums_every_finger():
    expression = extracted.probe_sum(extraction(split=3), "bagel_gm", "xmref", "xdut.xcore")
    terms = re.findall(r"@n\.xdut\.xcore\.(x\d+)\.nsg13_lv_nmos\[ids\]", expression)
    assert len(terms) == 3 and len(set(terms)) == 3


def test_probe_of_a_schematic_names_the_device():
    expression = extracted.probe_sum(extracted.schematic_cells(), "bagel_gm", "xmps", "xdut.xcore")
    assert expression == "(@n.xdut.xcore.xgm.xmps.nsg13_lv_pmos[ids])"


def test_probe_of_an_absent_device_fails():
    with pytest.raises(ExtractionError):
        extracted.probe_sum(extraction(), "bagel_gm", "xnothing", "xdut.xcore")


def test_contributors_add_up_the_fingers_of_one_device():
    from benches import noise_run
    rows = [("core/gm/xm3#x1 flicker", "rf", 1e-12, 0.2), ("core/sw/xm1 flicker", "coherent", 3e-12, 0.5),
            ("core/gm/xm3#x2 flicker", "rf", 2e-12, 0.3)]
    summed = noise_run.by_device(rows)
    assert summed[0][0] == "core/gm/xm3 flicker" and summed[0][2] == pytest.approx(3e-12)
    assert summed[0][3] == pytest.approx(0.5) and summed[1][0] == "core/sw/xm1 flicker"
    assert noise_run.by_device(list(reversed(rows)))[0][0] == "core/gm/xm3 flicker"


def test_fingers_of_one_device_with_two_kinds_fail():
    from benches import noise_run, noise_phases
    rows = [("core/gm/xm3#x1 flicker", "rf", 1e-12, 0.2), ("core/gm/xm3#x2 flicker", "white", 2e-12, 0.3)]
    with pytest.raises(noise_phases.NoiseBenchError):
        noise_run.by_device(rows)


def test_find_returns_every_finger():
    from benches import noise_run, noise_phases
    cells = extraction(split=4)
    devices = extracted.annotate(noise_circuit.flatten(cells, extracted.CORE), cells)
    assert len(noise_run.find(devices, "bagel_switch", "xm1")) == 4
    assert noise_run.current_sum(noise_run.find(devices, "bagel_switch", "xm2")).count("[ids]") == 4
    with pytest.raises(noise_phases.NoiseBenchError):
        noise_run.find(devices, "bagel_switch", "xm9")
