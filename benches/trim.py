"""Pre-trim IF offset, DAC reach and step, LO ripple, comparator offset and nbias current, on the whole top cell."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import comparator_offset, model_run, offset_run, simulation  # noqa: E402

# code 31.5 is the DAC's differential centre once done is high
CODES = (32, 31, 0, 63)
PROBES = ("v(xdut.xcomp.fp)", "v(xdut.xcomp.fn)")


def centre_common_mode(time, wave, codes):
    """IF common mode at the DAC centre: the mean of codes 31 and 32."""
    if 31 not in codes or 32 not in codes:
        raise measure.MeasureError("the offset run has no level for code 31 or 32")
    levels = offset_run.levels(time, wave, codes)
    return 0.5 * (levels.common_mode[31] + levels.common_mode[32])


def lowest_node(time, wave, codes):
    """The lowest settled IF node at any code: the headroom at the DAC's end codes."""
    levels = offset_run.levels(time, wave, codes)
    return min(levels.node(code, name) for code in codes for name in offset_run.NODES)


def figures(differential):
    """Offset at the DAC centre, the LSB, and the margin on the side the offset needs."""
    step = differential[31] - differential[32]
    offset = 0.5 * (differential[31] + differential[32])
    margin = -differential[63] if offset >= 0 else differential[0]
    return offset, step, margin


def ripple(time, wave, start, stop):
    """LO tone at the comparator inputs from start to stop, with the IF's settling ramp taken out."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise measure.MeasureError("the ripple windows hold no waveform")
    comparator = wave[PROBES[0]] - wave[PROBES[1]]
    trend = np.polyfit(time[inside] - start, comparator[inside], 1)
    detrended = comparator - np.polyval(trend, time - start)
    amplitude, _ = measure.tone(time, detrended, measure.LO_FREQUENCY, start, stop)
    return amplitude


def typical_draw(run, header):
    """The typical draw carries only the nbias reference row: the operating point alone."""
    reference = comparator_offset.reference(header, run["vdd"], run["folder"])
    print(f"nbias_current_ua = {reference * 1e6:.4f}", flush=True)


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    if run["seed"] is None:
        typical_draw(run, header)
        return

    offsets = offset_run.run(header, CODES, run["vdd"], run["folder"], PROBES)
    levels = offsets.levels
    offset, step, margin = figures(levels.differential)
    _, start, stop = offset_run.windows(CODES)[0]
    ripple_amplitude = ripple(offsets.time, offsets.wave, start, stop)

    for code in CODES:
        print(f"# IF differential at code {code}: {levels.differential[code] * 1e3:.3f} mV")
    print(f"# signed pre-trim offset {offset * 1e3:.3f} mV")
    print(f"pretrim_offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"dac_lsb_mv = {step * 1e3:.4f}")
    print(f"range_margin_mv = {margin * 1e3:.4f}")
    print(f"ripple_mv = {ripple_amplitude * 1e3:.4f}")
    low = lowest_node(offsets.time, offsets.wave, CODES)
    print(f"if_low_v = {low:.4f}", flush=True)

    # comparator, same draw, IF held at both common modes
    centre = centre_common_mode(offsets.time, offsets.wave, CODES)
    results, reference = comparator_offset.run(header, run["vdd"], (centre, low), run["folder"], offsets.log)
    for name, common_mode, (threshold, width) in zip(("centre", "end"), (centre, low), results):
        print(f"# comparator threshold at the {name} common mode {common_mode:.4f} V: "
              f"{threshold * 1e3:.4f} mV, bracket {width * 1e6:.1f} uV")
    print(f"comparator_offset_mv = {abs(results[0][0]) * 1e3:.4f}")
    print(f"comparator_offset_end_mv = {abs(results[1][0]) * 1e3:.4f}")
    print(f"nbias_current_ua = {reference * 1e6:.4f}", flush=True)

    # model: bagel_sar trims bagel_model with this sample's offset, step and comparator threshold
    _, pole, _ = model_run.if_impedance(header, run["vdd"], run["folder"])
    trimmed = model_run.trim(offset, step, results[0][0], pole, run["folder"], "model_trim")
    print(f"# model: IF pole {pole / 1e6:.3f} MHz, code {trimmed.code}, "
          f"done {trimmed.time_ns} ns after reset release")
    print(f"model_trimmed_offset_mv = {abs(trimmed.if_v) * 1e3:.4f}")

    # search residual at a quarter and three quarters of an LSB, comparator offset zero
    cases = model_run.search_cases(step, pole, run["folder"])
    for planted, residual, result in cases:
        print(f"# model search from {planted / step:+.2f} LSB: code {result.code}, residual {residual:.4f} LSB")
    worst = model_run.worst_residual(residual for _, residual, _ in cases)
    print(f"model_search_residual_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
