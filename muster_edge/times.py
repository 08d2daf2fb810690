"""Wall time of each bench run of a signoff run, from the files of its run folders.

    python3 -m muster_edge.times build/signoff/NAME/report.json

A run's time is from the moment signoff wrote its cells.spice to the last file written in its
folder (deck log, raw file, post log). The times are wall-clock seconds of runs that may have
shared the machine's cores; the verdict and the report's own path come from report.json.
"""
from __future__ import annotations

import json
import os
import sys


def run_times(spec_folder):
    found = []
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            folder = os.path.join(path, point)
            start = os.path.join(folder, "cells.spice")
            if not os.path.isfile(start):
                continue
            stop = max(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
            found.append((bench, point, stop - os.path.getmtime(start)))
    return found


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        report = json.load(open(argv[0]))
    except (OSError, ValueError) as error:
        print(f"times: no readable report ({error})", file=sys.stderr)
        return 1
    spec = os.path.join(os.path.dirname(argv[0]), "spec")
    if not os.path.isdir(spec):
        print(f"times: {spec} holds no bench runs (verdict {report.get('verdict')})", file=sys.stderr)
        return 1
    total = 0.0
    for bench, point, seconds in run_times(spec):
        total += seconds
        print(f"[time] {bench:8s} {point:40s} {seconds:8.1f} s")
    print(f"[time] all bench runs: {total / 60:.1f} minutes of wall time, summed over runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
