"""Overlap modes at the transient crossings, the ON search and the gate-transfer measurements."""
import numpy as np
import pytest

from benches import gate_transfer, noise_phases, overlap
from benches.noise_circuit import Device
from benches.noise_phases import NoiseBenchError

LO = 2.44e9
M3 = 1e-3


def lo_record(periods=20, step=7e-12):
    time = np.arange(0, periods / LO + step / 2, step)
    theta = 2 * np.pi * LO * time
    return time, theta


def switch_currents(theta):
    """Weak-inversion switches: M1 carries 5% of M3 at rising crossings and 1% at falling ones, M2 4% at both."""
    current_p = M3 * (0.03 + 0.02 * np.cos(theta)) * np.exp(8 * np.sin(theta))
    current_n = M3 * 0.04 * np.exp(-8 * np.sin(theta))
    return current_p, current_n


# crossings

def test_crossing_instants_of_a_sine():
    time, theta = lo_record()
    difference = 1.2 * np.sin(theta - 0.3)
    instants = overlap.crossing_instants(time, difference, 5 / LO, 15 / LO)
    expected = (0.3 / (2 * np.pi) + 0.5 * np.arange(40)) / LO
    expected = expected[(expected >= 5 / LO) & (expected <= 15 / LO)]
    assert len(instants) == 20
    assert instants == pytest.approx(expected, abs=0.2e-12)


def test_crossing_instants_fail_without_a_crossing_or_on_bad_input():
    time, theta = lo_record()
    with pytest.raises(NoiseBenchError):
        overlap.crossing_instants(time, 0.1 + 0 * theta, 5 / LO, 15 / LO)
    with pytest.raises(NoiseBenchError):
        overlap.crossing_instants(time, np.sin(theta), 5 / LO, 25 / LO)
    garbled = np.sin(theta)
    garbled[100] = np.nan
    with pytest.raises(NoiseBenchError):
        overlap.crossing_instants(time, garbled, 5 / LO, 15 / LO)
    with pytest.raises(NoiseBenchError):
        overlap.crossing_instants(time[:-1], np.sin(theta), 5 / LO, 15 / LO)


def test_crossing_shares_take_the_smaller_switch_at_each_crossing():
    time, theta = lo_record()
    gate_p, gate_n = 0.4 + 0.6 * np.sin(theta), 0.4 - 0.6 * np.sin(theta)
    current_p, current_n = switch_currents(theta)
    m3 = np.full_like(time, M3)
    shares = overlap.crossing_shares(time, gate_p, gate_n, current_p, current_n, m3, 4.9 / LO, 15.1 / LO)
    assert len(shares) == 21
    assert sorted(set(np.round(shares, 4))) == pytest.approx([0.01, 0.04])
    assert overlap.worst_share(shares, on=False) == pytest.approx(0.04, abs=1e-4)
    assert overlap.worst_share(shares, on=True) == pytest.approx(0.01, abs=1e-4)
    # the switches swapped give the same shares
    swapped = overlap.crossing_shares(time, gate_n, gate_p, current_n, current_p, m3, 4.9 / LO, 15.1 / LO)
    assert swapped == pytest.approx(shares)
    # the share is of M3's whole current, not of half of it
    halved = overlap.crossing_shares(time, gate_p, gate_n, current_p, current_n, 2 * m3, 4.9 / LO, 15.1 / LO)
    assert overlap.worst_share(halved, on=False) == pytest.approx(0.02, abs=1e-4)
    with pytest.raises(NoiseBenchError):
        overlap.crossing_shares(time, gate_p, gate_n, current_p, current_n, 0 * m3, 4.9 / LO, 15.1 / LO)


def test_worst_share_in_both_orders():
    for shares in ([0.01, 0.30, 0.02], [0.30, 0.02, 0.01]):
        assert overlap.worst_share(shares, on=False) == pytest.approx(0.30)
        assert overlap.worst_share(shares, on=True) == pytest.approx(0.01)
    with pytest.raises(NoiseBenchError):
        overlap.worst_share([], on=False)
    with pytest.raises(NoiseBenchError):
        overlap.worst_share([0.1, float("nan")], on=True)


