"""OFF overlap against the same core rebiased into ON overlap at equal supply current (LPTV estimates)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import noise_phases, noise_run, overlap, simulation  # noqa: E402

CONTRIBUTOR_SHARE = 0.01


def summary(name, result):
    estimate = result.estimate
    lines = [f"# LPTV estimate from {estimate.phase_count} frozen phases, {name} overlap: "
             f"DSB noise figure {estimate.nf_dsb_db:.3f} dB at 100 kHz"]
    lines += noise_run.contributor_lines(estimate, f"{name} overlap, contributors", CONTRIBUTOR_SHARE)
    lines.append(noise_run.bounded_line(result, f"{name} overlap: "))
    shares = noise_phases.crossing_shares(result.settled.phases["g_p"], result.settled.phases["g_n"],
                                          *result.currents.T)
    lines += [f"# {name} overlap, frozen gate crossing at phase {k}: the smaller switch carries "
              f"{100 * share:.3g}% of M3 (not the mode's definition)" for k, share in shares.items()]
    return lines


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]
    cells = noise_run.library()

    # OFF overlap
    off_mode = noise_run.OFF
    off_devices = noise_run.bench_devices(cells, off_mode, noise_run.IBIAS)
    print(noise_run.lo_line())
    off_settled = noise_run.transient(header, off_devices, folder / "off", "settle")
    off_share = off_settled.share(off_mode)
    print(f"# OFF overlap: crossing share {100 * off_share:.2f}%, supply {off_settled.supply_average * 1e3:.4f} mA")

    # ON reference at equal supply current
    reference = noise_run.search_on_reference(header, cells, folder / "on", run["vdd"], off_settled)
    on_mode, on_settled = reference.mode, reference.settled
    on_share = on_settled.share(on_mode)

    off = noise_run.frozen_estimate(header, cells, off_devices, off_settled, off_mode, noise_run.IBIAS,
                                    folder / "off" / "phases")
    on = noise_run.frozen_estimate(header, cells, reference.devices, on_settled, on_mode, reference.ibias,
                                   folder / "on" / "phases")

    print(f"# OFF overlap: ibias {noise_run.IBIAS * 1e6:.1f} uA, supply {off_settled.supply_average * 1e3:.4f} mA, "
          f"M3 {off_settled.m3_average * 1e3:.4f} mA, vcm {off_settled.phases['vcm'].mean():.4f} V from the replica")
    print(f"# ON overlap: vcm {on_mode.vcm:.4f} V through the bias resistors, ibias {reference.ibias * 1e6:.4f} uA, "
          f"supply {on_settled.supply_average * 1e3:.4f} mA ({100 * reference.current_error:+.3f}%), "
          f"M3 {on_settled.m3_average * 1e3:.4f} mA, {len(reference.runs)} search transients")
    print("\n".join(summary("OFF", off) + summary("ON", on)))
    print(f"# transient: the smaller switch's share of M3 at the worst gate crossing of the last "
          f"{noise_run.WINDOW_PERIODS} LO periods (OFF at most {100 * overlap.OFF_SHARE_LIMIT:g}%, "
          f"ON at least {100 * overlap.ON_SHARE_LIMIT:g}%)")
    print(f"off_crossing_share_pct = {100 * off_share:.4f}")
    print(f"on_crossing_share_pct = {100 * on_share:.4f}")
    print("# ON reference: vcm from the bench and ibias at equal supply current")
    print(f"on_vcm_v = {on_mode.vcm:.4f}")
    print(f"on_ibias_ua = {reference.ibias * 1e6:.4f}")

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
    # both modes are checked once every figure is printed
    overlap.check_mode("OFF mode", off_share, on=False)
    overlap.check_mode("the ON reference", on_share, on=True)


if __name__ == "__main__":
    noise_run.run_bench(main, "noise_modes")
