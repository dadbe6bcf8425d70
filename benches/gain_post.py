"""Conversion gain at 1 MHz and IF -3 dB bandwidth from the gain bench's transient."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402

TONES_MHZ = (1, 2, 4, 8, 12, 16, 24, 32)
START, STOP = 0.1e-6, 1.1e-6


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    time, wave = measure.read_wrdata(folder / "gain_wave.txt", ["v(rf)", "v(if_p)", "v(if_n)"])
    differential = wave["v(if_p)"] - wave["v(if_n)"]

    gains = []
    for tone_mhz in TONES_MHZ:
        if_amplitude, _ = measure.tone(time, differential, tone_mhz * 1e6, START, STOP)
        rf_amplitude, _ = measure.tone(time, wave["v(rf)"], measure.LO_FREQUENCY + tone_mhz * 1e6,
                                       START, STOP)
        gains.append(measure.conversion_gain_db(if_amplitude, rf_amplitude))
        print(f"# {tone_mhz:g} MHz: {gains[-1]:.2f} dB")

    print(f"cg_db = {gains[TONES_MHZ.index(1)]:.3f}")
    print(f"bw_mhz = {measure.bandwidth_3db([t * 1e6 for t in TONES_MHZ], gains) / 1e6:.3f}")


if __name__ == "__main__":
    main()
