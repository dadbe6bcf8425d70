"""Table and plot of both overlap modes' gate transfer over LO drive, cascode and switch width."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402

COMMAND = "make overlap_map"
RUN_FOLDER = "build/overlap_map"
PATCHES = "benches/variants"
# The variants that the map runs, each a patch of that name applied to a copy of the project.
VARIANTS = {
    "present": "the design as it stands: switches 20 um, cascode 80 um / 0.25 um with vcas from the "
               "0.25 um / 4 um diode (near 0.9 V), replica 8 um over 33 kohm",
    "no_cascode": "no cascode, as in the reference paper: M3's drain on the tail, M3's reference a plain diode, "
                  "the vcas branch removed",
    "switch_10um": "switches 10 um, the replica scaled with them to 4 um",
    "switch_40um": "switches 40 um, the replica scaled with them to 16 um",
    "attempt_1": "vcas near 0.71 V from a 0.5 um / 4 um diode, vcm raised near 0.6 V by a 36 kohm replica floor",
    "attempt_2": "vcas near 0.6 V from a 0.8 um / 4 um diode, so that the cascode saturates at a lower tail, and "
                 "vcm lowered near 0.5 V by a 19 kohm replica floor",
    "attempt_3": "cascode 40 um / 0.25 um for a smaller tail (its reference cascode halved to match), vcm lowered "
                 "near 0.46 V by a 13 kohm replica floor",
}
VARIANT_LABEL = {"present": "the present design", "no_cascode": "without the cascode",
                 "switch_10um": "switches 10 um", "switch_40um": "switches 40 um",
                 "attempt_1": "attempt 1", "attempt_2": "attempt 2", "attempt_3": "attempt 3"}
# the variants drawn against LO drive; the attempts are single points in the table
PLOTTED = ("present", "no_cascode", "switch_10um", "switch_40um")
# (bench, variant, LO dBm) of every point, in table order
POINTS = (
    ("gate_transfer", "present", 6), ("gate_transfer", "present", 10), ("gate_transfer", "present", 12),
    ("gate_transfer", "no_cascode", 6), ("gate_transfer", "no_cascode", 10),
    ("gate_transfer", "switch_10um", 10), ("gate_transfer", "switch_40um", 10),
    ("gate_transfer", "attempt_1", 6), ("gate_transfer", "attempt_2", 6), ("gate_transfer", "attempt_3", 6),
    ("noise_modes", "present", 6), ("noise_modes", "present", 10), ("noise_modes", "no_cascode", 6),
    ("noise_modes", "switch_10um", 10),
)
FIGURES = {
    "gate_transfer": ("off_crossing_share_pct", "on_crossing_share_pct", "off_transfer_transient",
                      "off_transfer_frozen", "on_transfer_transient", "on_transfer_frozen", "gate_advantage_db"),
    "noise_modes": ("off_crossing_share_pct", "on_crossing_share_pct", "off_out_noise_uv", "on_out_noise_uv",
                    "advantage_db"),
}
# the figure of each bench that the map ranks, ON reference over OFF overlap in dB
ADVANTAGE = {"gate_transfer": "gate_advantage_db", "noise_modes": "advantage_db"}
# gate_advantage_db of the design review's scratch runs (finding H1), schematic at tt
REVIEW_DB = {("present", 6): -7.8, ("present", 10): -4.7, ("present", 12): -9.5, ("no_cascode", 6): -10.7,
             ("no_cascode", 10): -17.2, ("switch_40um", 10): -8.7, ("switch_10um", 10): -5.8}
REVIEW_ON_SHARE_PCT = {("present", 10): 24.6}
REVIEW_RATIOS = {"off": (2.5, 4.1), "on": (1.0, 1.7)}
# a point whose figure is further than this from the review's is named in the text
REVIEW_TOLERANCE_DB = 0.5
REVIEW_TOLERANCE_SHARE = 0.1
REVIEW_TOLERANCE_RATIO = 0.05
LO_LINE = re.compile(r"^# LO: ([+-]?[\d.]+) dBm available from 50 ohm .*from the bench parameter lo_dbm$",
                     re.MULTILINE)
# signoff sim's line for the bench's run, "BENCH tt lo_dbm=6.0: " and then its figures or its fault
SUMMARY = re.compile(r"^(\S+) tt(?: \S+=\S+)*: (.*)$", re.MULTILINE)
FIGURE_LIST = re.compile(r"^\w+=\S")
OFF_VCM = re.compile(r"^# OFF overlap: ibias .*, vcm ([\d.]+) V from the replica$", re.MULTILINE)
ON_REFERENCE = re.compile(r"^# ON overlap: vcm ([\d.]+) V[^,]*, ibias ([\d.]+) uA", re.MULTILINE)
ASSIGNMENT = re.compile(r"^\s*([^\s=]+)\s*=", re.MULTILINE)


class MapError(ValueError):
    """A run folder that cannot be read."""


def point_name(variant, dbm):
    return f"{variant}@{dbm:g}"


def command(bench, variant, dbm):
    patch = "" if variant == "present" else f" on a copy patched with {PATCHES}/{variant}.patch"
    return f"signoff sim signoff/bagel.toml {bench} --corner tt --schematic --at lo_dbm={dbm:g} -j 1{patch}"


def bench_log(own, bench):
    """The bench's own log, in the corner folder that signoff names after tt and the parameter."""
    found = sorted((own / "run" / "spec" / bench).glob("tt*/command.log"))
    if len(found) > 1:
        raise MapError(f"{own}: more than one corner folder of {bench}: {[str(path.parent.name) for path in found]}")
    return found[0] if found else None


