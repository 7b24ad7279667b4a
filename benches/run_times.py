#!/usr/bin/env python3
# Run times of a signoff output folder

import argparse
import sys
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")
ENDS = ("post.log", "command.log", "run.log")


class TimesError(Exception):
    pass


def run_time(folder):
    """(start, seconds) of one run folder, from the time its command was written to the time its last log was."""
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts or not ends:
        raise TimesError(f"{folder} holds no command file or no log of a finished run")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    if end < start:
        raise TimesError(f"{folder} has a log older than its command")
    return start, end - start


def run_times(spec):
    """{(bench, point): (start, seconds)} of every run under a signoff folder's spec/."""
    if not spec.is_dir():
        raise TimesError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            times[bench.name, point.name] = run_time(point)
    if not times:
        raise TimesError(f"{spec} holds no run")
    return times


def main():
    parser = argparse.ArgumentParser(description="Run times of the benches of a signoff output folder")
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/uwb_pulser")
    arguments = parser.parse_args()
    try:
        times = run_times(Path(arguments.folder) / "spec")
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1

    # Print each run, then each bench's total and longest run
    first = min(start for start, _ in times.values())
    for (bench, point), (start, seconds) in sorted(times.items(), key=lambda item: item[1][0]):
        print(f"{bench:20s} {point:22s} starts {(start - first) / 60:6.1f} min, takes {seconds / 60:6.1f} min")
    for bench in sorted({bench for bench, _ in times}):
        runs = [seconds for (name, _), (_, seconds) in times.items() if name == bench]
        print(f"{bench}: {len(runs)} runs, {sum(runs) / 60:.1f} min in all, longest {max(runs) / 60:.1f} min")
    last = max(start + seconds for start, seconds in times.values())
    total = sum(seconds for _, seconds in times.values())
    print(f"all: {len(times)} runs, {total / 60:.1f} min of runs in a span of {(last - first) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
