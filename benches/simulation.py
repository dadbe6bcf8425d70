"""ngspice runs for the command benches."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH_INCLUDE = ROOT / "benches" / "include" / "bagel_bench.spice"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LO_FREQUENCY = 2.44e9
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff hands to a command bench."""
    names = ("CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("not run by signoff: missing SIGNOFF_" + ", SIGNOFF_".join(missing))
    values = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    values["vdd"] = float(values["vdd"])
    values["seed"] = os.environ.get("SIGNOFF_SEED") or None
    values["folder"] = pathlib.Path(values["dir"])
    return values


def mismatch_header(header, seed):
    """Turn a corner header into the same corner with mismatch at a chosen seed.

    Each of the kit's MOS, resistor and capacitor sections is switched to its
    _mismatch twin. A header without those sections is refused, because a run on
    it would silently have no mismatch.
    """
    lines = []
    found = set()
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = pathlib.Path(words[1]).name
            section = words[2]
            if library in MISMATCH_SECTIONS or library in ("cornerMOShv.lib", "cornerHBT.lib"):
                if not section.endswith("_mismatch"):
                    section += "_mismatch"
                found.add(library)
                line = f"{words[0]} {words[1]} {section}"
        elif words[:1] and words[0].lower() == ".option" and any(w.startswith("seed=") for w in words):
            line = " ".join(w for w in words if not w.startswith("seed="))
            if line.strip().lower() == ".option":
                continue
        lines.append(line)
    absent = [name for name in MISMATCH_SECTIONS if name not in found]
    if absent:
        raise SimulationError("header has no section of " + ", ".join(absent))
    lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def levels_above(cells):
    """The project's level cells that signoff's netlist does not hold already.

    bagel_core comes from signoff once it is drawn (its extraction), and from spice/ before.
    """
    return [(ROOT / "spice" / f"{name}.spice").read_text() for name in ("bagel_core", "bagel")
            if not re.search(rf"^\s*\.subckt\s+{name}\s", cells, re.IGNORECASE | re.MULTILINE)]


def project_cells():
    """Every subcircuit that a bench can instantiate, read from signoff's netlist and the levels above."""
    from benches import noise_circuit
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return noise_circuit.read_subcircuits("\n".join([cells, *levels_above(cells)]))


def netlist(header, extra=()):
    """Models, the leaf cells from signoff, the levels above and the bench stimuli."""
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = [header, cells, *levels_above(cells)]
    parts.append(BENCH_INCLUDE.read_text())
    parts.extend(extra)
    return "\n".join(parts)


def run(deck, folder, name):
    """Run one ngspice deck in batch mode and return its log; any error fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"^(.*(error|Error|ERROR)[^\n]*|.*[Tt]imestep too small.*|.*no such vector.*)$",
                      log, re.MULTILINE)
    if result.returncode != 0 or fatal:
        where = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise SimulationError(f"ngspice {name} failed: {where}")
    return log


def standard_cells():
    return pathlib.Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS


def lo_periods(count):
    return count / LO_FREQUENCY
