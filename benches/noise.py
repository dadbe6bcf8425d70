"""LPTV noise estimate of the receive state from 64 frozen LO phases (OFF overlap)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import noise_phases, noise_run, simulation  # noqa: E402


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]
    cells = noise_run.library()
    devices = noise_run.bench_devices(cells, noise_run.OFF, noise_run.IBIAS)
    for local in noise_phases.RF_SIDE:
        noise_run.find(devices, "bagel_gm", local)

    settled = noise_run.transient(header, devices, folder, "settle")
    result = noise_run.frozen_estimate(header, cells, devices, settled, noise_run.OFF, noise_run.IBIAS,
                                       folder / "phases")

    print(f"# transient over the last {noise_run.WINDOW_PERIODS} LO periods: "
          f"M3 {settled.m3_average * 1e3:.4f} mA, supply {settled.supply_average * 1e3:.4f} mA, "
          f"tail {settled.tail_average:.4f} V, IF {settled.if_average['if_p']:.4f} V "
          f"and {settled.if_average['if_n']:.4f} V")
    estimate = result.estimate
    label = f"# LPTV estimate from {estimate.phase_count} frozen phases"
    print(f"{label}, DSB noise figure at 100 kHz")
    print(f"nf_dsb_db = {estimate.nf_dsb_db:.4f}")
    print(f"{label}, output noise from 10 kHz to 1 MHz")
    print(f"out_noise_uv = {estimate.out_noise_uv:.4f}")
    print("\n".join(noise_run.contributor_lines(estimate, f"{result.sources} source groups")))
    print("# M3 current averaged over the frozen phases, over the transient average")
    print(f"m3_current_ratio = {result.current_ratio:.4f}")
    m1, m2, m3 = result.currents[0]
    print("# frozen operating point at the 0 degree LO phase")
    print(f"m1_current_ua = {m1 * 1e6:.4f}")
    print(f"m2_current_ua = {m2 * 1e6:.4f}")
    print(f"m3_current_ua = {m3 * 1e6:.4f}")
    print("# smaller switch current with both gates at vcm and the tail at ground, over the transient's M3")
    print(f"overlap_share_pct = {100 * result.overlap_share:.4f}")
    shares = noise_phases.crossing_shares(settled.phases["g_p"], settled.phases["g_n"],
                                          *result.currents.T)
    for k, share in shares.items():
        print(f"# frozen gate crossing at phase {k}: the smaller switch carries {100 * share:.3g}% of M3")


if __name__ == "__main__":
    noise_run.run_bench(main, "noise")
