"""Gate-to-IF transfer in OFF overlap and in the ON reference: transient with the LO running, and frozen phases."""
import dataclasses
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import noise_circuit, noise_phases, noise_run, overlap, simulation  # noqa: E402

TONE_AMPLITUDE = 1e-3
# One 1 us record holds whole periods of both tones and of the LO (2440 periods).
RECORD_PERIODS = 2440
# 100 ns before the record: with the same tone phases over the record, every figure reads
# as it did after 400 ns (tt, extracted core); shares and supply come from the record's end.
SETTLE_PERIODS = 244
# Each tone passes zero at the middle of the window from which the frozen phases are taken,
# so the held gates carry no tone offset: 1 mV on one gate moves its frozen transfer by 2 to 3%.
WINDOW_MIDDLE = (SETTLE_PERIODS + RECORD_PERIODS - noise_run.WINDOW_PERIODS / 2) / simulation.LO_FREQUENCY
TONES = {"g_p": 1e6, "g_n": 2e6}


@dataclass(frozen=True)
class Transfer:
    transient: dict
    frozen: dict
    settled: object


def tone_source(gate):
    return f"vtone_{gate[-1]}"


def tone_phase(frequency, zero=WINDOW_MIDDLE):
    """The sine's phase in degrees at t = 0 that puts a zero crossing of it at t = zero."""
    if not frequency > 0 or not zero >= 0:
        raise noise_phases.NoiseBenchError(f"no tone phase for {frequency} Hz with a zero at {zero} s")
    return (-360.0 * frequency * zero) % 180.0


def with_tones(devices, tones=TONES, amplitude=TONE_AMPLITUDE):
    """A tone source in series with each switch gate, between the LO CM network and the gate.

    The LO CM devices that end on a gate are moved to the gate's network side (g_p_cm);
    the switch, its wire load and everything else stay on the gate.
    """
    moved = []
    for device in devices:
        if device.block == "bagel_locm" and set(device.nodes) & set(tones):
            nodes = tuple(f"{node}_cm" if node in tones else node for node in device.nodes)
            device = dataclasses.replace(device, nodes=nodes)
        moved.append(device)
    if not any(f"{gate}_cm" in device.nodes for device in moved for gate in tones):
        raise noise_phases.NoiseBenchError("no LO CM device ends on a switch gate")
    for gate, frequency in tones.items():
        name = tone_source(gate)
        moved.append(noise_circuit.Device(name, (name,), "stimulus", (gate, f"{gate}_cm"), "",
                                          f"dc 0 ac 0 sin(0 {amplitude:.6e} {frequency:.6e} 0 0 "
                                          f"{tone_phase(frequency):.6f})"))
    return moved


def transient_transfer(time, if_p, if_n, tones, start, stop, amplitude=TONE_AMPLITUDE):
    """|differential IF tone| / tone amplitude at each gate's own frequency, over a window of whole periods."""
    if not amplitude > 0:
        raise noise_phases.NoiseBenchError(f"the tone amplitude must be positive, not {amplitude}")
    difference = np.asarray(if_p, dtype=float) - np.asarray(if_n, dtype=float)
    try:
        return {gate: measure.tone(time, difference, frequency, start, stop)[0] / amplitude
                for gate, frequency in tones.items()}
    except measure.MeasureError as error:
        raise noise_phases.NoiseBenchError(f"IF tone: {error}") from None


def coherent_transfer(transfers):
    """|mean over phases of the complex frozen transfer|, per gate."""
    result = {}
    for gate, values in transfers.items():
        values = np.asarray(values, dtype=complex)
        if values.ndim != 1 or len(values) != noise_phases.PHASE_COUNT or not np.all(np.isfinite(values)):
            raise noise_phases.NoiseBenchError(f"{gate}: give a finite transfer at each of the "
                                               f"{noise_phases.PHASE_COUNT} phases")
        result[gate] = float(abs(values.mean()))
    return result


def frozen_deck(header, devices, settled, mode, tones=TONES):
    held, extra = noise_run.hold_lines(settled, mode)
    control = ["set filetype=ascii", "set appendwrite", "save v(if_p) v(if_n)"]
    for k in range(noise_phases.PHASE_COUNT):
        control += noise_run.hold_phase(held, k)
        for gate, frequency in tones.items():
            source = tone_source(gate)
            control += [
                f"alter @{source}[acmag] = 1",
                f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                "let transfer = v(if_p) - v(if_n)",
                f"wrdata transfer_{gate}.txt transfer",
                f"alter @{source}[acmag] = 0",
                "destroy all",
            ]
    return noise_run.flat_deck("* BAGEL frozen gate transfer", header, devices, extra, control)


