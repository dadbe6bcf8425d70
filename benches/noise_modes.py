"""OFF overlap against the same core rebiased into ON overlap at equal supply current (LPTV estimates)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import noise_phases, noise_run, simulation  # noqa: E402

# ON overlap: vcm at mid-supply keeps the gates inside the supply at the LO peak
# while both switches conduct at each crossing.
VCM_FRACTION = 0.5
BRACKET = (0.6 * noise_run.IBIAS, 1.2 * noise_run.IBIAS)
STEPS = 7
CURRENT_TOLERANCE = 0.01
# With both gates at vcm and the tail at ground, each switch must be able to carry
# half of M3 in ON overlap, against at most 5% in OFF overlap.
ON_OVERLAP_SHARE = 0.5
CONTRIBUTOR_SHARE = 0.01


def summary(name, result):
    estimate = result.estimate
    lines = [f"# LPTV estimate from {estimate.phase_count} frozen phases, {name} overlap: "
             f"DSB noise figure {estimate.nf_dsb_db:.3f} dB at 100 kHz"]
    lines += noise_run.contributor_lines(estimate, f"{name} overlap, contributors", CONTRIBUTOR_SHARE)
    shares = noise_phases.crossing_shares(result.settled.phases["g_p"], result.settled.phases["g_n"],
                                          *result.currents.T)
    lines += [f"# {name} overlap, frozen gate crossing at phase {k}: the smaller switch carries "
              f"{100 * share:.3g}% of M3" for k, share in shares.items()]
    return lines


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]
    cells = noise_run.library()

    # OFF overlap
    off_devices = noise_run.bench_devices(cells, noise_run.OFF, noise_run.IBIAS)
    off_settled = noise_run.transient(header, off_devices, folder / "off", "settle")
    off = noise_run.frozen_estimate(header, cells, off_devices, off_settled, noise_run.OFF,
                                    noise_run.IBIAS, folder / "off" / "phases")

    # ON overlap, ibias trimmed to the OFF supply current
    on_mode = noise_run.Mode("on", VCM_FRACTION * run["vdd"])
    runs = {}

    def supply(ibias):
        devices = noise_run.bench_devices(cells, on_mode, ibias)
        settled = noise_run.transient(header, devices, folder / "on", f"settle_{len(runs)}")
        runs[ibias] = (devices, settled)
        print(f"# ON overlap at ibias {ibias * 1e6:.4f} uA: supply {settled.supply_average * 1e3:.4f} mA")
        return settled.supply_average

    ibias, current, _ = noise_phases.bisect(supply, *BRACKET, off_settled.supply_average, STEPS)
    error = noise_phases.matched(current, off_settled.supply_average, CURRENT_TOLERANCE)
    on_devices, on_settled = runs[ibias]
    on = noise_run.frozen_estimate(header, cells, on_devices, on_settled, on_mode, ibias,
                                   folder / "on" / "phases")

    print(f"# OFF overlap: ibias {noise_run.IBIAS * 1e6:.1f} uA, supply {off_settled.supply_average * 1e3:.4f} mA, "
          f"M3 {off_settled.m3_average * 1e3:.4f} mA")
    print(f"# ON overlap: vcm {on_mode.vcm:.3f} V through the rhigh resistors, ibias {ibias * 1e6:.4f} uA, "
          f"supply {on_settled.supply_average * 1e3:.4f} mA ({100 * error:+.3f}%), "
          f"M3 {on_settled.m3_average * 1e3:.4f} mA")
    print("\n".join(summary("OFF", off) + summary("ON", on)))
    print("# smaller switch current with both gates at vcm and the tail at ground, over the transient's M3")
    print(f"off_overlap_share_pct = {100 * off.overlap_share:.4f}")
    print(f"on_overlap_share_pct = {100 * on.overlap_share:.4f}")
    if on.overlap_share < ON_OVERLAP_SHARE:
        raise noise_phases.NoiseBenchError(
            f"vcm {on_mode.vcm:.3f} V is not ON overlap: with the tail at ground a switch carries "
            f"{100 * on.overlap_share:.1f}% of M3")

    band = "output noise from 10 kHz to 1 MHz"
    print(f"# LPTV estimate, OFF overlap, {band}")
    print(f"off_out_noise_uv = {off.estimate.out_noise_uv:.4f}")
    print(f"# LPTV estimate, ON overlap at equal supply current, {band}")
    print(f"on_out_noise_uv = {on.estimate.out_noise_uv:.4f}")
    print("# M3 current averaged over the frozen phases, over the transient average")
    print(f"off_current_ratio = {off.current_ratio:.4f}")
    print(f"on_current_ratio = {on.current_ratio:.4f}")
    print(f"# LPTV estimate, {band}, ON overlap less OFF overlap")
    print(f"advantage_db = {noise_run.decibels(on.estimate.out_noise_uv / off.estimate.out_noise_uv):.4f}")


if __name__ == "__main__":
    noise_run.run_bench(main, "noise_modes")
