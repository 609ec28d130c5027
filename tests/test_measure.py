import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402
import loop_network  # noqa: E402


# CROSSING SEARCH
def saturating(offset, gain=900.0, rail=0.9):
    return lambda x: max(-rail, min(rail, gain * (x - offset)))


@pytest.mark.parametrize("offset", [-44.1e-3, 3.7e-3])
def test_crossing_of_a_saturating_ramp(offset):
    root, history = measure.find_crossing(saturating(offset), 0.0, 0.5e-3, True, 2e-6, 40)
    assert root == pytest.approx(offset, abs=2e-6)
    assert len(history) < 40


@pytest.mark.parametrize("offset", [-44.1e-3, 3.7e-3])
def test_value_tolerance_ends_the_search_sooner_near_the_root(offset):
    function = saturating(offset)
    root, history = measure.find_crossing(function, 0.0, 0.5e-3, True, 2e-6, 40, value_tolerance=1e-3)
    _, full = measure.find_crossing(function, 0.0, 0.5e-3, True, 2e-6, 40)
    # 1 mV at a gain of 900 is about 1.1 uV at the input
    assert root == pytest.approx(offset, abs=1.2e-6)
    assert abs(history[-1][1]) <= 1e-3
    assert len(history) <= len(full)


def test_value_tolerance_must_not_be_negative():
    with pytest.raises(ValueError):
        measure.find_crossing(saturating(0.0), 0.0, 0.5e-3, True, 2e-6, 40, value_tolerance=-1e-3)


def test_crossing_of_a_falling_ramp():
    falling = lambda x: -saturating(1.5e-3)(x)
    root, _ = measure.find_crossing(falling, 0.0, 0.5e-3, False, 2e-6, 40)
    assert root == pytest.approx(1.5e-3, abs=2e-6)


def test_crossing_with_the_wrong_slope_fails():
    # a falling function searched as rising walks away from the root
    falling = lambda x: -saturating(1.5e-3)(x)
    with pytest.raises(measure.MeasureError):
        measure.find_crossing(falling, 0.0, 0.5e-3, True, 2e-6, 12)


def test_crossing_stops_at_the_evaluation_limit():
    with pytest.raises(measure.MeasureError):
        measure.find_crossing(lambda x: 1.0, 0.0, 1e-3, True, 1e-6, 5)


def test_crossing_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.find_crossing(lambda x: float("nan"), 0.0, 1e-3, True, 1e-6, 5)


# PHASE MARGIN
def one_pole_loop(gain, pole, second=None):
    def loop(f):
        s = 2j * math.pi * f
        t = gain / (1 + s / (2 * math.pi * pole))
        if second:
            t /= 1 + s / (2 * math.pi * second)
        return t
    return loop


def closed(loop, frequencies):
    return [loop(f) / (1 + loop(f)) for f in frequencies]


FREQUENCIES = [10 ** (k / 20) for k in range(0, 161)]


def test_single_pole_margin_is_ninety():
    ugf, margin = measure.phase_margin(FREQUENCIES, closed(one_pole_loop(1e4, 10.0), FREQUENCIES))
    assert ugf == pytest.approx(1e5, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_second_pole_at_the_crossing_gives_about_52():
    # T = 1e4 / ((1 + s/p1)(1 + s/p2)) with p2 = 1e5: crossing near 78.6 kHz, margin 51.8 degrees
    ugf, margin = measure.phase_margin(FREQUENCIES, closed(one_pole_loop(1e4, 10.0, 1e5), FREQUENCIES))
    assert ugf == pytest.approx(78.6e3, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_positive_loop_has_no_margin():
    positive = lambda f: -one_pole_loop(1e4, 10.0)(f)
    _, margin = measure.phase_margin(FREQUENCIES, closed(positive, FREQUENCIES))
    assert margin <= 0


def test_loop_from_closed_inverts_closed_loop():
    t = cmath.rect(37.0, -1.2)
    assert measure.loop_from_closed(t / (1 + t)) == pytest.approx(t)


@pytest.mark.parametrize("frequencies, response", [
    ([1.0], [0.5]),
    ([1.0, 2.0], [0.5]),
    ([2.0, 1.0], [0.99, 0.5]),
])
def test_margin_rejects_bad_sweeps(frequencies, response):
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, response)


def test_margin_without_a_crossing_fails():
    low = [0.1 + 0j for _ in FREQUENCIES]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCIES, low)


# LOOP WITHOUT THE VOFF DRIVE
@pytest.mark.parametrize("gm", [loop_network.GM, -loop_network.GM])
def test_undriven_response_matches_the_network_without_the_drive(gm):
    inject, drive = loop_network.responses(gm)
    closed = measure.undriven_response(inject, drive)
    for got, expected in zip(closed, loop_network.undriven(gm)):
        assert got == pytest.approx(expected, rel=1e-9)


