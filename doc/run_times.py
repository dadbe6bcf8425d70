"""Wall time of each signoff run in an output folder, summed by bench, for the README's CPU table.

Every simulation that signoff starts writes its command line to LOG.cmd before it runs and
its log when it ends, and each is one single-thread process, so the time between the two
files is the run's time on one core.
"""
import argparse
import pathlib
import sys


class RunTimeError(RuntimeError):
    pass


def runs(folder):
    """(group, seconds) of every run below folder; the group is the folder part that names the bench."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RunTimeError(f"no signoff output folder {folder}")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise RunTimeError(f"{command} has no log beside it: the run did not end")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunTimeError(f"{log} is older than its command line")
        parts = command.relative_to(folder).parts
        if len(parts) < 3:
            raise RunTimeError(f"{command} is not inside a check's and a run's folder")
        found.append(("/".join(parts[:2]), seconds))
    if not found:
        raise RunTimeError(f"no run below {folder}")
    return found


def table(found):
    """{group: (runs, minutes)}."""
    totals = {}
    for group, seconds in found:
        count, total = totals.get(group, (0, 0.0))
        totals[group] = (count + 1, total + seconds / 60)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff output folders, e.g. build/signoff/bagel")
    arguments = parser.parse_args(argv)
    print("| folder | check and bench | runs | minutes on one core |")
    print("|---|---|---|---|")
    grand = 0.0
    for folder in arguments.folders:
        for group, (count, minutes) in sorted(table(runs(folder)).items()):
            grand += minutes
            print(f"| {pathlib.Path(folder).name} | {group} | {count} | {minutes:.1f} |")
    print(f"| all | | | {grand:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