def test_check_mode_holds_each_mode_to_its_claim():
    assert overlap.check_mode("OFF mode", 0.049, on=False) == 0.049
    assert overlap.check_mode("ON mode", 0.26, on=True) == 0.26
    with pytest.raises(NoiseBenchError):
        overlap.check_mode("OFF mode", 0.051, on=False)
    with pytest.raises(NoiseBenchError):
        overlap.check_mode("ON mode", 0.24, on=True)
    with pytest.raises(NoiseBenchError):
        overlap.check_mode("ON mode", float("nan"), on=True)


def test_lowest_conducting_level_leaves_out_the_crossings():
    time, theta = lo_record()
    current_p, current_n = switch_currents(theta)
    m3 = np.full_like(time, M3)
    # 0.25 V dips at the crossings, 0.40 V lowest while a switch conducts
    tail = 0.45 - 0.2 * np.cos(theta) ** 64 - 0.05 * np.sin(theta) ** 2
    level = overlap.lowest_conducting_level(time, tail, current_p, current_n, m3, 5 / LO, 15 / LO)
    conducting = np.maximum(current_p, current_n) > 0.5 * M3
    inside = (time >= 5 / LO) & (time <= 15 / LO)
    assert level == pytest.approx(tail[conducting & inside].min())
    assert 0.38 < level < 0.42
    assert tail[inside].min() < 0.26
    with pytest.raises(NoiseBenchError):
        overlap.lowest_conducting_level(time, tail, 1e-3 * current_p, 1e-3 * current_n, m3, 5 / LO, 15 / LO)


# search

def test_secant_search_reaches_a_rising_target():
    calls = []

    def share(vcm):
        calls.append(vcm)
        return 2.0 * (vcm - 0.5)

    tried = overlap.secant_search(share, 0.6, 0.7, 0.30, 0.01, 4, (0.0, 1.2))
    assert len(tried) == 3
    assert tried[-1][0] == pytest.approx(0.65)
    assert overlap.nearest(tried, 0.30)[1] == pytest.approx(0.30)


def test_secant_search_keeps_inside_its_bracket_and_steps_off_a_flat():
    # a step: flat at zero below 0.62 V, then steep
    def share(vcm):
        return 0.0 if vcm < 0.62 else 0.5

    tried = overlap.secant_search(share, 0.5, 0.55, 0.30, 0.01, 6, (0.0, 1.2))
    xs = [x for x, _ in tried]
    assert xs[:3] == pytest.approx([0.5, 0.55, 0.6])
    assert xs[3] > 0.62 or xs[3] == pytest.approx(0.6 + 0.05)
    below = max(x for x, value in tried if value < 0.3)
    above = min(x for x, value in tried if value > 0.3)
    assert below < 0.62 <= above
    assert len(tried) == 6


def test_secant_search_falling_toward_its_bounds():
    tried = overlap.secant_search(lambda x: 50 * x, 20e-6, 21e-6, 0.9e-3, 0.5e-5, 4, (10e-6, 30e-6))
    assert tried[-1][0] == pytest.approx(18e-6)


def test_secant_search_refuses_bad_starts_and_values():
    with pytest.raises(NoiseBenchError):
        overlap.secant_search(lambda x: x, 0.6, 0.6, 0.3, 0.01, 4, (0.0, 1.2))
    with pytest.raises(NoiseBenchError):
        overlap.secant_search(lambda x: x, 0.6, 1.3, 0.3, 0.01, 4, (0.0, 1.2))
    with pytest.raises(NoiseBenchError):
        overlap.secant_search(lambda x: x, 0.6, 0.7, 0.3, 0.01, 1, (0.0, 1.2))
    with pytest.raises(NoiseBenchError):
        overlap.secant_search(lambda x: float("nan"), 0.6, 0.7, 0.3, 0.01, 4, (0.0, 1.2))


def test_nearest_acceptable_point():
    tried = [(0.6, 0.24), (0.7, 0.45), (0.65, 0.27)]
    assert overlap.nearest(tried, 0.25) == (0.6, 0.24)
    assert overlap.nearest(tried, 0.25, lambda share: share >= 0.25) == (0.65, 0.27)
    assert overlap.nearest(list(reversed(tried)), 0.25, lambda share: share >= 0.25) == (0.65, 0.27)
    with pytest.raises(NoiseBenchError):
        overlap.nearest(tried, 0.25, lambda share: share >= 0.5)


