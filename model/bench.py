"""model: the Verilog-A model's parameters from block runs at this corner, then the model against the
transistor macro on one short record, and the model alone on a full frame with its noise estimate.

signoff runs this once for each corner (a command bench whose `cell` lists the blocks), from the
project's root, with $SIGNOFF_HEADER (the corner's models, temperature and vdd) and $SIGNOFF_NETLIST
(the blocks: me_envdet, me_lpf and me_clamp from their schematics, me_core extracted). Everything is
written in $SIGNOFF_DIR, for this run only: the decks, their logs and raw files, and the model's
parameters (model_params.spice). Nothing is cached or shared between runs.

Block runs (transistors, this corner):
  det     me_envdet and me_lpf on me_core's bias, as in the macro (env and avg load the core's
          inputs), a carrier of 860 MHz through Rs = 50 ohm into C_rf = 0.5 pF keyed by a staircase of
          amplitudes, then an 80% fall, a 2 us low and a rise, 0.5 us 10-90%, at 400 mV (a PIE low):
          env's static curve env_ss(A) (cycle means at the end of each level), and the Rb Cc droop
          (s_fast, tau_b) and the attack and decay time constants, fitted together by the model's
          own equations to the cycle-mean env over the fall, the low and the rise (least squares on
          a grid). The low-pass's tau_lpf and k_ft (the share of env's fast moves that reaches avg through
          the comparator's input pair) are fitted, by the model's equation, to avg against env in
          the same run (the fall, low and rise, and the microsecond before);
  lpf     me_lpf loaded by the core's input, a 40 mV step on env from an ideal source: the
          63% time, printed as a check on tau_lpf (param_tau_lpf_step_ns);
  trip    me_core alone, ideal inputs about the common mode cm (midway between env_ss at 80 and
          400 mV): a slow differential triangle, V+ and V- (as benches/core.sp), so vos and the width;
  step    me_core alone: steps of 10 and 40 mV past each trip point, held 4 us, then 40 mV steps
          held 1.5 us (as long as the comparator stays low in a PIE low), the decision delays; the
          comparator's g, tau_c and input pole tau_1 are fitted to them (the model's own delays,
          integrated here);
  noise   me_core at cm, 5 mV past V+ (one stable state), .noise of the first stage's differential
          output referred to the input and integrated from 1 kHz to the detector's band 1/(2 pi min(tau_att, tau_dec)): noise_uv, an
          estimate from .noise (ngspice has no periodic noise analysis and its devices are silent in
          a transient).
Then:
  short   the macro (spice/muster_edge.spice, core extracted) on one short record at 400 mV: pd
          falls at 0.1 us, the carrier comes on at 0.5 us, a 2 us low at 13.4 us, a 4.25 us high and
          a second 2 us low, 2.25 us of carrier after it. The sequencer is replaced by a stand-in that
          raises arm at 6 us and rel 16 clock periods (6.4 us) later, at 12.4 us, as me_seq does from
          count 24 to count 40 (the comparator's clamp bias returns within that time after preset:
          see xschem/me_comp.sch, MS4); this bench judges widths after the release, not the
          wake: benches/wake.sp does);
          the model runs the same record, without noise (the transistors are silent in a transient).
          pw_diff_us: the largest |model - transistor| width of data's two lows and the high between
          (a width missing on either side counts as its whole sent width).
  frame   the model alone on a full frame at 400 mV (delimiter, data-0, RTcal, TRcal and 16 data
          symbols, 80% depth, Tari 6.25 us), with the noise estimate injected at the comparator's
          input as a seeded trrandom source: frame_errors (symbols decoded wrong, missing or extra).
Prints those figures, the parameters, and the CPU time of the model and of the transistors for each
symbol (their CPU time for each microsecond of record times the mean of data-0 and data-1, 8.6 us);
speedup_per_symbol is their ratio. Every figure named pw_diff_us, frame_errors, model_* and speedup
comes from the model; noise_uv is the .noise estimate.

    python3 model/bench.py [--full]     (--full: the static curve from 0 to 0.8 V, for long streams)

Exits non-zero on any failed simulation, missing vector or unparsed figure.
"""
from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the project's root, for muster_edge
from muster_edge import MeasureError, measure, pie, post
from muster_edge.raw import Run

ROOT = Path.cwd()
OSDI = ROOT / "build/model/muster_edge.osdi"
CARRIER = 860e6
T_CAR = 1 / CARRIER
AMP = 0.4  # the records' peak
FRAME_BITS = "1011000111010010"  # 16 data symbols, eight of each
TRCAL = 2.0  # TRcal in RTcal
# the stand-in sequencer: rel from count 24 to count 40 of the 2.5 MHz clock after arm, as me_seq
ARM_US = 6.0
REL_US = round(ARM_US + (post.COUNT - post.ARM) * post.CLOCK_PERIOD * 1e6, 6)
GB_MIN = 3.0  # the model latch's least loop gain g vh/2
PD_US, ON_US = 0.1, 0.5


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run through signoff)")
    return value


# The run's folder, the corner's header and netlist, its supply and seed: set by setup() from signoff's
# environment (the fits and measures below need none of them).
WORK = HEADER = NETLIST = None
VDD, SEED = 1.8, 1