def test_undriven_response_needs_the_core_vref():
    # dividing by the injection alone misses the bias line's own response near the crossing
    inject, drive = loop_network.responses()
    plain = [a / (1 - b) for (a, _), (b, _) in zip(inject, drive)]
    expected = loop_network.undriven()
    k = loop_network.FREQUENCIES.index(min(loop_network.FREQUENCIES, key=lambda f: abs(f - 1e6)))
    assert abs(plain[k] - expected[k]) > 0.05 * abs(expected[k])


def test_swapped_runs_give_another_response():
    inject, drive = loop_network.responses()
    swapped = measure.loop_from_closed(measure.undriven_response(drive, inject)[0])
    expected = measure.loop_from_closed(loop_network.undriven()[0])
    assert abs(swapped - expected) > 0.5 * abs(expected)


@pytest.mark.parametrize("gm, expected", [(loop_network.GM, 90.0), (-loop_network.GM, -90.0)])
def test_margin_at_the_balance_has_the_loop_sign(gm, expected):
    inject, drive = loop_network.responses(gm)
    ugf, margin = measure.phase_margin(loop_network.FREQUENCIES, measure.undriven_response(inject, drive))
    assert ugf == pytest.approx(abs(gm) / (2 * math.pi * loop_network.C_HOLD), rel=0.03)
    assert margin == pytest.approx(expected, abs=2.0)


@pytest.mark.parametrize("inject, drive", [
    ([], []),
    ([(0.5, 1.0)], [(0.1, 0.0), (0.1, 0.0)]),
    ([(float("nan"), 1.0)], [(0.1, 0.0)]),
    ([(0.5, 0.0)], [(1.0, 0.0)]),
])
def test_undriven_response_rejects_bad_input(inject, drive):
    with pytest.raises(measure.MeasureError):
        measure.undriven_response(inject, drive)


# BALANCE SEARCH
FALLING = [(0.6, 5.9e-3), (1.2, -5.9e-3), (0.9, -7.7e-6), (0.899, 4.0e-8)]
RISING = [(0.6, -5.9e-3), (1.2, 5.9e-3), (0.9, 7.7e-6), (0.899, -4.0e-8)]


@pytest.mark.parametrize("points", [FALLING, RISING])
def test_balance_of_either_sign_is_the_last_point(points):
    assert measure.balance_point(points, 1e-6) == 0.899


@pytest.mark.parametrize("points", [
    FALLING[:2],
    [(0.6, 5.9e-3), (1.2, 5.8e-3), (0.9, 4.0e-8)],
    [(0.6, -5.9e-3), (1.2, -5.8e-3), (0.9, 4.0e-8)],
    FALLING[:3],
    FALLING[:3] + [(0.899, float("nan"))],
    [(0.6, 0.0), (1.2, -5.9e-3), (0.9, 4.0e-8)],
])
def test_balance_rejects_an_unfinished_search(points):
    with pytest.raises(measure.MeasureError):
        measure.balance_point(points, 1e-6)


# WORST OF
@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.7], -0.7),
    ([-0.7, 0.2], -0.7),
    ([0.9, -0.3], 0.9),
    ([-0.3, 0.9], 0.9),
])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_rejects_empty_or_nan(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


# KNOWN SLOPE
def test_known_slope_brackets_in_one_step():
    calls = []

    def line(x):
        calls.append(x)
        return 3.0 * (x - 1.0)
    root, history = measure.find_crossing(line, 0.0, 0.1, increasing=True, tolerance=1e-9,
                                          max_evaluations=6, slope=3.0)
    assert root == pytest.approx(1.0, abs=1e-9)
    assert calls[1] == pytest.approx(1.25)
    assert len(history) == 3


@pytest.mark.parametrize("slope", [0.3, 30.0])
def test_wrong_slope_still_finds_root(slope):
    root, _ = measure.find_crossing(lambda x: math.tanh(4.0 * (0.7 - x)), 0.0, 0.05, increasing=False,
                                    tolerance=1e-9, max_evaluations=30, slope=slope)
    assert root == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("slope", [0.0, -1.0])
def test_slope_must_be_positive(slope):
    with pytest.raises(ValueError):
        measure.find_crossing(lambda x: x, 0.0, 0.1, increasing=True, tolerance=1e-6, max_evaluations=5, slope=slope)


# SLOPE NEAR THE ROOT
def test_slope_from_the_two_points_nearest_zero():
    history = [(0.0, -3.0), (5.0, 12.0), (1.2, 0.6), (0.9, -0.3)]
    assert measure.slope_near_root(history) == pytest.approx(3.0)
    assert measure.slope_near_root(list(reversed(history))) == pytest.approx(3.0)


@pytest.mark.parametrize("history", [[], [(1.0, 0.0)], [(1.0, 2.0), (1.0, 3.0)]])
def test_slope_needs_two_distinct_points(history):
    assert measure.slope_near_root(history) is None
