"""What the slicer sees at each edge of a frame run: env - avg's extreme and its time past the trip points.

    python3 -m muster_edge.swing FOLDER [TRIP_MV]

Reads FOLDER/frame.raw (v(mod), v(xdut.env), v(xdut.avg)), takes the carrier's ripple out of env and
avg by their means over one carrier period (10 ns grid), finds the record's edges on v(mod) at its 50%
level, and prints for each edge, from the envelope leaving its level to the next edge's start:
env - avg's extreme on the edge's side, when it comes, how long it stays past +-TRIP_MV (default 16
mV, the trip points near tt) and env's step. The last lines print the smallest extreme's magnitude and
the shortest time past over every edge (swing_min_mv, past_min_us) and the delimiter's fall's env step
(delim_step_mv). Exit 1 on a missing or cut raw file or a window past the run's end.
"""
from __future__ import annotations

import sys

from . import MeasureError, measure, pie
from .plot import CARRIER_PERIOD
from .raw import Run

HALF_EDGE = pie.Pie().full_edge / 2 * 1e-6  # the frame record's edges: 50% point to the ramp's end, s


def swings(run, trip):
    """[(name, direction, t50, swing dict)] for every edge of v(mod) after the carrier comes on."""
    mod = run["v(mod)"]
    lows = measure.lows(run.time, mod, (1.0 + pie.FRAME.pie.low_level) / 2)  # the record's 50% points
    lows = [(a, b) for a, b in lows if b is not None]
    if not lows:
        raise MeasureError("swing: the record has no whole low")
    edges = []
    for k, (a, b) in enumerate(lows):
        edges.append((f"low {k + 1} fall", -1, a))
        edges.append((f"low {k + 1} rise", +1, b))
    t, env = measure.cycle_mean(run.time, run["v(xdut.env)"], CARRIER_PERIOD)
    _, avg = measure.cycle_mean(run.time, run["v(xdut.avg)"], CARRIER_PERIOD)
    windows = []
    for i, (name, direction, t50) in enumerate(edges):
        stop = edges[i + 1][2] - HALF_EDGE if i + 1 < len(edges) else min(t50 + 4e-6, t[-1])
        windows.append((t50 - HALF_EDGE, direction, stop))
    found = measure.edge_swings(t, env, avg, windows, trip)
    return [(name, direction, t50, s) for (name, direction, t50), s in zip(edges, found)]


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m muster_edge.swing FOLDER [TRIP_MV]", file=sys.stderr)
        return 2
    trip = (float(argv[1]) if len(argv) > 1 else 16.0) * 1e-3
    try:
        rows = swings(Run(f"{argv[0]}/frame.raw"), trip)
    except MeasureError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    print(f"edge            at (us)  env - avg extreme (mV)  at (us after the edge's start)  past +-{trip * 1e3:g} mV (us)  env step (mV)")
    for name, _, t50, s in rows:
        print(f"{name:15s} {t50 * 1e6:8.3f}  {s['extreme'] * 1e3:22.2f}  {s['t_extreme'] * 1e6:30.3f}  "
              f"{s['past'] * 1e6:16.3f}  {s['step'] * 1e3:13.2f}")
    print(f"swing_min_mv = {min(abs(s['extreme']) for *_, s in rows) * 1e3:.2f}")
    print(f"past_min_us = {min(s['past'] for *_, s in rows) * 1e6:.3f}")
    print(f"delim_step_mv = {rows[0][3]['step'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
