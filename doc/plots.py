"""The datasheet's plots and its table of results (doc/datasheet.rst), from the runs named below.

    python3 doc/plots.py RUN MODEL_FULL STREAMS OUT_DIR LABEL

RUN         the folder of `signoff run signoff/muster_edge.toml` (build/signoff/muster_edge): the
            wake and power raw files at tt, the comparator's runs and spec/values.csv, spec/table.md;
MODEL_FULL  the folder of `signoff sim signoff/muster_edge.toml model_full` (one folder a corner):
            the detector's static curve from 0 to 0.8 V in each command.log;
STREAMS     the folder of model/stream.py's CSV files (streams_CORNER.csv): symbol errors against
            amplitude on the model;
OUT_DIR     where the PNG files and datasheet_table.rst go (doc/);
LABEL       the run's name, printed on every plot (for example "CI run of <commit>").
Writes ds_env_curve.png, ds_comparator.png, ds_wake.png, ds_current.png, ds_model_short.png,
ds_symbol_error.png,
datasheet_table.rst and datasheet_streams.rst (generated: do not edit). A missing file or figure stops it with exit code 1.
"""
from __future__ import annotations

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from muster_edge.plot import cycle_mean  # noqa: E402
from muster_edge.raw import Run  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = dict(figsize=(6.4, 3.6), dpi=90)


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    path = Path(path)
    if not path.exists():
        fail(f"{path} is missing")
    return path


