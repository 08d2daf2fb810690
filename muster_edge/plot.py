"""Plots of bench runs.

    python3 -m muster_edge.plot frame FOLDER OUT.png AMP

frame: the rf envelope (the record times the carrier's peak AMP in volts), env, avg, data and
valid of a frame run, from FOLDER/frame.raw.
"""
from __future__ import annotations

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import MeasureError  # noqa: E402
from .raw import Run  # noqa: E402


CARRIER_PERIOD = 1 / 860e6


def cycle_mean(t, v, period=CARRIER_PERIOD):
    """v averaged over one carrier period ending at each of a uniform set of times (10 ns apart)."""
    area = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))))
    grid = np.arange(t[0] + period, t[-1], 10e-9)
    return grid, (np.interp(grid, t, area) - np.interp(grid - period, t, area)) / period


def frame(folder, out, amp):
    run = Run(f"{folder}/frame.raw")
    t = run.time * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=90)
    top.plot(t, amp * run["v(mod)"], color="0.6", label="rf envelope (record x amp)")
    for name in ("env", "avg"):
        grid, mean = cycle_mean(run.time, run[f"v(xdut.{name})"])
        top.plot(grid * 1e6, mean, label=f"{name} (mean over a carrier cycle)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7)
    bottom.plot(t, run["v(data)"], label="data")
    bottom.plot(t, run["v(valid)"], "--", label="valid")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=7)
    fig.suptitle(f"muster-edge frame at {amp * 1000:.0f} mV peak, core extracted, other blocks schematic ({os.path.basename(os.path.normpath(folder))})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if len(argv) != 4 or argv[0] != "frame":
        print("usage: python3 -m muster_edge.plot frame FOLDER OUT.png AMP", file=sys.stderr)
        return 2
    try:
        frame(argv[1], argv[2], float(argv[3]))
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
