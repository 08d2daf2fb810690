"""Edges, widths, PIE symbols, trip points and window currents of sampled waveforms.

Times are in seconds unless a name says us. Every function refuses a window that ends after the
run or starts before it, and a current that comes out as a negative draw.
"""
from __future__ import annotations

import numpy as np

from . import MeasureError
from .pie import DELIMITER_US


def crossings(t, v, level, direction):
    """Times at which v crosses level, rising (+1) or falling (-1), interpolated linearly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    if direction > 0:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction is +1 or -1")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def lows(t, v, level, after=None):
    """Low pulses (start, end) of v about level, starting after `after`; a low still running at the
    end of the run has end None."""
    falls = crossings(t, v, level, -1)
    rises = crossings(t, v, level, +1)
    if after is not None:
        falls = falls[falls > after]
    found = []
    for fall in falls:
        later = rises[rises > fall]
        found.append((float(fall), float(later[0]) if len(later) else None))
    return found


def check_window(t, start, stop, what):
    if stop <= start:
        raise MeasureError(f"{what}: empty window {start:.4g} to {stop:.4g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{what}: window {start:.4g} to {stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")


def mean(t, v, start, stop, what="mean"):
    """Time average of v over [start, stop] (trapezoids on the run's own time points)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    check_window(t, start, stop, what)
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / (stop - start))


def supply_draw(t, i_source, start, stop, period, what="supply current"):
    """Mean current drawn from a supply source over whole periods in [start, stop].

    ngspice gives a source that delivers current a negative branch current, so the draw is its
    negative; a negative draw (the source absorbing charge) is refused.
    """
    if period <= 0:
        raise MeasureError(f"{what}: period {period} is not positive")
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise MeasureError(f"{what}: window {start:.4g} to {stop:.4g} s holds no whole period of {period:.4g} s")
    draw = -mean(t, i_source, start, start + periods * period, what)
    if draw < 0:
        raise MeasureError(f"{what}: the supply absorbs {-draw:.4g} A on average: a negative draw is no figure")
    return draw


def trip_points(t, vd, out, level):
    """Comparator trip points of a slow differential triangle: (V+, V-).

    V+ is vd where out rises through level while vd rises; V- is vd where out falls while vd falls.
    Refuses a run in which either crossing is missing or occurs on the wrong slope of vd.
    """
    t, vd, out = (np.asarray(x, float) for x in (t, vd, out))
    up, down = crossings(t, out, level, +1), crossings(t, out, level, -1)
    if len(up) != 1 or len(down) != 1:
        raise MeasureError(f"trip points: out rose {len(up)} and fell {len(down)} times; one of each is needed")
    slope = np.gradient(vd, t)
    v_plus, v_minus = float(np.interp(up[0], t, vd)), float(np.interp(down[0], t, vd))
    if np.interp(up[0], t, slope) <= 0 or np.interp(down[0], t, slope) >= 0:
        raise MeasureError("trip points: out switched against the slope of the input (swapped inputs or edges)")
    return v_plus, v_minus


def hysteresis(v_plus, v_minus):
    """(hysteresis, offset, margin) of trip points: V+ - V-, (V+ + V-)/2, (V+ - V-)/2 - |offset|."""
    hyst = v_plus - v_minus
    offset = (v_plus + v_minus) / 2
    return hyst, offset, hyst / 2 - abs(offset)


def decode_pie(pulses, trcal=False, tolerance=0.05):
    """Decode PIE from low pulses [(start_us, end_us)], the standard's way.

    The delimiter is the first low of 12.5 us +-5%; data-0 runs from its end to the end of the
    next low; RTcal and each later symbol run from one low's falling edge to the next one's; the
    pivot is RTcal/2. Returns (symbols, lows_before): the decoded names ('delimiter', 'data-0',
    'RTcal', 'TRcal', '0', '1', or '?' for a symbol that fits no rule) and the number of lows
    before the delimiter.
    """
    for first, (a, b) in enumerate(pulses):
        if b is not None and abs((b - a) - DELIMITER_US) <= tolerance * DELIMITER_US:
            break
    else:
        return [], len(pulses)
    symbols = ["delimiter"]
    rest = pulses[first + 1:]
    if not rest or rest[0][1] is None:
        return symbols, first
    data0 = rest[0][1] - pulses[first][1]
    symbols.append("data-0")
    if len(rest) < 2:
        return symbols, first
    rtcal = rest[1][0] - rest[0][0]
    symbols.append("RTcal" if 2.5 * data0 <= rtcal <= 3.0 * data0 else "?")
    falls = [a for a, _ in rest[1:]]
    if trcal and len(falls) > 1:
        length = falls[1] - falls[0]
        symbols.append("TRcal" if 1.1 * rtcal <= length <= 3.0 * rtcal else "?")
        falls = falls[1:]
    pivot = rtcal / 2
    for a, b in zip(falls, falls[1:]):
        length = b - a
        symbols.append("0" if length < pivot else "1" if length <= rtcal else "?")
    return symbols, first


def symbol_errors(sent, decoded, lows_before):
    """Symbols decoded wrong, missing or extra, with a name for each miss.

    Position i of the decoded list is compared with position i of the sent one; a symbol past
    either end is missing or extra; every low before the delimiter is an extra symbol.
    """
    names = []
    data = 0
    for i, want in enumerate(sent):
        label = want if want in ("delimiter", "data-0", "RTcal", "TRcal") else f"d{(data := data + 1)}"
        got = decoded[i] if i < len(decoded) else None
        if got is None:
            names.append(f"{label} (sent {want}, missing)")
        elif got != want:
            names.append(f"{label} (sent {want}, decoded {got})")
    names += [f"extra symbol {i + 1} ({decoded[i]})" for i in range(len(sent), len(decoded))]
    names += [f"extra low before the delimiter ({n + 1})" for n in range(lows_before)]
    return len(names), names