def read_frozen(folder, tones=TONES):
    """Each gate's complex transfer at every phase, from the appended wrdata files."""
    transfers = {}
    for gate, frequency in tones.items():
        rows = noise_phases.read_transfers(pathlib.Path(folder) / f"transfer_{gate}.txt",
                                           noise_phases.PHASE_COUNT, [frequency])
        transfers[gate] = rows[:, 0]
    return transfers


def measure_mode(header, devices, mode, folder):
    """Tone transient and frozen transfer of one mode."""
    folder = pathlib.Path(folder)
    stop_periods = SETTLE_PERIODS + RECORD_PERIODS
    settled = noise_run.transient(header, devices, folder, "tones", stop_periods, keep=("v(if_p)", "v(if_n)"))
    stop = stop_periods / simulation.LO_FREQUENCY
    start = stop - RECORD_PERIODS / simulation.LO_FREQUENCY
    transient = transient_transfer(settled.time, settled.wave["v(if_p)"], settled.wave["v(if_n)"], TONES,
                                   start, stop)
    for path in folder.glob("transfer_g_*.txt"):
        path.unlink()
    simulation.run(frozen_deck(header, devices, settled, mode), folder, "frozen")
    frozen = coherent_transfer(read_frozen(folder))
    return Transfer(transient, frozen, settled)


def mean(values):
    return float(np.mean(list(values.values())))


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]
    cells = noise_run.library()

    # OFF overlap
    off_mode = noise_run.OFF
    off_devices = with_tones(noise_run.bench_devices(cells, off_mode, noise_run.IBIAS))
    print(noise_run.lo_line())
    off = measure_mode(header, off_devices, off_mode, folder / "off")
    off_share = off.settled.share(off_mode)
    print(f"# OFF overlap: crossing share {100 * off_share:.2f}%, supply {off.settled.supply_average * 1e3:.4f} mA")

    # ON reference at equal supply current: the tone run at the first guess is the search's first
    # transient, and the tones are run again only where the search moves away from it.
    vcm, ibias = noise_run.on_guess(run["vdd"])
    guess_devices = noise_run.bench_devices(cells, noise_run.Mode("on", vcm), ibias)
    on = measure_mode(header, with_tones(guess_devices), noise_run.Mode("on", vcm), folder / "on")
    reference = noise_run.search_on_reference(header, cells, folder / "search", run["vdd"], off.settled,
                                              first=(guess_devices, on.settled))
    if reference.settled is not on.settled:
        on = measure_mode(header, with_tones(reference.devices), reference.mode, folder / "on_searched")
    on_share = on.settled.share(reference.mode)

    print(f"# OFF overlap: ibias {noise_run.IBIAS * 1e6:.1f} uA, supply {off.settled.supply_average * 1e3:.4f} mA, "
          f"vcm {off.settled.phases['vcm'].mean():.4f} V from the replica")
    print(f"# ON overlap: vcm {reference.mode.vcm:.4f} V, ibias {reference.ibias * 1e6:.4f} uA, "
          f"supply {on.settled.supply_average * 1e3:.4f} mA in the tone run "
          f"({100 * (on.settled.supply_average / off.settled.supply_average - 1):+.3f}%), "
          f"{len(reference.runs) - 1} search transients after the tone run at the first guess")
    print(f"# transient: the smaller switch's share of M3 at the worst gate crossing "
          f"(OFF at most {100 * overlap.OFF_SHARE_LIMIT:g}%, ON at least {100 * overlap.ON_SHARE_LIMIT:g}%)")
    print(f"off_crossing_share_pct = {100 * off_share:.4f}")
    print(f"on_crossing_share_pct = {100 * on_share:.4f}")
    tones = ", ".join(f"{TONES[gate] / 1e6:g} MHz on {gate}" for gate in TONES)
    print(f"# gate-to-IF transfer in V/V of a {TONE_AMPLITUDE * 1e3:g} mV tone in series with each gate ({tones}); "
          "per gate, and the mean of the two gates")
    for name, result in (("off", off), ("on", on)):
        for method in ("transient", "frozen"):
            values = getattr(result, method)
            source = ("transient with the LO running, last 1 us" if method == "transient"
                      else f"coherent mean over {noise_phases.PHASE_COUNT} frozen phases")
            print(f"# {name.upper()} overlap, {source}")
            for gate, value in values.items():
                print(f"{name}_transfer_{method}_{gate} = {value:.4f}")
            print(f"{name}_transfer_{method} = {mean(values):.4f}")
    print("# transient, mean of the two gates, 20 log10(ON transfer / OFF transfer)")
    print(f"gate_advantage_db = {noise_run.decibels(mean(on.transient) / mean(off.transient)):.4f}")
    # both modes are checked once every figure is printed
    overlap.check_mode("OFF mode", off_share, on=False)
    overlap.check_mode("the ON reference in its tone run", on_share, on=True)


if __name__ == "__main__":
    noise_run.run_bench(main, "gate_transfer")
