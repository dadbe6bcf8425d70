"""One frozen-phase noise estimate: settled transient, 64 frozen LO phases, transconductor run, estimator."""
import dataclasses
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

import lptv
import measure
from benches import extracted, noise_circuit, noise_phases, overlap, simulation

# 400 ns from the operating point: M3's average current settles with the 80 ns of its gate bias
# (XRG and XCC), and reads 0.66% high after 200 ns, 0.18% after 300 ns and 0.05% after 400 ns
# against a 1.4 us run (tt, extracted core).
STOP_PERIODS = 976
WINDOW_PERIODS = 100
HOLD_INDUCTANCE = "1k"
IF_GRID = "dec 10 10k 1meg"
RF_GRID = f"lin 2 {simulation.LO_FREQUENCY:.6e} {3 * simulation.LO_FREQUENCY:.6e}"
IBIAS = 20e-6
GATES = ("g_p", "g_n")
SWITCHES = ("xm1", "xm2")
STIMULUS = """
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Rclk comp_clk 0 50
Vcode code_high 0 {vdd}
Rd5 code_high d5 50
Rdone code_high done 50
Rd4 d4 0 50
Rd3 d3 0 50
Rd2 d2 0 50
Rd1 d1 0 50
Rd0 d0 0 50
"""
ON_STIMULUS = """
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 50
"""


@dataclass(frozen=True)
class Mode:
    """OFF overlap with the CM replica, or ON overlap with vcm from the bench."""

    name: str
    vcm: float = None

    @property
    def on(self):
        return self.vcm is not None


OFF = Mode("off")


# circuit

def library():
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = [cells, *simulation.levels_above(cells)]
    parts.append(simulation.BENCH_INCLUDE.read_text())
    return noise_circuit.read_subcircuits("\n".join(parts))


def bench_devices(cells, mode, ibias):
    """The top cell, its LO balun and baseband load, and the receive-state stimulus, all at one level.

    In ON mode the CM replica and its feed are left out, so only the coupling caps
    and rhigh resistors stay between vcm and the gates, and vcm comes from the bench.
    """
    ports = cells["bagel"].ports
    devices = noise_circuit.flatten(cells, "bagel", {port: "0" if port == "vss" else port for port in ports})
    devices = extracted.annotate(devices, cells)
    if mode.on:
        devices = [device for device in devices
                   if device.block != "bagel_locm" or set(device.nodes) & set(GATES)]
    lo = noise_circuit.flatten(cells, "lo_balun", {"lo_p": "lo_p", "lo_n": "lo_n", "vss": "0"}, ("lo",), "lo_balun")
    power = lo_power()
    devices += lo if power is None else with_lo_power(lo, power)
    devices += noise_circuit.flatten(cells, "baseband_load", {"if_p": "if_p", "if_n": "if_n", "vss": "0"},
                                     ("bb",), "baseband_load")
    stimulus = STIMULUS.replace("{ibias}", f"{ibias:.6e}")
    if mode.on:
        stimulus += ON_STIMULUS.replace("{vcm}", f"{mode.vcm:.6f}")
    bench = noise_circuit.read_subcircuits(f".subckt stimulus\n{stimulus}\n.ends\n")
    check_transconductor(devices)
    return devices + noise_circuit.flatten(bench, "stimulus", {}, (), "stimulus")


# LO drive

LO_POWER_VARIABLE = "SIGNOFF_LO_DBM"
LO_POWER_RANGE = (-10.0, 20.0)
LO_SOURCE_RESISTANCE = 50.0


