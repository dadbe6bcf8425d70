"""Calibration of about +30 mV and -30 mV of IF offset planted in the bench, on the typical draw."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import simulation, system  # noqa: E402

# An rppd resistor from one IF node to ground sinks about 50 uA through that side's
# load, about 30 mV at an R_L near 600 ohm. It sits in the bench after the top cell.
PLANT = "rppd w=1u l=72u"
CASES = (("pos", "if_n", 1), ("neg", "if_p", -1))
# a plant that moves the offset less than this would not test the search
SMALLEST_PLANT = 20e-3


def planted(node):
    return [f"Xplant {node} 0 0 {PLANT}"]


def check_plant(name, sign, offset):
    """The offset before calibration must have the planted sign and size."""
    if sign * offset < SMALLEST_PLANT:
        raise simulation.SimulationError(
            f"the {name} plant gives {offset * 1e3:.2f} mV before calibration, "
            f"not {'+' if sign > 0 else '-'}{SMALLEST_PLANT * 1e3:.0f} mV or more")


def main():
    run = simulation.corner()
    header = pathlib.Path(run["header"]).read_text()
    for name, node, sign in CASES:
        result = system.calibrate(header, run["folder"] / name, "system", planted=planted(node), tone=False)
        check_plant(name, sign, result["reset_offset"])
        print(f"# {name}: {PLANT} from {node} to ground; final code {result['code']}, "
              f"done {result['cal_time_us']:.4f} us after reset release", flush=True)
        print(f"planted_offset_{name}_mv = {result['reset_offset'] * 1e3:.4f}")
        print(f"# {name}: signed trimmed offset {result['offset'] * 1e3:.3f} mV")
        print(f"trimmed_offset_{name}_mv = {abs(result['offset']) * 1e3:.4f}", flush=True)


if __name__ == "__main__":
    main()
