"""Magic's extraction of a cell with its parallel fingers merged into one device each, shorted dummies left out.

Magic writes one device a finger, so M3 alone becomes 60 instances. The kit's PSP model
describes a multi-finger device by its finger count, and gives a finger drawn as an
instance of its own more gate and drain capacitance than the same finger inside a
device of ng fingers. Fingers with the same model, length, finger width and nets
therefore become one device with ng fingers, their junction areas and perimeters added,
and parallel segments of a resistor become one resistor with their widths added. Every
wiring capacitor is kept as Magic wrote it.

Usage: python3 layout/merge_fingers.py EXTRACTED MERGED
"""
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    """A device line that cannot be read."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def split(line):
    """(name, nodes, model, {key: text}) of an X line."""
    words = line.split()
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise MergeError(f"no nodes or model: {line}")
    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return words[0], words[1:first - 1], words[first - 1].lower(), parameters


def merge(text):
    """The merged netlist text; lines other than MOS and resistor instances pass unchanged."""
    lines = text.splitlines()
    out = []
    groups = {}
    order = []
    for line in lines:
        stripped = line.strip()
        if not stripped.lower().startswith("x"):
            out.append(line)
            continue
        name, nodes, model, parameters = split(stripped)
        if model not in MOS and model not in RESISTORS:
            out.append(line)
            continue
        if model in MOS and len(nodes) != 4:
            raise MergeError(f"{name}: a MOS needs four nodes")
        if model in RESISTORS and len(nodes) != 3:
            raise MergeError(f"{name}: a resistor needs two ends and a body")
        if len(set(nodes)) == 1:
            continue
        if model in MOS:
            drain, gate, source, bulk = nodes
            width = number(parameters.get("w", ""))
            fingers = int(parameters.get("ng", "1"))
            key = (model, gate, bulk, frozenset((drain, source)), parameters.get("l"), round(width / fingers * 1e9))
        else:
            key = (model, frozenset(nodes[:2]), nodes[2], parameters.get("l"), parameters.get("b", "0"))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, nodes, model, parameters))
    return "\n".join(line if isinstance(line, str) else _merged(groups[line]) for line in out) + "\n"


def _merged(members):
    name, nodes, model, parameters = members[0]
    merged = dict(parameters)
    total_width = sum(number(own["w"]) for _, _, _, own in members)
    if len(nodes) == 4:
        drain = nodes[0]
        sums = dict.fromkeys(JUNCTION, 0.0)
        fingers = 0
        for _, own_nodes, _, own in members:
            swapped = own_nodes[0] != drain
            for key in JUNCTION:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                sums[key] += number(own.get(side, "0"))
            fingers += int(own.get("ng", "1"))
        merged.update({key: f"{value:.6g}" for key, value in sums.items()})
        merged["ng"] = str(fingers)
    merged["w"] = f"{total_width:.6g}"
    text = " ".join(f"{key}={value}" for key, value in merged.items())
    return f"{name} {' '.join(nodes)} {model} {text}"


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    merged = merge(text)
    with open(target, "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
