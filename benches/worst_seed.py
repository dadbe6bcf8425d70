"""Worst pre-trim offset over the fixed mismatch seeds, by the trim bench's offset run."""
import measure
from benches import offset_run, simulation

SEEDS = range(1, 21)
# codes 32 and 31 straddle the DAC's differential centre once done is high
CODES = (32, 31)


def pretrim_offset(header, seed, vdd, folder):
    """Signed IF offset at the DAC centre for one seed, on the same top cell as the trim bench."""
    deck = offset_run.deck(simulation.mismatch_header(header, seed), CODES, vdd)
    simulation.run(deck, folder, "offset")
    time, wave = measure.read_wrdata(folder / "offset_wave.txt", ["v(if_p)", "v(if_n)"])
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    levels = {code: measure.average(time, differential, start, stop)
              for code, start, stop in offset_run.windows(CODES)}
    return 0.5 * (levels[31] + levels[32])


def search(header, vdd, folder):
    """(seed, signed offset) of the largest magnitude; each seed's offset is printed."""
    offsets = []
    for seed in SEEDS:
        offsets.append(pretrim_offset(header, seed, vdd, folder / f"seed_{seed:02d}"))
        print(f"# seed {seed}: pre-trim offset {offsets[-1] * 1e3:.3f} mV", flush=True)
    index, value = measure.worst(offsets)
    return list(SEEDS)[index], value
