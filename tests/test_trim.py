import itertools
import math

import pytest

from wesbiq.measure import MeasurementError, Response
from wesbiq.trim import CODES, STATES, Search


def model(top=520e3, step=1.13, span=1.18, q=4.0):
    """f0 falls by step for each state and rises by span over the fine codes."""
    calls = []

    def measure(coarse, fine):
        calls.append((coarse, fine))
        return Response(top / span * step ** -coarse * span ** (fine / (CODES - 1)), q, 0.0)

    return measure, calls


def best_of_all(measure, target):
    return min(itertools.product(range(STATES), range(CODES)), key=lambda key: abs(math.log(measure(*key).f0 / target)))


@pytest.mark.parametrize("target", [100e3, 300e3, 123e3, 271e3])
def test_trim_finds_the_closest_code(target):
    measure, calls = model()
    result = Search(measure).trim(target)
    measured = len(set(calls))
    assert (result.coarse, result.fine) == best_of_all(measure, target)
    assert abs(result.error_pct) < 1.2
    assert measured <= 10


def test_trim_picks_the_nearer_of_two_neighbours_in_both_orders():
    measure, _ = model()
    search = Search(measure)
    low, high = search.f0(10, 3), search.f0(10, 4)
    near_low = search.trim(low * (high / low) ** 0.3)
    near_high = search.trim(low * (high / low) ** 0.7)
    assert (near_low.coarse, near_low.fine) == (10, 3)
    assert (near_high.coarse, near_high.fine) == (10, 4)


def test_trim_uses_the_state_above_when_it_is_closer():
    measure, _ = model(span=1.10)
    search = Search(measure)
    top_of_fine = search.f0(8, CODES - 1)
    next_state = search.f0(7, 0)
    result = search.trim(top_of_fine + 0.8 * (next_state - top_of_fine))
    assert (result.coarse, result.fine) == (7, 0)


def test_fine_over_step_known_answer():
    measure, _ = model(step=1.13, span=1.18)
    search = Search(measure)
    assert search.fine_over_step(5) == pytest.approx(math.log(1.18) / math.log(1.13), rel=1e-9)
    assert search.fine_over_step(0) == pytest.approx(math.log(1.18) / math.log(1.13), rel=1e-9)


@pytest.mark.parametrize("target", [20e3, 2e6])
def test_target_outside_range_fails(target):
    measure, _ = model()
    with pytest.raises(MeasurementError):
        Search(measure).trim(target)


def test_negative_q_does_not_stop_the_search():
    measure, _ = model(q=-4.0)
    result = Search(measure).trim(300e3)
    assert result.response.q == -4.0


@pytest.mark.parametrize("bad", [None, "240e3", Response(float("nan"), 4, 0), Response(3e5, float("inf"), 0), Response(5e9, 4, 0)])
def test_bad_measurement_stops_the_search(bad):
    with pytest.raises(MeasurementError):
        Search(lambda coarse, fine: bad).trim(300e3)


def test_each_code_is_measured_once():
    measure, calls = model()
    search = Search(measure)
    search.trim(300e3)
    search.trim(300e3)
    assert len(calls) == len(set(calls))
