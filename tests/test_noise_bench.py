"""Measurements of the noise benches: frozen phases, ngspice files, estimator inputs, current matching."""
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

import lptv
from benches import noise_circuit, noise_phases, noise_run
from benches.noise_circuit import Device, NetlistError
from benches.noise_phases import NoiseBenchError
from lptv.estimate import coherent_density

CASES = Path(__file__).resolve().parent / "cases" / "noise"
_spec = importlib.util.spec_from_file_location("noise_cases", CASES / "generate.py")
noise_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_cases)
FOUR_KT = 4 * 1.380649e-23 * 300.15
LO = 2.44e9
K = noise_phases.PHASE_COUNT


# phase values

def lo_waveform(amplitude=0.6, phase=0.4, offset=0.38, periods=120, drift=0.0):
    """A sine at the LO on an uneven time grid, with an optional drift before the window."""
    rng = np.random.default_rng(3)
    steps = rng.uniform(4e-12, 12e-12, int(periods / LO / 8e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / LO]
    time = np.append(time, periods / LO)
    values = offset + amplitude * np.sin(2 * np.pi * LO * time + phase)
    values += drift * np.clip(1 - time * LO / 20, 0, None)
    return time, values


def test_phase_values_known_sine():
    time, values = lo_waveform()
    found = noise_phases.phase_values(time, values, LO, 120 / LO, 100)
    theta = 2 * np.pi * np.arange(K) / K
    assert np.allclose(found, 0.38 + 0.6 * np.sin(theta + 0.4), atol=2e-3)
    # phase 16 is a quarter period after the LO's zero crossing
    assert found[16] == pytest.approx(0.38 + 0.6 * np.cos(0.4), abs=2e-3)


def test_phase_values_ignore_what_comes_before_the_window():
    time, values = lo_waveform(drift=0.5)
    clean = noise_phases.phase_values(*lo_waveform()[:2], LO, 120 / LO, 100)
    assert np.allclose(noise_phases.phase_values(time, values, LO, 120 / LO, 100), clean, atol=1e-12)


def test_phase_values_need_whole_periods_inside_the_waveform():
    time, values = lo_waveform()
    with pytest.raises(NoiseBenchError):
        noise_phases.phase_values(time, values, LO, 119.5 / LO, 100)
    with pytest.raises(NoiseBenchError):
        noise_phases.phase_values(time, values, LO, 120 / LO, 121)
    values[50] = np.nan
    with pytest.raises(NoiseBenchError):
        noise_phases.phase_values(time, values, LO, 120 / LO, 100)


# crossings and currents

def gates(phase=0.0):
    theta = 2 * np.pi * np.arange(K) / K
    return 0.38 + 0.6 * np.sin(theta + phase), 0.38 - 0.6 * np.sin(theta + phase)


def test_crossings_of_a_sine_are_half_a_period_apart():
    gate_p, gate_n = gates()
    assert noise_phases.crossings(gate_p - gate_n) == [0, 32]
    gate_p, gate_n = gates(phase=-2 * np.pi * 10.2 / K)
    assert noise_phases.crossings(gate_p - gate_n) == [10, 42]


def test_crossing_shares_take_the_smaller_switch_in_both_orders():
    gate_p, gate_n = gates()
    m3 = np.full(K, 1e-3)
    m1 = np.full(K, 5e-4)
    m2 = np.full(K, 5e-4)
    m1[0], m2[0] = 30e-6, 900e-6
    m1[32], m2[32] = 800e-6, 20e-6
    shares = noise_phases.crossing_shares(gate_p, gate_n, m1, m2, m3)
    assert shares == pytest.approx({0: 0.03, 32: 0.02})


def test_a_gate_pair_that_never_crosses_fails():
    with pytest.raises(NoiseBenchError):
        noise_phases.crossings(np.full(K, 0.2))


def test_current_ratio_known_answer_and_limits():
    frozen = np.linspace(0.9e-3, 1.0e-3, K)
    assert noise_phases.current_ratio(frozen, 1.0e-3) == pytest.approx(0.95)
    with pytest.raises(NoiseBenchError):
        noise_phases.current_ratio(frozen / 2, 1.0e-3)
    with pytest.raises(NoiseBenchError):
        noise_phases.current_ratio(frozen * 1.2, 1.0e-3)
    with pytest.raises(NoiseBenchError):
        noise_phases.current_ratio(frozen, float("nan"))


def test_operating_points_parse_every_phase():
    lines = [f"operating_point {k} 1.0E-04 2.0E-04 {1e-3 + k * 1e-6:.6E}" for k in range(K)]
    currents = noise_run.operating_points("\n".join(["Note: op", *reversed(lines)]))
    assert currents.shape == (K, 3)
    assert currents[5, 2] == pytest.approx(1.005e-3)
    assert currents[63, 1] == pytest.approx(2e-4)
    with pytest.raises(NoiseBenchError):
        noise_run.operating_points("\n".join(lines[:-1]))
    with pytest.raises(NoiseBenchError):
        noise_run.operating_points("\n".join(lines + lines[:1]))


# ngspice noise files

@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    return noise_cases.write(tmp_path_factory.mktemp("divider"))


def test_divider_noise_is_4kt_times_250_ohm_a_resistor(divider_raw):
    frequencies, sources = noise_phases.noise_sources(*noise_phases.read_raw(divider_raw))
    assert np.allclose(frequencies, [1e4, 1e5, 1e6])
    assert set(sources) == {"r1", "r2"}
    for name in ("r1", "r2"):
        assert np.allclose(sources[name]["thermal"], FOUR_KT * 250, rtol=1e-6)
        assert not sources[name]["1overf"].any()
    groups = noise_phases.device_groups(sources)
    assert np.allclose(groups["r1"]["thermal"], FOUR_KT * 250, rtol=1e-6)
    assert not groups["r1"]["flicker"].any()


def test_noise_sources_that_do_not_add_up_fail(tmp_path, divider_raw):
    text = (divider_raw).read_text().splitlines()
    index = text.index("Values:") + 3                  # onoise_r1 total at 10 kHz stays, r1_1overf changes
    text[index + 1] = "\t1.0e-09"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(NoiseBenchError):
        noise_phases.noise_sources(*noise_phases.read_raw(garbled))


def test_truncated_or_missing_raw_fails(tmp_path, divider_raw):
    lines = (divider_raw).read_text().splitlines()
    short = tmp_path / "short.raw"
    short.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(NoiseBenchError):
        noise_phases.read_raw(short)
    with pytest.raises(NoiseBenchError):
        noise_phases.read_raw(tmp_path / "absent.raw")


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_repeated_flicker_names_are_both_kept(tmp_path):
    # the kit's PSP devices print two sources under one flicker name
    names = ["frequency", "onoise_n.xsw_xm1.nsg13_lv_nmos", "onoise_n.xsw_xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xsw_xm1.nsg13_lv_nmos_flicker", "onoise_n.xsw_xm1.nsg13_lv_nmos_idid",
             "onoise_spectrum"]
    densities = (4e-16, 1e-16, 2e-16)
    total = np.sqrt(sum(densities))
    path = tmp_path / "psp.raw"
    path.write_text(raw_text(names, [[1e5, total, *np.sqrt(densities), total]]))
    _, sources = noise_phases.noise_sources(*noise_phases.read_raw(path))
    assert sources["xsw_xm1"]["flicker"] == pytest.approx([4e-16])
    assert sources["xsw_xm1"]["flicker 2"] == pytest.approx([1e-16])
    groups = noise_phases.device_groups(sources)
    assert groups["xsw_xm1"]["flicker"] == pytest.approx([5e-16])
    assert groups["xsw_xm1"]["thermal"] == pytest.approx([2e-16])


def test_transfers_read_in_injection_order(tmp_path):
    frequencies = np.array([1e4, 1e5, 1e6])
    rows = []
    for injection, value in enumerate((600 + 5j, -300 - 2j)):
        rows += [f"{f:.10e} {value.real:.10e} {value.imag:.10e}" for f in frequencies]
    path = tmp_path / "transfer_00.txt"
    path.write_text("\n".join(rows) + "\n")
    transfers = noise_phases.read_transfers(path, 2, frequencies)
    assert transfers[0] == pytest.approx([600 + 5j] * 3)
    assert transfers[1] == pytest.approx([-300 - 2j] * 3)
    with pytest.raises(NoiseBenchError):
        noise_phases.read_transfers(path, 3, frequencies)
    with pytest.raises(NoiseBenchError):
        noise_phases.read_transfers(path, 2, frequencies * 1.01)
    path.write_text("\n".join(rows[:-1] + ["1e6 600 x"]) + "\n")
    with pytest.raises(NoiseBenchError):
        noise_phases.read_transfers(path, 2, frequencies)


# kinds and terminals

def device(name, block, nodes, model):
    path = tuple(name[1:].split("_")) if block != "stimulus" else (name,)
    return Device(name, path, block, tuple(nodes), model, "")


def test_source_kinds():
    m3 = device("xcore_gm_xm3", "bagel_gm", ("tail", "gate", "0", "0"), "sg13_lv_nmos")
    reference = device("xcore_gm_xmref", "bagel_gm", ("nbias", "nbias", "0", "0"), "sg13_lv_nmos")
    switch = device("xcore_sw_xm1", "bagel_switch", ("if_p", "g_p", "tail", "0"), "sg13_lv_nmos")
    gate_resistor = device("xlocm_xrp", "bagel_locm", ("vcm", "g_p", "0"), "rhigh")
    source = device("rrf", "stimulus", ("rf_source", "rf"), "")
    assert noise_phases.source_kind(m3, "flicker") == "rf"
    assert noise_phases.source_kind(m3, "thermal") == "rf"
    assert noise_phases.source_kind(reference, "thermal") == "coherent"
    assert noise_phases.source_kind(switch, "flicker") == "coherent"
    assert noise_phases.source_kind(switch, "thermal") == "white"
    assert noise_phases.source_kind(gate_resistor, "thermal") == "coherent"
    assert noise_phases.source_kind(source, "thermal") == "rf"
    assert noise_phases.terminals(switch) == ("if_p", "tail")
    assert noise_phases.terminals(gate_resistor) == ("vcm", "g_p")


def test_cascode_devices_are_on_the_rf_side():
    for local in ("xmc", "xmbc", "xmpb", "xmpv", "xmv", "xmvd", "xmv1"):
        cascode = device(f"xcore_gm_{local}", "bagel_gm", ("a", "b", "c", "0"), "sg13_lv_nmos")
        assert noise_phases.source_kind(cascode, "thermal") == "rf"
        assert noise_phases.source_kind(cascode, "flicker") == "rf"
    for local in ("xmbl", "xmcopy", "xmcc", "xmpd", "xmps", "xmref"):
        mirror = device(f"xcore_gm_{local}", "bagel_gm", ("a", "b", "c", "0"), "sg13_lv_nmos")
        assert noise_phases.source_kind(mirror, "flicker") == "coherent"
        assert noise_phases.transconductor_side(mirror) == "reference"


def test_an_unknown_transconductor_device_fails():
    stranger = device("xcore_gm_xmx", "bagel_gm", ("tail", "b", "0", "0"), "sg13_lv_nmos")
    with pytest.raises(NoiseBenchError):
        noise_phases.source_kind(stranger, "thermal")
    with pytest.raises(NoiseBenchError):
        noise_run.check_transconductor([stranger])
    # a capacitor makes no noise, so it needs no side; the same device elsewhere is no concern
    noise_run.check_transconductor([device("xcore_gm_xcv", "bagel_gm", ("v", "0"), "cap_cmim"),
                                    device("xcore_sw_xmx", "bagel_switch", ("a", "b", "c", "0"), "sg13_lv_nmos")])


# flattening

LIBRARY = """
.subckt leaf a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a comment
XR1 a inner vss rppd w=1u
+ l=2u
C1 inner vss 1f
.ends leaf
.subckt top in out vss
X1 in mid vss leaf
X2 mid out vss leaf
.ends top
.subckt coupled p n vss
L1 p vss 1n
L2 n vss 1n
K1 L1 L2 0.99
.ends coupled
.subckt tuned p vss params: c=1p
C1 p vss {c}
.ends tuned
"""


def test_flatten_names_inner_nets_by_path():
    cells = noise_circuit.read_subcircuits(LIBRARY)
    devices = noise_circuit.flatten(cells, "top", {"in": "rf", "out": "if", "vss": "0"})
    lines = [device.line() for device in devices]
    assert lines == [
        "x1_xm1 rf mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "x1_xr1 rf 1_inner 0 rppd w=1u l=2u",
        "c1_c1 1_inner 0 1f",
        "x2_xm1 mid if 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "x2_xr1 mid 2_inner 0 rppd w=1u l=2u",
        "c2_c1 2_inner 0 1f",
    ]
    assert devices[3].block == "leaf" and devices[3].label == "2/xm1"
    assert noise_circuit.nets(devices) == ["rf", "mid", "1_inner", "if", "2_inner"]


def test_flatten_renames_coupled_inductors():
    cells = noise_circuit.read_subcircuits(LIBRARY)
    devices = noise_circuit.flatten(cells, "coupled", {"p": "lo_p", "n": "lo_n", "vss": "0"}, ("lo",))
    assert [device.line() for device in devices] == [
        "llo_l1 lo_p 0 1n", "llo_l2 lo_n 0 1n", "klo_k1 llo_l1 llo_l2 0.99"]


def test_flatten_refuses_what_it_cannot_pass():
    cells = noise_circuit.read_subcircuits(LIBRARY)
    with pytest.raises(NetlistError):
        noise_circuit.flatten(cells, "tuned", {"p": "p", "vss": "0"})
    with pytest.raises(NetlistError):
        noise_circuit.flatten(cells, "top", {"in": "rf", "vss": "0"})
    with pytest.raises(NetlistError):
        noise_circuit.read_subcircuits(".subckt open a b\nR1 a b 1k\n")
    with pytest.raises(NetlistError):
        noise_circuit.flatten(noise_circuit.read_subcircuits(".subckt odd a\nQ1 a a a npn\n.ends\n"), "odd")


def test_injection_nets_leave_out_driven_nets():
    devices = [
        device("vdd", "stimulus", ("vdd", "0"), ""),
        device("rrf", "stimulus", ("rf_source", "rf"), ""),
        device("vrf", "stimulus", ("rf_source", "0"), ""),
        device("xcore_sw_xm1", "bagel_switch", ("if_p", "g_p", "tail", "0"), "sg13_lv_nmos"),
        device("xcore_load_xrp", "bagel_load", ("vdd", "if_p", "0"), "rppd"),
    ]
    assert noise_run.injection_nets(devices) == ["rf", "if_p", "tail"]


# estimator inputs

def test_written_files_read_back_as_an_ideal_commutator(tmp_path):
    # tail transfer +-600 ohm, one white load source and the 50 ohm source only
    grid = np.logspace(4, 6, 5)
    load = FOUR_KT / 600 * 600**2
    for k in range(K):
        tail = 600.0 if k < K // 2 else -600.0
        rows = [("tail", "commutation", f, 0.0, complex(tail)) for f in grid]
        rows += [("core/load/xrp thermal", "white", f, load, 600 + 0j) for f in grid]
        rows += [("rrf thermal", "rf", f, 0.0, 0j) for f in grid]
        noise_phases.write_phase_file(tmp_path, k, rows)
    source = FOUR_KT / 50 * 0.015**2 * 50**2
    noise_phases.write_rf_file(tmp_path, [("rrf thermal", f, source, True)
                                          for f in list(grid) + [LO, 3 * LO]])
    result = lptv.estimate(*lptv.read_folder(tmp_path))
    p1 = 600 / (32 * np.sin(np.pi / 64))
    p3 = 600 / (32 * np.sin(3 * np.pi / 64))
    expected = (2 * p1**2 * source + 2 * p3**2 * source + load) / (2 * p1**2 * source)
    assert result.nf_dsb_db == pytest.approx(10 * np.log10(expected), abs=1e-6)


def test_phase_file_with_a_comma_in_a_name_does_not_read(tmp_path):
    for k in range(K):
        noise_phases.write_phase_file(tmp_path, k, [("tail", "commutation", 1e5, 0.0, 600 + 0j),
                                                    ("bad,name", "white", 1e5, 1e-18, 0j)])
    with pytest.raises(lptv.LptvInputError):
        lptv.read_phases(sorted(tmp_path.glob("phase_*.csv")))


# current matching

def test_matched_current_within_and_beyond_the_tolerance():
    assert noise_phases.matched(1.002e-3, 1e-3, 0.005) == pytest.approx(0.002)
    assert noise_phases.matched(0.998e-3, 1e-3, 0.005) == pytest.approx(-0.002)
    with pytest.raises(NoiseBenchError):
        noise_phases.matched(0.998e-3, 1.01e-3, 0.005)
    with pytest.raises(NoiseBenchError):
        noise_phases.matched(1.02e-3, 1.01e-3, 0.005)
    with pytest.raises(NoiseBenchError):
        noise_phases.matched(float("nan"), 1e-3, 0.005)


# estimator inputs from simulator files

def commutator_case(tmp_path):
    """Noise runs of a small bench whose transfers are known: rf 0, if_p 700, tail +-600, g_p 5000 or 1000."""
    grid = np.array([1e4, 1e5, 1e6])
    devices = [
        device("vdd", "stimulus", ("vdd", "0"), ""),
        device("vrf", "stimulus", ("rf_source", "0"), ""),
        device("vvcm", "stimulus", ("vcm", "0"), ""),
        device("rrf", "stimulus", ("rf_source", "rf"), ""),
        device("xcore_sw_xm1", "bagel_switch", ("if_p", "g_p", "tail", "0"), "sg13_lv_nmos"),
        device("xcore_load_xrp", "bagel_load", ("vdd", "if_p", "0"), "rppd"),
        device("xlocm_xrp", "bagel_locm", ("vcm", "g_p", "0"), "rhigh"),
        device("xcore_gm_xm3", "bagel_gm", ("tail", "gate", "0", "0"), "sg13_lv_nmos"),
    ]
    flicker = 1e-22
    load = FOUR_KT / 750
    gate = FOUR_KT / 20e3
    impedances = []
    for k in range(K):
        upper = k < K // 2
        z = {"rf": 0.0, "if_p": 700.0, "tail": 600.0 if upper else -600.0, "g_p": 5000.0 if upper else 1000.0}
        impedances.append(z)
        switch = (z["if_p"] - z["tail"]) ** 2 * flicker
        densities = {
            "onoise_n.xcore_sw_xm1.nsg13_lv_nmos": {"flicker": switch},
            "onoise_n.xcore_load_xrp.nr1": {"body thermal noise": z["if_p"] ** 2 * load},
            "onoise_n.xlocm_xrp.nr1": {"body thermal noise": z["g_p"] ** 2 * gate},
            "onoise_n.xcore_gm_xm3.nsg13_lv_nmos": {"idid": 3e-17},
            "onoise_rrf": {"thermal": 1e-17, "1overf": 0.0},
        }
        write_noise_raw(tmp_path / f"noise_{k:02d}.raw", grid, densities)
        (tmp_path / f"tail_{k:02d}.txt").write_text(
            "\n".join(f"{f:.10e} {z['tail']:.10e} 0" for f in grid) + "\n")
    rf = {"onoise_n.xcore_gm_xm3.nsg13_lv_nmos": {"idid": 2e-22},
          "onoise_rrf": {"thermal": 1e-22, "1overf": 0.0}}
    write_noise_raw(tmp_path / "rf_if.raw", grid, rf)
    write_noise_raw(tmp_path / "rf_lo.raw", np.array([LO, 3 * LO]), rf)
    return devices, grid, impedances, dict(flicker=flicker, load=load, gate=gate)


def write_transfers(folder, nets, grid, impedances):
    for k, z in enumerate(impedances):
        rows = [f"{f:.10e} {z[net]:.10e} 0" for net in nets for f in grid]
        (folder / f"transfer_{k:02d}.txt").write_text("\n".join(rows) + "\n")


def test_write_inputs_known_commutator(tmp_path):
    devices, grid, impedances, case = commutator_case(tmp_path)
    assert noise_run.injection_nets(devices) == ["rf", "if_p", "tail", "g_p"]
    frequencies, sources = noise_run.read_sources(tmp_path, devices)
    assert {source.name: source.kind for source in sources} == {
        "core/sw/xm1 flicker": "coherent", "core/load/xrp thermal": "white", "locm/xrp thermal": "coherent",
        "core/gm/xm3 thermal": "rf", "rrf thermal": "rf"}
    # the estimate reads the transfers of the coherent sources only, never rf's
    nets = noise_run.transfer_nets(devices, sources, set())
    assert nets == ["if_p", "g_p"]
    write_transfers(tmp_path, nets, grid, impedances)
    transfers = noise_run.read_transfer_files(tmp_path, "tail", ["tail"], frequencies)
    transfers.update(noise_run.read_transfer_files(tmp_path, "transfer", nets, frequencies))
    assert noise_run.write_inputs(tmp_path, devices, frequencies, sources, transfers, {}) == 5

    result = lptv.estimate(*lptv.read_folder(tmp_path))
    spot = 1
    contributions = {source: density[spot] for source, density in result.contributions.items()}
    assert contributions["core/sw/xm1 flicker"] == pytest.approx(700**2 * case["flicker"], rel=1e-9)
    assert contributions["core/load/xrp thermal"] == pytest.approx(700**2 * case["load"], rel=1e-9)
    assert contributions["locm/xrp thermal"] == pytest.approx(3000**2 * case["gate"], rel=1e-9)
    p1 = 600 / (32 * np.sin(np.pi / 64))
    p3 = 600 / (32 * np.sin(3 * np.pi / 64))
    assert contributions["rrf thermal"] == pytest.approx((2 * p1**2 + 2 * p3**2) * 1e-22, rel=1e-9)
    assert contributions["core/gm/xm3 thermal"] == pytest.approx((2 * p1**2 + 2 * p3**2) * 2e-22, rel=1e-9)
    total = sum(contributions.values())
    assert result.nf_dsb_db == pytest.approx(10 * np.log10(total / (2 * p1**2 * 1e-22)), abs=1e-6)
    # the white and rf rows carry no transfer
    rows = (tmp_path / "phase_00.csv").read_text().splitlines()
    zero = f",{0.0:.12e},{0.0:.12e}"
    assert all(row.endswith(zero) for row in rows if ",white," in row or ",rf," in row)


def test_bounded_source_needs_no_transfer_and_reads_its_mean_square(tmp_path):
    devices, grid, impedances, case = commutator_case(tmp_path)
    frequencies, sources = noise_run.read_sources(tmp_path, devices)
    tail = noise_run.read_transfer_files(tmp_path, "tail", ["tail"], frequencies)["tail"]
    # the switch's flicker is far above 0.001% of the floor, so nothing is bounded here
    assert noise_run.bounded(sources, tail, {}) == set()
    small = {"locm/xrp thermal"}
    nets = noise_run.transfer_nets(devices, sources, small)
    assert nets == ["if_p"]
    write_transfers(tmp_path, nets, grid, impedances)
    transfers = noise_run.read_transfer_files(tmp_path, "tail", ["tail"], frequencies)
    transfers.update(noise_run.read_transfer_files(tmp_path, "transfer", nets, frequencies))
    noise_run.write_inputs(tmp_path, devices, frequencies, sources, transfers, {}, small)
    result = lptv.estimate(*lptv.read_folder(tmp_path))
    # 5000 ohm half the time and 1000 ohm the other half, in mean square
    assert result.kinds["locm/xrp thermal"] == "bounded"
    assert result.contributions["locm/xrp thermal"][1] == pytest.approx((5000**2 + 1000**2) / 2 * case["gate"],
                                                                      rel=1e-9)
    # a coherent source left without its nets' transfer fails, and so does a bounded white one
    with pytest.raises(NoiseBenchError):
        noise_run.write_inputs(tmp_path, devices, frequencies, sources, transfers, {})
    with pytest.raises(NoiseBenchError):
        noise_run.write_inputs(tmp_path, devices, frequencies, sources, transfers, {},
                               small | {"core/load/xrp thermal"})


def test_floor_is_the_white_and_rf_part(tmp_path):
    devices, grid, impedances, case = commutator_case(tmp_path)
    frequencies, sources = noise_run.read_sources(tmp_path, devices)
    tail = noise_run.read_transfer_files(tmp_path, "tail", ["tail"], frequencies)["tail"]
    p1 = 600 / (32 * np.sin(np.pi / 64))
    p3 = 600 / (32 * np.sin(3 * np.pi / 64))
    expected = 700**2 * case["load"] + (2 * p1**2 + 2 * p3**2) * 3e-22
    assert noise_run.floor_density(sources, tail) == pytest.approx(np.full(3, expected), rel=1e-9)


def test_write_inputs_without_a_phase_fails(tmp_path):
    grid = np.array([1e4, 1e5, 1e6])
    devices = [device("vdd", "stimulus", ("vdd", "0"), ""),
               device("xcore_load_xrp", "bagel_load", ("vdd", "if_p", "0"), "rppd")]
    for k in range(K - 1):
        (tmp_path / f"tail_{k:02d}.txt").write_text("\n".join(f"{f:.10e} 700 0" for f in grid) + "\n")
        write_noise_raw(tmp_path / f"noise_{k:02d}.raw", grid,
                        {"onoise_n.xcore_load_xrp.nr1": {"body thermal noise": 1e-17}})
    with pytest.raises(NoiseBenchError):
        noise_run.read_sources(tmp_path, devices)
    with pytest.raises(NoiseBenchError):
        noise_run.read_transfer_files(tmp_path, "tail", ["tail"], grid)


# bounded sources

def test_bounded_sources_smallest_first_within_the_share():
    floor = np.array([1.0, 2.0, 4.0])
    bounds = {"a": np.array([2e-5, 2e-5, 2e-5]), "b": np.array([5e-5, 1e-5, 1e-5]),
              "c": np.array([1e-5, 1e-5, 2e-3]), "d": np.zeros(3)}
    for order in (list(bounds), list(reversed(bounds))):
        chosen = noise_phases.bounded_sources({name: bounds[name] for name in order}, floor, 1e-4)
        # d, then a (2e-5), then b (5e-5): 7e-5 at 10 kHz; c would take 4 kHz... past the share
        assert chosen == ["d", "a", "b"]
    assert noise_phases.bounded_sources(bounds, floor, 5e-5) == ["d", "a"]
    assert noise_phases.bounded_sources(bounds, floor, 0.0) == ["d"]


def test_bounded_sources_refuse_a_bad_floor_or_bound():
    with pytest.raises(NoiseBenchError):
        noise_phases.bounded_sources({"a": np.ones(2)}, np.array([1.0, 0.0]))
    with pytest.raises(NoiseBenchError):
        noise_phases.bounded_sources({"a": np.array([1.0, -1.0])}, np.ones(2))
    with pytest.raises(NoiseBenchError):
        noise_phases.bounded_sources({"a": np.ones(3)}, np.ones(2))
    with pytest.raises(NoiseBenchError):
        noise_phases.bounded_sources({"a": np.array([1.0, np.nan])}, np.ones(2))


# seeds of the frozen operating points

SOLUTION_LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
nbias                                 0.393108
if_p                                  0.858902
xcore_x12.dt                                 0
cmp                                   0.531964
vdd#branch                         -0.00080488

No. of Data Rows : 42950
"""


def test_initial_solution_and_its_nodesets():
    solution = noise_run.initial_solution(SOLUTION_LOG)
    assert solution == {"nbias": pytest.approx(0.393108), "if_p": pytest.approx(0.858902),
                        "cmp": pytest.approx(0.531964)}
    lines = noise_run.nodeset_lines(solution, {"if_p": None})
    assert lines == [".nodeset v(nbias)=0.393108 v(cmp)=0.531964"]
    many = {f"n{index}": 0.1 * index for index in range(noise_run.NODESETS_A_LINE + 1)}
    assert len(noise_run.nodeset_lines(many, {})) == 2


def test_a_log_without_a_readable_initial_solution_fails():
    with pytest.raises(NoiseBenchError):
        noise_run.initial_solution("Note: no transient here\n")
    with pytest.raises(NoiseBenchError):
        noise_run.initial_solution(SOLUTION_LOG.replace("0.393108", "0.39x"))
    with pytest.raises(NoiseBenchError):
        noise_run.initial_solution(SOLUTION_LOG.replace("nbias                                 0.393108",
                                                        "nbias 0.1 0.2"))
    with pytest.raises(NoiseBenchError):
        noise_run.initial_solution(SOLUTION_LOG + SOLUTION_LOG)


# LO drive from the bench parameter

def test_lo_emf_of_the_available_power():
    # +6 dBm into 50 ohm is the bench include's 1.265 V peak EMF, +10 dBm 2 V
    assert noise_run.lo_emf(6) == pytest.approx(1.2619, abs=1e-4)
    assert noise_run.lo_emf(10) == pytest.approx(2.0, rel=1e-9)
    assert noise_run.lo_emf(10 + 20 * np.log10(2)) == pytest.approx(4.0, rel=1e-9)


def test_lo_power_sets_the_balun_source(monkeypatch):
    source = Device("vlo_vlo", ("lo", "vlo"), "lo_balun", ("lo_emf", "0"), "", "dc 0 sin(0 1.265 2.44g 0 0 0)")
    other = Device("rlo_rsrc", ("lo", "rsrc"), "lo_balun", ("lo_emf", "lo_primary"), "", "50")
    changed = noise_run.with_lo_power([source, other], 10)
    assert changed[0].parameters == "dc 0 sin(0 2.000000 2.44g 0 0 0)"
    assert changed[1] == other
    monkeypatch.delenv(noise_run.LO_POWER_VARIABLE, raising=False)
    assert noise_run.lo_power() is None
    for text, value in (("10", 10.0), (" -3.5 ", -3.5)):
        monkeypatch.setenv(noise_run.LO_POWER_VARIABLE, text)
        assert noise_run.lo_power() == value
    for text in ("ten", "25", "nan"):
        monkeypatch.setenv(noise_run.LO_POWER_VARIABLE, text)
        with pytest.raises(NoiseBenchError):
            noise_run.lo_power()
    with pytest.raises(NoiseBenchError):
        noise_run.with_lo_power([other], 10)
    with pytest.raises(NoiseBenchError):
        noise_run.with_lo_power([Device("vlo_vlo", ("lo", "vlo"), "lo_balun", ("a", "0"), "", "dc 0")], 10)


def write_noise_raw(path, grid, devices):
    """A noise plot with each source under its device's total, as ngspice writes it."""
    names = ["frequency"]
    columns = []
    for owner, sources in devices.items():
        names.append(owner)
        columns.append(sum(sources.values()))
        for suffix, density in sources.items():
            names.append(f"{owner}_{suffix}")
            columns.append(density)
    names.append("onoise_spectrum")
    columns.append(sum(sum(sources.values()) for sources in devices.values()))
    path.write_text(raw_text(names, [[f, *np.sqrt(columns)] for f in grid]))


def test_echoed_numbers_and_capacitance():
    log = "Note: op\ntail_impedance 1.0E+02 -5.0E+02\n"
    real, imaginary = noise_run.echoed(log, "tail_impedance", 2)
    assert (real, imaginary) == pytest.approx((100.0, -500.0))
    # 0.12 pF at 2.44 GHz beside 10 kohm: the real part does not move the capacitance
    admittance = 1 / 10e3 + 2j * np.pi * LO * 0.12e-12
    impedance = 1 / admittance
    assert noise_run.capacitance(impedance.real, impedance.imag, LO) == pytest.approx(0.12e-12, rel=1e-9)
    # an inductive tail reads negative, never as a capacitance
    assert noise_run.capacitance(0.0, 100.0, LO) < 0
    with pytest.raises(NoiseBenchError):
        noise_run.echoed(log + log, "tail_impedance", 2)
    with pytest.raises(NoiseBenchError):
        noise_run.echoed("tail_impedance 1.0E+02\n", "tail_impedance", 2)
    with pytest.raises(NoiseBenchError):
        noise_run.echoed("tail_impedance 1.0E+02 x\n", "tail_impedance", 2)
    with pytest.raises(NoiseBenchError):
        noise_run.echoed("tail_impedance nan 1\n", "tail_impedance", 2)
    with pytest.raises(NoiseBenchError):
        noise_run.capacitance(0.0, 0.0, LO)


# a resistor's 1/f source at its average current

def locm_resistor(nodes=("vcm", "g_p", "0")):
    return Device("xdut.xlocm.xrp", ("xdut", "xlocm", "xrp"), "bagel_locm", nodes, "rhigh", "")


def test_resistor_drops_only_for_held_resistor_flicker():
    voltages = {"vcm": np.array([0.4, 0.4]), "g_p": np.array([1.0, -0.2])}
    assert list(noise_phases.resistor_drops(locm_resistor(), "flicker", voltages)) == pytest.approx([-0.6, 0.6])
    assert list(noise_phases.resistor_drops(locm_resistor(("g_p", "vcm", "0")), "flicker", voltages)) == \
        pytest.approx([0.6, -0.6])
    assert noise_phases.resistor_drops(locm_resistor(), "thermal", voltages) is None
    switch = Device("xdut.xcore.xsw.xm1", ("xdut", "xcore", "xsw", "xm1"), "bagel_switch",
                    ("vcm", "g_p", "g_p", "0"), "sg13_lv_nmos", "")
    assert noise_phases.resistor_drops(switch, "flicker", voltages) is None
    load = Device("xdut.xcore.xload.xrp", ("xdut", "xcore", "xload", "xrp"), "bagel_load",
                  ("vdd", "if_p", "0"), "rppd", "")
    assert noise_phases.resistor_drops(load, "flicker", voltages) is None


def test_steady_current_keeps_its_density():
    transfers = np.array([[2.0 + 0j, 1.0], [1.0j, 3.0]])
    densities = np.abs(transfers) ** 2 * np.array([5.0, 1.0]) * 0.3 ** 2
    result = noise_phases.average_current_density(densities, transfers, np.array([0.3, 0.3]))
    assert result == pytest.approx(densities)


def test_current_that_swings_about_its_mean():
    # drops 0.1 and 0.5 V about a 0.3 V mean: each phase is taken at 0.3 V
    transfers = np.array([[2.0 + 0j], [1.0 + 1.0j]])
    coefficient = 7.0
    drops = np.array([0.1, 0.5])
    densities = np.abs(transfers) ** 2 * coefficient * drops[:, None] ** 2
    result = noise_phases.average_current_density(densities, transfers, drops)
    assert result[:, 0] == pytest.approx([4.0 * 7.0 * 0.09, 2.0 * 7.0 * 0.09])


def test_current_with_no_average_makes_no_noise():
    count = 64
    theta = 2 * np.pi * np.arange(count) / count
    drops = 0.6 * np.cos(theta)
    transfers = np.where(np.cos(theta) > 0, 1.6e4, 4.0).astype(complex)[:, None]
    densities = np.abs(transfers) ** 2 * 1e-24 * drops[:, None] ** 2
    result = noise_phases.average_current_density(densities, transfers, drops)
    assert np.all(result < 1e-30)


def test_resistor_without_drop_fails():
    with pytest.raises(NoiseBenchError):
        noise_phases.average_current_density(np.ones((2, 1)), np.ones((2, 1)), np.zeros(2))
    with pytest.raises(NoiseBenchError):
        noise_phases.average_current_density(np.ones((2, 1)), np.ones((2, 1)), np.ones(3))