def setup():
    global WORK, HEADER, NETLIST, VDD, SEED
    WORK = Path(env("SIGNOFF_DIR"))
    HEADER = Path(env("SIGNOFF_HEADER")).resolve()
    NETLIST = Path(env("SIGNOFF_NETLIST")).resolve()
    VDD = float(env("SIGNOFF_VDD"))
    SEED = int(os.environ.get("SIGNOFF_SEED") or 1)


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def ngspice(name, deck, minutes):
    """Write deck NAME.sp, run it, return (log, CPU seconds); fail on any ngspice error."""
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    start = cpu_children()
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        fail(f"{name}: ngspice ran out of its {minutes} minutes")
    cpu = cpu_children() - start
    log = done.stdout + done.stderr
    (WORK / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n")
              if re.search(r"(?i)^\s*error|error:|aborted|timestep too small|singular|no convergence", line)]
    if done.returncode != 0 or errors:
        fail(f"{name}: ngspice failed (exit {done.returncode}): {errors[:3]}; see {WORK / (name + '.log')}")
    return log, cpu


def values(log, names, what):
    found = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"{what}: no value for {missing} in the log")
    return [found[n] for n in names]


def pwl(points, node="mod"):
    """A PWL source from (time s, value) corners."""
    pairs = " ".join(f"{t:.9e} {v:.6g}" for t, v in points)
    return f"vmod {node} 0 pwl({pairs})\n"


def cycle_mean(t, v, t0, t1, step=T_CAR / 8):
    """v averaged over one carrier period, sampled every `step` from t0 to t1."""
    grid = np.arange(t0, t1, step)
    fine = np.interp(grid, t, v)
    n = 8
    kernel = np.ones(n) / n
    smooth = np.convolve(fine, kernel, mode="same")
    return grid[n:-n], smooth[n:-n]


def window_mean(t, v, t0, t1):
    measure.check_window(t, t0, t1, "level")
    grid = np.linspace(t0, t1, 4001)
    return float(np.mean(np.interp(grid, t, v)))


# ---------------------------------------------------------------- block runs

COMMON = """.include "{header}"
.include "{netlist}"
"""

DET = """model bench, det: me_envdet and me_lpf on me_core's bias; env against the carrier's amplitude
{common}vdd VDD 0 {{vdd}}
vpd pdsrc 0 pwl(0 {{vdd}} {pd0} {{vdd}} {pd1} 0)
rpd pdsrc pd 1k
vpre pre 0 0
xcore VDD 0 env avg pd pre cmp vbias bg me_core
xenv VDD 0 rf vbias bg env me_envdet
xlpf env avg 0 me_lpf
* the macro's wire estimates between the blocks (spice/muster_edge.spice)
cw_env env 0 6f
cw_avg avg 0 6f
cw_vbias vbias 0 8f
cw_bg bg 0 8f
cw_cmp cmp 0 5f
* the carrier: generator peak v(mod) (volts), raised by |1 + j w Rs C_rf| as in benches/macro_fixture.inc
{mod}bcar gen 0 v = 1.0091 * v(mod) * sin(2*3.14159265358979*{fc}*time)
rs gen rf 50
crf rf 0 0.5p
.option xtrtol=30 trtol=30
.tran 0.1n {tstop} 0 {tmax}
.save v(mod) v(env) v(avg)
.control
set num_threads=1
run
write det.raw v(mod) v(env) v(avg)
.endc
.end
"""


def det_record(full):
    """Amplitude corners (s, V), the static levels [(A, t0, t1)] and the two transitions."""
    us = 1e-6
    pts = [(0, 0)]
    levels = []
    t = 4.0 if full else ON_US
    if full:
        levels.append((0.0, 3.6, 4.0))
        staircase = [0.03, 0.08, 0.15, 0.25, 0.4]
        hold = 1.5
    else:
        staircase = [0.2, 0.4]
        hold = 1.5
    pts.append((t * us, 0.0))
    first = True
    for a in staircase:
        ramp = 0.2 if first else 0.02
        hold_a = (4.0 - ON_US - ramp) if (first and not full) else hold
        first = False
        pts.append(((t + ramp) * us, a))
        t += ramp + hold_a
        pts.append((t * us, a))
        levels.append((a, t - 0.2, t))
    # the 80% fall and rise at 400 mV, 0.5 us 10-90% (0.625 us 0-100%), a 2 us low between
    full_edge = 0.625
    fall0 = t
    t += full_edge
    pts.append((t * us, 0.08))
    t += 2.0 - full_edge
    pts.append((t * us, 0.08))
    if not full:
        levels.append((0.08, t - 0.2, t))
    rise0 = t
    t += full_edge
    pts.append((t * us, 0.4))
    t += 1.6
    pts.append((t * us, 0.4))
    if full:
        for a in (0.6, 0.8):
            pts.append(((t + 0.02) * us, a))
            t += 0.02 + hold
            pts.append((t * us, a))
            levels.append((a, t - 0.2, t))
    return pts, levels, (fall0, rise0, rise0 + full_edge + 1.6), t


