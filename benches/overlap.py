"""Overlap modes judged in the settled transient, and the search for the ON reference."""
import math

import numpy as np

from benches.noise_phases import NoiseBenchError

# mode definitions at the transient crossings
OFF_SHARE_LIMIT = 0.05
OFF_SHARE_TARGET = 0.02
ON_SHARE_LIMIT = 0.25
# A switch carrying more than this share of M3 is the conducting one.
CONDUCTING_SHARE = 0.5


def _waveforms(time, *values, start, stop):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or len(time) < 2 or any(array.shape != time.shape for array in arrays):
        raise NoiseBenchError("the waveforms must be equal one-dimensional arrays of two points or more")
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise NoiseBenchError("a waveform has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise NoiseBenchError("time is not strictly increasing")
    if not (time[0] <= start < stop <= time[-1]):
        raise NoiseBenchError(f"the window {start:g} to {stop:g} s is not inside the waveform")
    inside = (time >= start) & (time <= stop)
    return time, arrays, inside


def crossing_instants(time, difference, start, stop):
    """Times in the window where the difference changes sign, linearly interpolated."""
    time, (difference,), _ = _waveforms(time, difference, start=start, stop=stop)
    a, b = difference[:-1], difference[1:]
    changes = np.flatnonzero((a != b) & (np.sign(a) != np.sign(b)) & (b != 0))
    instants = time[changes] + a[changes] / (a[changes] - b[changes]) * (time[changes + 1] - time[changes])
    instants = instants[(instants >= start) & (instants <= stop)]
    if len(instants) == 0:
        raise NoiseBenchError("the gates never cross in the window")
    return instants


def crossing_shares(time, gate_p, gate_n, current_p, current_n, current_m3, start, stop):
    """min(I(M1), I(M2)) / I(M3) at each gate crossing of the window, interpolated."""
    time, (gate_p, gate_n, current_p, current_n, current_m3), _ = _waveforms(
        time, gate_p, gate_n, current_p, current_n, current_m3, start=start, stop=stop)
    instants = crossing_instants(time, gate_p - gate_n, start, stop)
    m3 = np.interp(instants, time, current_m3)
    if np.any(m3 <= 0):
        raise NoiseBenchError("M3 carries no current at a crossing")
    smaller = np.minimum(current_at(instants, time, current_p), current_at(instants, time, current_n))
    return smaller / m3


def current_at(instants, time, current):
    """A current at given instants, interpolated on its logarithm where both neighbours are positive.

    A switch near a crossing is in weak inversion, and its current can change
    tenfold in one 10 ps step; a straight line between the samples would
    overstate it at the crossing, an exponential does not.
    """
    index = np.clip(np.searchsorted(time, instants) - 1, 0, len(time) - 2)
    before, after = current[index], current[index + 1]
    fraction = (instants - time[index]) / (time[index + 1] - time[index])
    linear = before + fraction * (after - before)
    positive = (before > 0) & (after > 0)
    logarithmic = np.exp(np.log(np.where(positive, before, 1.0))
                         + fraction * np.log(np.where(positive, after / np.where(positive, before, 1.0), 1.0)))
    return np.where(positive, logarithmic, linear)


def worst_share(shares, on):
    """The crossing that is least like the mode: the smallest share in ON mode, the largest in OFF."""
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 1 or len(shares) == 0 or not np.all(np.isfinite(shares)):
        raise NoiseBenchError("give a finite share at one crossing or more")
    return float(shares.min() if on else shares.max())


def check_mode(name, share, on):
    """A mode that is not what it claims is an error."""
    if not math.isfinite(share):
        raise NoiseBenchError(f"{name}: the crossing share is {share}")
    if on and share < ON_SHARE_LIMIT:
        raise NoiseBenchError(f"{name} is not ON overlap: the smaller switch carries {100 * share:.2f}% of M3 "
                              f"at a crossing, under {100 * ON_SHARE_LIMIT:g}%")
    if not on and share > OFF_SHARE_LIMIT:
        raise NoiseBenchError(f"{name} is not OFF overlap: the smaller switch carries {100 * share:.2f}% of M3 "
                              f"at a crossing, over {100 * OFF_SHARE_LIMIT:g}%")
    return share


def lowest_conducting_level(time, tail, current_p, current_n, current_m3, start, stop,
                            fraction=CONDUCTING_SHARE):
    """Lowest tail voltage in the window while one switch carries more than `fraction` of M3."""
    time, (tail, current_p, current_n, current_m3), inside = _waveforms(
        time, tail, current_p, current_n, current_m3, start=start, stop=stop)
    conducting = inside & (np.maximum(current_p, current_n) > fraction * current_m3) & (current_m3 > 0)
    if not conducting.any():
        raise NoiseBenchError(f"no switch carries {100 * fraction:g}% of M3 anywhere in the window")
    return float(tail[conducting].min())


# search

def secant_search(evaluate, first, second, target, tolerance, steps, bounds):
    """Secant steps on a rising evaluate(x) toward target, kept inside any bracket found.

    Stops once a value lies within tolerance of the target or after `steps`
    evaluations. Returns every (x, value) tried, in order.
    """
    low, high = bounds
    if not low <= first <= high or not low <= second <= high or first == second:
        raise NoiseBenchError(f"start points {first:g} and {second:g} must differ and lie in {low:g} to {high:g}")
    if isinstance(steps, bool) or int(steps) != steps or steps < 2:
        raise NoiseBenchError(f"steps must be a whole number of two or more, not {steps}")
    tried = []

    def step(x):
        value = evaluate(x)
        if not math.isfinite(value):
            raise NoiseBenchError(f"evaluation at {x:g} gave {value}")
        tried.append((x, value))
        return abs(value - target) <= tolerance

    if step(first):
        return tried
    x = second
    while not step(x) and len(tried) < steps:
        below = [point for point in tried if point[1] < target]
        above = [point for point in tried if point[1] > target]
        if below and above:
            (x0, y0), (x1, y1) = max(below), min(above)
        else:
            (x0, y0), (x1, y1) = tried[-2:]
        if y1 == y0:
            # flat: keep stepping the same way, toward the target
            direction = 1 if (y1 < target) == (x1 > x0) else -1
            candidate = x1 + direction * abs(x1 - x0)
        else:
            candidate = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        if below and above:
            lower, upper = max(below)[0], min(above)[0]
            inner = 0.05 * (upper - lower)
            candidate = min(max(candidate, lower + inner), upper - inner)
        candidate = min(max(candidate, low), high)
        if any(abs(candidate - point[0]) <= 1e-12 * max(1.0, abs(candidate)) for point in tried):
            break
        x = candidate
    return tried


def nearest(tried, target, accept=lambda value: True):
    """The tried (x, value) nearest the target among those that `accept` takes."""
    chosen = [point for point in tried if accept(point[1])]
    if not chosen:
        raise NoiseBenchError("no point of the search is acceptable: "
                              + ", ".join(f"{x:.6g} gave {value:.6g}" for x, value in tried))
    return min(chosen, key=lambda point: abs(point[1] - target))
