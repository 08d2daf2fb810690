"""Short tests of the measurement on synthetic records with known answers (tests/cases/)."""
import os
import re

import numpy as np
import pytest

from muster_edge import MeasureError, measure, pie, post
from muster_edge.raw import Run

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(capsys, bench, case):
    """Run a post on a case and return its printed figures."""
    getattr(post, bench)(Run(os.path.join(CASES, case)))
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}, out


# ---- PIE records

def test_frame_lows_are_the_standard_frame():
    lows = pie.FRAME.lows
    assert lows[0] == (29.0, 41.5)  # delimiter, 12.5 us
    assert lows[1] == (45.75, 47.75)  # data-0: Tari 6.25 us after the delimiter, PW 2 us
    assert lows[2][1] - lows[1][1] == pytest.approx(2.75 * 6.25)  # RTcal
    assert [b - a for a, b in lows[1:]] == [2.0] * 6
    assert pie.FRAME.symbols == ("delimiter", "data-0", "RTcal", "0", "1", "1", "0")


@pytest.mark.parametrize("kwargs, words", [
    ({"tari": 5.0}, "Tari"), ({"tari": 30.0}, "Tari"), ({"depth": 0.7}, "depth"), ({"depth": 1.1}, "depth"),
    ({"pw": 1.5}, "PW"), ({"pw": 3.4}, "PW"), ({"edge": 2.1}, "edge"), ({"edge": 0.0}, "edge"),
    ({"data1": 2.2, "rtcal": 3.2}, "data-1"), ({"rtcal": 2.9}, "RTcal"), ({"trcal": 0.5}, "TRcal"),
    ({"edge": 2.0, "pw": 2.0}, "not shorter than PW"), ({"edge": 1.6, "pw": 2.0}, "not shorter than PW"),
])
def test_illegal_pie_is_refused(kwargs, words):
    with pytest.raises(ValueError, match=words):
        pie.Pie(**kwargs)


def test_longest_legal_edge_writes_corners_in_time_order():
    record = pie.frame(pie.Pie(edge=1.55, pw=2.0), "0110", start=1.0, lead=3.0, tail=2.0)
    t = [p[0] for p in record.envelope()]
    assert all(b > a for a, b in zip(t[1:], t[2:]))


def test_carrier_rise_overlapping_the_delimiter_is_refused():
    with pytest.raises(ValueError, match="delimiter"):
        pie.frame(pie.Pie(edge=1.55, pw=2.0), "0110", start=1.0, lead=2.0, tail=2.0)


def test_illegal_bits_are_refused():
    with pytest.raises(ValueError, match="bits"):
        pie.frame(pie.Pie(), "012", start=1.0)


def test_envelope_edges_are_half_a_microsecond_10_to_90():
    env = pie.FRAME.envelope()
    t = np.array([p[0] for p in env])
    v = np.array([p[1] for p in env])
    low = pie.FRAME.pie.low_level
    falls90 = measure.crossings(t, v, low + 0.9 * (1 - low), -1)
    falls10 = measure.crossings(t, v, low + 0.1 * (1 - low), -1)
    assert np.allclose(falls10 - falls90, 0.5)


# ---- frame: symbol_errors and pw_error_us

def test_frame_with_known_shifts(capsys):
    got, _ = figures(capsys, "frame", "frame_shifted.raw")
    assert got["symbol_errors"] == 0
    assert got["pw_error_us"] == pytest.approx(0.15, abs=1e-3)  # lows 0.15 us wider, highs 0.15 narrower


def test_swapped_edges_fail(capsys):
    got, _ = figures(capsys, "frame", "frame_swapped.raw")
    assert got["symbol_errors"] >= 7
    assert got["pw_error_us"] > 2.0


def test_doubled_width_is_caught(capsys):
    got, _ = figures(capsys, "frame", "frame_doubled.raw")
    assert got["pw_error_us"] == pytest.approx(2.0, abs=1e-3)  # decoding from falling edges still holds


def test_missing_pulse_counts_its_width_and_a_symbol(capsys):
    got, out = figures(capsys, "frame", "frame_missing.raw")
    assert got["symbol_errors"] == 1
    assert "miss: d4 (sent 0, missing)" in out
    assert got["pw_error_us"] == pytest.approx(2.0, abs=1e-3)


def test_output_stuck_high(capsys):
    got, _ = figures(capsys, "frame", "frame_stuck.raw")
    assert got["symbol_errors"] == 7
    assert got["pw_error_us"] == pytest.approx(12.5, abs=1e-3)


def test_symbols_before_valid_are_missing(capsys):
    got, _ = figures(capsys, "frame", "frame_late_valid.raw")
    assert got["symbol_errors"] >= 7


