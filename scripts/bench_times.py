#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run"""
# Each run folder holds the deck or command line that started it and the log
# that the run wrote last, so the difference of their times is the run's wall
# time. Mismatch samples are summed per bench and corner.
import sys
from collections import defaultdict
from pathlib import Path


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/skashunt/spec")
    if not spec.is_dir():
        raise SystemExit("no run folders under %s" % spec)
    times = defaultdict(lambda: [0.0, 0])
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        starts = [folder / name for name in ("run.sp", "command.log.cmd") if (folder / name).exists()]
        ends = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
        if not starts or not ends:
            raise SystemExit("cannot time %s" % folder)
        seconds = max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)
        corner = folder.name.split("_sample_")[0]
        entry = times[(folder.parent.name, corner)]
        entry[0] += seconds
        entry[1] += 1
    print("%-14s %-10s %5s %9s" % ("bench", "corner", "runs", "seconds"))
    for (bench, corner), (seconds, runs) in sorted(times.items()):
        print("%-14s %-10s %5d %9.0f" % (bench, corner, runs, seconds))


if __name__ == "__main__":
    main()