def fit_lpf(run, t0_us, t1_us):
    """tau_lpf and k_ft of d(avg - k_ft env)/dt = (env - avg)/tau_lpf that best follow the cycle-mean
    avg from the cycle-mean env of the same run, t0 to t1 (least squares on a grid)."""
    t = run.time
    tg, em = cycle_mean(t, run["v(env)"], t0_us * 1e-6 - 20e-9, t1_us * 1e-6)
    _, am = cycle_mean(t, run["v(avg)"], t0_us * 1e-6 - 20e-9, t1_us * 1e-6)
    keep = tg >= t0_us * 1e-6
    tg, em, am = tg[keep][::32], em[keep][::32], am[keep][::32]
    tau = np.geomspace(10e-9, 10e-6, 200)[:, None]
    k = np.linspace(0.0, 0.9, 91)[None, :]
    z = np.broadcast_to(am[0] - k * em[0], (tau.size, k.size)).copy()
    err = np.zeros_like(z)
    for i in range(1, len(tg)):
        z = z + ((1 - k) * em[i - 1] - z) * (1 - np.exp(-(tg[i] - tg[i - 1]) / tau))
        err += (z + k * em[i] - am[i]) ** 2
    i = np.unravel_index(int(np.argmin(err)), err.shape)
    if i[0] in (0, tau.size - 1) or i[1] == k.size - 1:
        fail(f"the low-pass fit ends at the edge of its range (tau {tau.ravel()[i[0]]:.3g} s, k {k.ravel()[i[1]]:.3g})")
    return float(tau.ravel()[i[0]]), float(k.ravel()[i[1]]), math.sqrt(err[i] / (len(tg) - 1))


def run_det(full):
    pts, levels, (fall0, rise0, end_rise), tstop = det_record(full)
    top = max(a for a, *_ in levels)
    tmax = T_CAR / 6 * min(1.0, 0.4 / top)
    deck = DET.format(common=COMMON.format(header=HEADER, netlist=NETLIST), pd0=f"{PD_US - 0.0025:.4f}u",
                      pd1=f"{PD_US + 0.0025:.4f}u", mod=pwl(pts), fc=CARRIER, tstop=f"{tstop:.4f}u", tmax=f"{tmax:.6e}")
    _, cpu = ngspice("det", deck, 60)
    run = Run(WORK / "det.raw")
    t, env_v = run.time, run["v(env)"]
    table = {}
    for a, t0, t1 in levels:
        tg, em = cycle_mean(t, env_v, (t0 - 0.05) * 1e-6, (t1 + 0.0) * 1e-6)
        table[a] = window_mean(tg, em, t0 * 1e-6, (t1 - 0.01) * 1e-6)
    # settling check: the 400 mV level read before the fall and again at the end of the rise
    tg, em = cycle_mean(t, env_v, (end_rise - 0.25) * 1e-6, end_rise * 1e-6)
    again = window_mean(tg, em, (end_rise - 0.2) * 1e-6, (end_rise - 0.01) * 1e-6)
    amps = sorted(table)
    curve = (np.array(amps), np.array([table[a] for a in amps]))
    dyn = fit_detector(run, curve, fall0, end_rise)
    lpf = fit_lpf(run, fall0 - 1.0, end_rise)
    return curve, dyn, lpf, again - table[0.4], cpu


def fit_detector(run, curve, t0_us, t1_us):
    """The detector's dynamic parameters (s_fast, tau_b, tau_att, tau_dec) that best follow the
    cycle-mean env over the 80% fall, the low and the rise (t0 to t1), by the model's own equations
    (model/muster_edge.va) on a grid, integrated every 4 carrier periods; returns them and the rms error."""
    t, env_v, mod = run.time, run["v(env)"], run["v(mod)"]
    tg, em = cycle_mean(t, env_v, t0_us * 1e-6 - 20e-9, t1_us * 1e-6)
    keep = tg >= t0_us * 1e-6
    tg, em = tg[keep][::32], em[keep][::32]  # T/8 samples: one every 4 carrier periods
    amp = np.interp(tg, t, mod)
    s_fast = np.linspace(0.0, 1.0, 21)[:, None, None, None]  # at most the whole change: the crest's own move
    tau_b = np.geomspace(20e-9, 2e-6, 25)[None, :, None, None]
    tau_att = np.geomspace(2e-9, 500e-9, 25)[None, None, :, None]
    tau_dec = np.geomspace(2e-9, 2e-6, 30)[None, None, None, :]
    shape = np.broadcast_shapes(s_fast.shape, tau_b.shape, tau_att.shape, tau_dec.shape)
    a_s = np.full(shape, amp[0])
    y = np.full(shape, em[0])
    err = np.zeros(shape)
    for k in range(1, len(tg)):
        dt = tg[k] - tg[k - 1]
        a_s = a_s + (amp[k - 1] - a_s) * (1 - np.exp(-dt / tau_b))
        target = np.interp(a_s, curve[0], curve[1]) + s_fast * (amp[k] - a_s)
        tau = np.where(target > y, tau_att, tau_dec)
        y = y + (target - y) * (1 - np.exp(-dt / tau))
        err += (y - em[k]) ** 2
    i = np.unravel_index(int(np.argmin(err)), shape)
    for axis, grid in ((1, tau_b), (2, tau_att), (3, tau_dec)):
        if i[axis] in (0, grid.size - 1):
            fail(f"the detector's fit ends at the edge of its range ({grid.ravel()[i[axis]]:.3g} s)")
    rms = math.sqrt(err[i] / (len(tg) - 1))
    return (float(s_fast.ravel()[i[0]]), float(tau_b.ravel()[i[1]]), float(tau_att.ravel()[i[2]]),
            float(tau_dec.ravel()[i[3]]), rms)