def lo_power():
    """Available LO power in dBm from the bench parameter lo_dbm, or None for the bench include's +6 dBm."""
    text = os.environ.get(LO_POWER_VARIABLE, "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise noise_phases.NoiseBenchError(f"{LO_POWER_VARIABLE}={text} is not a number") from None
    if not LO_POWER_RANGE[0] <= value <= LO_POWER_RANGE[1]:
        raise noise_phases.NoiseBenchError(f"{LO_POWER_VARIABLE}={text} is outside {LO_POWER_RANGE[0]:g} "
                                           f"to {LO_POWER_RANGE[1]:g} dBm")
    return value


def lo_emf(dbm):
    """Peak EMF of a source behind 50 ohm that has this power available: P = V^2 / (8 R)."""
    return math.sqrt(8 * LO_SOURCE_RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def with_lo_power(devices, dbm):
    """The balun's devices with its source's sine amplitude set to the EMF of dbm."""
    sources = [device for device in devices if device.local == "vlo"]
    if len(sources) != 1:
        raise noise_phases.NoiseBenchError(f"{len(sources)} LO sources vlo in the balun, where one is expected")
    pattern = re.compile(r"(sin\(\s*\S+\s+)(\S+)", re.IGNORECASE)
    if len(pattern.findall(sources[0].parameters)) != 1:
        raise noise_phases.NoiseBenchError(f"the LO source has no single sine: {sources[0].parameters}")
    parameters = pattern.sub(lambda match: f"{match.group(1)}{lo_emf(dbm):.6f}", sources[0].parameters)
    return [dataclasses.replace(device, parameters=parameters) if device is sources[0] else device
            for device in devices]


def lo_line():
    """A comment line that names the LO drive of the run."""
    power = lo_power()
    if power is None:
        return "# LO: +6 dBm available from 50 ohm, the bench include's source"
    return (f"# LO: {power:+g} dBm available from 50 ohm ({lo_emf(power):.4f} V peak EMF), "
            "from the bench parameter lo_dbm")


def find(devices, block, local):
    """The fingers of one schematic device: one device in a schematic, one a finger once extracted."""
    hits = tuple(device for device in devices if device.block == block and device.local == local)
    if not hits:
        raise noise_phases.NoiseBenchError(f"no device {local} in {block}")
    if len({device.label.split("#")[0] for device in hits}) != 1:
        raise noise_phases.NoiseBenchError(f"{local} in {block} stands for more than one device")
    return hits


def current_vector(device):
    return f"@n.{device.name}.n{device.model.lower()}[ids]"


def current_vectors(fingers):
    return [current_vector(device) for device in fingers]


def current_sum(fingers):
    return "(" + " + ".join(current_vectors(fingers)) + ")"


def flat_deck(title, header, devices, extra, control):
    lines = [title, simulation.netlist(header)]
    lines += [device.line() for device in devices]
    lines += extra
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# settled transient

@dataclass(frozen=True)
class Settled:
    """The transient's state at each frozen phase, its averages over the window and its crossings."""

    phases: dict
    if_average: dict
    m3_average: float
    supply_average: float
    tail_average: float
    crossing_shares: np.ndarray
    tail_low: float
    replica_current: float = None
    time: np.ndarray = None
    wave: dict = None
    solution: dict = None

    def share(self, mode):
        """The crossing least like the mode's claim."""
        return overlap.worst_share(self.crossing_shares, mode.on)


def replica(devices):
    """The CM replica's fingers, or None where the bench has removed it (ON mode)."""
    hits = [device for device in devices if device.block == "bagel_locm" and device.local == "xmr"]
    return find(devices, "bagel_locm", "xmr") if hits else None


def transient(header, devices, folder, name, stop_periods=STOP_PERIODS, keep=()):
    """The settled receive state; `keep` names more vectors whose whole waveforms are returned."""
    m1, m2 = (find(devices, "bagel_switch", local) for local in SWITCHES)
    m3 = find(devices, "bagel_gm", "xm3")
    feed = replica(devices)
    groups = [m1, m2, m3] + ([feed] if feed is not None else [])
    held = ["v(g_p)", "v(g_n)", "v(tail)", "v(vcm)", "v(if_p)", "v(if_n)"]
    vectors = held + ["i(vdd)"] + [vector for group in groups for vector in current_vectors(group)]
    vectors += [vector for vector in keep if vector not in vectors]
    stop = stop_periods / simulation.LO_FREQUENCY
    control = [
        f"save {' '.join(vectors)}",
        f"tran 10p {stop:.6e} 0 10p",
        f"wrdata {name}_wave.txt {' '.join(vectors)}",
    ]
    deck = flat_deck("* BAGEL receive state with the LO running", header, devices, [], control)
    log = simulation.run(deck, folder, name)

    time, wave = measure.read_wrdata(pathlib.Path(folder) / f"{name}_wave.txt", vectors)
    start = stop - WINDOW_PERIODS / simulation.LO_FREQUENCY
    phases = {vector[2:-1]: noise_phases.phase_values(time, wave[vector], simulation.LO_FREQUENCY,
                                                      stop, WINDOW_PERIODS)
              for vector in ("v(g_p)", "v(g_n)", "v(tail)", "v(vcm)")}
    def summed(fingers):
        return sum(wave[vector] for vector in current_vectors(fingers))

    switch_p, switch_n, gm = (summed(group) for group in (m1, m2, m3))
    return Settled(
        phases=phases,
        if_average={net: measure.average(time, wave[f"v({net})"], start, stop) for net in ("if_p", "if_n")},
        m3_average=measure.average(time, gm, start, stop),
        supply_average=-measure.average(time, wave["i(vdd)"], start, stop),
        tail_average=measure.average(time, wave["v(tail)"], start, stop),
        crossing_shares=overlap.crossing_shares(time, wave["v(g_p)"], wave["v(g_n)"], switch_p, switch_n, gm,
                                                start, stop),
        tail_low=overlap.lowest_conducting_level(time, wave["v(tail)"], switch_p, switch_n, gm, start, stop),
        replica_current=(measure.average(time, summed(feed), start, stop) if feed is not None else None),
        time=time if keep else None,
        wave={vector: wave[vector] for vector in keep} if keep else None,
        solution=initial_solution(log),
    )


# frozen phases

# From the junction start, Newton's first pass on a frozen deck diverges, and dynamic gmin
# stepping then took 200 to 500 iterations an operating point, so the frozen decks seed every
# net with the settled transient's initial solution by .nodeset; Newton then takes about 8.
NODESETS_A_LINE = 8
# The transfer runs read only the IF; a noise run saves nothing under such a list.
FROZEN_SAVE = "save v(if_p) v(if_n)"


def initial_solution(log):
    """{net: volts} of a transient's initial operating point as ngspice prints it, devices' own nodes left out."""
    parts = log.split("Initial Transient Solution")
    if len(parts) != 2:
        raise noise_phases.NoiseBenchError("the transient log has no single initial solution")
    values = {}
    header = started = False
    for line in parts[1].splitlines():
        words = line.split()
        if not started:
            # the table starts under its 'Node Voltage' heading and that heading's rule
            started = header and bool(words) and set(words[0]) == {"-"}
            header = words[:2] == ["Node", "Voltage"]
            continue
        if not words or "#" in words[0]:
            break
        if len(words) != 2:
            raise noise_phases.NoiseBenchError(f"'{line.strip()}' in the initial solution is not a net and a value")
        try:
            value = float(words[1])
        except ValueError:
            raise noise_phases.NoiseBenchError(f"'{line.strip()}' in the initial solution has no number") from None
        if not math.isfinite(value):
            raise noise_phases.NoiseBenchError(f"{words[0]} is {words[1]} in the initial solution")
        if "." not in words[0]:
            values[words[0]] = value
    if not values:
        raise noise_phases.NoiseBenchError("the initial solution in the transient log has no nets")
    return values


def nodeset_lines(solution, held):
    """.nodeset lines for every net of the solution that the deck does not hold."""
    pairs = [f"v({net})={value:.7g}" for net, value in solution.items() if net not in held]
    return [".nodeset " + " ".join(pairs[index:index + NODESETS_A_LINE])
            for index in range(0, len(pairs), NODESETS_A_LINE)]


def driven_nets(devices):
    """Nets driven straight by a bench source, which are AC ground."""
    return {device.nodes[0] for device in devices
            if device.letter == "v" and device.nodes[1] == noise_circuit.GROUND}


def injection_nets(devices):
    """Nets that a noise current flows into; nets driven straight by a bench source are AC ground."""
    driven = driven_nets(devices)
    found = {}
    for device in devices:
        if device.block == extracted.CORE and extracted.is_wiring(device):
            continue
        if device.letter in "xr":
            for node in noise_phases.terminals(device):
                if node != noise_circuit.GROUND and node not in driven:
                    found.setdefault(node, None)
    return list(found)


def hold_lines(settled, mode):
    """Held nets: each through a DC-feed inductor from a bench source, set per phase by alter."""
    held = {net: settled.phases[net] for net in ("g_p", "g_n", "tail")}
    held.update({net: np.full(noise_phases.PHASE_COUNT, value) for net, value in settled.if_average.items()})
    if not mode.on:
        held["vcm"] = settled.phases["vcm"]
    extra = nodeset_lines(settled.solution, held) if settled.solution else []
    for net in held:
        extra.append(f"Vhold_{net} hold_{net} 0 dc 0")
        extra.append(f"Lhold_{net} hold_{net} {net} {HOLD_INDUCTANCE}")
    return held, extra


def hold_phase(held, k):
    return [f"alter vhold_{net} dc = {values[k]:.7f}" for net, values in held.items()]


def crossing_phase(settled):
    """The frozen phase nearest the first gate crossing."""
    return noise_phases.crossings(settled.phases["g_p"] - settled.phases["g_n"])[0]


def injection(name, grid, stem):
    """Control lines of one unit-current transfer to the differential IF, appended to stem.txt."""
    return [
        f"alter @{name}[acmag] = 1",
        f"ac {grid}",
        "let transfer = v(if_p) - v(if_n)",
        f"wrdata {stem}.txt transfer",
        f"alter @{name}[acmag] = 0",
        "destroy all",
    ]


def noise_deck(header, devices, settled, mode):
    """At each phase the noise run, the operating point and the tail's transfer; then the tail at a crossing."""
    held, extra = hold_lines(settled, mode)
    extra.append("Iinject_tail 0 tail dc 0 ac 0")
    m1, m2 = (find(devices, "bagel_switch", local) for local in SWITCHES)
    m3 = find(devices, "bagel_gm", "xm3")
    control = ["set filetype=ascii", "set appendwrite"]
    for k in range(noise_phases.PHASE_COUNT):
        control += hold_phase(held, k)
        # the devices hold the noise run's operating point until the next analysis
        control += [
            f"noise v(if_p,if_n) vrf {IF_GRID} 1",
            f"let current_m1 = {current_sum(m1)}",
            f"let current_m2 = {current_sum(m2)}",
            f"let current_m3 = {current_sum(m3)}",
            f"echo operating_point {k} $&current_m1 $&current_m2 $&current_m3",
            "setplot noise1",
            f"write noise_{k:02d}.raw",
            "destroy all",
        ]
        control += injection("iinject_tail", IF_GRID, f"tail_{k:02d}")

    # tail impedance at the LO with the operating point of a crossing
    control += hold_phase(held, crossing_phase(settled))
    control += [
        "alter @iinject_tail[acmag] = 1",
        f"ac lin 1 {simulation.LO_FREQUENCY:.6e} {simulation.LO_FREQUENCY:.6e}",
        "let tail_real = real(v(tail))",
        "let tail_imaginary = imag(v(tail))",
        "echo tail_impedance $&tail_real $&tail_imaginary",
        "alter @iinject_tail[acmag] = 0",
    ]
    return flat_deck("* BAGEL frozen LO phases, noise", header, devices, extra, control)


def transfer_deck(header, devices, settled, mode, nets):
    """At each phase the transfer from a unit current into each net to the differential IF."""
    held, extra = hold_lines(settled, mode)
    extra += [f"Iinject_{index} 0 {net} dc 0 ac 0" for index, net in enumerate(nets)]
    control = ["set filetype=ascii", "set appendwrite", FROZEN_SAVE]
    for k in range(noise_phases.PHASE_COUNT):
        control += hold_phase(held, k)
        for index in range(len(nets)):
            control += injection(f"iinject_{index}", IF_GRID, f"transfer_{k:02d}")
    return flat_deck("* BAGEL frozen LO phases, transfers", header, devices, extra, control)


def echoed(log, key, count):
    """The numbers of the one log line that starts with key."""
    found = [line.split()[1:] for line in log.splitlines() if line.startswith(key + " ")]
    if len(found) != 1 or len(found[0]) != count:
        raise noise_phases.NoiseBenchError(f"{len(found)} lines '{key}' of {count} numbers in the log, "
                                           "where one is expected")
    try:
        values = [float(value) for value in found[0]]
    except ValueError:
        raise noise_phases.NoiseBenchError(f"'{key}' in the log is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise noise_phases.NoiseBenchError(f"'{key}' in the log is not finite")
    return values


def capacitance(real, imaginary, frequency):
    """The capacitance of an impedance's admittance, Im(1/Z) / (2 pi f)."""
    impedance = complex(real, imaginary)
    if impedance == 0 or not frequency > 0:
        raise noise_phases.NoiseBenchError(f"no capacitance from {impedance} ohm at {frequency:g} Hz")
    return (1 / impedance).imag / (2 * math.pi * frequency)


def operating_points(log):
    """[phase] -> (I(M1), I(M2), I(M3)) from the echo lines of the phase deck."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"operating_point (\d+) (\S+) (\S+) (\S+)", line.strip())
        if not match:
            continue
        k = int(match.group(1))
        if k in found:
            raise noise_phases.NoiseBenchError(f"phase {k} has two operating points")
        try:
            found[k] = tuple(float(match.group(i)) for i in (2, 3, 4))
        except ValueError:
            raise noise_phases.NoiseBenchError(f"phase {k}: an operating point current is not a number") from None
    missing = [k for k in range(noise_phases.PHASE_COUNT) if k not in found]
    if missing:
        raise noise_phases.NoiseBenchError(f"no operating point for phases {missing}")
    return np.array([found[k] for k in range(noise_phases.PHASE_COUNT)])


# transconductor alone

def transconductor(cells, devices):
    """bagel_gm alone, under the same names as in the bench.

    From an extracted core it is the transconductor's fingers with the wiring
    capacitors that touch them, whose other ends go to ground.
    """
    m3 = find(devices, "bagel_gm", "xm3")
    if not extracted.is_extracted(cells):
        return noise_circuit.flatten(cells, "bagel_gm",
                                     {port: "0" if port == "vss" else port for port in cells["bagel_gm"].ports},
                                     m3[0].path[:-1], "bagel_gm")
    own = [device for device in devices if device.block == "bagel_gm"]
    nets = {node for device in own for node in device.nodes}
    wiring = []
    for device in devices:
        if device.block == extracted.CORE and device.letter == "c" and set(device.nodes) & nets:
            nodes = tuple(node if node in nets else noise_circuit.GROUND for node in device.nodes)
            if len(set(nodes)) == 2:
                wiring.append(dataclasses.replace(device, nodes=nodes))
    return own + wiring


def rf_deck(header, cells, devices, settled, ibias):
    """bagel_gm with its tail held at the transient's mean; the tail current is sensed as 1 V/A."""
    extra = [
        "Vdd vdd 0 {vdd}",
        f"Ibias vdd ibias {ibias:.6e}",
        "Vrf rf_source 0 dc 0 ac 1",
        "Rrf rf_source rf 50",
        f"Vtail tail 0 dc {settled.tail_average:.7f}",
        "Hsense sense 0 Vtail 1",
    ]
    control = [
        "set filetype=ascii",
        f"noise v(sense) vrf {IF_GRID} 1",
        "setplot noise1",
        "write rf_if.raw",
        "destroy all",
        f"noise v(sense) vrf {RF_GRID} 1",
        "setplot noise1",
        "write rf_lo.raw",
    ]
    return flat_deck("* BAGEL transconductor noise at the tail", header, transconductor(cells, devices), extra, control)


IMPEDANCE_FREQUENCY = 100e3


def impedance_deck(header, cells, devices, ibias, level):
    """bagel_gm with its tail held at one level; the tail admittance at the IF spot frequency."""
    extra = [
        "Vdd vdd 0 {vdd}",
        f"Ibias vdd ibias {ibias:.6e}",
        "Vrf rf_source 0 dc 0",
        "Rrf rf_source rf 50",
        f"Vtail tail 0 dc {level:.7f} ac 1",
    ]
    control = [
        "op",
        "let tail_current = -i(vtail)",
        "echo tail_current $&tail_current",
        f"ac lin 1 {IMPEDANCE_FREQUENCY:.6e} {IMPEDANCE_FREQUENCY:.6e}",
        "let admittance_real = real(-i(vtail))",
        "let admittance_imaginary = imag(-i(vtail))",
        "echo tail_admittance $&admittance_real $&admittance_imaginary",
    ]
    return flat_deck("* BAGEL transconductor output impedance at the tail", header, transconductor(cells, devices),
                 extra, control)


def tail_impedance(header, cells, devices, ibias, level, folder):
    """(|Z| in ohm at 100 kHz, tail current in A) of bagel_gm with the tail held at level."""
    log = simulation.run(impedance_deck(header, cells, devices, ibias, level), folder, "tail_impedance")
    current, = echoed(log, "tail_current", 1)
    admittance = complex(*echoed(log, "tail_admittance", 2))
    if admittance == 0:
        raise noise_phases.NoiseBenchError("the tail admittance is zero")
    return abs(1 / admittance), current


# estimator inputs

def is_capacitor(device):
    return device.letter == "c" or "cap" in device.model.lower()


def rf_side(device):
    """A device whose noise the estimator takes through the tail current."""
    if device.block == "bagel_gm":
        return not is_capacitor(device) and noise_phases.transconductor_side(device) == "rf"
    return device.label == noise_phases.SOURCE_RESISTOR


def check_transconductor(devices):
    """Every device of bagel_gm has a side, capacitors left out."""
    for device in devices:
        if device.block == "bagel_gm" and not is_capacitor(device):
            noise_phases.transconductor_side(device)


def phase_groups(folder, k, by_instance):
    frequencies, sources = noise_phases.noise_sources(*noise_phases.read_raw(folder / f"noise_{k:02d}.raw"))
    unknown = sorted(set(sources) - set(by_instance))
    if unknown:
        raise noise_phases.NoiseBenchError(f"noise_{k:02d}.raw: sources of unknown devices {unknown}")
    return frequencies, noise_phases.device_groups(sources)


@dataclass(frozen=True)
class Source:
    """One device's flicker or thermal group, with its density at each phase."""

    device: object
    group: str
    kind: str
    densities: np.ndarray
    tail_densities: np.ndarray = None

    @property
    def name(self):
        return noise_phases.source_name(self.device, self.group)


def read_sources(folder, devices):
    """(IF grid, sources) from the phase noise runs and the transconductor run; groups zero in every run left out."""
    by_instance = {device.name: device for device in devices}
    runs = [phase_groups(folder, k, by_instance) for k in range(noise_phases.PHASE_COUNT)]
    frequencies, groups = runs[0][0], [own for _, own in runs]
    for k, (own_frequencies, own) in enumerate(runs):
        if not np.allclose(own_frequencies, frequencies, rtol=noise_phases.GRID_TOLERANCE, atol=0):
            raise noise_phases.NoiseBenchError(f"noise_{k:02d}.raw is on another grid than noise_00.raw")
        if {i: sorted(g) for i, g in own.items()} != {i: sorted(g) for i, g in groups[0].items()}:
            raise noise_phases.NoiseBenchError(f"noise_{k:02d}.raw has other sources than noise_00.raw")

    rf_if_frequencies, rf_if = noise_phases.noise_sources(*noise_phases.read_raw(folder / "rf_if.raw"))
    rf_lo_frequencies, rf_lo = noise_phases.noise_sources(*noise_phases.read_raw(folder / "rf_lo.raw"))
    if not np.allclose(rf_if_frequencies, frequencies, rtol=noise_phases.GRID_TOLERANCE, atol=0):
        raise noise_phases.NoiseBenchError("rf_if.raw is not on the phase runs' IF grid")
    lo = simulation.LO_FREQUENCY
    if not np.allclose(rf_lo_frequencies, [lo, 3 * lo], rtol=noise_phases.GRID_TOLERANCE, atol=0):
        raise noise_phases.NoiseBenchError("rf_lo.raw is not at f_LO and 3 f_LO")
    rf_if, rf_lo = noise_phases.device_groups(rf_if), noise_phases.device_groups(rf_lo)

    sources = []
    for instance in groups[0]:
        device = by_instance[instance]
        for group in sorted(groups[0][instance]):
            kind = noise_phases.source_kind(device, group)
            densities = np.array([groups[k][instance][group] for k in range(noise_phases.PHASE_COUNT)])
            tail_densities = None
            if kind == "rf":
                if any(group not in run.get(instance, {}) for run in (rf_if, rf_lo)):
                    raise noise_phases.NoiseBenchError(f"{device.label} {group} is missing from the transconductor run")
                tail_densities = np.concatenate([rf_if[instance][group], rf_lo[instance][group]])
            if not densities.any() and (tail_densities is None or not tail_densities.any()):
                continue
            sources.append(Source(device, group, kind, densities, tail_densities))

    rf_devices = {source.device.name for source in sources if source.kind == "rf"}
    absent = [device.label for device in devices
              if device.letter in "xr" and device.name not in rf_devices and rf_side(device)
              and not is_capacitor(device)]
    if absent:
        raise noise_phases.NoiseBenchError(f"RF-side devices without noise: {absent}")
    return frequencies, sources


def read_transfer_files(folder, stem, nets, frequencies):
    """{net: transfer[phase, frequency]} from stem_00.txt to stem_63.txt, one block a net in the given order."""
    phases = [noise_phases.read_transfers(pathlib.Path(folder) / f"{stem}_{k:02d}.txt", len(nets), frequencies)
              for k in range(noise_phases.PHASE_COUNT)]
    return {net: np.array([rows[index] for rows in phases]) for index, net in enumerate(nets)}


def floor_density(sources, tail):
    """The part of the estimate known without transfer runs: white sources and rf sources through the tail."""
    count = tail.shape[1]
    floor = np.zeros(count)
    for source in sources:
        if source.kind == "white":
            floor += lptv.white_density(source.densities)
        elif source.kind == "rf":
            floor += lptv.rf_density(tail, source.tail_densities[:count], source.tail_densities[count],
                                     source.tail_densities[count + 1])
    return floor


def bounded(sources, tail, voltages):
    """Names of the coherent sources to count by their mean square; a resistor whose 1/f needs its drop is never one."""
    candidates = {source.name: lptv.white_density(source.densities) for source in sources
                  if source.kind == "coherent"
                  and noise_phases.resistor_drops(source.device, source.group, voltages) is None}
    return set(noise_phases.bounded_sources(candidates, floor_density(sources, tail)))


def transfer_nets(devices, sources, bounded_names):
    """Nets whose transfer the coherent sources left need, in injection order, the tail left out."""
    wanted = set()
    for source in sources:
        if source.kind == "coherent" and source.name not in bounded_names:
            wanted.update(noise_phases.terminals(source.device))
    return [net for net in injection_nets(devices) if net in wanted and net != "tail"]


def write_inputs(folder, devices, frequencies, sources, transfers, voltages, bounded_names=()):
    """Phase files and rf.csv.

    transfers gives the tail's and each needed net's transfer at every phase;
    voltages gives each held net's value at each phase, for the current of a
    resistor's 1/f source.
    """
    ground = driven_nets(devices) | {noise_circuit.GROUND}
    zero = np.zeros((noise_phases.PHASE_COUNT, len(frequencies)), dtype=complex)

    def impedance(net):
        if net in transfers:
            return transfers[net]
        if net in ground:
            return zero
        raise noise_phases.NoiseBenchError(f"no transfer run into {net}")

    if "tail" not in transfers:
        raise noise_phases.NoiseBenchError("no transfer run into the tail")
    phases = range(noise_phases.PHASE_COUNT)
    own = []
    for source in sources:
        kind = "bounded" if source.name in bounded_names else source.kind
        if kind == "bounded" and source.kind != "coherent":
            raise noise_phases.NoiseBenchError(f"{source.name} is {source.kind}, and only a coherent source is bounded")
        densities = source.densities
        transfer = zero
        if kind == "coherent":
            a, b = noise_phases.terminals(source.device)
            transfer = impedance(a) - impedance(b)
            drops = noise_phases.resistor_drops(source.device, source.group, voltages)
            if drops is not None:
                densities = noise_phases.average_current_density(densities, transfer, drops)
        own.append((source.name, kind, densities, transfer))
    for k in phases:
        rows = [("tail", "commutation", f, 0.0, h) for f, h in zip(frequencies, transfers["tail"][k])]
        for name, kind, densities, transfer in own:
            rows += [(name, kind, f, s, h) for f, s, h in zip(frequencies, densities[k], transfer[k])]
        noise_phases.write_phase_file(folder, k, rows)

    rf_rows = []
    lo = simulation.LO_FREQUENCY
    grid = list(frequencies) + [lo, 3 * lo]
    for source in sources:
        if source.kind != "rf":
            continue
        flag = source.device.label == noise_phases.SOURCE_RESISTOR and source.group == "thermal"
        rf_rows += [(source.name, f, s, flag) for f, s in zip(grid, source.tail_densities)]
    noise_phases.write_rf_file(folder, rf_rows)
    return len(sources)


# one mode

@dataclass(frozen=True)
class Result:
    estimate: object
    settled: Settled
    currents: np.ndarray
    current_ratio: float
    sources: int
    tail_capacitance: float
    bounded: int = 0
    transfer_nets: int = 0


def clear(folder):
    for pattern in ("phase_*.csv", "rf.csv", "noise_*.raw", "transfer_*.txt", "tail_*.txt", "rf_*.raw"):
        for path in folder.glob(pattern):
            path.unlink()


def frozen_estimate(header, cells, devices, settled, mode, ibias, folder):
    """The 64 frozen phases and the transconductor run on a settled transient, then the estimator.

    The noise runs and the tail's transfer come first; the transfers into other nets
    are run only for the coherent sources that are not bounded by their mean square.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clear(folder)
    log = simulation.run(noise_deck(header, devices, settled, mode), folder, "frozen")
    currents = operating_points(log)
    ratio = noise_phases.current_ratio(currents[:, 2], settled.m3_average)
    tail_capacitance = capacitance(*echoed(log, "tail_impedance", 2), simulation.LO_FREQUENCY)

    simulation.run(rf_deck(header, cells, devices, settled, ibias), folder, "transconductor")
    frequencies, sources = read_sources(folder, devices)
    transfers = read_transfer_files(folder, "tail", ["tail"], frequencies)
    small = bounded(sources, transfers["tail"], settled.phases)
    nets = transfer_nets(devices, sources, small)
    if nets:
        simulation.run(transfer_deck(header, devices, settled, mode, nets), folder, "frozen_transfers")
        transfers.update(read_transfer_files(folder, "transfer", nets, frequencies))
    count = write_inputs(folder, devices, frequencies, sources, transfers, settled.phases, small)
    phases, rf = lptv.read_folder(folder)
    return Result(lptv.estimate(phases, rf), settled, currents, ratio, count, tail_capacitance, len(small), len(nets))


def by_device(rows):
    """Contributor rows with the fingers of an extracted device added up, largest share first."""
    summed = {}
    for source, kind, density, share in rows:
        name = re.sub(r"#\S+", "", source)
        if name in summed:
            if summed[name][0] != kind:
                raise noise_phases.NoiseBenchError(f"{name}: fingers of one device with kinds "
                                                   f"{summed[name][0]} and {kind}")
            summed[name][1] += density
            summed[name][2] += share
        else:
            summed[name] = [kind, density, share]
    return sorted(((name, kind, density, share) for name, (kind, density, share) in summed.items()),
                  key=lambda row: -row[3])


def contributor_lines(estimate, title, smallest=1e-4):
    """Comment lines of the contributors at the spot frequency, down to a share of `smallest`."""
    rows = by_device(estimate.contributors())
    shown = [row for row in rows if row[3] >= smallest]
    lines = [f"# LPTV estimate from {estimate.phase_count} frozen phases, {title} at 100 kHz",
             f"# {'source':<24} {'kind':<10} {'V^2/Hz':>10} {'share %':>8}"]
    lines += [f"# {source:<24} {kind:<10} {density:10.3e} {100 * share:8.2f}"
              for source, kind, density, share in shown]
    rest = rows[len(shown):]
    if rest:
        lines.append(f"# {len(rest)} more sources below {100 * smallest:g}% each, "
                     f"{100 * sum(row[3] for row in rest):.3f}% together")
    return lines


def bounded_line(result, title=""):
    """A comment line on the sources counted by their mean square and the transfer runs made."""
    return (f"# {title}{result.bounded} coherent sources counted by their mean square over phase, "
            f"together at most {100 * noise_phases.BOUND_SHARE:g}% of the estimate; transfers run into "
            f"{result.transfer_nets} nets and the tail")


def decibels(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise noise_phases.NoiseBenchError(f"cannot take {ratio} in dB")
    return 20 * math.log10(ratio)


def run_bench(main, name):
    """Run a noise bench; a failed simulation or a bad input exits non-zero with its reason."""
    try:
        main()
    except (noise_phases.NoiseBenchError, noise_circuit.NetlistError, lptv.LptvInputError,
            simulation.SimulationError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# ON reference at equal supply current

ON_TARGET_SHARE = 0.30
SHARE_TOLERANCE = 0.04
VCM_STEP = 0.05
VCM_STEPS = 4
ON_VCM_ABOVE_SUPPLY = 0.3
CURRENT_TOLERANCE = 0.01
CURRENT_STEPS = 4
# First guesses, from the ON reference at tt (extracted core): vcm 40 mV above vdd, and
# ibias at 0.872 of nominal, where the mixer draws OFF overlap's supply current, since M3
# has more headroom in ON overlap. The search corrects both, so a guess only saves transients.
ON_VCM_GUESS_ABOVE_SUPPLY = 0.04
ON_IBIAS_GUESS = 0.872


@dataclass(frozen=True)
class Reference:
    """The ON reference that the search settled on, with every run that it made."""

    mode: Mode
    ibias: float
    devices: list
    settled: Settled
    runs: list
    current_error: float


def on_guess(vdd):
    """The ON reference's first vcm and ibias, which the search starts from."""
    return min(vdd + ON_VCM_GUESS_ABOVE_SUPPLY, vdd + ON_VCM_ABOVE_SUPPLY - VCM_STEP), IBIAS * ON_IBIAS_GUESS


def search_on_reference(header, cells, folder, vdd, off_settled, say=print, first=None):
    """ON overlap at equal supply current: vcm at the guessed ibias first, then ibias by secant steps.

    vcm is aimed at a crossing share of 30%, above the 25% that defines ON overlap,
    so that the ibias steps after it do not push the reference out of the mode. The
    caller checks the mode once it has printed the reference's figures. first, as
    (devices, settled), is a run that the caller has made at on_guess(vdd); the search
    takes it as its first transient.
    """
    folder = pathlib.Path(folder)
    runs = []
    vcm_guess, guess = on_guess(vdd)
    shares = {}
    if first is not None:
        devices, settled = first
        mode = Mode("on", vcm_guess)
        runs.append((mode, guess, devices, settled))
        shares[vcm_guess] = settled.share(mode)

    def settle(vcm, ibias):
        mode = Mode("on", vcm)
        devices = bench_devices(cells, mode, ibias)
        settled = transient(header, devices, folder, f"settle_{len(runs)}")
        runs.append((mode, ibias, devices, settled))
        say(f"# ON search: vcm {vcm:.4f} V, ibias {ibias * 1e6:.4f} uA: crossing share "
            f"{100 * settled.share(mode):.2f}%, supply {settled.supply_average * 1e3:.4f} mA")
        return runs[-1]

    def share_at(vcm):
        if vcm not in shares:
            mode, _, _, settled = settle(vcm, guess)
            shares[vcm] = settled.share(mode)
        return shares[vcm]

    # The ON reference needs vcm up to 0.3 V above vdd: its tail, near 0.12 pF once the cascode
    # saturates, follows the gates only when they swing high. Only the bench drives this level,
    # and its gates then peak near 1.9 V, which the IP's own OFF bias never does.
    highest = vdd + ON_VCM_ABOVE_SUPPLY
    second = vcm_guess + VCM_STEP if share_at(vcm_guess) < ON_TARGET_SHARE else vcm_guess - VCM_STEP
    tried = overlap.secant_search(share_at, vcm_guess, second, ON_TARGET_SHARE, SHARE_TOLERANCE,
                                  VCM_STEPS, (0.0, highest))
    if any(share >= overlap.ON_SHARE_LIMIT for _, share in tried):
        vcm, _ = overlap.nearest(tried, ON_TARGET_SHARE, lambda share: share >= overlap.ON_SHARE_LIMIT)
    else:
        # no vcm reached ON overlap: go on with the nearest, so that its figures are printed before the bench fails
        vcm, _ = max(tried, key=lambda point: point[1])

    target = off_settled.supply_average
    nominal = next(run for run in runs if run[0].vcm == vcm and run[1] == guess)

    def supply_at(ibias):
        if ibias == guess:
            return nominal[3].supply_average
        return settle(vcm, ibias)[3].supply_average

    # supply current is nearly proportional to ibias, which mirrors into every branch
    second = guess * target / nominal[3].supply_average
    if abs(nominal[3].supply_average / target - 1) <= CURRENT_TOLERANCE / 2:
        chosen = guess
    else:
        currents = overlap.secant_search(supply_at, guess, second, target, CURRENT_TOLERANCE / 2 * target,
                                         CURRENT_STEPS, (0.5 * IBIAS, 1.5 * IBIAS))
        chosen, _ = overlap.nearest(currents, target)
    mode, ibias, devices, settled = next(run for run in runs if run[0].vcm == vcm and run[1] == chosen)
    error = noise_phases.matched(settled.supply_average, target, CURRENT_TOLERANCE)
    return Reference(mode, ibias, devices, settled, runs, error)
