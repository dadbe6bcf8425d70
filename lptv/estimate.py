"""Combining the frozen phases into the LPTV noise estimate."""

from dataclasses import dataclass

import numpy as np

from lptv.reader import GRID_TOLERANCE, LO_FREQUENCY, LptvInputError

SPOT_FREQUENCY = 100e3
BAND = (10e3, 1e6)


# phase rules

def white_density(density):
    """Mean square over phase: mean_k S(k, f)."""
    return density.mean(axis=0)


def coherent_density(density, transfer):
    """Coherent average: |mean_k H/|H| sqrt(S)|^2, a zero transfer adding nothing."""
    magnitude = np.abs(transfer)
    sign = np.divide(transfer, magnitude, out=np.zeros_like(transfer), where=magnitude > 0)
    return np.abs((sign * np.sqrt(density)).mean(axis=0)) ** 2


def harmonic_transfer(transfer, n):
    """P_n = (1/K) sum_k H(k) exp(-j n theta_k), theta_k = 2 pi k / K, over axis 0."""
    count = transfer.shape[0]
    theta = 2 * np.pi * np.arange(count) / count
    rotation = np.exp(-1j * n * theta).reshape((count,) + (1,) * (transfer.ndim - 1))
    return (transfer * rotation).mean(axis=0)


def rf_density(tail_transfer, if_density, lo_density, third_density):
    """RF-side source through the commutation: P_0 at f_IF, P_+-1 at f_LO, P_+-3 at 3 f_LO."""
    p = {n: np.abs(harmonic_transfer(tail_transfer, n)) ** 2 for n in (0, 1, -1, 3, -3)}
    return p[0] * if_density + (p[1] + p[-1]) * lo_density + (p[3] + p[-3]) * third_density


# estimate

@dataclass(frozen=True)
class Estimate:
    """Output densities in V^2/Hz on the IF grid and the figures made from them."""

    frequencies: np.ndarray
    kinds: dict
    contributions: dict
    total: np.ndarray
    spot_index: int
    band: tuple
    phase_count: int
    nf_dsb_db: float
    out_noise_uv: float

    @property
    def spot_frequency(self):
        return self.frequencies[self.spot_index]

    def contributors(self):
        """(source, kind, density, share) at the spot frequency, largest first."""
        total = self.total[self.spot_index]
        rows = [(source, self.kinds[source], density[self.spot_index],
                 density[self.spot_index] / total)
                for source, density in self.contributions.items()]
        return sorted(rows, key=lambda row: (-row[2], row[0]))


def _grid_index(frequencies, target):
    hits = np.flatnonzero(np.abs(frequencies - target) <= GRID_TOLERANCE * target)
    if len(hits) != 1:
        raise LptvInputError(f"the IF grid has no point at {target:g} Hz")
    return int(hits[0])


def estimate(phases, rf, spot_frequency=SPOT_FREQUENCY, band=BAND):
    """LPTV estimate of every source's output density, NF_DSB and output noise."""
    if not np.array_equal(rf.frequencies, phases.frequencies):
        raise LptvInputError("rf densities are not on the phase files' IF grid")
    tail = phases.transfer["tail"]

    contributions = {}
    for source, kind in phases.kinds.items():
        if kind in ("white", "bounded"):
            contributions[source] = white_density(phases.density[source])
        elif kind == "coherent":
            contributions[source] = coherent_density(phases.density[source], phases.transfer[source])
        elif kind == "rf":
            contributions[source] = rf_density(
                tail, rf.if_density[source], rf.lo_density[source], rf.third_density[source])
    total = sum(contributions.values())

    # NF against the source through P_1 and P_-1
    spot = _grid_index(phases.frequencies, spot_frequency)
    through_fundamental = (np.abs(harmonic_transfer(tail[:, spot], 1)) ** 2
                           + np.abs(harmonic_transfer(tail[:, spot], -1)) ** 2)
    signal = through_fundamental * rf.lo_density[rf.source]
    if not signal > 0:
        raise LptvInputError(
            f"the source {rf.source} reaches the IF with zero density through P_1 and P_-1")
    nf_dsb_db = 10 * np.log10(total[spot] / signal)

    # trapezoidal integral over the band
    first = _grid_index(phases.frequencies, band[0])
    last = _grid_index(phases.frequencies, band[1])
    f = phases.frequencies[first:last + 1]
    s = total[first:last + 1]
    out_noise_uv = 1e6 * np.sqrt(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))

    return Estimate(
        frequencies=phases.frequencies,
        kinds={source: phases.kinds[source] for source in contributions},
        contributions=contributions,
        total=total,
        spot_index=spot,
        band=(phases.frequencies[first], phases.frequencies[last]),
        phase_count=phases.phase_count,
        nf_dsb_db=float(nf_dsb_db),
        out_noise_uv=float(out_noise_uv),
    )


def _hertz(value):
    for unit, scale in (("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def report(result):
    """Figures as 'name = number' lines and the contributor table, each labelled an estimate."""
    label = f"# LPTV estimate from {result.phase_count} frozen phases"
    spot = _hertz(result.spot_frequency)
    lines = [
        f"{label}, DSB noise figure at {spot}",
        f"nf_dsb_db = {result.nf_dsb_db:.4f}",
        f"{label}, output noise from {_hertz(result.band[0])} to {_hertz(result.band[1])}",
        f"out_noise_uv = {result.out_noise_uv:.4f}",
        f"{label}, contributors at {spot}",
    ]
    rows = result.contributors()
    width = max(len("source"), *(len(row[0]) for row in rows))
    lines.append(f"{'source':<{width}}  {'kind':<8}  {'V^2/Hz':>10}  {'share %':>8}")
    for source, kind, density, share in rows:
        lines.append(f"{source:<{width}}  {kind:<8}  {density:10.3e}  {100 * share:8.2f}")
    return "\n".join(lines) + "\n"