LPF = """model bench, lpf: me_lpf loaded by me_core's input; a 40 mV step on env
{common}vdd VDD 0 {{vdd}}
vpd pd 0 0
vpre pre 0 0
venv env 0 pwl(0 {lo} 3u {lo} 3.001u {hi})
xlpf env avg 0 me_lpf
xcore VDD 0 env avg pd pre cmp vbias bg me_core
cw_avg avg 0 6f
cw_vbias vbias 0 8f
.tran 2n 10u 0 10n
.control
set num_threads=1
run
meas tran t63 when v(avg)={mid} rise=1 from=3u
let tau_lpf_ns = (t63 - 3.0005u) * 1e9
print tau_lpf_ns
.endc
.end
"""


def run_lpf(cm):
    lo, hi = cm - 0.02, cm + 0.02
    mid = lo + (1 - math.exp(-1)) * (hi - lo)
    log, cpu = ngspice("lpf", LPF.format(common=COMMON.format(header=HEADER, netlist=NETLIST), lo=lo, hi=hi, mid=mid), 5)
    (tau_ns,) = values(log, ["tau_lpf_ns"], "lpf")
    return tau_ns * 1e-9, cpu


TRIP = """model bench, trip: me_core's trip points about cm = {cm:.4f} V (slow triangle, as benches/core.sp)
{common}.param amp_vd=40m vf=4m slope_fast=1 slope_slow=0.03
.param tfast={{(amp_vd+vf)/slope_fast*1e-3}} tslow={{(amp_vd-vf)/slope_slow*1e-3}}
.param ts1=10u t1a={{ts1+tfast}} t1b={{t1a+tslow}} t1c={{t1b+tfast}} t1d={{t1c+tslow}} tstop={{t1d+2u}}
vdd VDD 0 {{vdd}}
vpd pd 0 0
vpre pre 0 0
vcm c 0 {cm}
vdp inp c pwl(0 {{amp_vd/2}} {{ts1}} {{amp_vd/2}} {{t1a}} {{-vf/2}} {{t1b}} {{-amp_vd/2}} {{t1c}} {{vf/2}} {{t1d}} {{amp_vd/2}})
vdn inn c pwl(0 {{-amp_vd/2}} {{ts1}} {{-amp_vd/2}} {{t1a}} {{vf/2}} {{t1b}} {{amp_vd/2}} {{t1c}} {{-vf/2}} {{t1d}} {{-amp_vd/2}})
xcore VDD 0 inp inn pd pre out vbias bg me_core
cw_vbias vbias 0 8f
cw_out out 0 5f
.csparam vh={{vdd/2}} ts1={{ts1}} t1b={{t1b}} t1d={{t1d}} tstop={{tstop}}
.control
set num_threads=1
save v(inp) v(inn) v(out)
tran 10n $&tstop 0 2u
let vd = v(inp) - v(inn)
meas tran vminus find vd when v(out)=$&vh fall=1 from=$&ts1 to=$&t1b
meas tran vplus find vd when v(out)=$&vh rise=1 from=$&t1b to=$&t1d
let vplus_mv = vplus * 1000
let vminus_mv = vminus * 1000
print vplus_mv vminus_mv
.endc
.end
"""


def run_trip(cm):
    log, cpu = ngspice("trip", TRIP.format(common=COMMON.format(header=HEADER, netlist=NETLIST), cm=cm), 10)
    vp, vm = values(log, ["vplus_mv", "vminus_mv"], "trip")
    return vp * 1e-3, vm * 1e-3, cpu


STEP = """model bench, step: me_core's decision delays, 10 and 40 mV past each trip point, about cm = {cm:.4f} V
{common}vdd VDD 0 {{vdd}}
vpd pd 0 0
vpre pre 0 0
vcm c 0 {cm}
vdp inp c pwl({pwl_p})
vdn inn c pwl({pwl_n})
xcore VDD 0 inp inn pd pre out vbias bg me_core
cw_vbias vbias 0 8f
cw_out out 0 5f
.tran 0.5n {tstop}u 0 5n
.control
set num_threads=1
run
{meas}.endc
.end
"""


def step_plan(vp, vm):
    """Differential levels (start time us, vd): 10 and 40 mV past each trip point, held 4 us (the
    first 5 us), then 40 mV steps held only 1.5 us, as a PIE low holds the comparator low for about
    1.5 us before it must rise again: the state that a decision leaves behind counts there."""
    seq = [(0.0, vm - 0.04), (5.0, vp + 0.01), (9.0, vm - 0.01), (13.0, vp + 0.04), (17.0, vm - 0.04),
           (21.0, vp + 0.04), (22.5, vm - 0.04), (24.0, vp + 0.04)]
    return seq, 28.0


