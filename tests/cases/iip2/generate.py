"""Writes two-tone IF records for the IIP2 bench's tests into a folder.

The tones pass through y = a1 x + a2 x^2 + a3 x^3 in both polarities, and a small
tone at 2 MHz, the same in both records, stands for the numerical floor.
tests/test_iip2.py writes them into a temporary folder, so no record is committed.
"""

from pathlib import Path

import numpy as np

STEP = 5e-9
STOP = 1.2e-6
AMPLITUDE = 0.02                     # -30 dBm available from 50 ohm
PHASES = (0.0, 0.7)
GAIN = 3.6
SECOND = 0.09                        # 1/V, IM2 of 36 uV at the IF
THIRD = -90.0                        # 1/V^2, IM3 of 540 uV, also at 1 MHz
FLOOR = 2e-6
OFFSET = 0.5e-3
COMMON_MODE = 0.88


def record(sign):
    time = np.arange(round(STOP / STEP) + 1) * STEP
    x = sign * sum(AMPLITUDE * np.cos(2 * np.pi * f * time + phase)
                   for f, phase in zip((2e6, 3e6), PHASES))
    differential = GAIN * x + SECOND * x**2 + THIRD * x**3 + OFFSET
    differential += FLOOR * np.cos(2 * np.pi * 2e6 * time + 1.1)
    rows = [f" {t:.12e}  {COMMON_MODE + d / 2:.12e}  {t:.12e}  {COMMON_MODE - d / 2:.12e} "
            for t, d in zip(time, differential)]
    return "\n".join(rows) + "\n"


def write(folder):
    """Write plus_wave.txt and minus_wave.txt into folder and return it."""
    folder = Path(folder)
    for name, sign in (("plus", 1), ("minus", -1)):
        (folder / f"{name}_wave.txt").write_text(record(sign))
    return folder
