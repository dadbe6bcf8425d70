"""Pre-trim IF offset, DAC reach and step, LO ripple, comparator offset and nbias current, on the whole top cell."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import comparator_offset, model_run, offset_run, simulation  # noqa: E402

# code 31.5 is the DAC's differential centre once done is high
CODES = (32, 31, 0, 63)
PROBES = ("v(xdut.xcomp.fp)", "v(xdut.xcomp.fn)")


def offsets(folder, codes):
    time, wave = measure.read_wrdata(folder / "offset_wave.txt",
                                     ["v(if_p)", "v(if_n)", *PROBES])
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    levels = {code: measure.average(time, differential, start, stop)
              for code, start, stop in offset_run.windows(codes)}
    return time, wave, levels


def centre_common_mode(time, wave, codes):
    """IF common mode at the DAC centre: the mean over the windows of codes 31 and 32."""
    common = 0.5 * (wave["v(if_p)"] + wave["v(if_n)"])
    values = [measure.average(time, common, start, stop)
              for code, start, stop in offset_run.windows(codes) if code in (31, 32)]
    if len(values) != 2:
        raise measure.MeasureError("the offset run has no window for code 31 or 32")
    return 0.5 * sum(values)


def lowest_node(time, wave, codes):
    """The lowest IF node's average over the code windows: the headroom at the DAC's end codes."""
    return min(measure.average(time, wave[node], start, stop)
               for _, start, stop in offset_run.windows(codes) for node in ("v(if_p)", "v(if_n)"))


def figures(levels):
    """Offset at the DAC centre, the LSB, and the margin on the side the offset needs."""
    step = levels[31] - levels[32]
    offset = 0.5 * (levels[31] + levels[32])
    margin = -levels[63] if offset >= 0 else levels[0]
    return offset, step, margin


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    deck = offset_run.deck(header, CODES, run["vdd"], PROBES)
    offset_log = simulation.run(deck, run["folder"], "offset")
    time, wave, levels = offsets(run["folder"], CODES)
    offset, step, margin = figures(levels)

    _, start, stop = offset_run.windows(CODES)[0]
    comparator = wave[PROBES[0]] - wave[PROBES[1]]
    ripple, _ = measure.tone(time, comparator, measure.LO_FREQUENCY, start, stop)

    for code in CODES:
        print(f"# IF differential at code {code}: {levels[code] * 1e3:.3f} mV")
    print(f"# signed pre-trim offset {offset * 1e3:.3f} mV")
    print(f"pretrim_offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"dac_lsb_mv = {step * 1e3:.4f}")
    print(f"range_margin_mv = {margin * 1e3:.4f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    low = lowest_node(time, wave, CODES)
    print(f"if_low_v = {low:.4f}", flush=True)

    # comparator, same draw, IF held at both common modes
    centre = centre_common_mode(time, wave, CODES)
    results, reference = comparator_offset.run(header, run["vdd"], (centre, low), run["folder"], offset_log)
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
