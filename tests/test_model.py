"""Tests of the model bench's own measures and fits (model/bench.py), on records with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402

SENT = [(9.0, 11.0), (15.25, 17.25)]


def test_pulse_widths_known():
    got = [(9.1, 11.2), (15.3, 17.2)]
    w = bench.pulse_widths(got, SENT)
    assert w == pytest.approx([2.1, 4.1, 1.9])


def test_pulse_widths_order_and_extra():
    # the decoded lows in either order give the same widths; a low outside the sent ones is ignored
    got = [(15.3, 17.2), (3.0, 3.5), (9.1, 11.2)]
    assert bench.pulse_widths(got, SENT) == pytest.approx([2.1, 4.1, 1.9])


def test_pulse_widths_missing_and_split():
    # no decoded low on the second sent low: it and the high before it are missing
    assert bench.pulse_widths([(9.1, 11.2)], SENT)[1:] == [None, None]
    # a sent low decoded as two lows is not one width
    w = bench.pulse_widths([(9.1, 9.8), (10.0, 11.2), (15.3, 17.2)], SENT)
    assert w[0] is None and w[1] is None and w[2] == pytest.approx(1.9)
    # a low still running at the end has no width
    assert bench.pulse_widths([(9.1, 11.2), (15.3, None)], SENT)[2] is None


@pytest.mark.parametrize("g, hw", [(100.0, 0.016), (300.0, 0.010)])
def test_trip_half_width(g, hw):
    b = bench.b_for(g, hw)
    assert bench.half_width(g, b) == pytest.approx(hw, rel=1e-6)
    # at the trip point the lower state vanishes: h(x) = tanh(g(u + b x)) - x has a double root
    s = math.sqrt(1 - 1 / (g * b))
    x, u = -s, hw
    assert math.tanh(g * (u + b * x)) - x == pytest.approx(0, abs=1e-9)


class Record:
    """A run-like record: time and the vectors v(env), v(avg), v(mod)."""

    def __init__(self, t, **vectors):
        self.time = t
        self.vectors = {f"v({k})": v for k, v in vectors.items()}

    def __getitem__(self, name):
        return self.vectors[name]


def lowpass(t, env, tau, k):
    """d(avg - k env)/dt = (env - avg)/tau, exactly as model/muster_edge.va, on a fine grid."""
    avg = np.empty_like(env)
    z = env[0] - k * env[0]
    avg[0] = env[0]
    for i in range(1, len(t)):
        z += ((1 - k) * env[i - 1] - z) * (1 - math.exp(-(t[i] - t[i - 1]) / tau))
        avg[i] = z + k * env[i]
    return avg


@pytest.mark.parametrize("tau, k", [(900e-9, 0.10), (500e-9, 0.30)])
def test_fit_lpf_recovers(tau, k):
    t = np.arange(0, 5e-6, bench.T_CAR / 8)
    env = np.where(t < 1e-6, 0.12, np.where(t < 3e-6, 0.045, 0.12))
    rec = Record(t, env=env, avg=lowpass(t, env, tau, k), mod=np.zeros_like(t))
    got_tau, got_k, rms = bench.fit_lpf(rec, 0.3, 4.9)
    assert got_tau == pytest.approx(tau, rel=0.05)
    assert got_k == pytest.approx(k, abs=0.011)
    assert rms < 1e-3


def test_fit_lpf_tells_apart():
    # the two fits must not agree: a factor of 2 in tau is seen
    t = np.arange(0, 5e-6, bench.T_CAR / 8)
    env = np.where(t < 1e-6, 0.12, 0.045)
    a = bench.fit_lpf(Record(t, env=env, avg=lowpass(t, env, 400e-9, 0.0), mod=t * 0), 0.3, 4.9)[0]
    b = bench.fit_lpf(Record(t, env=env, avg=lowpass(t, env, 800e-9, 0.0), mod=t * 0), 0.3, 4.9)[0]
    assert b / a == pytest.approx(2.0, rel=0.06)
