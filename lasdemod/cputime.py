"""Run time of each bench in a signoff run"""

import argparse
import pathlib
import sys
from collections import defaultdict


class CpuTimeError(Exception):
    pass


def group(relative):
    """Bench name for a run under spec/, fault name under faults/, else the top folder."""
    parts = relative.parts
    if len(parts) >= 2 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 2 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return parts[0]


def runs(folder):
    """Seconds of every tool run under folder, from its command file to the last write of its log.

    Each simulation runs on one thread with a core of its own, so this wall time stands for its
    CPU time.
    """
    folder = pathlib.Path(folder)
    commands = sorted(folder.rglob("*.log.cmd"))
    if not commands:
        raise CpuTimeError(f"{folder} holds no tool runs (*.log.cmd)")
    found = []
    for command in commands:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists():
            raise CpuTimeError(f"{command} has no log beside it, so its run did not end")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        relative = command.parent.relative_to(folder)
        found.append((group(relative), relative, max(seconds, 0.0)))
    return found


def table(found):
    """Run folders and minutes of each group, longest first.

    A simulation and the post that reads it share a folder, so they count as one run.
    """
    folders = defaultdict(set)
    minutes = defaultdict(float)
    for name, relative, seconds in found:
        folders[name].add(relative)
        minutes[name] += seconds / 60
    return sorted(((name, len(folders[name]), minutes[name]) for name in minutes),
                  key=lambda row: -row[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.cputime", description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff out folders, such as build/signoff/lasdemod")
    args = parser.parse_args(argv)

    print("| Configuration | Bench or step | Runs | CPU minutes |")
    print("|---|---|---|---|")
    overall = 0.0
    try:
        for folder in args.folders:
            print(f"cputime: reading {folder}", file=sys.stderr)
            for name, count, minutes in table(runs(folder)):
                print(f"| {pathlib.Path(folder).name} | {name} | {count} | {minutes:.1f} |")
                overall += minutes
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"| all | | | {overall:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
