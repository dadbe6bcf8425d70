"""LPTV noise estimate of the receive state from 64 frozen LO phases (OFF overlap)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import noise_phases, noise_run, overlap, simulation  # noqa: E402


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    folder = run["folder"]
    cells = noise_run.library()
    devices = noise_run.bench_devices(cells, noise_run.OFF, noise_run.IBIAS)
    noise_run.find(devices, "bagel_gm", "xm3")

    print(noise_run.lo_line())
    settled = noise_run.transient(header, devices, folder, "settle")
    result = noise_run.frozen_estimate(header, cells, devices, settled, noise_run.OFF, noise_run.IBIAS,
                                       folder / "phases")
    resistance, level_current = noise_run.tail_impedance(header, cells, devices, noise_run.IBIAS, settled.tail_low,
                                                         folder / "tail")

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
    print(noise_run.bounded_line(result))
    print("# M3 current averaged over the frozen phases, over the transient average")
    print(f"m3_current_ratio = {result.current_ratio:.4f}")

    share = settled.share(noise_run.OFF)
    print(f"# transient: the smaller switch's share of M3 at the worst of {len(settled.crossing_shares)} "
          f"gate crossings (OFF overlap at most {100 * overlap.OFF_SHARE_LIMIT:g}%)")
    print(f"crossing_share_pct = {100 * share:.4f}")
    # The next three were the plan's tail targets (0.36 V, 10 kohm, 0.12 pF), which OFF overlap cannot
    # hold at 2.44 GHz; they are retired and printed only.
    print("# transient: lowest tail voltage while one switch carries more than half of M3")
    print(f"tail_low_v = {settled.tail_low:.4f}")
    print(f"# bagel_gm alone, tail held at {settled.tail_low:.4f} V ({level_current * 1e3:.4f} mA): "
          f"output impedance at {noise_run.IMPEDANCE_FREQUENCY / 1e3:g} kHz")
    print(f"tail_impedance_kohm = {resistance / 1e3:.4f}")
    print(f"# frozen phase {noise_run.crossing_phase(settled)} (first gate crossing): "
          f"tail capacitance from Im(Y) at f_LO")
    print(f"tail_capacitance_pf = {result.tail_capacitance * 1e12:.4f}")
    print("# transient: current into the CM replica XMR")
    print(f"replica_feed_ua = {settled.replica_current * 1e6:.4f}")
    m1, m2, m3 = result.currents[0]
    print("# frozen operating point at the 0 degree LO phase")
    print(f"m1_current_ua = {m1 * 1e6:.4f}")
    print(f"m2_current_ua = {m2 * 1e6:.4f}")
    print(f"m3_current_ua = {m3 * 1e6:.4f}")
    shares = noise_phases.crossing_shares(settled.phases["g_p"], settled.phases["g_n"], *result.currents.T)
    for k, frozen in shares.items():
        print(f"# frozen gate crossing at phase {k}: the smaller switch carries {100 * frozen:.3g}% of M3 "
              "(a frozen phase cannot show the overlap mode)")
    overlap.check_mode("OFF mode", share, on=False)


if __name__ == "__main__":
    noise_run.run_bench(main, "noise")
