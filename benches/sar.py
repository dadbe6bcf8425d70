"""The SAR's own Icarus benches: the self-checking bench around the model, and the reset test."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

# Paths stay relative to the project's root, where signoff starts the bench, so that a
# planted fault's copy compiles its own RTL.
SOURCES = ("rtl/bagel_sar.sv", "model/bagel_model.sv")
BENCHES = {
    "bench": ("rtl/tb/tb_bagel_sar_model.sv", "tb_bagel_sar_model"),
    "reset": ("rtl/tb/tb_bagel_sar_reset.sv", "tb_bagel_sar_reset"),
}
SIMULATION_SECONDS = 300


class BenchError(RuntimeError):
    pass


FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ns\)$")
COUNT = re.compile(r"^(\w+) = (\d+)$")

BENCH_LINES = (
    re.compile(r"^case (\d+): offset -?\d+\.\d+ mV, comparator offset -?\d+\.\d+ mV, "
               r"release \d+ ns, code \d+ \(expected \d+\), done at edge \d+, "
               r"residual -?\d+\.\d+ mV, (\d+) failures$"),
    re.compile(r"^FAIL case (\d+) at \d+ ns: .+$"),
    re.compile(r"^FAIL: a case was never checked$"),
)

RESET_LINES = (
    re.compile(r"^reset .+ at \d+ ns$"),
    re.compile(r"^search .+: (code \d+ \(expected \d+\) after \d+ decisions, done at edge \d+"
               r"|stopped at edge \d+ after \d+ decisions, code [01]{6})$"),
    re.compile(r"^UNKNOWN at \d+ ns \(.+\): d=\S+ comp_en=\S+ done=\S+$"),
    re.compile(r"^FAIL at \d+ ns: .+$"),
)


def counts(log, names, known_lines):
    """Read the closing counts of a log, refusing any line that the bench does not write."""
    found = {}
    finished = False
    for line in log.splitlines():
        match = COUNT.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
        elif FINISH.match(line):
            finished = True
        elif not any(pattern.match(line) for pattern in known_lines):
            raise BenchError(f"unread line in the simulation log: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("simulation log has no " + ", ".join(missing))
    if not finished:
        raise BenchError("simulation log does not end at the bench's $finish")
    return found


def read_bench(log):
    """Cases and failures of the model bench, checked against its per-case lines."""
    found = counts(log, ("cases", "failures"), BENCH_LINES)
    cases = found["cases"]
    if cases == 0:
        raise BenchError("the bench ran no case")
    checked = set()
    failed_lines = unchecked = 0
    for line in log.splitlines():
        match = BENCH_LINES[0].match(line)
        if match:
            index = int(match.group(1))
            if index in checked or index >= cases:
                raise BenchError(f"case {index} reported twice or out of range")
            checked.add(index)
        failed_lines += line.startswith("FAIL")
        unchecked += bool(BENCH_LINES[2].match(line))
    if len(checked) + unchecked != cases:
        raise BenchError(f"{len(checked)} cases checked and {unchecked} unchecked, of {cases}")
    if failed_lines != found["failures"]:
        raise BenchError(f"failures = {found['failures']}, but the log has {failed_lines} failed checks")
    return {"cases": cases, "failures": found["failures"]}


def read_reset(log):
    """Unknown outputs and failed checks of the reset test."""
    found = counts(log, ("samples", "reset_failures", "unknown_outputs"), RESET_LINES)
    if found["samples"] == 0:
        raise BenchError("the reset test sampled no output")
    lines = log.splitlines()
    if sum(line.startswith("UNKNOWN") for line in lines) != found["unknown_outputs"]:
        raise BenchError("unknown_outputs does not match the unknown samples in the log")
    if sum(line.startswith("FAIL") for line in lines) != found["reset_failures"]:
        raise BenchError("reset_failures does not match the failed checks in the log")
    return found


def simulate(mode, folder):
    """Compile and run one bench in folder, and return its log."""
    bench, top = BENCHES[mode]
    files = [*SOURCES, bench]
    absent = [name for name in files if not pathlib.Path(name).is_file()]
    if absent:
        raise BenchError("missing source: " + ", ".join(absent))
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program), *files],
                              capture_output=True, text=True, timeout=120)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(program.resolve())], capture_output=True, text=True,
                         timeout=SIMULATION_SECONDS, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}:\n{log[-2000:]}")
    return log


def print_first(log, starts, shown=20):
    """Echo the first failed checks as comments; the whole log stays in the run folder."""
    lines = [line for line in log.splitlines() if line.startswith(starts)]
    for line in lines[:shown]:
        print("# " + line)
    if len(lines) > shown:
        print(f"# ... and {len(lines) - shown} more")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise BenchError("usage: python3 benches/sar.py bench|reset")
    mode = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(folder) if folder else pathlib.Path(tempfile.mkdtemp(prefix="sar_"))
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(mode, folder)

    if mode == "bench":
        result = read_bench(log)
        print(f"cases = {result['cases']}")
        print(f"failures = {result['failures']}")
        print_first(log, ("FAIL",))
        return 0

    result = read_reset(log)
    print(f"samples = {result['samples']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    print_first(log, ("FAIL", "UNKNOWN"))
    # The search after each reset is part of the test, so a failed one fails the bench.
    if result["reset_failures"]:
        print(f"reset test: {result['reset_failures']} failed checks besides unknown outputs",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"sar bench failed: {error}", file=sys.stderr)
        sys.exit(1)