def env_curve(model_full, out, label):
    fig, ax = plt.subplots(**SIZE)
    for corner in CORNERS:
        log = need(Path(model_full) / corner / "command.log").read_text()
        pts = [(float(a), float(e)) for a, e in re.findall(r"(?m)^block: env_ss at ([0-9.]+) mV = ([-0-9.]+) mV$", log)]
        if len(pts) < 4:
            fail(f"{model_full}/{corner}: fewer than four points of the static curve")
        a, e = zip(*sorted(pts))
        ax.plot(a, e, "o-", label=corner)
    ax.set_xlabel("carrier peak at rf (mV)")
    ax.set_ylabel("env, mean over a carrier cycle (mV)")
    ax.set_title(f"me_envdet static curve, transistors (core extracted); bench model_full, {label}", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def comparator(run, out, label):
    rows = list(csv.DictReader(need(Path(run) / "spec/values.csv").open()))
    hyst = {c: [float(r["value"]) for r in rows if r["row"] == "hysteresis" and r["where"] == c] for c in CORNERS}
    offsets = []
    for folder in sorted(Path(run, "spec/comp").glob("tt_sample_*")):
        m = re.search(r"(?m)^offset_mv\s*=\s*([-+0-9.eE]+)", need(folder / "run.log").read_text())
        if not m:
            fail(f"{folder}/run.log: no offset_mv")
        offsets.append(float(m[1]))
    if not all(hyst.values()) or not offsets:
        fail("no hysteresis at a corner, or no offset samples")
    fig, (left, right) = plt.subplots(1, 2, **SIZE)
    for k, corner in enumerate(CORNERS):
        left.plot([k] * len(hyst[corner]), hyst[corner], "o", label=corner)
    left.axhspan(20, 50, color="0.9", label="limit 20 to 50 mV")
    left.set_xticks(range(3), CORNERS)
    left.set_ylabel("hysteresis (mV), three common modes")
    left.legend(fontsize=7)
    right.hist(offsets, bins=12)
    right.set_xlabel(f"offset at tt, {len(offsets)} mismatch samples (mV)")
    right.set_ylabel("samples")
    fig.suptitle(f"Comparator (core extracted, bench comp), {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def wake(run, out, label):
    r = Run(need(Path(run) / "spec/wake/tt/wake.raw"))
    t = r.time * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, **SIZE)
    top.plot(t, r["v(xdut.env)"], label="env")
    top.plot(t, r["v(xdut.avg)"], label="avg")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    for name in ("pd", "xdut.arm", "xdut.cmp", "data", "valid"):
        bottom.plot(t, r[f"v({name})"], label=name.replace("xdut.", ""))
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=6, ncol=5, loc="center right")
    fig.suptitle(f"Wake at tt, carrier flat at 400 mV (bench wake, core extracted), {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def current(run, out, label):
    r = Run(need(Path(run) / "spec/power/tt/power.raw"))
    t, i = r.time, -r["i(vdd)"]
    grid, mean = cycle_mean(t, i, period=0.4e-6)
    fig, ax = plt.subplots(**SIZE)
    ax.semilogy(grid * 1e6, np.maximum(mean, 1e-12) * 1e6, label="supply current, mean over one 0.4 us clock period")
    ax2 = ax.twinx()
    ax2.plot(t * 1e6, r["v(pd)"], "k--", lw=0.8, label="pd")
    ax2.plot(t * 1e6, r["v(valid)"], "g:", lw=0.8, label="valid")
    ax2.set_ylabel("V")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("uA")
    ax.legend(fontsize=7, loc="lower right")
    ax2.legend(fontsize=7, loc="center right")
    ax.set_title(f"Supply current at tt (bench power, gate-level sequencer, core extracted), {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def model_short(run, out, label):
    tr = Run(need(Path(run) / "spec/model/tt/short.raw"))
    md = Run(need(Path(run) / "spec/model/tt/short_model.raw"))
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, **SIZE)
    for name in ("env", "avg"):
        grid, mean = cycle_mean(tr.time, tr[f"v(xdut.{name})"])
        top.plot(grid * 1e6, mean, label=f"{name}, transistors (cycle mean)")
        top.plot(md.time * 1e6, md[f"v({name})"], "--", label=f"{name}, model")
    top.set_ylabel("V")
    top.legend(fontsize=6, ncol=2)
    bottom.plot(tr.time * 1e6, tr["v(data)"], label="data, transistors")
    bottom.plot(md.time * 1e6, md["v(data)"], "--", label="data, model")
    bottom.set_xlim(7, tr.time[-1] * 1e6)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    fig.suptitle(f"The model against the macro (core extracted) on the short record, tt, 400 mV (bench model), {label}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def symbol_error(streams, out, label):
    fig, ax = plt.subplots(**SIZE)
    for corner in CORNERS:
        rows = list(csv.DictReader(need(Path(streams) / f"streams_{corner}.csv").open()))
        for depth, style in (("80", "o-"), ("100", "s--")):
            sel = [r for r in rows if r["depth_pct"] == depth]
            amp = [int(r["amp_mv"]) for r in sel]
            n = [int(r["symbols"]) for r in sel]
            err = [int(r["errors"]) for r in sel]
            rate = [e / k if e else 3.0 / k for e, k in zip(err, n)]
            ax.semilogy(amp, rate, style, label=f"{corner}, {depth}% depth")
            for a, e, rt in zip(amp, err, rate):
                if not e:
                    ax.annotate("v", (a, rt), ha="center", va="top", fontsize=7)
    ax.set_xlabel("carrier peak at rf (mV)")
    ax.set_ylabel("errors / symbols sent (extras count)")
    ax.set_title(f"Model (Verilog-A), noise an estimate from .noise; zero errors drawn at 3/N (v); {label}", fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


def table(run, out, label):
    lines = need(Path(run) / "spec/table.md").read_text().strip().split("\n")
    rows = [[c.strip() for c in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    head, body = rows[0], rows[2:]
    text = [f".. Generated by doc/plots.py from spec/table.md of {label}: do not edit.", "", ".. list-table::",
            "   :header-rows: 1", ""]
    for row in [head] + body:
        text.append("   * - " + (row[0] or " "))
        text += [f"     - {cell or ' '}" for cell in row[1:]]
    Path(out).write_text("\n".join(text) + "\n")


def streams_table(streams, out, label):
    text = [f".. Generated by doc/plots.py from model/stream.py's CSV files of {label}: do not edit.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - corner", "     - peak (mV)", "     - depth (%)", "     - symbols sent", "     - errors (wrong, missing or extra)",
            "     - error rate (zero: below 3/N at 95%)", "     - first failed symbols (up to five)"]
    for corner in CORNERS:
        for r in csv.DictReader(need(Path(streams) / f"streams_{corner}.csv").open()):
            n, e = int(r["symbols"]), int(r["errors"])
            rate = f"{e / n:.2e}" if e else f"< {3.0 / n:.1e}"
            text += [f"   * - {corner}", f"     - {r['amp_mv']}", f"     - {r['depth_pct']}", f"     - {n}", f"     - {e}",
                     f"     - {rate}", f"     - {r['failed'] or ' '}"]
    Path(out).write_text("\n".join(text) + "\n")


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    run, model_full, streams, out, label = argv
    out = Path(out)
    env_curve(model_full, out / "ds_env_curve.png", label)
    comparator(run, out / "ds_comparator.png", label)
    wake(run, out / "ds_wake.png", label)
    current(run, out / "ds_current.png", label)
    model_short(run, out / "ds_model_short.png", label)
    symbol_error(streams, out / "ds_symbol_error.png", label)
    table(run, out / "datasheet_table.rst", label)
    streams_table(streams, out / "datasheet_streams.rst", label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