def printed(text, name):
    return any(match.group(1).lower() == name.lower() for match in ASSIGNMENT.finditer(text))


def read_time(path):
    """(CPU seconds, wall seconds) from /usr/bin/time -f '%U %S %e', which may put a status line first."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    fields = lines[-1].split() if lines else []
    try:
        user, system, wall = (float(field) for field in fields)
    except ValueError:
        raise MapError(f"{path}: '{lines[-1] if lines else ''}' is not user, system and wall seconds") from None
    return user + system, wall


def read_point(folder, bench, variant, dbm):
    """One point's figures and state.

    The point's folder holds status (the exit status of the copy, the patch and
    signoff sim), log (their output) and run/, with the bench's own log at
    run/spec/BENCH/tt_lo_dbm_DBM/command.log. A figure that the bench printed
    before it failed is kept beside the reason; a figure printed twice or not as
    a number is an error in either case.
    """
    own = pathlib.Path(folder) / bench / point_name(variant, dbm)
    status_path = own / "status"
    if not status_path.is_file():
        return {"state": "not run"}
    status = status_path.read_text().strip()
    if not re.fullmatch(r"\d+", status):
        raise MapError(f"{status_path}: '{status}' is not an exit status")
    cost = {}
    if (own / "time").is_file():
        cost["cpu_s"], cost["wall_s"] = read_time(own / "time")
    try:
        output = (own / "log").read_text(errors="replace")
    except OSError as error:
        raise MapError(f"{own / 'log'}: cannot be read ({error.strerror})") from None
    log_path = bench_log(own, bench)
    text = log_path.read_text(errors="replace") if log_path else ""
    summaries = [body for name, body in SUMMARY.findall(output) if name == bench]
    if len(summaries) > 1:
        raise MapError(f"{own / 'log'}: {len(summaries)} runs of {bench}, where one is expected")
    if not summaries:
        # the copy, the patch or signoff itself failed before the bench ran
        last = [line.strip() for line in output.splitlines() if line.strip()]
        return {"state": f"failed before the bench (exit {status}): {last[-1] if last else 'an empty log'}",
                **cost}
    failure = None if FIGURE_LIST.match(summaries[0]) else re.sub(r"(?:; see \S+)+$", "", summaries[0])
    if failure is not None:
        # the bench's own reason, without signoff's and the bench's names before it
        failure = re.sub(rf"^the command of bench {bench} exited with (\d+): (?:{bench}: )?", r"exit \1: ", failure)
    if failure is None and status == "0":
        state = "ran"
    elif failure is None:
        # signoff sim exits 1 when a row is missed, which every point here is expected to do
        judged = re.search(r"^row \S+, (?:missed|not measured)", output, re.MULTILINE)
        state = "ran" if judged else f"ran, but signoff sim exited with {status}"
    else:
        state = f"failed: {failure}"
    point = {"state": state, **cost}
    lo = LO_LINE.findall(text)
    if not lo and failure is not None:
        return point
    if not text:
        raise MapError(f"{own}: no bench log, and the run names no failure")
    if len(lo) != 1 or abs(float(lo[0]) - dbm) > 1e-9:
        raise MapError(f"{log_path}: the run names LO {lo or 'nothing'}, not {dbm:+g} dBm")
    values = {}
    for name in FIGURES[bench]:
        if failure is not None and not printed(text, name):
            continue
        try:
            values.update(measure.parse_log(text, [name]))
        except measure.MeasureError as error:
            raise MapError(f"{log_path}: {error}") from None
    for pattern, names in ((OFF_VCM, ("off_vcm_v",)), (ON_REFERENCE, ("on_vcm_v", "on_ibias_ua"))):
        found = pattern.findall(text)
        if len(found) > 1:
            raise MapError(f"{log_path}: {names[0]} is printed {len(found)} times")
        if found:
            numbers = found[0] if isinstance(found[0], tuple) else (found[0],)
            values.update(zip(names, (float(number) for number in numbers)))
    return {**point, **values}


def read_map(folder, points=POINTS):
    if not pathlib.Path(folder).is_dir():
        raise MapError(f"{folder}: not a folder")
    for bench, variant, _ in points:
        if variant not in VARIANTS or bench not in FIGURES:
            raise MapError(f"no variant {variant} or bench {bench}")
    return {point: read_point(folder, *point) for point in points}


def number(run, name, form):
    return format(run[name], form) if name in run else ""


def ratio(run, mode):
    transient, frozen = run.get(f"{mode}_transfer_transient"), run.get(f"{mode}_transfer_frozen")
    if transient is None or frozen is None or frozen <= 0:
        return None
    return transient / frozen


def span(values):
    values = [value for value in values if value is not None]
    return f"{min(values):.1f} to {max(values):.1f}" if values else "no"


def best(runs, bench):
    """(point, run) with the highest advantage of the bench among the points that ran, or None.

    A point that failed its mode check printed a figure for a circuit that is
    not the mode it names, so it is not ranked.
    """
    name = ADVANTAGE[bench]
    found = [(point, run) for point, run in runs.items() if point[0] == bench and name in run
             and run["state"] == "ran"]
    return max(found, key=lambda item: item[1][name]) if found else None


def label(variant, dbm):
    return f"{VARIANT_LABEL.get(variant, variant)} at {dbm:+g} dBm"


def review_notes(runs):
    """Sentences on where the map and the design review's H1 differ."""
    notes = []
    for (bench, variant, dbm), run in runs.items():
        key = (variant, dbm)
        if bench != "gate_transfer" or key not in REVIEW_DB:
            continue
        name = label(variant, dbm)
        if "gate_advantage_db" not in run:
            notes.append(f"{name} has no figure here ({run['state']}); the review read {REVIEW_DB[key]:+.1f} dB.")
            continue
        difference = run["gate_advantage_db"] - REVIEW_DB[key]
        if abs(difference) > REVIEW_TOLERANCE_DB:
            notes.append(f"{name} reads {run['gate_advantage_db']:+.2f} dB against the review's "
                         f"{REVIEW_DB[key]:+.1f} dB ({difference:+.2f} dB).")
        if key in REVIEW_ON_SHARE_PCT and "on_crossing_share_pct" in run \
                and abs(run["on_crossing_share_pct"] - REVIEW_ON_SHARE_PCT[key]) >= REVIEW_TOLERANCE_SHARE:
            notes.append(f"{name}, the ON reference's crossing share is {run['on_crossing_share_pct']:.2f}% "
                         f"against the review's {REVIEW_ON_SHARE_PCT[key]:.1f}%.")
    for mode, owner in (("off", "OFF mode's"), ("on", "ON mode's")):
        low, high = REVIEW_RATIOS[mode]
        found = [ratio(run, mode) for (bench, _, _), run in runs.items() if bench == "gate_transfer"]
        found = [value for value in found if value is not None]
        if found and (min(found) < low - REVIEW_TOLERANCE_RATIO or max(found) > high + REVIEW_TOLERANCE_RATIO):
            notes.append(f"{owner} transient transfer is {span(found)} times its frozen value here, "
                         f"against {low:.1f} to {high:.1f} in the review.")
    return notes


