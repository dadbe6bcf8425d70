"""bagel_sar through the kit's stock OpenROAD flow to routing, with its slack at the slow and fast corners."""
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "bagel_sar"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SECTION = re.compile(r"corner (\S+) (max|min)")
SLACK = re.compile(r"(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)")
DERATE_LINE = re.compile(r"set_timing_derate\s+(.*?)\s*(-?\d+(?:\.\d+)?)")

# Stall watch: the flow is ended and the run fails once its processes have used no CPU
# time over this many polls in a row. Yosys 0.69 once sat for 30 minutes in its ABC step,
# after ABC had written its netlist, with no CPU used; a flow that works always computes.
POLL_SECONDS = 1.0
STALL_POLLS = 90


class FlowError(Exception):
    pass


def route_violations(log):
    """Violation count of the detailed router after its last iteration."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable violation count in the route log: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the route log has no violation count")
    if "Complete detail routing" not in log.split("Number of violations")[-1]:
        raise FlowError("the route log does not end its last iteration with a finished detailed route")
    return counts[-1]


def corner_slacks(report):
    """Worst slack in ns of each (corner, max or min) section of the corner report."""
    sections = {}
    current = None
    for line in report.splitlines():
        head = SECTION.fullmatch(line.strip())
        if head:
            current = head.groups()
            if current in sections:
                raise FlowError(f"corner report: section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if "slack" not in line:
            continue
        match = SLACK.fullmatch(line.strip())
        if current is None or not match:
            raise FlowError(f"corner report: unreadable slack line {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"corner report: slack and verdict disagree in {line.strip()!r}")
        sections[current].append(value)
    for corner in CORNERS:
        for delay in ("max", "min"):
            if not sections.get((corner, delay)):
                raise FlowError(f"corner report: no {delay} path at the {corner} corner")
    extra = set(sections) - {(corner, delay) for corner in CORNERS for delay in ("max", "min")}
    if extra:
        raise FlowError(f"corner report: unexpected sections {sorted(extra)}")
    return {key: min(values) for key, values in sections.items()}


def worst_slacks(slacks):
    """Setup and hold slack in ns, each the worse of the two corners."""
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold = min(slacks[(corner, "min")] for corner in CORNERS)
    return setup, hold


def check_derate(sdc):
    """The final constraints must carry the 5% early and late derate."""
    found = {}
    for line in sdc.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"final SDC: unreadable derate {line.strip()!r}")
        options = match.group(1).split()
        for side in DERATE:
            if f"-{side}" in options:
                found.setdefault(side, set()).add(float(match.group(2)))
    for side, factor in DERATE.items():
        if found.get(side) != {factor}:
            raise FlowError(f"final SDC: {side} derate is {sorted(found.get(side, []))}, not {factor}")


def process_table(proc=pathlib.Path("/proc")):
    """{pid: (parent, state, cpu ticks)} of every process, the ticks with those of reaped children."""
    table = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except (FileNotFoundError, ProcessLookupError):
            continue
        # the command name sits in parentheses and may itself hold spaces or parentheses
        head, _, tail = text.rpartition(")")
        fields = tail.split()
        if not head or len(fields) < 15:
            raise FlowError(f"unreadable process status {entry / 'stat'}")
        try:
            parent = int(fields[1])
            ticks = sum(int(field) for field in fields[11:15])
        except ValueError:
            raise FlowError(f"unreadable process status {entry / 'stat'}") from None
        table[int(entry.name)] = (parent, fields[0], ticks)
    return table


def descendants(table, root):
    """root and every process below it."""
    children = {}
    for pid, (parent, _, _) in table.items():
        children.setdefault(parent, []).append(pid)
    found = []
    waiting = [root]
    while waiting:
        pid = waiting.pop()
        if pid in table:
            found.append(pid)
        waiting.extend(children.get(pid, []))
    return found


class StallWatch:
    """Counts polls in a row at which a process tree's CPU time has not grown."""

    def __init__(self, polls):
        if polls < 1:
            raise FlowError("the stall watch needs one poll or more")
        self.polls = polls
        self.idle = 0
        self.last = None

    def stalled(self, ticks):
        if self.last is not None and ticks < self.last:
            raise FlowError(f"the flow's CPU time fell from {self.last} to {ticks} ticks")
        self.idle = self.idle + 1 if ticks == self.last else 0
        self.last = ticks
        return self.idle >= self.polls


def describe(table, pids, proc=pathlib.Path("/proc")):
    """One line a process: pid, state, kernel wait channel and command line."""
    lines = []
    for pid in sorted(pids):
        try:
            channel = (proc / str(pid) / "wchan").read_text().strip() or "-"
            command = (proc / str(pid) / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            channel, command = "gone", ""
        lines.append(f"{pid} {table[pid][1]} {channel} {command.strip()[:200]}")
    return lines


def supervise(command, log, environment, work):
    """Run the flow, and end it with a failure when its process tree stops using CPU."""
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                               start_new_session=True)
    watch = StallWatch(STALL_POLLS)
    while process.poll() is None:
        time.sleep(POLL_SECONDS)
        table = process_table()
        tree = descendants(table, process.pid)
        if process.poll() is not None or not tree:
            break
        if watch.stalled(sum(table[pid][2] for pid in tree)):
            state = describe(table, tree)
            (work / "stall.txt").write_text("\n".join(state) + "\n")
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow used no CPU time over {STALL_POLLS} polls {POLL_SECONDS:g} s apart "
                            "and was ended; its processes (pid, state, wait channel, command): "
                            + "; ".join(state))
    return process.wait()


def read(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text(errors="replace")


def flow_environment(base, temporary):
    """The flow's environment: base with TMPDIR in the run and TERM set to xterm.

    With TERM unset, as in CI, or dumb, the installed Yosys waits forever on its ABC child
    after ABC has written its netlist (design notes, "The flow's synthesis stalled in ABC").
    """
    return dict(base, TMPDIR=str(temporary), TERM="xterm")


def run_flow(work):
    """Synthesis to the final report in work, stopping before the flow's LVS."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    if not shutil.which("make"):
        raise FlowError("make is not installed")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    # Yosys keeps a Liberty cache in the temporary folder; keep it inside this run.
    temporary = work / "tmp"
    temporary.mkdir()
    environment = flow_environment(os.environ, temporary)
    with open(work / "flow.log", "w") as log:
        returncode = supervise(command, log, environment, work)
    if returncode:
        raise FlowError(f"the flow stopped with exit {returncode}; see {work / 'flow.log'}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_flow")).resolve()
    work = folder / "orfs"
    run_flow(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow CPU time {(usage.ru_utime + usage.ru_stime) / 60:.2f} min", flush=True)

    place = f"{PLATFORM}/{DESIGN}/base"
    violations = route_violations(read(work / "logs" / place / "5_2_route.log"))
    slacks = corner_slacks(read(work / "reports" / place / "6_corners.rpt"))
    check_derate(read(work / "results" / place / "6_final.sdc"))
    setup, hold = worst_slacks(slacks)

    for corner in CORNERS:
        print(f"# {corner}: setup slack {slacks[(corner, 'max')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'min')]:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