@pytest.mark.parametrize("case", ["frame_worst_first.raw", "frame_worst_last.raw"])
def test_worst_width_in_either_place(capsys, case):
    got, _ = figures(capsys, "frame", case)
    assert got["pw_error_us"] == pytest.approx(0.30, abs=1e-3)
    assert got["symbol_errors"] == 0


def test_cut_and_missing_raw_files_fail():
    with pytest.raises(MeasureError, match="cut"):
        Run(os.path.join(CASES, "frame_cut.raw"))
    with pytest.raises(MeasureError, match="no raw file"):
        Run(os.path.join(CASES, "no_such_run.raw"))


def test_post_exits_nonzero_on_a_missing_run(tmp_path):
    assert post.main(["frame", str(tmp_path)]) == 1


def test_symbol_errors_count_wrong_missing_and_extra():
    sent = ("delimiter", "data-0", "RTcal", "0", "1")
    assert measure.symbol_errors(sent, list(sent), 0)[0] == 0
    assert measure.symbol_errors(sent, ["delimiter", "data-0", "RTcal", "1", "1"], 0)[0] == 1
    assert measure.symbol_errors(sent, ["delimiter", "data-0", "RTcal", "0"], 0)[0] == 1
    assert measure.symbol_errors(sent, list(sent) + ["0"], 2)[0] == 3


# ---- power: window currents

@pytest.mark.parametrize("case, count, after", [("power_count_worst.raw", 2.0, 1.0), ("power_after_worst.raw", 1.0, 2.0)])
def test_active_current_is_the_larger_window(capsys, case, count, after):
    got, _ = figures(capsys, "power", case)
    assert got["counting_ua"] == pytest.approx(count, rel=1e-3)
    assert got["after_valid_ua"] == pytest.approx(after, rel=1e-3)
    assert got["active_ua"] == pytest.approx(2.0, rel=1e-3)
    assert got["pd_na"] == pytest.approx(5.0, rel=1e-3)


def test_power_rf_opens_the_power_down_window_after_avg_settles(capsys):
    got, _ = figures(capsys, "power_rf", "power_rf_settling.raw")
    assert got["pd_na"] == pytest.approx(2.0, rel=1e-3)
    assert got["counting_ua"] == pytest.approx(3.0, rel=1e-3)
    assert got["after_valid_ua"] == pytest.approx(2.5, rel=1e-3)
    with pytest.raises(MeasureError, match="negative"):
        post.power(Run(os.path.join(CASES, "power_rf_settling.raw")))


def test_negative_current_fails():
    with pytest.raises(MeasureError, match="negative"):
        post.power(Run(os.path.join(CASES, "power_negative.raw")))


