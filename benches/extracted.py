"""The devices of the extracted core named after the schematic devices that they stand for.

The extraction of bagel_core is flat: its devices are renumbered and a multi-finger
device comes out as one device a finger, while its nets keep the schematic's names
(an inner net x of instance Xgm is xgm_x). Each extracted device is matched to the
schematic device with the same model and the same nets, so the benches can still find
M3, the switches and the bias devices, and sum their fingers.
"""
import dataclasses
import pathlib

from benches import noise_circuit

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = "bagel_core"
BLOCKS = ("bagel_gm", "bagel_switch", "bagel_load", "bagel_trimdac")
DUMMY = "dummy"


class ExtractionError(ValueError):
    """An extracted device with no schematic device, or a schematic device with no extracted one."""


@dataclasses.dataclass(frozen=True)
class Role:
    block: str
    instance: str
    local: str


def is_wiring(device):
    """A wiring capacitor, or the resistor that the extraction puts on a floating net."""
    return device.letter in "cr" and not device.model


def schematic_cells():
    text = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in (CORE, *BLOCKS))
    return noise_circuit.read_subcircuits(text)


def is_extracted(cells):
    """True where the core in cells holds devices only, no instance of a block."""
    if CORE not in cells:
        raise ExtractionError(f"no subcircuit {CORE}")
    return not any(device.block in BLOCKS for device in noise_circuit.flatten(cells, CORE))


def _key(device):
    """What identifies a device by its nets: drain and source may swap, a MIM's plates may not."""
    model = device.model.lower()
    nodes = device.nodes
    if "mos" in model:
        if len(nodes) != 4:
            raise ExtractionError(f"{device.name}: a MOS needs four nodes")
        return model, nodes[1], frozenset((nodes[0], nodes[2])), nodes[3]
    if "cap" in model:
        return model, tuple(nodes)
    return model, frozenset(nodes[:2]), tuple(nodes[2:])


def _schematic_net(net, ports):
    """A flattened schematic net under the extraction's name for it."""
    return net if net in ports or net == noise_circuit.GROUND else "x" + net


def _extracted_net(net):
    return net.lower().replace("/", "_")


def roles(cells):
    """{extracted local name: Role} for every device of the extracted core; wiring capacitors left out."""
    schematic = schematic_cells()
    ports = set(schematic[CORE].ports)
    expected = {}
    for device in noise_circuit.flatten(schematic, CORE):
        if is_wiring(device):
            continue
        nodes = tuple(_schematic_net(net, ports) for net in device.nodes)
        key = _key(dataclasses.replace(device, nodes=nodes))
        if key in expected:
            raise ExtractionError(f"{device.label} and {expected[key].local} in the schematic share their nets")
        expected[key] = Role(device.block, device.path[-2] if len(device.path) > 1 else "", device.local)

    found = {}
    matched = set()
    for device in noise_circuit.flatten(cells, CORE):
        if is_wiring(device):
            continue
        nodes = tuple(_extracted_net(net) for net in device.nodes)
        if len(set(nodes)) == 1:
            found[device.local] = Role(DUMMY, "", device.local)
            continue
        key = _key(dataclasses.replace(device, nodes=nodes))
        if key not in expected:
            raise ExtractionError(f"extracted {device.local} ({device.model} on {' '.join(nodes)}) "
                                  "stands for no schematic device")
        found[device.local] = expected[key]
        matched.add(key)
    missing = sorted(f"{role.block}/{role.local}" for key, role in expected.items() if key not in matched)
    if missing:
        raise ExtractionError(f"schematic devices with no extracted device: {', '.join(missing)}")
    return found


def annotate(devices, cells):
    """Flattened bench devices, each finger of the extracted core under its schematic block and name.

    A schematic core is returned as it is.
    """
    if not is_extracted(cells):
        return list(devices)
    by_local = roles(cells)
    annotated = []
    for device in devices:
        if device.block == CORE and not is_wiring(device):
            role = by_local.get(device.local)
            if role is None:
                raise ExtractionError(f"{device.label}: not in the extracted core")
            path = device.path[:-1] + ((role.instance,) if role.instance else ()) + (role.local,)
            device = dataclasses.replace(device, path=path, block=role.block, finger=device.local)
        annotated.append(device)
    return annotated


def probe_sum(cells, block, local, prefix, quantity="ids"):
    """An ngspice expression for the sum of one device's fingers, such as its drain current.

    prefix is the core instance's path in the deck (xdut.xcore); the device model's
    own instance inside the kit's subcircuit is n<model>.
    """
    schematic = not is_extracted(cells)
    devices = noise_circuit.flatten(cells if not schematic else schematic_cells(), CORE)
    if schematic:
        hits = [device for device in devices if device.block == block and device.local == local]
        names = [".".join(["x" + part for part in device.path[:-1]] + [device.local]) for device in hits]
    else:
        by_local = roles(cells)
        hits = [device for device in devices
                if device.local in by_local and by_local[device.local].block == block
                and by_local[device.local].local == local]
        names = [device.local for device in hits]
    if not hits:
        raise ExtractionError(f"no device {local} in {block}")
    model = hits[0].model.lower()
    terms = [f"@n.{prefix}.{name}.n{model}[{quantity}]" for name in names]
    return "(" + " + ".join(terms) + ")"