def run_step(cm, vp, vm):
    seq, tstop = step_plan(vp, vm)
    corners_p, corners_n, meas = [], [], []
    for k, (t0, vd) in enumerate(seq):
        if k:
            corners_p.append(f"{t0}u {seq[k - 1][1] / 2:.6f}")
            corners_n.append(f"{t0}u {-seq[k - 1][1] / 2:.6f}")
            corners_p.append(f"{t0 + 0.001}u {vd / 2:.6f}")
            corners_n.append(f"{t0 + 0.001}u {-vd / 2:.6f}")
            edge = "rise" if vd > seq[k - 1][1] else "fall"
            t1 = seq[k + 1][0] if k + 1 < len(seq) else tstop
            meas.append(f"meas tran e{k} when v(out)={VDD / 2} {edge}=1 from={t0}u to={t1}u\n"
                        f"let delay{k}_ns = (e{k} - {t0 + 0.0005}u) * 1e9\nprint delay{k}_ns\n")
        else:
            corners_p.append(f"0 {vd / 2:.6f}")
            corners_n.append(f"0 {-vd / 2:.6f}")
    deck = STEP.format(common=COMMON.format(header=HEADER, netlist=NETLIST), cm=cm, pwl_p=" ".join(corners_p),
                       pwl_n=" ".join(corners_n), tstop=tstop, meas="".join(meas))
    log, cpu = ngspice("step", deck, 10)
    delays = values(log, [f"delay{k}_ns" for k in range(1, len(seq))], "step")
    return seq, [d * 1e-9 for d in delays], cpu


def half_width(g, b):
    """Trip half-width of tau dx/dt = tanh(g (u + b x)) - x (b = vh/2): where a state vanishes."""
    s = math.sqrt(1 - 1 / (g * b))
    return b * s - math.atanh(s) / g


def b_for(g, hw):
    """b = vh/2 such that the model's trip half-width is hw (needs g b > 1)."""
    lo, hi = 1 / g * (1 + 1e-9), 100.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if half_width(g, mid) < hw:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def fit_comparator(vp, vm, seq, delays):
    """The model comparator's g, tau_c and tau_1 whose decision delays (x through 0 after each step
    of seq) best match the measured ones (least squares in log), on a grid, by the model's own
    equations (model/muster_edge.va) integrated every 1 ns; vh is set for each g so that the model's
    trip points are the measured V+ and V-. The step delays alone constrain g only loosely (fits
    from g b = 1.3 to 300 lie within 4 to 14% rms), so g b is held at GB_MIN or more. Returns vos, vh, g, tau_c, tau_1 and the log rms error."""
    vos, hw = (vp + vm) / 2, (vp - vm) / 2
    # the latch regenerates to its rail once decided, as the transistor latch does (it switches its
    # whole tail current): g b at least GB_MIN, so its stable states lie beyond |x| = 0.99
    s = math.sqrt(1 - 1 / GB_MIN)
    g_grid = np.geomspace((GB_MIN * s - math.atanh(s)) / hw, 300 / hw, 24)
    b_grid = np.array([b_for(g, hw) for g in g_grid])
    tc_grid = np.geomspace(5e-9, 2e-6, 24)
    t1_grid = np.concatenate(([1e-12], np.geomspace(10e-9, 3e-6, 30)))
    g, b = g_grid[:, None, None], b_grid[:, None, None]
    tc, t1 = tc_grid[None, :, None], t1_grid[None, None, :]
    shape = (len(g_grid), len(tc_grid), len(t1_grid))
    dt = 1e-9
    t_end = seq[-1][0] + 4.0
    grid = np.arange(0.0, t_end * 1e-6, dt)  # the step deck's length (step_plan)
    u = np.zeros_like(grid)
    for t0, vd in seq:
        u[grid >= t0 * 1e-6 - dt / 2] = vd - vos
    x = np.full(shape, -1.0)
    vf = np.full(shape, u[0])
    a1 = 1 - np.exp(-dt / t1)
    for _ in range(5000):  # the first state, settled
        vf = vf + (u[0] - vf) * a1
        x = np.clip(x + dt / tc * (np.tanh(g * (vf + b * x)) - x), -1.5, 1.5)
    found = [np.full(shape, np.nan) for _ in delays]
    starts = [seq[j + 1][0] * 1e-6 for j in range(len(delays))]
    j = -1
    for k in range(1, len(grid)):
        prev = x
        vf = vf + (u[k] - vf) * a1
        x = np.clip(x + dt / tc * (np.tanh(g * (vf + b * x)) - x), -1.5, 1.5)
        while j + 1 < len(starts) and grid[k] >= starts[j + 1] - dt / 2:
            j += 1
        if j >= 0:
            sign = 1 if seq[j + 1][1] > seq[j][1] else -1
            hit = np.isnan(found[j]) & (sign * prev <= 0) & (sign * x > 0)
            found[j][hit] = grid[k] - dt / 2 - starts[j]
    got = np.stack(found)
    with np.errstate(invalid="ignore"):
        err = np.sqrt(np.mean(np.log(got / np.array(delays)[:, None, None, None]) ** 2, axis=0))
    err[np.isnan(got).any(axis=0)] = np.inf
    i = np.unravel_index(int(np.argmin(err)), shape)
    if not math.isfinite(err[i]):
        fail("no comparator fit: the model's comparator never decides on the step record")
    if i[0] == g_grid.size - 1 or i[1] in (0, tc_grid.size - 1):
        fail(f"the comparator's fit ends at the edge of its range (g {g_grid[i[0]]:.3g}, tau_c {tc_grid[i[1]]:.3g})")
    return vos, 2 * b_grid[i[0]], float(g_grid[i[0]]), float(tc_grid[i[1]]), float(t1_grid[i[2]]), float(err[i])


