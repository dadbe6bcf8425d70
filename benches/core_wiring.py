"""Wiring capacitance of the drawn core's tail, IF and LO gate nets, read from its extracted netlist."""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import noise_circuit  # noqa: E402

CORE = "bagel_core"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
GATES = ("g_p", "g_n")
IF_NETS = ("if_p", "if_n")


class WiringError(ValueError):
    """A netlist with no core or a capacitor value that is not a number."""


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WiringError(f"'{text}' is not a capacitance")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def capacitors(text):
    """{(net, net): farads} of the core's own capacitors, nets sorted, parallel ones added."""
    cells = noise_circuit.read_subcircuits(text)
    if CORE not in cells:
        raise WiringError(f"the netlist has no subcircuit {CORE}")
    found = {}
    for words in cells[CORE].elements:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise WiringError(f"capacitor without a value: {' '.join(words)}")
        pair = tuple(sorted(word.lower() for word in words[1:3]))
        found[pair] = found.get(pair, 0.0) + value(words[3])
    return found


def on_net(found, net):
    """Everything that the wiring hangs on one net, to any other net."""
    return sum(farads for pair, farads in found.items() if net in pair and pair[0] != pair[1])


def between(found, first, second):
    return found.get(tuple(sorted((first, second))), 0.0)


def coupling_imbalance(found):
    """How far the LO-to-IF coupling is from the p-n mirror image: C(g_p, if_p) against C(g_n, if_n),
    and C(g_p, if_n) against C(g_n, if_p), the larger difference."""
    return max(abs(between(found, "g_p", "if_p") - between(found, "g_n", "if_n")),
               abs(between(found, "g_p", "if_n") - between(found, "g_n", "if_p")))


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise WiringError("not run by signoff: SIGNOFF_NETLIST is not set")
    found = capacitors(pathlib.Path(path).read_text())
    print("# wiring capacitance on the tail, from the cascode drain to the switch sources")
    print(f"tail_wire_ff = {on_net(found, 'tail') * 1e15:.4f}")
    for net in IF_NETS:
        print(f"{net}_wire_ff = {on_net(found, net) * 1e15:.4f}")
    for gate in GATES:
        for net in IF_NETS:
            print(f"# {gate} to {net}: {between(found, gate, net) * 1e15:.4f} fF")
    print("# LO-to-IF coupling against its p-n mirror image: the larger of |C(g_p, if_p) - C(g_n, if_n)| "
          "and |C(g_p, if_n) - C(g_n, if_p)|")
    print(f"lo_if_imbalance_ff = {coupling_imbalance(found) * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WiringError, noise_circuit.NetlistError, OSError) as error:
        print(f"core_wiring: {error}", file=sys.stderr)
        sys.exit(1)