# gate transfer

def locm_devices():
    return [
        Device("xxlocm_xcp", ("xlocm", "xcp"), "bagel_locm", ("lo_p", "g_p"), "cap_cmim", "w=26u l=26u"),
        Device("xxlocm_xrp", ("xlocm", "xrp"), "bagel_locm", ("vcm", "g_p", "0"), "rhigh", "w=1u l=2u"),
        Device("xxlocm_xrn", ("xlocm", "xrn"), "bagel_locm", ("vcm", "g_n", "0"), "rhigh", "w=1u l=2u"),
        Device("xxlocm_xmr", ("xlocm", "xmr"), "bagel_locm", ("vcm", "vcm", "0", "0"), "sg13_lv_nmos", ""),
        Device("xxcore_xsw_xm1", ("xcore", "xsw", "xm1"), "bagel_switch", ("if_p", "g_p", "tail", "0"),
               "sg13_lv_nmos", ""),
        Device("cwire_g_p", ("cwire_g_p",), "bagel", ("g_p", "0"), "", "20f"),
    ]


def test_tones_sit_between_the_cm_network_and_the_gates():
    devices = gate_transfer.with_tones(locm_devices(), {"g_p": 1e6, "g_n": 2e6}, 1e-3)
    lines = [device.line() for device in devices]
    assert "xxlocm_xcp lo_p g_p_cm cap_cmim w=26u l=26u" in lines
    assert "xxlocm_xrn vcm g_n_cm 0 rhigh w=1u l=2u" in lines
    assert "xxlocm_xmr vcm vcm 0 0 sg13_lv_nmos" in lines
    assert "xxcore_xsw_xm1 if_p g_p tail 0 sg13_lv_nmos" in lines
    assert "cwire_g_p g_p 0 20f" in lines
    phases = {gate: f"{gate_transfer.tone_phase(frequency):.6f}" for gate, frequency in (("g_p", 1e6), ("g_n", 2e6))}
    assert f"vtone_p g_p g_p_cm dc 0 ac 0 sin(0 1.000000e-03 1.000000e+06 0 0 {phases['g_p']})" in lines
    assert f"vtone_n g_n g_n_cm dc 0 ac 0 sin(0 1.000000e-03 2.000000e+06 0 0 {phases['g_n']})" in lines
    with pytest.raises(NoiseBenchError):
        gate_transfer.with_tones(locm_devices()[4:], {"g_p": 1e6, "g_n": 2e6}, 1e-3)


def test_tones_pass_zero_in_the_middle_of_the_frozen_window():
    middle = gate_transfer.WINDOW_MIDDLE
    # the window's middle is 50 LO periods before the end of settle and record
    assert middle * LO == pytest.approx(gate_transfer.SETTLE_PERIODS + gate_transfer.RECORD_PERIODS - 50)
    for frequency in (1e6, 2e6, 3.7e6):
        phase = np.radians(gate_transfer.tone_phase(frequency))
        assert abs(np.sin(2 * np.pi * frequency * middle + phase)) < 1e-9
        # a quarter period earlier the tone is at its full amplitude, of either sign
        assert abs(np.sin(2 * np.pi * frequency * (middle - 0.25 / frequency) + phase)) == pytest.approx(1.0)
    # 1 MHz at 1.25 us: 450 degrees, so the phase is -450 modulo 180
    assert gate_transfer.tone_phase(1e6, 1.25e-6) == pytest.approx(90.0)
    with pytest.raises(NoiseBenchError):
        gate_transfer.tone_phase(0.0)