NOISE = """model bench, noise: me_core's input-referred noise at cm = {cm:.4f} V, 5 mV past V+ (.noise estimate)
{common}vdd VDD 0 {{vdd}}
vpd pd 0 0
vpre pre 0 0
vinp inp 0 dc {inp:.6f} ac 1
vinn inn 0 dc {inn:.6f}
xcore VDD 0 inp inn pd pre out vbias bg me_core
cw_vbias vbias 0 8f
cw_out out 0 5f
.control
set num_threads=1
op
let x1_mv = v(xcore.{x1}) * 1000
let x2_mv = v(xcore.{x2}) * 1000
print x1_mv x2_mv
noise v(xcore.{x1}, xcore.{x2}) vinp dec 20 1k {fhi}
setplot noise2
let inoise_uv = inoise_total * 1e6
print inoise_uv
.endc
.end
"""


def first_stage_nodes():
    text = NETLIST.read_text().lower()
    for x1, x2 in (("xcomp_x1", "xcomp_x2"), ("xcomp.x1", "xcomp.x2")):
        if re.search(rf"\s{re.escape(x1)}\s", text) and re.search(rf"\s{re.escape(x2)}\s", text):
            return x1, x2
    fail("me_core's first-stage nodes x1 and x2 are not in the netlist")


def run_noise(cm, vp, fhi):
    """Input-referred noise of the first stage at the bias, the inputs 5 mV past V+ (one stable
    state only, so the operating point cannot sit at the latch's balance)."""
    x1, x2 = first_stage_nodes()
    vd = vp + 0.005
    log, cpu = ngspice("noise", NOISE.format(common=COMMON.format(header=HEADER, netlist=NETLIST), cm=cm, x1=x1, x2=x2,
                                             inp=cm + vd / 2, inn=cm - vd / 2, fhi=f"{fhi:.4g}"), 5)
    v1, v2, uv = values(log, ["x1_mv", "x2_mv", "inoise_uv"], "noise")
    if abs(v1 - v2) < 50:
        fail(f"the noise run's latch sits near its balance point (x1 {v1:.1f} mV, x2 {v2:.1f} mV): no estimate")
    if not (uv > 0 and math.isfinite(uv)):
        fail(f"input-referred noise {uv} uV is not a positive number")
    return uv * 1e-6, cpu


# ---------------------------------------------------------------- the records

def short_record():
    """(time s, envelope share) corners of the short record: on at 0.5 us, lows 1 to 3 and 7.25 to
    9.25 us after rel (13.4-15.4 and 19.65-21.65 us; at ss_cold the detector's bias settles about
    4.5 us after pd falls, avg about 4 us later)."""
    half = 0.625 / 2
    lows = [(REL_US + 1.0, REL_US + 3.0), (REL_US + 7.25, REL_US + 9.25)]
    pts = [(0, 0), (ON_US, 0), (ON_US + 0.625, 1.0)]
    for a, b in lows:
        pts += [(a - half, 1.0), (a + half, 0.2), (b - half, 0.2), (b + half, 1.0)]
    end = REL_US + 11.5
    pts.append((end, 1.0))
    return [(t * 1e-6, v) for t, v in pts], lows, end


def frame_record():
    return pie.frame(pie.Pie(trcal=TRCAL), FRAME_BITS, start=ON_US, lead=REL_US - ON_US + 0.5, tail=4.0)


MACRO = """model bench, short: the macro on transistors, one short record at {amp} V peak
* The macro with the extracted core; its sequencer replaced by a stand-in: arm at {arm} us, rel at {rel} us.
{common}.param amp={amp} tclk=0.16u
.include "{root}/spice/muster_edge.spice"
.subckt me_seq gclk pd bg cmp arm rel VDD VSS
* stand-in: arm and rel from timed sources with 5 ns edges (this bench judges widths after the release)
varm arm VSS pwl(0 0 {arm}u 0 {arm_e}u {{vdd}})
vrel rel VSS pwl(0 0 {rel}u 0 {rel_e}u {{vdd}})
.ends me_seq
.include "{root}/benches/macro_fixture.inc"
{mod}vdd vdd 0 {{vdd}}
vpd pdsrc 0 pwl(0 {{vdd}} {pd0} {{vdd}} {pd1} 0)
* the frame deck's time step (benches/frame.sp): T/6 at 400 mV, truncation-error control loose
.option xtrtol=30 trtol=30
.tran 0.1n {tstop}u 0 {tmax:.6e}
.save v(mod) v(data) v(valid) v(vdd) v(xdut.env) v(xdut.avg) v(xdut.cmp)
.control
set num_threads=1
run
write short.raw v(mod) v(data) v(valid) v(vdd) v(xdut.env) v(xdut.avg) v(xdut.cmp)
.endc
.end
"""