def width_error(sent_lows, got_lows):
    """Largest |decoded - sent| width over every low and every high between lows, in the lows' unit.

    Each sent low is paired with the decoded low that overlaps it most; a sent low with no
    overlap counts its whole width, and so does each decoded low left over. Highs are compared
    between two consecutive sent lows that are both paired.
    """
    if not sent_lows:
        raise MeasureError("pulse width: the record has no low")
    got = [(a, b) for a, b in got_lows]
    if any(b is None for _, b in got):
        raise MeasureError("pulse width: a decoded low is still running at the end of the run")
    paired, used, worst = [], set(), 0.0
    for a, b in sent_lows:
        overlaps = [(min(b, d) - max(a, c), j) for j, (c, d) in enumerate(got) if j not in used]
        best = max(overlaps, default=(0.0, None))
        if best[1] is None or best[0] <= 0:
            worst = max(worst, b - a)
            paired.append(None)
            continue
        used.add(best[1])
        c, d = got[best[1]]
        worst = max(worst, abs((d - c) - (b - a)))
        paired.append((c, d))
    for j, (c, d) in enumerate(got):
        if j not in used:
            worst = max(worst, d - c)
    for k in range(1, len(sent_lows)):
        if paired[k - 1] and paired[k]:
            sent_high = sent_lows[k][0] - sent_lows[k - 1][1]
            got_high = paired[k][0] - paired[k - 1][1]
            worst = max(worst, abs(got_high - sent_high))
    return worst


def settled_time(t, ok, after):
    """The time after `after` from which the boolean sequence ok holds to the end of the run, or None
    if it fails at the end. Returns `after` when it holds throughout."""
    t, ok = np.asarray(t, float), np.asarray(ok, bool)
    if after > t[-1]:
        raise MeasureError(f"settling: the run ends at {t[-1]:.4g} s, before {after:.4g} s")
    if not ok[-1]:
        return None
    bad = np.nonzero(~ok & (t >= after))[0]
    if len(bad) == 0:
        return after
    k = bad[-1]
    return float(t[k + 1]) if k + 1 < len(t) else None


def cycle_mean(t, v, period, step=10e-9):
    """v averaged over one period ending at each point of a uniform grid `step` apart (times in s),
    from one period after the run's start to its end: the carrier's ripple taken out of a node."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if period <= 0 or step <= 0:
        raise MeasureError(f"cycle mean: period {period} and step {step} must be positive")
    if t[-1] - t[0] <= period:
        raise MeasureError(f"cycle mean: the run ({t[-1] - t[0]:.4g} s) is not longer than one period ({period:.4g} s)")
    area = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))))
    grid = np.arange(t[0] + period, t[-1], step)
    return grid, (np.interp(grid, t, area) - np.interp(grid - period, t, area)) / period


def edge_swings(t, env, avg, edges, level):
    """What the slicer sees at each edge of a record: env - avg's extreme and its time past a trip level.

    t, env, avg: the envelope and its delayed average, carrier ripple already taken out (cycle_mean);
    edges: [(start, direction, stop)], each edge's window from the record's edge start (the envelope
    leaving its level) to the next edge's start, direction -1 for a fall, +1 for a rise; level: the
    trip point's magnitude (V). For each edge returns a dict: `extreme` (env - avg's lowest value in a
    fall's window, its highest in a rise's, V), `t_extreme` (s after start), `past` (how long the one
    stretch of the window that holds the extreme stays past the trip point on the edge's side, s; 0
    when the extreme does not reach it), `step` (env's move in the window: from its value at start to
    its extreme on the edge's side, V, positive). A window that leaves the run is refused.
    """
    t, env, avg = (np.asarray(x, float) for x in (t, env, avg))
    found = []
    for start, direction, stop in edges:
        if direction not in (-1, +1):
            raise MeasureError(f"edge swing: direction {direction} is neither -1 nor +1")
        check_window(t, start, stop, "edge swing")
        inside = np.nonzero((t >= start) & (t <= stop))[0]
        if len(inside) < 2:
            raise MeasureError(f"edge swing: fewer than two points from {start:.4g} to {stop:.4g} s")
        side = direction * (env[inside] - avg[inside])  # positive on the edge's side
        k = int(np.argmax(side))
        extreme = direction * side[k]
        past = 0.0
        if side[k] > level:
            lo = k
            while lo > 0 and side[lo - 1] > level:
                lo -= 1
            hi = k
            while hi < len(side) - 1 and side[hi + 1] > level:
                hi += 1
            tw = t[inside]
            # the crossing times, interpolated where the stretch ends inside the window
            t_in = tw[lo] if lo == 0 else np.interp(level, [side[lo - 1], side[lo]], [tw[lo - 1], tw[lo]])
            t_out = tw[hi] if hi == len(side) - 1 else np.interp(level, [side[hi + 1], side[hi]], [tw[hi + 1], tw[hi]])
            past = float(t_out - t_in)
        env0 = float(np.interp(start, t, env))
        step = float(np.max(direction * (env[inside] - env0)))
        found.append({"extreme": float(extreme), "t_extreme": float(t[inside][k] - start), "past": past, "step": step})
    return found
