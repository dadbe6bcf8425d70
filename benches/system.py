"""Power-up, SAR calibration and a downconverted tone on the worst mismatch seed."""
import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import simulation, worst_seed  # noqa: E402

# Schedule
# The SAR asserts done on the 15th rising clock edge after reset release, at about 1.65 us.
# The offset window starts 200 ns after that, once the last code step and the search
# shift have settled, and the tone starts as soon as the window ends.
RESET_RELEASE = 200e-9
CLOCK_FIRST_RISE = 50e-9
IF_SETTLE = 100e-9
OFFSET_PERIODS = 100
OFFSET_TIME = RESET_RELEASE + 1.7e-6
OFFSET_START = OFFSET_TIME - OFFSET_PERIODS / simulation.LO_FREQUENCY
TONE_OFFSET = 2e6
TONE_START = OFFSET_TIME
TONE_SETTLE = 100e-9
# a one-period window on a 1 ps grid, so that its ends are exact
WINDOW = tuple(round(edge * 1e12) / 1e12
               for edge in (TONE_START + TONE_SETTLE, TONE_START + TONE_SETTLE + 1 / TONE_OFFSET))
STOP = WINDOW[1]
# -40 dBm available from 50 ohm
RF_EMF = 6.32e-3
CLOCK_DELAY_VARIABLE = "SIGNOFF_CLOCK_DELAY_PS"
CODE_BITS = [f"v(d{bit})" for bit in range(6)]
SAVED = ["v(rf)", "v(if_p)", "v(if_n)", "v(done)", "v(comp_clk)", "v(xdut.vcm)", *CODE_BITS]


def sar_io():
    """The SAR's co-simulation subcircuit with the project root written in."""
    text = (simulation.ROOT / "benches" / "include" / "bagel_sar_io.spice").read_text()
    return text.replace("$ROOT", str(simulation.ROOT))


def clock_delay():
    """Calibration clock delay in seconds from the bench parameter clock_delay_ps, 0 by default."""
    text = os.environ.get(CLOCK_DELAY_VARIABLE, "").strip()
    if not text:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise simulation.SimulationError(f"{CLOCK_DELAY_VARIABLE}={text} is not a number") from None
    if not 0 <= value < 1000:
        raise simulation.SimulationError(f"{CLOCK_DELAY_VARIABLE}={text} is outside 0 to 1000 ps")
    return value * 1e-12


