"""Bench posts: read a bench's raw file and print its figures as 'name = number'.

    python3 -m muster_edge.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the run folder that signoff gives each run). A missing or cut
raw file, a missing vector or a window past the run's end stops the post with exit code 1; a
figure that the circuit does not produce (valid never rising, a dead reference) is not printed,
and a line says why.
"""
from __future__ import annotations

import os
import sys

import numpy as np

from . import MeasureError, measure, pie
from .raw import Run

CLOCK_PERIOD = 0.4e-6  # the benches' 2.5 MHz clock
ARM, COUNT = 24, 40  # the sequencer's counts at which arm and the release come (rtl/me_seq.sv)
REF_WINDOW = (100e-9, 250e-9)  # the reference's design window for a branch current
WAKE_MIN_RUN = 25e-6  # the wake run lasts at least this long after pd falls
AFTER_VALID = 2e-6  # data is watched this long after valid rises
LOGIC_VDD = 0.9  # the ramp bench watches data from this supply up
# power_rf: the carrier is on from 0.1 us; in power-down the detector lifts env and, through R2, avg.
# The supply first takes charge back (whole-period means at 0.8 V peak, tt: -266 nA over 0.4 to 0.8 us),
# falling 1.58-fold a period, an 0.87 us time constant, avg's (tau_lpf_ns 850 at tt): from 8 us that
# transient is under 0.1 nA.
RF_PD_FROM = 20 * CLOCK_PERIOD


def _supply(run):
    return run["v(vdd)"]


def _first(times, what, after=None):
    times = [x for x in times if after is None or x > after]
    if not times:
        raise MeasureError(f"{what}: never")
    return float(times[0])


def _rise_of(run, name, after=None):
    """First time node rises through half the local supply."""
    level = run[f"v({name})"] - _supply(run) / 2
    return _first(measure.crossings(run.time, level, 0.0, +1), f"{name} rising", after)


def _fall_of(run, name, after=None):
    level = run[f"v({name})"] - _supply(run) / 2
    return _first(measure.crossings(run.time, level, 0.0, -1), f"{name} falling", after)


def frame(run, record=pie.FRAME):
    """symbol_errors and pw_error_us of the standard frame, from data's edges after valid."""
    vdd = _supply(run)
    data = run["v(data)"] - vdd / 2
    mod = run["v(mod)"]
    mid = (1.0 + record.pie.low_level) / 2
    us = 1e6
    sent_all = [(a * us, b * us) for a, b in measure.lows(run.time, mod, mid)]
    symbols, before = measure.decode_pie(sent_all, trcal=bool(record.pie.trcal))
    if tuple(symbols) != record.symbols or before:
        raise MeasureError(f"the bench's envelope decodes as {symbols}, not as the record {list(record.symbols)}")
    if any(abs(a - c) > 1e-3 or abs(b - d) > 1e-3 for (a, b), (c, d) in zip(sent_all, record.lows)):
        raise MeasureError("the bench's envelope does not have the record's lows")
    if record.end * 1e-6 > run.end + 1e-9:
        raise MeasureError(f"the run ends at {run.end * us:.3f} us, before the record's end at {record.end:.3f} us")
    try:
        t_valid = _rise_of(run, "valid")
    except MeasureError:
        print("valid never rose: every symbol is missing")
        print(f"symbol_errors = {len(record.symbols)}")
        print(f"pw_error_us = {max(b - a for a, b in record.lows):.4f}")
        return
    got = [(a * us, None if b is None else b * us) for a, b in measure.lows(run.time, data, 0.0, after=t_valid)]
    sent = [(a, b) for a, b in sent_all if a > t_valid * us]
    decoded, before = measure.decode_pie(got, trcal=bool(record.pie.trcal))
    errors, misses = measure.symbol_errors(record.symbols, decoded, before)
    print(f"valid rises at {t_valid * us:.3f} us; decoded: {' '.join(decoded) or 'nothing'}")
    for a, b in got:
        print(f"  low {a:.3f} to {b if b is None else round(b, 3)} us" + ("" if b is None else f", {b - a:.3f} us"))
    for name in misses:
        print(f"miss: {name}")
    print(f"symbol_errors = {errors}")
    print(f"pw_error_us = {measure.width_error(sent, got):.4f}")