def test_transient_transfer_reads_each_gate_at_its_own_tone():
    step = 1e-10
    time = np.arange(0, 1.4e-6 + step / 2, step)
    ripple = 4e-3 * np.sin(2 * np.pi * LO * time)
    if_p = 0.9 + 2e-3 + 0.45e-3 * np.sin(2 * np.pi * 1e6 * time) + 0.15e-3 * np.cos(2 * np.pi * 2e6 * time) + ripple
    if_n = 0.9 - 0.45e-3 * np.sin(2 * np.pi * 1e6 * time) - 0.15e-3 * np.cos(2 * np.pi * 2e6 * time) - ripple
    found = gate_transfer.transient_transfer(time, if_p, if_n, {"g_p": 1e6, "g_n": 2e6}, 0.4e-6, 1.4e-6, 1e-3)
    assert found["g_p"] == pytest.approx(0.9, rel=2e-3)
    assert found["g_n"] == pytest.approx(0.3, rel=2e-3)
    with pytest.raises(NoiseBenchError):
        gate_transfer.transient_transfer(time, if_p, if_n, {"g_p": 1e6}, 0.5e-6, 1.4e-6, 1e-3)
    with pytest.raises(NoiseBenchError):
        gate_transfer.transient_transfer(time, if_p, if_n, {"g_p": 1e6}, 0.4e-6, 1.4e-6, 0.0)