def deck(header, delay=0.0, planted=(), stop=STOP):
    """Top cell first, as in the trim bench's offset run, so that a seed draws the same mismatch.

    planted holds bench lines that load the IF nodes (the system_offset bench);
    they come after the top cell, so they do not move its draw.
    """
    cells = f".include {simulation.standard_cells()}"
    saved = " ".join(SAVED)
    body = [
        "* BAGEL power-up, calibration and downconversion",
        simulation.netlist(header, [cells, sar_io()]),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Xsar clk rst_n cmp comp_clk d0 d1 d2 d3 d4 d5 done dvdd 0 bagel_sar_io",
        *planted,
        "* supplies and bias ramp up with the LO already running",
        "Vdd vdd 0 pwl(0 0 10n {vdd})",
        "Vdvdd dvdd 0 pwl(0 0 10n {dvdd})",
        "Ibias vdd ibias pwl(0 0 10n 20u)",
        "Xlo lo_p lo_n 0 lo_balun",
        "* calibration clock: 10 MHz, 0.5 ns edges, 50 ohm, moved against the LO by the delay",
        f"Vclk clk_source 0 pulse(0 {{dvdd}} {CLOCK_FIRST_RISE + delay:.6e} 0.5n 0.5n 49.5n 100n)",
        "Rclk clk_source clk 50",
        f"Vrst rst_source 0 pwl(0 0 {RESET_RELEASE - 0.25e-9:.5e} 0 {RESET_RELEASE + 0.25e-9:.5e} {{dvdd}})",
        "Rrst rst_source rst_n 50",
        f"Vrf rf_source 0 sin(0 {RF_EMF} {simulation.LO_FREQUENCY + TONE_OFFSET:.6e} {TONE_START:.4e})",
        "Rrf rf_source rf 50",
        "Xbb if_p if_n 0 baseband_load",
        ".control",
        "set num_threads=1",
        # Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit,
        # which doubled the time points; keep 7, the default of every other bench.
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 10p {stop:.4e} 0 10p",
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


def figures(time, wave, dvdd, tone=True):
    """Calibration time, LO CM settling, offsets, final code and conversion gain (with the tone)."""
    t_done = first_rise(time, wave["v(done)"], dvdd / 2, "done")
    if t_done > OFFSET_START - IF_SETTLE:
        raise simulation.SimulationError(
            f"done at {t_done * 1e6:.4f} us leaves the IF under {IF_SETTLE * 1e9:.0f} ns to settle "
            f"before the offset window at {OFFSET_START * 1e6:.4f} us")
    t_decision = first_rise(time, wave["v(comp_clk)"], dvdd / 2, "the comparator clock")
    if t_decision < RESET_RELEASE:
        raise simulation.SimulationError("the comparator was clocked before reset release")
    # vcm carries LO ripple through the bias resistors, so each level is a mean over whole LO periods
    vcm = wave["v(xdut.vcm)"]
    half = OFFSET_PERIODS / 2 / simulation.LO_FREQUENCY
    vcm_first = measure.average(time, vcm, t_decision - half, t_decision + half)
    vcm_step = abs(vcm_first - measure.dc_offset(time, vcm, OFFSET_TIME, OFFSET_PERIODS))
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    offset = measure.dc_offset(time, differential, OFFSET_TIME, OFFSET_PERIODS)
    # reset code 100000 with the search shift on reads the DAC centre
    reset_offset = measure.dc_offset(time, differential, RESET_RELEASE, OFFSET_PERIODS)
    at = time.searchsorted(OFFSET_TIME)
    code = sum(1 << bit for bit, name in enumerate(CODE_BITS) if wave[name][at] > dvdd / 2)
    result = {
        "cal_time_us": (t_done - RESET_RELEASE) * 1e6,
        "first_decision_ns": t_decision * 1e9,
        "vcm_step": vcm_step,
        "offset": offset,
        "reset_offset": reset_offset,
        "code": code,
    }
    if tone:
        if_amplitude, _ = measure.tone(time, differential, TONE_OFFSET, *WINDOW)
        rf_amplitude, _ = measure.tone(time, wave["v(rf)"], simulation.LO_FREQUENCY + TONE_OFFSET, *WINDOW)
        result["cg_db"] = measure.conversion_gain_db(if_amplitude, rf_amplitude)
    return result


def header_dvdd(header):
    """The logic supply that the corner header sets."""
    found = re.findall(r"^\.param\s+dvdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise simulation.SimulationError("the corner header does not set dvdd exactly once")
    return float(found[0])


def calibrate(header, folder, name, delay=0.0, planted=(), tone=True):
    """One power-up and calibration run; its figures. Without the tone the record ends after the offset window."""
    stop = STOP if tone else OFFSET_TIME + 1e-9
    simulation.run(deck(header, delay, planted, stop), folder, name)
    time, wave = measure.read_wrdata(folder / "system_wave.txt", SAVED, single_scale=True)
    return figures(time, wave, header_dvdd(header), tone)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    delay = clock_delay()
    seed, pretrim = worst_seed.search(header, run["vdd"], run["folder"])
    search_cpu = cpu_seconds()
    print(f"# worst seed {seed}: pre-trim offset {pretrim * 1e3:.3f} mV", flush=True)
    print(f"# seed search {search_cpu / 60:.2f} CPU-minutes", flush=True)

    result = calibrate(simulation.mismatch_header(header, seed), run["folder"], "system", delay)
    print(f"# calibration transient {(cpu_seconds() - search_cpu) / 60:.2f} CPU-minutes")
    print(f"# calibration clock delayed by {delay * 1e12:.0f} ps")
    print(f"# offset at the reset code before calibration {result['reset_offset'] * 1e3:.3f} mV")
    print(f"final_code = {result['code']}")
    print(f"trimmed_offset_signed_mv = {result['offset'] * 1e3:.4f}")
    print(f"trimmed_offset_mv = {abs(result['offset']) * 1e3:.4f}")
    print(f"cal_time_us = {result['cal_time_us']:.4f}")
    print(f"# first decision at {result['first_decision_ns']:.1f} ns")
    print(f"vcm_step_mv = {result['vcm_step'] * 1e3:.4f}")
    print(f"cg_db = {result['cg_db']:.3f}")


if __name__ == "__main__":
    main()