def wake(run):
    """valid_us from pd falling, and data's lowest level over vdd from pd falling to 2 us after valid;
    also, where the sequencer's arm rises (the latch is let go, count 24), env - avg at that moment
    (arm_env_avg_mv) and cmp over vdd at count 40, 16 clock periods later (cmp_count40_frac)."""
    t_pd = _fall_of(run, "pd")
    if run.end < t_pd + WAKE_MIN_RUN:
        raise MeasureError(f"the run ends {(run.end - t_pd) * 1e6:.2f} us after pd falls; it must last {WAKE_MIN_RUN * 1e6:g} us")
    frac = run["v(data)"] / _supply(run)
    try:
        t_valid = _rise_of(run, "valid", after=t_pd)
    except MeasureError:
        print("valid never rose after pd fell")
        t_valid = None
    stop = run.end if t_valid is None else t_valid + AFTER_VALID
    measure.check_window(run.time, t_pd, stop, "data before valid")
    inside = (run.time >= t_pd) & (run.time <= stop)
    if t_valid is not None:
        print(f"valid_us = {(t_valid - t_pd) * 1e6:.4f}")
    print(f"data_min_frac = {float(np.min(frac[inside])):.4f}")
    try:
        t_arm = _rise_of(run, "xdut.arm", after=t_pd)
    except MeasureError:
        print("arm never rose after pd fell: no arm_env_avg_mv, no cmp_count40_frac")
        return
    t_40 = t_arm + (COUNT - ARM) * CLOCK_PERIOD
    measure.check_window(run.time, t_arm, t_40, "arm to count 40")
    diff = run["v(xdut.env)"] - run["v(xdut.avg)"]
    print(f"arm_us = {(t_arm - t_pd) * 1e6:.4f}")
    print(f"arm_env_avg_mv = {float(np.interp(t_arm, run.time, diff)) * 1e3:.3f}")
    print(f"cmp_count40_frac = {float(np.interp(t_40, run.time, run['v(xdut.cmp)'] / _supply(run))):.4f}")


def release(run, record=pie.RELEASE):
    """Review R6, pd released inside a PIE low: where the count ends (count 40, 16 clocks after arm)
    against the record's lows, valid's rise against them, and data's lows after valid.

    Prints count40_us and valid_us (from pd falling), count40_in_low and valid_in_low (1 where the
    record's envelope is below its 50% level at that moment), first_low_us and first_sent_us (the
    first data low after valid and the record's low it overlaps), runt_lows (data lows after valid
    narrower than the record's narrowest low less 0.4 us) and pw_error_us, as the frame's, over
    the lows after valid.
    """
    us = 1e6
    t_pd = _fall_of(run, "pd")
    mod = run["v(mod)"]
    mid = (1.0 + record.pie.low_level) / 2
    if record.end * 1e-6 > run.end + 1e-9:
        raise MeasureError(f"the run ends at {run.end * us:.3f} us, before the record's end at {record.end:.3f} us")
    sent_all = [(a * us, b * us) for a, b in measure.lows(run.time, mod, mid)]
    if any(abs(a - c) > 1e-3 or abs(b - d) > 1e-3 for (a, b), (c, d) in zip(sent_all, record.lows)) or len(sent_all) != len(record.lows):
        raise MeasureError("the bench's envelope does not have the record's lows")

    def in_low(t):
        return int(float(np.interp(t, run.time, mod)) < mid)

    t_arm = _rise_of(run, "xdut.arm", after=t_pd)
    t_40 = t_arm + (COUNT - ARM) * CLOCK_PERIOD
    measure.check_window(run.time, t_pd, t_40, "pd falling to count 40")
    print(f"count40_us = {(t_40 - t_pd) * us:.4f}")
    print(f"count40_in_low = {in_low(t_40)}")
    t_valid = _rise_of(run, "valid", after=t_pd)
    print(f"valid_us = {(t_valid - t_pd) * us:.4f}")
    print(f"valid_in_low = {in_low(t_valid)}")
    data = run["v(data)"] - _supply(run) / 2
    # A release inside a low drops data together with valid's rise: lows from 0.1 us before it count.
    got = [(a * us, None if b is None else b * us) for a, b in measure.lows(run.time, data, 0.0, after=t_valid - 0.1e-6)]
    sent = [(a, b) for a, b in sent_all if b > t_valid * us]
    if not got:
        raise MeasureError("data never fell after valid")
    first = got[0]
    if first[1] is None:
        raise MeasureError("data's first low after valid runs to the end of the run")
    overlapping = [(a, b) for a, b in sent if min(b, first[1]) > max(a, first[0])]
    print(f"first_low_us = {first[1] - first[0]:.4f}")
    if overlapping:
        print(f"first_sent_us = {overlapping[0][1] - overlapping[0][0]:.4f}")
    else:
        print("data's first low after valid overlaps no low of the record: no first_sent_us")
    narrowest = min(b - a for a, b in record.lows)
    print(f"runt_lows = {sum(1 for a, b in got if b is not None and b - a < narrowest - 0.4)}")
    print(f"pw_error_us = {measure.width_error(sent, got):.4f}")


