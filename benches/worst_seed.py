"""Worst pre-trim offset over the fixed mismatch seeds, by the trim bench's offset run."""
import measure
from benches import offset_run, simulation
from benches.trim import CODES as TRIM_CODES

SEEDS = range(1, 21)
# the trim bench's first two codes, 32 and 31, straddle the DAC's differential centre once done is high
CODES = TRIM_CODES[:2]


def pretrim_offset(header, seed, vdd, folder):
    """Signed IF offset at the DAC centre for one seed, on the same top cell as the trim bench.

    The run is the trim bench's offset run cut after its first two codes, so it gives
    the trim bench's pre-trim offset of that seed.
    """
    result = offset_run.run(simulation.mismatch_header(header, seed), TRIM_CODES, vdd, folder, count=len(CODES))
    levels = result.levels.differential
    return 0.5 * (levels[31] + levels[32])


def search(header, vdd, folder):
    """(seed, signed offset) of the largest magnitude; each seed's offset is printed."""
    offsets = []
    for seed in SEEDS:
        offsets.append(pretrim_offset(header, seed, vdd, folder / f"seed_{seed:02d}"))
        print(f"# seed {seed}: pre-trim offset {offsets[-1] * 1e3:.4f} mV", flush=True)
    index, value = measure.worst(offsets)
    return list(SEEDS)[index], value
