"""Plots of bench runs.

    python3 -m muster_edge.plot frame FOLDER OUT.png

frame: the rf envelope (the record times the measured carrier peak), env, avg and data of a
frame run, from FOLDER/frame.raw.
"""
from __future__ import annotations

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import MeasureError  # noqa: E402
from .raw import Run  # noqa: E402


def frame(folder, out, amp=0.4):
    run = Run(f"{folder}/frame.raw")
    t = run.time * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=90)
    top.plot(t, amp * run["v(mod)"], color="0.6", label="rf envelope (record x amp)")
    top.plot(t, run["v(xdut.env)"], label="env")
    top.plot(t, run["v(xdut.avg)"], label="avg")
    top.set_ylabel("V")
    top.legend(loc="lower left", fontsize=8)
    bottom.plot(t, run["v(data)"], label="data")
    bottom.plot(t, run["v(valid)"], "--", label="valid")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower left", fontsize=8)
    fig.suptitle("muster-edge frame at 400 mV peak, tt, schematic (signoff sim frame --corner tt)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if len(argv) != 3 or argv[0] != "frame":
        print("usage: python3 -m muster_edge.plot frame FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        frame(argv[1], argv[2])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