def power(run, pd_from=5 * CLOCK_PERIOD):
    """pd_na over the power-down window (from pd_from after the run's start to one clock period
    before pd falls), active_ua as the larger of counting and after-valid windows."""
    i_vdd = run["i(vdd)"]
    t_pd = _fall_of(run, "pd")
    t_valid = _rise_of(run, "valid", after=t_pd)
    p = CLOCK_PERIOD
    pd = measure.supply_draw(run.time, i_vdd, run.time[0] + pd_from, t_pd - p, p, "power-down window")
    counting = measure.supply_draw(run.time, i_vdd, t_pd + 10 * p, t_valid - p, p, "counting window")
    after = measure.supply_draw(run.time, i_vdd, t_valid + p, run.end, p, "window after valid")
    print(f"counting_ua = {counting * 1e6:.4f}")
    print(f"after_valid_ua = {after * 1e6:.4f}")
    print(f"pd_na = {pd * 1e9:.4f}")
    print(f"active_ua = {max(counting, after) * 1e6:.4f}")


def power_rf(run):
    """power's figures with the carrier on from the start: the power-down window opens once avg has
    settled (RF_PD_FROM)."""
    power(run, pd_from=RF_PD_FROM)


def startup(run):
    """ready_us: from the end of the supply ramp to the time after which the load current stays
    within 10% of its final value and bg stays high to the end of the run; bg_vdd: the supply at
    which bg last rises (from then on it stays high)."""
    vdd = _supply(run)
    bg_high = run["v(bg)"] > vdd / 2
    t_bg = measure.settled_time(run.time, bg_high, run.time[0])
    if t_bg is None or not bg_high[-1]:
        print("bg is low at the end of the run: no bg_vdd")
    else:
        print(f"bg_vdd = {float(np.interp(t_bg, run.time, vdd)):.4f}")
    t_ramp = _first(run.time[vdd >= vdd.max() - 1e-3], "end of the supply ramp")
    current = run["i(vload)"]
    final = measure.mean(run.time, current, run.end - 10e-6, run.end, "final current")
    print(f"iref_final_na = {final * 1e9:.3f}")
    if not REF_WINDOW[0] <= final <= REF_WINDOW[1]:
        print(f"the final current lies outside the design window {REF_WINDOW[0] * 1e9:g} to {REF_WINDOW[1] * 1e9:g} nA: no ready_us")
        return
    ok = (np.abs(current - final) <= 0.1 * final) & (run["v(bg)"] > vdd / 2)
    ready = measure.settled_time(run.time, ok, t_ramp)
    if ready is None:
        print("bg or the current is not settled at the end of the run: no ready_us")
        return
    print(f"ready_us = {(ready - t_ramp) * 1e6:.4f}")


def ramp(run):
    """valid_vdd (the supply when valid rises) and data's lowest level over vdd before valid,
    watched from the moment the supply passes LOGIC_VDD."""
    vdd = _supply(run)
    t_logic = _first(run.time[vdd >= LOGIC_VDD], f"supply above {LOGIC_VDD} V")
    try:
        t_valid = _rise_of(run, "valid", after=t_logic)
    except MeasureError:
        print("valid never rose")
        t_valid = None
    stop = run.end if t_valid is None else t_valid
    inside = (run.time >= t_logic) & (run.time <= stop)
    if not np.any(inside):
        raise MeasureError("ramp: no point between the logic supply level and valid")
    if t_valid is not None:
        print(f"valid_vdd = {float(np.interp(t_valid, run.time, vdd)):.4f}")
    print(f"data_min_frac = {float(np.min(run['v(data)'][inside] / vdd[inside])):.4f}")


POSTS = {"frame": frame, "wake": wake, "power": power, "power_rf": power_rf, "startup": startup, "ramp": ramp, "release": release}


def main(argv):
    if not argv or argv[0] not in POSTS or len(argv) > 2:
        print(f"usage: python3 -m muster_edge.post {{{'|'.join(POSTS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]](Run(os.path.join(folder, f"{argv[0]}.raw")))
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
