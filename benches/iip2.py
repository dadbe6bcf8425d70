"""Second-order input intercept from a two-tone transient on the worst mismatch seed."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches import offset_run, simulation, worst_seed  # noqa: E402

TONE_OFFSETS = (2e6, 3e6)
IM2_FREQUENCY = TONE_OFFSETS[1] - TONE_OFFSETS[0]
# With the slow bias nodes started where they settle, the floor of the half sum is 1.4 uV
# 100 ns into the run and 0.74 uV at 150 ns, where IM2 reads within 0.03 dB of its value
# from 200 ns (tt, seed 19).
SETTLE = 0.15e-6
RECORD = 1e-6
WINDOW = (SETTLE, SETTLE + RECORD)
# On seed 4 at tt, IM2 rose 12.7 dB from -36 to -30 dBm but 14.7 dB from -30 to -24 dBm,
# so -30 dBm is the highest power on the 2:1 slope (first-cut core).
TONE_DBM = -30.0
SOURCE_OHMS = 50.0
# the trim bench's codes, so that the search's draw repeats to the last digit
TRIM_CODES = worst_seed.TRIM_CODES
# keeps IM2 within 1 dB, and caps what the bench resolves near 42 dBm
FLOOR_MARGIN_DB = 20.0
# the offset run repeats the search's draw, so its centre offset must repeat too
DRAW_TOLERANCE = 50e-6
SAVED = ["v(if_p)", "v(if_n)"]


def emf(dbm):
    """Peak EMF of a tone of this power available from the 50 ohm source."""
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10)))


def available_dbm(peak_emf):
    return float(10 * np.log10(peak_emf**2 / (8 * SOURCE_OHMS) / 1e-3))


def sar_code(levels):
    """Code at which the SAR stops, from the IF differential at a few codes with done high.

    The SAR keeps a trial bit while if_p is above if_n, and the search shift adds
    half an LSB while it runs, so it stops at the highest code whose level stays
    above minus half an LSB. Levels between the measured codes are interpolated,
    and the comparator's own offset is left out.
    """
    codes = sorted(levels)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != 63:
        raise measure.MeasureError(f"give the IF level at codes 0 and 63 and any others, not {codes}")
    values = np.array([levels[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("an IF level is not finite")
    if np.any(np.diff(values) >= 0):
        raise measure.MeasureError("the IF level does not fall at every step of code")

    half_step = 0.5 * (values[0] - values[-1]) / 63
    predicted = np.interp(np.arange(64), codes, values)
    kept = np.flatnonzero(predicted > -half_step)
    return int(kept[-1]) if len(kept) else 0


def phasors(time, differential, frequencies):
    """Complex amplitude of each frequency over the record."""
    result = {}
    for frequency in frequencies:
        amplitude, phase = measure.tone(time, differential, frequency, *WINDOW)
        result[frequency] = amplitude * np.exp(1j * phase)
    return result


def intercept(plus, minus, tone_dbm):
    """IIP2 from the IF phasors of two runs whose RF tones have opposite signs.

    Odd-order products change sign with the RF and even-order ones do not, so the
    half difference holds the fundamentals and the third-order product at 1 MHz,
    and the half sum the second-order product alone. Only fourth-order products
    reach the tone frequencies in the half sum, so what is left there is taken as
    the floor of numerical error and unsettled start-up.
    """
    frequencies = (IM2_FREQUENCY, *TONE_OFFSETS)
    for name, run in (("first", plus), ("second", minus)):
        missing = [f for f in frequencies if f not in run]
        if missing:
            raise measure.MeasureError(f"the {name} run has no phasor at {missing} Hz")
        if not all(np.isfinite(run[f]) for f in frequencies):
            raise measure.MeasureError(f"the {name} run has a phasor that is not finite")

    odd = {f: 0.5 * (plus[f] - minus[f]) for f in frequencies}
    even = {f: 0.5 * (plus[f] + minus[f]) for f in frequencies}
    fundamentals = [abs(odd[f]) for f in TONE_OFFSETS]
    im2 = abs(even[IM2_FREQUENCY])
    floor = max(abs(even[f]) for f in TONE_OFFSETS)
    if min(fundamentals) <= 0:
        raise measure.MeasureError("a fundamental is missing from the IF")
    if not im2 > floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise measure.MeasureError(
            f"IM2 of {im2:.3e} V is not {FLOOR_MARGIN_DB:g} dB above the numerical floor of {floor:.3e} V")

    # IM2 grows as the product of the two tones, each fundamental as its own tone
    fundamental = float(np.sqrt(fundamentals[0] * fundamentals[1]))
    return {
        "fundamentals": fundamentals,
        "im2": im2,
        "im3": abs(odd[IM2_FREQUENCY]),
        "floor": floor,
        "iip2_dbm": tone_dbm + 20 * float(np.log10(fundamental / im2)),
    }


def trim_levels(header, vdd, folder):
    """IF differential at the trim bench's codes, done high, on the same top cell."""
    return offset_run.run(header, TRIM_CODES, vdd, folder).levels.differential