def test_coherent_transfer_of_a_sign_that_alternates_is_zero():
    count = noise_phases.PHASE_COUNT
    half = np.where(np.arange(count) < count // 2, 0.8, 0.0).astype(complex)
    alternating = np.where(np.arange(count) % 2 == 0, 0.8, -0.8).astype(complex)
    found = gate_transfer.coherent_transfer({"g_p": half, "g_n": alternating})
    assert found["g_p"] == pytest.approx(0.4)
    assert found["g_n"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(NoiseBenchError):
        gate_transfer.coherent_transfer({"g_p": half[:-1]})
    with pytest.raises(NoiseBenchError):
        gate_transfer.coherent_transfer({"g_p": np.full(count, np.nan)})


def test_frozen_transfers_read_back_per_gate(tmp_path):
    count = noise_phases.PHASE_COUNT
    for gate, frequency, value in (("g_p", 1e6, 0.3 - 0.1j), ("g_n", 2e6, -0.2 + 0.05j)):
        rows = [f"{frequency:.10e} {value.real * (k + 1):.10e} {value.imag:.10e}" for k in range(count)]
        (tmp_path / f"transfer_{gate}.txt").write_text("\n".join(rows) + "\n")
    transfers = gate_transfer.read_frozen(tmp_path, {"g_p": 1e6, "g_n": 2e6})
    assert transfers["g_p"][0] == pytest.approx(0.3 - 0.1j)
    assert transfers["g_p"][63] == pytest.approx(64 * 0.3 - 0.1j)
    assert transfers["g_n"][1] == pytest.approx(-0.4 + 0.05j)
    with pytest.raises(NoiseBenchError):
        gate_transfer.read_frozen(tmp_path, {"g_p": 2e6})
    (tmp_path / "transfer_g_n.txt").write_text("2e6 0.1\n" * count)
    with pytest.raises(NoiseBenchError):
        gate_transfer.read_frozen(tmp_path, {"g_n": 2e6})
    with pytest.raises(NoiseBenchError):
        gate_transfer.read_frozen(tmp_path, {"g_x": 2e6})


def test_current_at_a_crossing_follows_an_exponential():
    time = np.array([0.0, 10e-12, 20e-12])
    current = np.array([1e-6, 10e-6, 100e-6])
    assert overlap.current_at(np.array([5e-12, 15e-12]), time, current) == pytest.approx([10**-5.5, 10**-4.5])
    # a sign change falls back to a straight line
    signed = np.array([-1e-6, 1e-6, 3e-6])
    assert overlap.current_at(np.array([5e-12, 15e-12]), time, signed) == pytest.approx([0.0, np.sqrt(3) * 1e-6])


# ON reference search, with the transients stood in for by known functions

class FakeSettled:
    def __init__(self, share, supply):
        self.crossing_shares = np.array([share, share + 0.05])
        self.supply_average = supply
        self.phases = {"vcm": np.full(noise_phases.PHASE_COUNT, 0.55)}

    def share(self, mode):
        return overlap.worst_share(self.crossing_shares, mode.on)


def fake_bench(monkeypatch, share_of_vcm, supply_of_ibias):
    from benches import noise_run
    runs = []

    def bench_devices(cells, mode, ibias):
        return (mode, ibias)

    def transient(header, devices, folder, name):
        mode, ibias = devices
        runs.append((mode.vcm, ibias))
        return FakeSettled(share_of_vcm(mode.vcm), supply_of_ibias(ibias, mode.vcm))

    monkeypatch.setattr(noise_run, "bench_devices", bench_devices)
    monkeypatch.setattr(noise_run, "transient", transient)
    return noise_run, runs


def test_on_search_meets_the_mode_and_the_current(monkeypatch):
    # share rises 1.5 per volt from 0.7 V; supply is proportional to ibias, 2% high at 20 uA
    noise_run, runs = fake_bench(monkeypatch, lambda vcm: max(0.0, 1.5 * (vcm - 0.7)),
                                 lambda ibias, vcm: 1.02e-3 * ibias / 20e-6)
    off = FakeSettled(0.01, 1.0e-3)
    reference = noise_run.search_on_reference(None, None, "folder", 1.2, off, say=lambda line: None)
    assert reference.mode.on
    assert reference.settled.share(reference.mode) >= overlap.ON_SHARE_LIMIT
    assert reference.mode.vcm == pytest.approx(0.9, abs=0.04 / 1.5)
    assert reference.ibias == pytest.approx(20e-6 / 1.02, rel=0.005)
    assert abs(reference.current_error) <= 0.01
    assert len(runs) <= 6


def test_on_search_without_on_overlap_returns_its_best_for_the_check(monkeypatch):
    # the share stays under 25% up to the highest vcm that the search may drive
    noise_run, runs = fake_bench(monkeypatch, lambda vcm: 0.15 * vcm, lambda ibias, vcm: 1.0e-3 * ibias / 20e-6)
    off = FakeSettled(0.01, 1.0e-3)
    reference = noise_run.search_on_reference(None, None, "folder", 1.2, off, say=lambda line: None)
    assert reference.mode.vcm == pytest.approx(1.2 + noise_run.ON_VCM_ABOVE_SUPPLY)
    with pytest.raises(NoiseBenchError):
        overlap.check_mode("the ON reference", reference.settled.share(reference.mode), on=True)


def test_on_search_fails_where_the_current_cannot_be_matched(monkeypatch):
    noise_run, _ = fake_bench(monkeypatch, lambda vcm: 0.3, lambda ibias, vcm: 2.0e-3)
    off = FakeSettled(0.01, 1.0e-3)
    with pytest.raises(NoiseBenchError):
        noise_run.search_on_reference(None, None, "folder", 1.2, off, say=lambda line: None)


def test_on_search_takes_a_good_first_run_and_makes_no_transient(monkeypatch):
    noise_run, runs = fake_bench(monkeypatch, lambda vcm: 0.30, lambda ibias, vcm: 1.0e-3 * ibias / 20e-6)
    vcm, ibias = noise_run.on_guess(1.2)
    assert vcm == pytest.approx(1.2 + noise_run.ON_VCM_GUESS_ABOVE_SUPPLY)
    first = FakeSettled(0.30, 1.0e-3 * 1.002)
    reference = noise_run.search_on_reference(None, None, "folder", 1.2, FakeSettled(0.01, 1.0e-3),
                                              say=lambda line: None, first=("toned", first))
    assert runs == []
    assert reference.settled is first and reference.devices == "toned"
    assert (reference.mode.vcm, reference.ibias) == (vcm, ibias)


def test_on_search_moves_off_a_poor_first_run(monkeypatch):
    # the first run draws 3% too much, so ibias steps down at the guessed vcm
    noise_run, runs = fake_bench(monkeypatch, lambda vcm: 0.30, lambda ibias, vcm: 1.03e-3 * ibias / 17.44e-6)
    vcm, ibias = noise_run.on_guess(1.2)
    first = FakeSettled(0.30, 1.03e-3)
    reference = noise_run.search_on_reference(None, None, "folder", 1.2, FakeSettled(0.01, 1.0e-3),
                                              say=lambda line: None, first=("toned", first))
    assert runs and all(run_vcm == vcm for run_vcm, _ in runs)
    assert reference.settled is not first
    assert reference.ibias == pytest.approx(ibias / 1.03, rel=0.005)
