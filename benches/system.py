"""Power-up, SAR calibration and a downconverted tone on the worst mismatch seed."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import simulation, worst_seed  # noqa: E402

RESET_RELEASE = 200e-9
OFFSET_TIME = RESET_RELEASE + 2e-6
OFFSET_PERIODS = 100
TONE_OFFSET = 2e6
TONE_START = 2.3e-6
WINDOW = (2.8e-6, 3.3e-6)
STOP = WINDOW[1]
# -40 dBm available from 50 ohm
RF_EMF = 6.32e-3
CODE_BITS = [f"v(d{bit})" for bit in range(6)]
SAVED = ["v(rf)", "v(if_p)", "v(if_n)", "v(done)", "v(comp_clk)", "v(xdut.vcm)", *CODE_BITS]


def sar_io():
    """The SAR's co-simulation subcircuit with the project root written in."""
    text = (simulation.ROOT / "benches" / "include" / "bagel_sar_io.spice").read_text()
    return text.replace("$ROOT", str(simulation.ROOT))


def deck(header):
    """Top cell first, as in the trim bench's offset run, so that a seed draws the same mismatch."""
    cells = f".include {simulation.standard_cells()}"
    saved = " ".join(SAVED)
    body = [
        "* BAGEL power-up, calibration and downconversion",
        simulation.netlist(header, [cells, sar_io()]),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Xsar clk rst_n cmp comp_clk d0 d1 d2 d3 d4 d5 done dvdd 0 bagel_sar_io",
        "* supplies and bias ramp up with the LO already running",
        "Vdd vdd 0 pwl(0 0 10n {vdd})",
        "Vdvdd dvdd 0 pwl(0 0 10n {dvdd})",
        "Ibias vdd ibias pwl(0 0 10n 20u)",
        "Xlo lo_p lo_n 0 lo_balun",
        "Xclk clk 0 calibration_clock params: high={dvdd}",
        f"Vrst rst_source 0 pwl(0 0 {RESET_RELEASE - 0.25e-9:.5e} 0 {RESET_RELEASE + 0.25e-9:.5e} {{dvdd}})",
        "Rrst rst_source rst_n 50",
        f"Vrf rf_source 0 sin(0 {RF_EMF} {simulation.LO_FREQUENCY + TONE_OFFSET:.6e} {TONE_START:.4e})",
        "Rrf rf_source rf 50",
        "Xbb if_p if_n 0 baseband_load",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 10p {STOP:.4e} 0 10p",
        f"linearize {saved}",
        f"wrdata system_wave.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def first_rise(time, values, level, name):
    """Time of the first rising crossing of level, interpolated; a net that starts high fails."""
    high = values > level
    if not high.any() or high[0]:
        raise simulation.SimulationError(f"{name} never rises")
    rise = int(high.argmax())
    return time[rise - 1] + (level - values[rise - 1]) * (
        time[rise] - time[rise - 1]) / (values[rise] - values[rise - 1])


def figures(time, wave, dvdd):
    """Calibration time, LO CM settling, trimmed offset, final code and conversion gain."""
    t_done = first_rise(time, wave["v(done)"], dvdd / 2, "done")
    t_decision = first_rise(time, wave["v(comp_clk)"], dvdd / 2, "the comparator clock")
    vcm = wave["v(xdut.vcm)"]
    vcm_step = abs(vcm[time.searchsorted(t_decision)] - vcm[time.searchsorted(OFFSET_TIME)])
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    offset = measure.dc_offset(time, differential, OFFSET_TIME, OFFSET_PERIODS)
    at = time.searchsorted(OFFSET_TIME)
    code = sum(1 << bit for bit, name in enumerate(CODE_BITS) if wave[name][at] > dvdd / 2)
    if_amplitude, _ = measure.tone(time, differential, TONE_OFFSET, *WINDOW)
    rf_amplitude, _ = measure.tone(time, wave["v(rf)"], simulation.LO_FREQUENCY + TONE_OFFSET, *WINDOW)
    return {
        "cal_time_us": (t_done - RESET_RELEASE) * 1e6,
        "first_decision_ns": t_decision * 1e9,
        "vcm_step": vcm_step,
        "offset": offset,
        "code": code,
        "cg_db": measure.conversion_gain_db(if_amplitude, rf_amplitude),
    }


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    seed, pretrim = worst_seed.search(header, run["vdd"], run["folder"])
    print(f"# worst seed {seed}: pre-trim offset {pretrim * 1e3:.3f} mV", flush=True)

    simulation.run(deck(simulation.mismatch_header(header, seed)), run["folder"], "system")
    time, wave = measure.read_wrdata(run["folder"] / "system_wave.txt", SAVED)
    result = figures(time, wave, run["vdd"])
    print(f"# final code {result['code']}, signed trimmed offset {result['offset'] * 1e3:.3f} mV")
    print(f"trimmed_offset_mv = {abs(result['offset']) * 1e3:.4f}")
    print(f"cal_time_us = {result['cal_time_us']:.4f}")
    print(f"# first decision at {result['first_decision_ns']:.1f} ns")
    print(f"vcm_step_mv = {result['vcm_step'] * 1e3:.4f}")
    print(f"cg_db = {result['cg_db']:.3f}")


if __name__ == "__main__":
    main()