def code_sources(code, vdd):
    lines = []
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"Vd{bit} d{bit}_source 0 {level}")
        lines.append(f"Rd{bit} d{bit}_source d{bit} 50")
    return lines


def deck(header, code, vdd, tone_dbm, sign, initial=None):
    """Top cell first, as in the trim bench's offset run, so that a seed draws the same mismatch.

    initial holds the slow bias nodes where the offset run's probe puts them.
    """
    amplitude = sign * emf(tone_dbm)
    first, second = (simulation.LO_FREQUENCY + offset for offset in TONE_OFFSETS)
    saved = " ".join(SAVED)
    body = [
        "* BAGEL two-tone second-order intercept",
        simulation.netlist(header),
        "Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xlo lo_p lo_n 0 lo_balun",
        "* two tones in series behind the 50 ohm source",
        f"Vtone1 rf_source rf_mid sin(0 {amplitude:.6e} {first:.6e})",
        f"Vtone2 rf_mid 0 sin(0 {amplitude:.6e} {second:.6e})",
        f"Rrf rf_source rf {SOURCE_OHMS:g}",
        "Xbb if_p if_n 0 baseband_load",
        "Rclk comp_clk 0 50",
        "Vdone done_source 0 {vdd}",
        "Rdone done_source done 50",
        *code_sources(code, vdd),
        "* Integrate by trapezoid, because under gear at reltol 1e-4 the floor sat near 15 uV,",
        "* level with IM2. Trap reaches 1.5 uV in less CPU time than gear at reltol 1e-4 or 1e-5.",
        ".options method=trap",
    ]
    if initial:
        body.append(".ic " + " ".join(f"{node}={value:.6f}" for node, value in initial.items()))
    body += [
        ".control",
        "set num_threads=1",
        f"save {saved}",
        # the offset run's step, a whole fraction of the LO period
        f"tran {offset_run.TIME_STEP:.6e} {WINDOW[1] + offset_run.RUN_ON:.4e} 0 {offset_run.TIME_STEP:.6e}",
        f"linearize {saved}",
        f"wrdata two_tone_wave.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def read_record(path):
    """IF phasors at 1, 2 and 3 MHz and the differential DC over the record."""
    time, wave = measure.read_wrdata(path, SAVED)
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    offset = measure.average(time, differential, *WINDOW)
    return phasors(time, differential, (IM2_FREQUENCY, *TONE_OFFSETS)), offset


def two_tone(header, code, vdd, tone_dbm, sign, folder, initial=None):
    simulation.run(deck(header, code, vdd, tone_dbm, sign, initial), folder, "two_tone")
    return read_record(folder / "two_tone_wave.txt")


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    seed, pretrim = worst_seed.search(header, run["vdd"], run["folder"])
    print(f"# worst seed {seed}: pre-trim offset {pretrim * 1e3:.3f} mV", flush=True)
    mismatch = simulation.mismatch_header(header, seed)

    # trim code
    levels = trim_levels(mismatch, run["vdd"], run["folder"] / "trim")
    centre = 0.5 * (levels[31] + levels[32])
    if abs(centre - pretrim) > DRAW_TOLERANCE:
        raise simulation.SimulationError(
            f"seed {seed} gives {centre * 1e3:.3f} mV here against {pretrim * 1e3:.3f} mV in the search")
    code = sar_code(levels)
    for level_code in TRIM_CODES:
        print(f"# IF differential at code {level_code}: {levels[level_code] * 1e3:.3f} mV")
    print(f"# trim code {code}, where the SAR stops without comparator offset", flush=True)

    # two tones, then the same tones inverted, with the slow bias nodes started where they settle
    # The IM3 of these tones (2 f1 - f2) also falls at 1 MHz, some 29 dB above IM2 at -30 dBm,
    # so one run cannot give IM2. The inverted run cancels it and costs a second record.
    initial = offset_run.kick(mismatch, (code,), run["vdd"], run["folder"] / "probe")
    plus, offset = two_tone(mismatch, code, run["vdd"], TONE_DBM, 1, run["folder"] / "plus", initial)
    minus, _ = two_tone(mismatch, code, run["vdd"], TONE_DBM, -1, run["folder"] / "minus", initial)
    result = intercept(plus, minus, TONE_DBM)

    print(f"# trimmed IF offset over the record {offset * 1e3:.3f} mV")
    print(f"# tones {TONE_DBM:g} dBm each at f_LO + 2 and 3 MHz")
    for frequency, amplitude in zip(TONE_OFFSETS, result["fundamentals"]):
        print(f"# fundamental at {frequency / 1e6:g} MHz {amplitude * 1e3:.4f} mV")
    print(f"# IM2 at 1 MHz {result['im2'] * 1e6:.4f} uV")
    print(f"# IM3 at 1 MHz {result['im3'] * 1e6:.4f} uV")
    print(f"# floor, even part at the tones {result['floor'] * 1e6:.4f} uV")
    print(f"iip2_dbm = {result['iip2_dbm']:.3f}")


if __name__ == "__main__":
    main()