MODEL = """model bench, {name}: the Verilog-A model ({what})
.include "{params}"
vamp amp 0 pwl({amp_pwl})
vn vn 0 {noise}
vpd pd 0 pwl(0 {vdd} {pd0} {vdd} {pd1} 0)
varm arm 0 pwl(0 0 {arm}u 0 {arm_e}u {vdd})
vrel rel 0 pwl(0 0 {rel}u 0 {rel_e}u {vdd})
nm amp vn pd arm rel env avg cmp data valid xs as vf mem
.control
set num_threads=1
pre_osdi {osdi}
setseed {seed}
tran 2n {tstop}u 0 10n
write {name}.raw v(amp) v(data) v(valid) v(env) v(avg) v(cmp) v(xs) v(vn)
.endc
.end
"""


def run_model(name, amp_points, tstop_us, noise_sigma, fhi, what):
    pairs = " ".join(f"{t:.9e} {v * AMP:.6g}" for t, v in amp_points)
    noise = "dc 0" if noise_sigma == 0 else f"dc 0 trrandom(2 {1 / (2 * fhi):.4e} 0 {noise_sigma:.4e} 0)"
    deck = MODEL.format(name=name, what=what, params=WORK / "model_params.spice", amp_pwl=pairs, noise=noise, vdd=VDD,
                        pd0=f"{PD_US - 0.0025:.4f}u", pd1=f"{PD_US + 0.0025:.4f}u", arm=ARM_US, arm_e=ARM_US + 0.005,
                        rel=REL_US, rel_e=REL_US + 0.005, osdi=OSDI, seed=SEED, tstop=tstop_us)
    _, cpu = ngspice(name, deck, 10)
    return Run(WORK / f"{name}.raw"), cpu


def data_lows(run, t_rel):
    """Data's lows (start, end) in us that start after the release; end None for one still running."""
    data = run["v(data)"] - VDD / 2
    got = [(a * 1e6, None if b is None else b * 1e6) for a, b in measure.lows(run.time, data, 0.0, after=t_rel)]
    return got


def pulse_widths(got, sent):
    """[low 1, high, low 2, ...] widths (us): each decoded low that alone overlaps a sent low, and the
    highs between two such lows; None where a sent low has no decoded low, or more than one."""
    out = []
    paired = []
    for a, b in sent:
        match = [(c, d) for c, d in got if d is not None and min(b, d) - max(a, c) > 0]
        paired.append(match[0] if len(match) == 1 else None)
    for k, p in enumerate(paired):
        out.append(None if p is None else p[1] - p[0])
        if k + 1 < len(paired):
            q = paired[k + 1]
            out.append(None if p is None or q is None else q[0] - p[1])
    return out


