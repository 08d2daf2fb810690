"""Plots of bench runs.

    python3 -m muster_edge.plot frame FOLDER OUT.png AMP [SOURCE]

frame: the rf envelope (the record times the carrier's peak AMP in volts), env, avg, env - avg,
data and valid of a frame run, from FOLDER/frame.raw. SOURCE names what was simulated, for the title
(default: the core extracted, the other blocks schematic, as every macro bench runs).
"""
from __future__ import annotations

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import MeasureError, measure  # noqa: E402
from .raw import Run  # noqa: E402


CARRIER_PERIOD = 1 / 860e6
TRIP_MV = 16  # the comparator's trip points near tt (the model bench's comparator runs, core extracted: +16.10 / -16.06 mV)


def cycle_mean(t, v, period=CARRIER_PERIOD):
    """v averaged over one carrier period ending at each of a uniform set of times (10 ns apart)."""
    return measure.cycle_mean(t, v, period, 10e-9)


EXTRACTED = "core extracted, other blocks schematic"


def frame(folder, out, amp, source=EXTRACTED):
    run = Run(f"{folder}/frame.raw")
    t = run.time * 1e6
    fig, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 6), dpi=90,
                                              gridspec_kw={"height_ratios": [2, 1.3, 1.3]})
    top.plot(t, amp * run["v(mod)"], color="0.6", label="rf envelope (record x amp)")
    means = {}
    for name in ("env", "avg"):
        grid, means[name] = cycle_mean(run.time, run[f"v(xdut.{name})"])
        top.plot(grid * 1e6, means[name], label=f"{name} (mean over a carrier cycle)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7)
    middle.plot(grid * 1e6, (means["env"] - means["avg"]) * 1e3, label="env - avg (cycle means)")
    for trip in (TRIP_MV, -TRIP_MV):
        middle.axhline(trip, color="0.5", ls=":", lw=0.8)
    middle.set_ylabel("mV")
    middle.legend(loc="upper right", fontsize=7, title=f"dotted: +-{TRIP_MV:g} mV, the trip points near tt", title_fontsize=7)
    bottom.plot(t, run["v(data)"], label="data")
    bottom.plot(t, run["v(valid)"], "--", label="valid")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=7)
    fig.suptitle(f"muster-edge frame at {amp * 1000:.0f} mV peak, {source} ({os.path.basename(os.path.normpath(folder))})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if len(argv) not in (4, 5) or argv[0] != "frame":
        print("usage: python3 -m muster_edge.plot frame FOLDER OUT.png AMP [SOURCE]", file=sys.stderr)
        return 2
    try:
        frame(argv[1], argv[2], float(argv[3]), *argv[4:])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
