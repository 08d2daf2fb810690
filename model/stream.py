"""Long PIE streams on the Verilog-A model: symbol error against carrier amplitude (model only).

    python3 model/stream.py RUN_FOLDER OUT_CSV [--frames K]

RUN_FOLDER is a run of the bench model_full (`make model_streams` makes one for each corner): it
holds model_params.spice (the model's parameters from that corner's block runs, the static curve
from 0 to 0.8 V) and command.log (noise_uv, the comparator's input-referred noise, an estimate from
.noise). For each peak amplitude in AMPS and each depth (80% and 100%), one transient of the model
runs K frames back to back, each: delimiter, data-0, RTcal, TRcal (2 RTcal) and 16 data symbols of
a random payload (numpy's default_rng, seed fixed by the point and the frame), Tari 6.25 us, PW
2 us, 0.5 us edges, 8 us of carrier before each delimiter. The noise estimate is injected at the
comparator's input as a seeded trrandom source. Each frame is decoded from data's lows by the
standard's rules (muster_edge.measure); its symbols decoded wrong, missing or extra are counted.
Writes one CSV row per point: corner, amp_mv, depth, symbols, errors, the first failed symbols.
The figures come from the model, with its noise labelled an estimate from .noise.
"""
from __future__ import annotations

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from muster_edge import measure, pie  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/muster_edge.osdi"
AMPS = [0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8]
DEPTHS = [0.8, 1.0]
BITS = 16
LEAD, TAIL = 8.0, 2.0
ON_US, ARM_US, REL_US = 0.5, 3.0, 5.0

DECK = """model stream: {what}
.include "{params}"
vamp amp 0 pwl({amp_pwl})
vn vn 0 dc 0 trrandom(2 {ts:.4e} 0 {sigma:.4e} 0)
vpd pd 0 0
varm arm 0 pwl(0 0 {arm}u 0 {arm_e}u {vdd})
vrel rel 0 pwl(0 0 {rel}u 0 {rel_e}u {vdd})
nm amp vn pd arm rel env avg cmp data valid xs as vf mem
.control
set num_threads=1
pre_osdi {osdi}
setseed {seed}
tran 2n {tstop}u 0 10n
write {name}.raw v(data)
.endc
.end
"""


def fail(message):
    print(f"stream: {message}", file=sys.stderr)
    sys.exit(1)


def stream(link, frames, seed):
    """Envelope corners (us, share) and, for each frame, (window start, window end, symbols, lows)."""
    rng = np.random.default_rng(seed)
    half = link.full_edge / 2
    low = link.low_level
    pts = [(0.0, 0.0), (ON_US, 0.0), (ON_US + link.full_edge, 1.0)]
    t = ON_US + link.full_edge
    out = []
    for _ in range(frames):
        bits = "".join(rng.choice(["0", "1"], size=BITS))
        rec = pie.frame(link, bits, start=t, lead=LEAD, tail=TAIL)
        for a, b in rec.lows:
            pts += [(a - half, 1.0), (a + half, low), (b - half, low), (b + half, 1.0)]
        out.append((t + LEAD / 2, rec.end, rec.symbols, rec.lows))
        t = rec.end
    pts.append((t + 1.0, 1.0))
    return pts, out, t + 1.0


def noise_of(folder):
    log = (folder / "command.log").read_text()
    found = re.findall(r"(?m)^noise_uv = ([-+0-9.eE]+)\s*$", log)
    params = re.findall(r"tau_att=([0-9.eE+-]+)|tau_dec=([0-9.eE+-]+)", (folder / "model_params.spice").read_text())
    if len(found) != 1:
        fail(f"{folder}/command.log has no single noise_uv line")
    taus = [float(a or b) for a, b in params]
    if len(taus) != 2:
        fail(f"{folder}/model_params.spice has no tau_att and tau_dec")
    fhi = 1 / (2 * math.pi * min(taus))
    return float(found[0]) * 1e-6, fhi


def vdd_of(folder):
    m = re.search(r"vdd=([0-9.]+)", (folder / "model_params.spice").read_text())
    if not m:
        fail("no vdd in model_params.spice")
    return float(m[1])


def run_point(folder, work, amp, depth, frames, k):
    link = pie.Pie(depth=depth, trcal=2.0)
    seed = 1000 + k
    pts, windows, end = stream(link, frames, seed)
    sigma, fhi = noise_of(folder)
    vdd = vdd_of(folder)
    name = f"stream_{int(round(amp * 1000))}mv_{int(round(depth * 100))}"
    pairs = " ".join(f"{t * 1e-6:.9e} {v * amp:.6g}" for t, v in pts)
    deck = DECK.format(what=f"{frames} frames at {amp * 1000:.0f} mV, {depth * 100:.0f}% depth", params=(folder / "model_params.spice").resolve(),
                       amp_pwl=pairs, ts=1 / (2 * fhi), sigma=sigma, arm=ARM_US, arm_e=ARM_US + 0.005, rel=REL_US,
                       rel_e=REL_US + 0.005, vdd=vdd, osdi=OSDI, seed=seed, tstop=f"{end:.3f}", name=name)
    (work / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?i)error|timestep too small", log):
        fail(f"{name}: ngspice failed; see {work / (name + '.log')}")
    from muster_edge.raw import Run
    run = Run(work / f"{name}.raw")
    data = run["v(data)"] - vdd / 2
    lows = [(a * 1e6, None if b is None else b * 1e6) for a, b in measure.lows(run.time, data, 0.0, after=REL_US * 1e-6)]
    symbols, errors, failed = 0, 0, []
    for j, (w0, w1, sent, _) in enumerate(windows):
        got = [(a, b) for a, b in lows if w0 <= a < w1 and b is not None]
        decoded, before = measure.decode_pie(got, trcal=True)
        n, misses = measure.symbol_errors(sent, decoded, before)
        symbols += len(sent)
        errors += n
        failed += [f"frame {j + 1}: {m}" for m in misses]
    return symbols, errors, failed


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[1])
    frames = int(argv[argv.index("--frames") + 1]) if "--frames" in argv else 100
    if not (folder / "model_params.spice").is_file():
        fail(f"{folder} holds no model_params.spice (run the bench model_full first)")
    corner = folder.name
    work = out.parent / f"stream_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    k = 0
    for depth in DEPTHS:
        for amp in AMPS:
            k += 1
            symbols, errors, failed = run_point(folder, work, amp, depth, frames, k)
            print(f"{corner} {amp * 1000:.0f} mV {depth * 100:.0f}%: {errors} of {symbols} symbols wrong"
                  + (f" (first: {'; '.join(failed[:3])})" if failed else ""), flush=True)
            rows.append({"corner": corner, "amp_mv": round(amp * 1000), "depth_pct": round(depth * 100),
                         "symbols": symbols, "errors": errors, "failed": "; ".join(failed[:5])})
    with open(out, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