def main():
    setup()
    full = "--full" in sys.argv[1:]
    WORK.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        fail(f"{OSDI} is missing: run make (it compiles model/muster_edge.va with OpenVAF)")
    cpu_blocks = 0.0
    curve, (s_fast, tau_b, tau_att, tau_dec, det_rms), (tau_lpf, k_ft, lpf_rms), drift, cpu = run_det(full)
    cpu_blocks += cpu
    env_lo, env_hi = float(np.interp(0.08, *curve)), float(np.interp(0.4, *curve))
    cm = 0.5 * (env_lo + env_hi)
    tau_lpf_step, cpu = run_lpf(cm)
    cpu_blocks += cpu
    vp, vm, cpu = run_trip(cm)
    cpu_blocks += cpu
    seq, delays, cpu = run_step(cm, vp, vm)
    cpu_blocks += cpu
    vos, vh, g, tau_c, tau_1, fit_err = fit_comparator(vp, vm, seq, delays)
    fhi = 1 / (2 * math.pi * min(tau_att, tau_dec))
    noise, cpu = run_noise(cm, vp, fhi)
    cpu_blocks += cpu

    amps, envs = curve
    if len(amps) > 8:
        fail("more than 8 points on the static curve")
    params = [f"vdd={VDD}", f"n_pts={len(amps)}"]
    params += [f"a{k + 1}={a:.6g}" for k, a in enumerate(amps)] + [f"e{k + 1}={e:.6g}" for k, e in enumerate(envs)]
    params += [f"s_fast={s_fast:.4g}", f"tau_b={tau_b:.5e}", f"tau_att={tau_att:.5e}", f"tau_dec={tau_dec:.5e}", f"tau_lpf={tau_lpf:.5e}", f"k_ft={k_ft:.4g}", f"vos={vos:.5e}",
               f"vh={vh:.5e}", f"g={g:.5g}", f"tau_c={tau_c:.5e}", f"tau_1={tau_1:.5e}"]
    (WORK / "model_params.spice").write_text(
        f"* muster_edge model parameters, written by model/bench.py from this run's block runs ({os.environ.get('SIGNOFF_CORNER')})\n"
        ".model mem me_model " + "\n+ ".join(" ".join(params[i:i + 6]) for i in range(0, len(params), 6)) + "\n")

    for a, e in zip(amps, envs):
        print(f"block: env_ss at {a * 1000:.0f} mV = {e * 1000:.2f} mV")
    print(f"param_env_400_mv = {env_hi * 1000:.3f}")
    print(f"param_env_80_mv = {env_lo * 1000:.3f}")
    print(f"param_env_drift_mv = {drift * 1000:.3f}")
    print(f"param_s_fast = {s_fast:.3f}")
    print(f"param_tau_b_ns = {tau_b * 1e9:.3f}")
    print(f"param_det_fit_rms_mv = {det_rms * 1000:.3f}")
    print(f"param_tau_att_ns = {tau_att * 1e9:.3f}")
    print(f"param_tau_dec_ns = {tau_dec * 1e9:.3f}")
    print(f"param_tau_lpf_ns = {tau_lpf * 1e9:.2f}")
    print(f"param_k_ft = {k_ft:.3f}")
    print(f"param_lpf_fit_rms_mv = {lpf_rms * 1000:.3f}")
    print(f"param_tau_lpf_step_ns = {tau_lpf_step * 1e9:.2f}")
    print(f"param_vplus_mv = {vp * 1000:.3f}")
    print(f"param_vminus_mv = {vm * 1000:.3f}")
    for (t0, vd), d in zip(seq[1:], delays):
        print(f"block: decision delay after the step to {vd * 1000:.2f} mV at {t0} us: {d * 1e9:.1f} ns")
    print(f"param_g_per_v = {g:.4g}")
    print(f"param_tau_c_ns = {tau_c * 1e9:.3f}")
    print(f"param_tau_1_ns = {tau_1 * 1e9:.3f}")
    print(f"param_delay_fit_log_rms = {fit_err:.4f}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    print(f"note: noise_uv is an estimate from .noise, integrated from 1 kHz to {fhi / 1e6:.3g} MHz; "
          "ngspice has no periodic noise analysis and its devices are silent in a transient")
    if full:
        print(f"model parameters written to {WORK / 'model_params.spice'}")
        return

    # the short record on transistors and on the model
    pts, lows_sent, end = short_record()
    deck = MACRO.format(common=COMMON.format(header=HEADER, netlist=NETLIST), amp=AMP, arm=ARM_US, arm_e=ARM_US + 0.005,
                        rel=REL_US, rel_e=REL_US + 0.005, root=ROOT, mod=pwl(pts), pd0=f"{PD_US - 0.0025:.4f}u",
                        pd1=f"{PD_US + 0.0025:.4f}u", tstop=end, tmax=T_CAR / 6)
    _, cpu_tr = ngspice("short", deck, 60)
    tr = Run(WORK / "short.raw")
    md, cpu_md_short = run_model("short_model", pts, end, 0.0, fhi, "the short record, no noise")
    t_rel = REL_US * 1e-6
    w_tr = pulse_widths(data_lows(tr, t_rel), lows_sent)
    w_md = pulse_widths(data_lows(md, t_rel), lows_sent)
    names = ["low 1", "high", "low 2"]
    worst = 0.0
    for name, a, b, sent in zip(names, w_tr, w_md, [2.0, 4.25, 2.0]):
        if a is None or b is None:
            print(f"short record: {name} missing (transistors {a}, model {b})")
            worst = max(worst, sent)
            continue
        print(f"short record: {name}: transistors {a:.4f} us, model {b:.4f} us, sent {sent} us")
        worst = max(worst, abs(a - b))
    print(f"pw_diff_us = {worst:.4f}")

    # the full frame on the model, with its noise estimate
    record = frame_record()
    env_pts = [(t * 1e-6, v) for t, v in record.envelope()]
    fr, cpu_md = run_model("frame_model", env_pts, record.end, noise, fhi, "the full frame, noise estimate on")
    data = fr["v(data)"] - VDD / 2
    got = [(a * 1e6, None if b is None else b * 1e6) for a, b in measure.lows(fr.time, data, 0.0, after=t_rel)]
    if any(b is None for _, b in got):
        print("model frame: data is low at the end of the run")
    decoded, before = measure.decode_pie([(a, b) for a, b in got], trcal=True)
    errors, misses = measure.symbol_errors(record.symbols, decoded, before)
    print(f"model frame: decoded {' '.join(decoded) or 'nothing'}")
    for m in misses:
        print(f"model frame miss: {m}")
    print(f"frame_errors = {errors}")
    sent = [(a, b) for a, b in record.lows]
    print(f"model_frame_pw_error_us = {measure.width_error(sent, [g for g in got if g[1] is not None]):.4f}")

    # CPU for each microsecond of record, transistors against the model (the same ratio per symbol)
    per_us_tr = cpu_tr / end
    per_us_md = cpu_md / record.end
    mean_symbol = (pie.Pie().length("0") + pie.Pie().length("1")) / 2
    print(f"cpu_transistor_s_per_symbol = {per_us_tr * mean_symbol:.4g}")
    print(f"cpu_model_s_per_symbol = {per_us_md * mean_symbol:.4g}")
    print(f"speedup_per_symbol = {per_us_tr / per_us_md:.4g}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    print(f"cpu_transistor_s = {cpu_tr:.1f}")
    print(f"cpu_model_s = {cpu_md + cpu_md_short:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