def table(folder, points=POINTS, note=""):
    """The markdown document."""
    runs = read_map(folder, points)
    lines = [
        "# Overlap map",
        "",
        f"This file is generated by `{COMMAND}` (benches/overlap_map.py) from the runs in {RUN_FOLDER}, "
        "and is not edited by hand. Every figure in it is from the schematic at tt.",
        "",
        "Each point runs one bench, gate_transfer or noise_modes, with `signoff sim` on the schematic at tt, in a "
        "copy of the project with its variant's patch applied and the LO drive set by the bench parameter lo_dbm "
        "(available power from 50 ohm). Both modes are judged at the crossing instants of the settled transient, "
        "and the ON reference draws the same supply current as OFF overlap. gate_advantage_db and advantage_db "
        "are the ON reference's figure over OFF overlap's, in dB, so a negative figure means that OFF overlap "
        "passes more switch gate noise; the specification's mode would need at least +1 dB.",
    ]
    if note:
        lines += ["", note]
    lines += [
        "",
        "| variant | patch | what it changes |",
        "|---|---|---|",
    ]
    for variant, about in VARIANTS.items():
        patch = "" if variant == "present" else f"{PATCHES}/{variant}.patch"
        lines.append(f"| {variant} | {patch} | {about} |")
    lines += [
        "",
        "## Gate transfer",
        "",
        "Transfers in V/V of a 1 mV tone in series with each switch gate, the mean of the two gates: transient "
        "with the LO running, and the coherent mean over 64 frozen phases. The last two columns give the design "
        "review's scratch figure (finding H1) and the map's difference from it.",
        "",
        "| variant | LO (dBm) | OFF vcm (V) | OFF share (%) | ON vcm (V) | ON ibias (uA) | ON share (%) | "
        "OFF transient | OFF frozen | ON transient | ON frozen | gate_advantage_db | state | H1 (dB) | "
        "difference (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (bench, variant, dbm), run in runs.items():
        if bench != "gate_transfer":
            continue
        review = REVIEW_DB.get((variant, dbm))
        difference = "" if review is None or "gate_advantage_db" not in run \
            else f"{run['gate_advantage_db'] - review:+.2f}"
        lines.append(
            f"| {variant} | {dbm:+g} | {number(run, 'off_vcm_v', '.4f')} | "
            f"{number(run, 'off_crossing_share_pct', '.2f')} | {number(run, 'on_vcm_v', '.4f')} | "
            f"{number(run, 'on_ibias_ua', '.3f')} | {number(run, 'on_crossing_share_pct', '.2f')} | "
            f"{number(run, 'off_transfer_transient', '.4f')} | {number(run, 'off_transfer_frozen', '.4f')} | "
            f"{number(run, 'on_transfer_transient', '.4f')} | {number(run, 'on_transfer_frozen', '.4f')} | "
            f"{number(run, 'gate_advantage_db', '+.2f')} | {run['state']} | "
            f"{'' if review is None else format(review, '+.1f')} | {difference} |")
    noise = [(point, run) for point, run in runs.items() if point[0] == "noise_modes"]
    if noise:
        lines += [
            "",
            "## Noise estimate",
            "",
            "Integrated output noise from 10 kHz to 1 MHz, LPTV estimate from 64 frozen phases; advantage_db is "
            "the ON reference's over OFF overlap's.",
            "",
            "| variant | LO (dBm) | OFF vcm (V) | OFF share (%) | ON vcm (V) | ON ibias (uA) | ON share (%) | "
            "OFF noise (uV) | ON noise (uV) | advantage_db | state |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for (_, variant, dbm), run in noise:
            lines.append(
                f"| {variant} | {dbm:+g} | {number(run, 'off_vcm_v', '.4f')} | "
                f"{number(run, 'off_crossing_share_pct', '.2f')} | {number(run, 'on_vcm_v', '.4f')} | "
                f"{number(run, 'on_ibias_ua', '.3f')} | {number(run, 'on_crossing_share_pct', '.2f')} | "
                f"{number(run, 'off_out_noise_uv', '.3f')} | {number(run, 'on_out_noise_uv', '.3f')} | "
                f"{number(run, 'advantage_db', '+.2f')} | {run['state']} |")
    gate = [run for (bench, _, _), run in runs.items() if bench == "gate_transfer"]
    lines += [
        "",
        "## Findings",
        "",
        f"OFF mode's transient transfer is {span([ratio(run, 'off') for run in gate])} times its frozen value "
        f"over the points, ON mode's {span([ratio(run, 'on') for run in gate])} times.",
    ]
    for bench in FIGURES:
        top = best(runs, bench)
        if top is not None:
            (_, variant, dbm), run = top
            lines += ["", f"The highest {ADVANTAGE[bench]} among the points that ran is "
                          f"{run[ADVANTAGE[bench]]:+.2f} dB, {label(variant, dbm)} ({bench})."]
    notes = review_notes(runs)
    if notes:
        lines += ["", "Where the map differs from the design review's finding H1 (scratch transients on an earlier "
                      "copy of the schematic at tt) by more than "
                      f"{REVIEW_TOLERANCE_DB:g} dB, or has no figure:", ""]
        lines += [f"- {note}" for note in notes]
    else:
        lines += ["", f"Every point of the design review's finding H1 reads within {REVIEW_TOLERANCE_DB:g} dB "
                      "of it here."]
    lines += ["", "## Runs", "", "CPU time is user and system time of the whole tree of processes, single thread.", "",
              "| point | command | CPU (min) | wall (min) |", "|---|---|---|---|"]
    lines += [f"| {bench} {point_name(variant, dbm)} | `{command(bench, variant, dbm)}` | "
              f"{'' if 'cpu_s' not in run else format(run['cpu_s'] / 60, '.1f')} | "
              f"{'' if 'wall_s' not in run else format(run['wall_s'] / 60, '.1f')} |"
              for (bench, variant, dbm), run in runs.items()]
    total = sum(run.get("cpu_s", 0.0) for run in runs.values())
    lines += ["", f"The map took {total / 60:.0f} CPU-minutes in all."]
    lines += ["", "doc/overlap_map.png plots each mode's transient transfer against the LO drive.", ""]
    return "\n".join(lines)


def unfinished(folder, points=POINTS):
    """Points with no figure at all: not run, or failed before the bench printed one."""
    runs = read_map(folder, points)
    return [point for point, run in runs.items() if not set(run) & set(FIGURES[point[0]])]


def plot(folder, path, points=POINTS):
    """Each mode's transient transfer against LO drive, one line a variant; matplotlib only draws it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = read_map(folder, points)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for index, variant in enumerate(PLOTTED):
        for mode, style, marker in (("off", "-", "o"), ("on", "--", "s")):
            found = sorted((dbm, run[f"{mode}_transfer_transient"], run["state"] == "ran")
                           for (bench, own, dbm), run in runs.items()
                           if bench == "gate_transfer" and own == variant and f"{mode}_transfer_transient" in run)
            if not found:
                continue
            drive, transfer, ran = zip(*found)
            axes.plot(drive, transfer, style, color=f"C{index}", label=f"{VARIANT_LABEL[variant]}, {mode.upper()}")
            for x, y, good in found:
                axes.plot([x], [y], marker, color=f"C{index}", markerfacecolor=f"C{index}" if good else "none")
    axes.set_xlabel("LO available power (dBm)")
    axes.set_ylabel("gate-to-IF transfer, transient (V/V)")
    axes.set_title("OFF overlap (circles) and the ON reference (squares), schematic, tt;\n"
                   "hollow: the run failed its mode check", fontsize=9)
    axes.set_xlim(5, 13)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="the overlap map's table and plot from its runs")
    parser.add_argument("runs", help="the run folder of make overlap_map")
    parser.add_argument("doc", type=pathlib.Path, help="where overlap_map.md and overlap_map.png go")
    parser.add_argument("--note", default="", help="a sentence on the tree that the runs came from")
    arguments = parser.parse_args()
    try:
        text = table(arguments.runs, note=arguments.note)
        plot(arguments.runs, arguments.doc / "overlap_map.png")
        missing = unfinished(arguments.runs)
    except MapError as error:
        raise SystemExit(f"overlap_map: {error}") from None
    (arguments.doc / "overlap_map.md").write_text(text)
    print(text, end="")
    if missing:
        raise SystemExit("overlap_map: no figure from " + ", ".join(f"{bench} {point_name(variant, dbm)}"
                                                                    for bench, variant, dbm in missing))


if __name__ == "__main__":
    main()
