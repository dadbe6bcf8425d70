"""Gain, bandwidth and worst-case figures."""

import numpy as np

from measure.waveform import MeasureError

# Half power exactly: at 3.000 dB a 10 MHz pole on the gain bench's tones reads 2.03% low.
BANDWIDTH_DROP_DB = 10 * np.log10(2)


def conversion_gain_db(if_amplitude, rf_amplitude):
    """20 log10 of the differential IF tone amplitude over the RF tone amplitude."""
    for name, value in (("IF", if_amplitude), ("RF", rf_amplitude)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} amplitude must be positive and finite, not {value}")
    return float(20 * np.log10(if_amplitude / rf_amplitude))


def bandwidth_3db(frequencies, gains_db):
    """Frequency at half power below the lowest tone's gain, interpolated in dB on log f."""
    f = np.asarray(frequencies, dtype=float)
    g = np.asarray(gains_db, dtype=float)
    if f.ndim != 1 or f.shape != g.shape or len(f) < 2:
        raise MeasureError("give a gain for each of two tones or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g)) and np.all(f > 0)):
        raise MeasureError("tone frequencies must be positive and gains finite")
    if len(np.unique(f)) != len(f):
        raise MeasureError("a tone frequency is given twice")

    order = np.argsort(f)
    f, g = f[order], g[order]
    drop = g - g[0]
    for i in range(len(f) - 1):
        if drop[i] > -BANDWIDTH_DROP_DB >= drop[i + 1]:
            fraction = (-BANDWIDTH_DROP_DB - drop[i]) / (drop[i + 1] - drop[i])
            return float(f[i] * (f[i + 1] / f[i]) ** fraction)
    raise MeasureError(
        f"no two tones bracket -3 dB (gain from {drop.min():.2f} to {drop.max():.2f} dB "
        f"of the {f[0]:g} Hz tone's)")


def worst(values):
    """(index, value) of the largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("give a list of one value or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