def test_window_past_the_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.mean(t, np.ones_like(t), 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.supply_draw(t, -np.ones_like(t), 0.0, 0.3e-6, 0.4e-6)


# ---- wake

def test_wake_known_answer(capsys):
    got, _ = figures(capsys, "wake", "wake_dip.raw")
    assert got["valid_us"] == pytest.approx(18.3, abs=1e-3)
    assert got["data_min_frac"] == pytest.approx(1.2 / 1.8, abs=1e-3)


def test_wake_latch_let_go_known_answer(capsys):
    got, _ = figures(capsys, "wake", "wake_dip.raw")
    assert got["arm_us"] == pytest.approx(10.0, abs=1e-3)
    assert got["arm_env_avg_mv"] == pytest.approx(3.98, abs=0.01)  # 4 mV at the kink, 3.98 on the record's 5 ns sampling
    assert got["cmp_count40_frac"] == pytest.approx(1.0, abs=1e-3)
    got, _ = figures(capsys, "wake", "wake_cmp_low.raw")
    assert got["cmp_count40_frac"] == pytest.approx(0.0, abs=1e-3)


def test_wake_without_arm_prints_no_latch_figures(capsys):
    got, out = figures(capsys, "wake", "wake_no_arm.raw")
    assert "arm_env_avg_mv" not in got and "cmp_count40_frac" not in got
    assert "arm never rose" in out
    assert got["valid_us"] == pytest.approx(18.3, abs=1e-3)


def test_wake_run_too_short_fails():
    with pytest.raises(MeasureError, match="must last"):
        post.wake(Run(os.path.join(CASES, "wake_short.raw")))


# ---- release inside a PIE low (review R6)

def test_release_held_until_the_low_ends(capsys):
    got, _ = figures(capsys, "release", "release_held.raw")
    assert got["count40_us"] == pytest.approx(17.6, abs=1e-3)
    assert got["count40_in_low"] == 1 and got["valid_in_low"] == 0
    assert got["valid_us"] == pytest.approx(18.6, abs=1e-3)
    assert got["first_low_us"] == pytest.approx(2.1, abs=1e-3) and got["first_sent_us"] == pytest.approx(2.0, abs=1e-3)
    assert got["runt_lows"] == 0
    assert got["pw_error_us"] == pytest.approx(0.1, abs=1e-3)


def test_release_inside_a_low_shows_the_runt(capsys):
    got, _ = figures(capsys, "release", "release_runt.raw")
    assert got["valid_in_low"] == 1
    assert got["first_low_us"] == pytest.approx(0.8375, abs=2e-3)
    assert got["runt_lows"] == 1
    assert got["pw_error_us"] == pytest.approx(2.0 - 0.8375, abs=2e-3)


# ---- startup: ready_us against the final current and bg

def test_startup_creep_counts_the_settling(capsys):
    got, _ = figures(capsys, "startup", "startup_creep.raw")
    assert got["ready_us"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("case", ["startup_dead.raw", "startup_collapse.raw"])
def test_dead_reference_prints_no_ready_time(capsys, case):
    got, out = figures(capsys, "startup", case)
    assert "ready_us" not in got
    assert "outside the design window" in out


def test_startup_bg_vdd_is_the_supply_at_the_last_rise(capsys):
    got, _ = figures(capsys, "startup", "startup_creep.raw")
    assert got["bg_vdd"] == pytest.approx(1.782, abs=1e-3)
    got, _ = figures(capsys, "startup", "startup_bg_glitch.raw")
    assert got["bg_vdd"] == pytest.approx(1.44, abs=1e-3)


def test_startup_bg_never_high_prints_no_level(capsys):
    got, out = figures(capsys, "startup", "startup_dead.raw")
    assert "bg_vdd" not in got
    assert "no bg_vdd" in out


def test_settled_time_in_both_orders():
    t = np.arange(10.0)
    assert measure.settled_time(t, [0, 0, 1, 1, 1, 1, 1, 1, 1, 1], 0.0) == 2.0
    assert measure.settled_time(t, [1, 1, 1, 1, 1, 1, 1, 0, 1, 1], 0.0) == 8.0
    assert measure.settled_time(t, [1, 1, 1, 1, 1, 1, 1, 1, 1, 0], 0.0) is None


# ---- trip points

def triangle(v_plus, v_minus, invert=False):
    """A slow triangle -50 to +50 to -50 mV and an ideal hysteretic output that trips at v_plus and v_minus."""
    t = np.linspace(0, 2e-3, 4001)
    vd = np.where(t < 1e-3, -0.05 + 0.1 * t / 1e-3, 0.05 - 0.1 * (t - 1e-3) / 1e-3)
    state, out = 0.0, []
    for k, v in enumerate(vd):
        rising = t[k] < 1e-3
        if rising and v >= v_plus:
            state = 1.8
        if not rising and v <= v_minus:
            state = 0.0
        out.append(state)
    out = np.array(out)
    return t, vd, (1.8 - out if invert else out)


@pytest.mark.parametrize("v_plus, v_minus, offset", [(0.016, -0.014, 0.001), (0.014, -0.016, -0.001)])
def test_trip_points_known_answer(v_plus, v_minus, offset):
    t, vd, out = triangle(v_plus, v_minus)
    vp, vm = measure.trip_points(t, vd, out, 0.9)
    hyst, off, margin = measure.hysteresis(vp, vm)
    assert hyst == pytest.approx(0.030, abs=1e-4)
    assert off == pytest.approx(offset, abs=1e-4)
    assert margin == pytest.approx(0.014, abs=1e-4)


def test_trip_points_refuse_swapped_inputs():
    t, vd, out = triangle(0.016, -0.014, invert=True)
    with pytest.raises(MeasureError):
        measure.trip_points(t, vd, out, 0.9)


# ---- what the slicer sees at an edge (muster_edge.swing)

def test_cycle_mean_takes_out_a_carrier_ripple():
    period = 1 / 860e6
    t = np.arange(0, 200 * period, period / 40)
    v = 0.1 + 0.02 * np.sin(2 * np.pi * t / period) + 1e5 * t  # a ramp of 0.1 V/us under the ripple
    grid, m = measure.cycle_mean(t, v, period)
    # the mean over the period ending at each point is the ramp half a period back
    assert np.max(np.abs(m - (0.1 + 1e5 * (grid - period / 2)))) < 1e-5


def test_cycle_mean_refuses_a_run_shorter_than_a_period():
    with pytest.raises(MeasureError, match="period"):
        measure.cycle_mean([0.0, 1e-9], [0.0, 0.0], 1 / 860e6)


def _triangle(t, centre, half, height):
    return height * np.clip(1 - np.abs(t - centre) / half, 0, None)


def _swing_record(fall_mv, rise_mv):
    """env - avg: a triangular dip of fall_mv (1 us half-width) 2 us into a fall's window (2 to 8 us)
    and a bump of rise_mv (0.5 us half-width) 2 us into a rise's window (8 to 14 us); avg at 50 mV."""
    t = np.arange(0, 16e-6, 1e-9)
    avg = np.full_like(t, 0.05)
    diff = _triangle(t, 4e-6, 1e-6, -fall_mv * 1e-3) + _triangle(t, 10e-6, 0.5e-6, rise_mv * 1e-3)
    return t, avg + diff, avg


@pytest.mark.parametrize("fall_mv, rise_mv", [(30.0, 20.0), (20.0, 30.0)])
def test_edge_swings_known_extremes_and_times_in_both_orders(fall_mv, rise_mv):
    t, env, avg = _swing_record(fall_mv, rise_mv)
    fall, rise = measure.edge_swings(t, env, avg, [(2e-6, -1, 8e-6), (8e-6, +1, 14e-6)], 16e-3)
    assert fall["extreme"] == pytest.approx(-fall_mv * 1e-3, abs=1e-6)
    assert rise["extreme"] == pytest.approx(rise_mv * 1e-3, abs=1e-6)
    assert fall["t_extreme"] == pytest.approx(2e-6, abs=2e-9)
    assert rise["t_extreme"] == pytest.approx(2e-6, abs=2e-9)
    # a triangle of height h and half-width w stays past 16 mV for 2 w (1 - 16/h)
    assert fall["past"] == pytest.approx(2e-6 * (1 - 16 / fall_mv), abs=3e-9)
    assert rise["past"] == pytest.approx(1e-6 * (1 - 16 / rise_mv), abs=3e-9)
    assert fall["step"] == pytest.approx(fall_mv * 1e-3, abs=1e-6)
    assert rise["step"] == pytest.approx(rise_mv * 1e-3, abs=1e-6)


def test_edge_swings_on_the_wrong_side_find_no_time_past():
    # the rise's bump read as a fall (a swapped edge): its extreme is 0, never past the trip point
    t, env, avg = _swing_record(30.0, 20.0)
    (swapped,) = measure.edge_swings(t, env, avg, [(8e-6, -1, 14e-6)], 16e-3)
    assert swapped["extreme"] == pytest.approx(0.0, abs=1e-9)
    assert swapped["past"] == 0.0


def test_edge_swings_short_of_the_trip_point_count_no_time():
    t, env, avg = _swing_record(12.0, 20.0)
    fall, _ = measure.edge_swings(t, env, avg, [(2e-6, -1, 8e-6), (8e-6, +1, 14e-6)], 16e-3)
    assert fall["extreme"] == pytest.approx(-12e-3, abs=1e-6)
    assert fall["past"] == 0.0


def test_edge_swings_refuse_a_window_past_the_run():
    t, env, avg = _swing_record(30.0, 20.0)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.edge_swings(t, env, avg, [(14e-6, +1, 17e-6)], 16e-3)


def test_swing_fails_on_a_missing_raw_file(tmp_path):
    from muster_edge import swing
    assert swing.main([str(tmp_path)]) == 1


def test_swing_on_a_frame_with_a_known_low_pass(capsys):
    """tests/cases/swing_frame.raw: env = 50 mV + 50 mV x the record, avg = env through 0.92 us; the
    delimiter's fall leaves env - avg at -29.03 mV, 0.625 us into it, with env's step 40 mV."""
    from muster_edge import swing
    rows = swing.swings(Run(os.path.join(CASES, "swing_frame.raw")), 16e-3)
    assert len(rows) == 2 * len(pie.FRAME.lows)
    name, direction, t50, first = rows[0]
    assert direction == -1 and t50 == pytest.approx(29.0e-6, abs=2e-9)
    # the cycle means' 10 ns grid can miss the cusp at the ramp's end by up to 10 ns x 32 mV/us
    assert first["extreme"] == pytest.approx(-29.03e-3, abs=0.35e-3)
    assert first["t_extreme"] == pytest.approx(0.625e-6, abs=15e-9)
    assert first["step"] == pytest.approx(40e-3, abs=0.35e-3)  # the same grid at the ramp's start
    assert all((s["extreme"] < 0) == (d < 0) for _, d, _, s in rows)
    assert swing.main([os.path.join(CASES, "swing_frame.raw")[:-len("/swing_frame.raw")]]) == 1  # no frame.raw there
