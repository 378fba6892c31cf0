import itertools
import math

import numpy as np
import pytest

from wesbiq.measure import MeasurementError, OutsideBand, Response
from wesbiq.trim import CODES, NARROW, NEAR, STATES, Search

# targets log-spaced over the whole range of each model
TARGET_COUNT = 3000
ALL_CODES = list(itertools.product(range(STATES), range(CODES)))


def counted(f0, q=4.0):
    """measure(coarse, fine) from a function f0(coarse, fine), with the list of its calls."""
    calls = []

    def measure(coarse, fine):
        calls.append((coarse, fine))
        return Response(f0(coarse, fine), q, 0.0)

    return measure, calls


def plain(top=520e3, step=1.13, span=1.18):
    """f0 falls by step for each state and rises evenly by span over the fine codes."""
    return lambda coarse, fine: top / span * step ** -coarse * span ** (fine / (CODES - 1))


def dac(top=520e3, step=1.13, weights=(1.0, 2.0, 2.6), base=14.0, sensitivity=0.4, ratio_errors=None):
    """A bias DAC of a base plus binary weights, Gm rising as the current to the
    power sensitivity. With the default weights the fine step from code 3 to
    code 4 falls, and the fine span (1.14) overlaps the neighbouring states.
    ratio_errors scale each state's capacitance."""
    errors = ratio_errors or [1.0] * STATES

    def current(fine):
        return base + sum(weight for bit, weight in enumerate(weights) if fine >> bit & 1)

    return lambda coarse, fine: top * (current(fine) / current(CODES - 1)) ** sensitivity / (step ** coarse * errors[coarse])


def distance(f0, target):
    return abs(math.log(f0 / target))


def closest(f0, target):
    return min(distance(f0(*code), target) for code in ALL_CODES)


MODELS = {
    "even steps": plain(),
    "falling step from 3 to 4": dac(),
    "falling step and ratio errors": dac(weights=(1.0, 2.0, 3.4),
                                         ratio_errors=[1 + 0.02 * math.sin(2.7 * state) for state in range(STATES)]),
}


@pytest.mark.parametrize("name", MODELS)
def test_every_target_gets_the_closest_code(name):
    f0 = MODELS[name]
    counts, misses = [], []
    for target in np.geomspace(f0(STATES - 1, 0), f0(0, CODES - 1), TARGET_COUNT):
        measure, calls = counted(f0)
        result = Search(measure).trim(target)
        if distance(result.response.f0, target) > closest(f0, target) * (1 + 1e-12):
            misses.append(target)
        counts.append(len(calls))
    assert misses == []
    assert np.mean(counts) <= 11 and max(counts) <= 14


def test_the_models_have_a_falling_step_and_overlapping_ranges():
    f0 = MODELS["falling step from 3 to 4"]
    assert f0(5, 4) < f0(5, 3)
    assert f0(6, CODES - 1) > f0(5, 0)


def test_reviewed_target_takes_the_state_below():
    # 167.74 kHz: state 8 code 1 gives +1.19%, state 9 code 6 gives +0.79%
    measure, _ = counted(plain())
    result = Search(measure).trim(167.74e3)
    assert (result.coarse, result.fine) == (9, 6)
    assert result.error_pct == pytest.approx(0.784, abs=0.01)


def test_falling_step_where_bisection_misses():
    # f0 at codes 3 and 4 of state 7 are 208.8 and 206.8 kHz. A bisection for
    # the highest code below 208.5 kHz lands on code 4, 0.8% low, and never
    # measures code 3, 0.15% high.
    f0 = dac()
    target = f0(7, 3) * 0.9985
    assert f0(7, 4) < target < f0(7, 3)
    result = Search(counted(f0)[0]).trim(target)
    assert (result.coarse, result.fine) == (7, 3)


@pytest.mark.parametrize("near, far", [((10, 3), (10, 4)), ((10, 4), (10, 3))])
def test_nearer_of_two_codes_in_both_orders(near, far):
    f0 = plain()
    target = f0(*near) ** 0.7 * f0(*far) ** 0.3
    result = Search(counted(f0)[0]).trim(target)
    assert (result.coarse, result.fine) == near


@pytest.mark.parametrize("near, far", [((8, 1), (9, 6)), ((9, 6), (8, 1))])
def test_nearer_of_two_states_in_both_orders(near, far):
    f0 = plain()
    target = f0(*near) ** 0.6 * f0(*far) ** 0.4
    result = Search(counted(f0)[0]).trim(target)
    assert (result.coarse, result.fine) == near


def test_state_above_when_the_fine_range_falls_short():
    f0 = plain(span=1.10)
    top_of_fine, next_state = f0(8, CODES - 1), f0(7, 0)
    result = Search(counted(f0)[0]).trim(top_of_fine + 0.8 * (next_state - top_of_fine))
    assert (result.coarse, result.fine) == (7, 0)


@pytest.mark.parametrize("code", [(STATES - 1, 0), (STATES - 1, 3), (0, 5), (0, CODES - 1)])
def test_search_reaches_both_ends_of_the_array(code):
    f0 = plain()
    search = Search(counted(f0)[0])
    result = search.trim(f0(*code))
    assert (result.coarse, result.fine) == code
    assert search.coarse(f0(*code)) == code[0]


@pytest.mark.parametrize("target", [20e3, 2e6])
def test_target_outside_range_fails(target):
    with pytest.raises(MeasurementError, match="trim range"):
        Search(counted(plain())[0]).trim(target)


@pytest.mark.parametrize("target", [float("nan"), float("inf"), -300e3, 0.0, "300k", None, True, [300e3]])
def test_target_that_is_no_frequency_fails(target):
    with pytest.raises(MeasurementError):
        Search(counted(plain())[0]).trim(target)


def test_negative_q_does_not_stop_the_search():
    result = Search(counted(plain(), q=-4.0)[0]).trim(300e3)
    assert result.response.q == -4.0


@pytest.mark.parametrize("bad", [None, "240e3", Response(float("nan"), 4, 0), Response(3e5, float("inf"), 0),
                                 Response(5e9, 4, 0), Response("3e5", 4, 0)])
def test_bad_measurement_stops_the_search(bad):
    with pytest.raises(MeasurementError):
        Search(lambda coarse, fine: bad).trim(300e3)


def test_array_out_of_order_stops_the_search():
    f0 = plain()
    broken = lambda coarse, fine: f0(coarse, fine) * (1.3 if coarse == 13 else 1.0)
    with pytest.raises(MeasurementError, match="array is out of order"):
        Search(counted(broken)[0]).trim(100e3)


def test_each_code_is_measured_once():
    measure, calls = counted(plain())
    search = Search(measure)
    search.trim(300e3)
    search.trim(100e3)
    search.trim(300e3)
    assert len(calls) == len(set(calls))


def bit_lowers_f0(coarse, fine):
    """Setting bit 0 on code 4 lowers f0, which no current DAC can do."""
    ratio = [1.0, 1.03, 1.055, 1.08, 1.10, 1.09, 1.14, 1.17][fine]
    return 520e3 / 1.17 * 1.13 ** -coarse * ratio


def test_broken_bit_order_once_seen_brackets_every_fine_code():
    seen = 0
    for target in np.geomspace(bit_lowers_f0(STATES - 1, 0), bit_lowers_f0(0, CODES - 1), 1000):
        search = Search(counted(bit_lowers_f0)[0])
        result = search.trim(target)
        if not search.bit_order:
            seen += 1
            assert distance(result.response.f0, target) <= closest(bit_lowers_f0, target) * (1 + 1e-12)
    assert seen > 100


@pytest.mark.xfail(strict=True, reason="a fine bit that lowers f0 is seen only where the search measures both codes; "
                                       "97 of 1000 targets on this model miss the closest code")
def test_broken_bit_order_over_every_target():
    for target in np.geomspace(bit_lowers_f0(STATES - 1, 0), bit_lowers_f0(0, CODES - 1), 1000):
        result = Search(counted(bit_lowers_f0)[0]).trim(target)
        assert distance(result.response.f0, target) <= closest(bit_lowers_f0, target) * (1 + 1e-12)


def test_fine_over_step_known_answer():
    search = Search(counted(plain(step=1.13, span=1.18))[0])
    assert search.fine_over_step(5) == pytest.approx(math.log(1.18) / math.log(1.13), rel=1e-9)
    assert search.fine_over_step(0) == pytest.approx(math.log(1.18) / math.log(1.13), rel=1e-9)


def uneven_steps(coarse, fine):
    """Steps of 1.08 and 1.20 in turn, so the step below a state differs from the one above."""
    steps = [1.08 if state % 2 else 1.20 for state in range(1, coarse + 1)]
    return 520e3 / 1.18 / math.prod(steps) * 1.18 ** (fine / (CODES - 1))


@pytest.mark.parametrize("state, step", [(5, 1.08), (6, 1.20), (STATES - 1, 1.08), (0, 1.08)])
def test_fine_over_step_takes_the_step_to_the_state_above(state, step):
    # state 0 has no state above, so it takes its step to state 1
    search = Search(counted(uneven_steps)[0])
    assert search.fine_over_step(state) == pytest.approx(math.log(1.18) / math.log(step), rel=1e-9)

# narrow sweeps about the estimate

def banded(f0, q=4.0):
    """measure(coarse, fine, band) from a function f0(coarse, fine), which
    refuses a band that misses the peak or a -3 dB point as a cut record
    would, with the list of its calls and bands."""
    calls = []

    def measure(coarse, fine, band=None):
        calls.append((coarse, fine, band))
        centre = f0(coarse, fine)
        half = math.sqrt(1 + 1 / (4 * q * q))
        if band is not None and not band[0] < centre * (half - 1 / (2 * q)) < centre * (half + 1 / (2 * q)) < band[1]:
            raise OutsideBand(f"{centre:.4g} Hz outside {band}")
        return Response(centre, q, 0.0)

    return measure, calls


@pytest.mark.parametrize("name", MODELS)
def test_narrow_search_gets_the_closest_code_from_the_whole_band(name):
    f0 = MODELS[name]
    counts, repeats, whole = [], [], []
    for target in np.geomspace(f0(STATES - 1, 0), f0(0, CODES - 1), 300):
        measure, calls = banded(f0)
        search = Search(measure, narrow=True)
        result = search.trim(target)
        assert distance(result.response.f0, target) <= closest(f0, target) * (1 + 1e-12)
        assert (result.coarse, result.fine, None) in calls
        counts.append(len(calls))
        repeats.append(len(calls) - len({call[:2] for call in calls}))
        whole.append(sum(band is None for *_, band in calls))
    # codes near the target are swept whole at once, so a trimmed code is rarely swept twice
    assert np.mean(counts) <= 11 and np.mean(repeats) <= 0.6
    assert np.mean(whole) <= 4


def test_narrow_band_is_centred_on_the_estimate():
    f0 = plain()
    measure, calls = banded(f0)
    Search(measure, narrow=True).trim(300e3)
    assert calls[0][2] is None
    narrow = [(coarse, fine, band) for coarse, fine, band in calls if band is not None]
    assert narrow
    for coarse, fine, (low, high) in narrow:
        # the plain model steps exactly as designed, so every estimate is exact
        assert math.sqrt(low * high) == pytest.approx(f0(coarse, fine), rel=1e-9)
        assert high / low == pytest.approx(NARROW ** 2, rel=1e-9)


def test_peak_outside_the_narrow_band_is_measured_in_full():
    # a step of 1.25 a state puts state 4 1.66 times above its estimate from state 9
    f0 = plain(step=1.25)
    measure, calls = banded(f0)
    search = Search(measure, narrow=True)
    search.f0(9, 0)
    assert search.f0(4, 0) == f0(4, 0)
    assert search.refused == [(4, 0)]
    assert calls[-2][:2] == calls[-1][:2] == (4, 0)
    assert calls[-2][2] is not None and calls[-1][2] is None
    assert (4, 0) in search.whole


def test_other_errors_of_a_narrow_record_stop_the_search():
    f0 = plain()

    def measure(coarse, fine, band=None):
        if band is not None:
            raise MeasurementError("the response has a second peak")
        return Response(f0(coarse, fine), 4.0, 0.0)

    with pytest.raises(MeasurementError, match="second peak"):
        Search(measure, narrow=True).trim(300e3)


def test_full_measures_a_narrow_code_again():
    measure, calls = banded(plain())
    search = Search(measure, narrow=True)
    search.f0(9, 0)
    search.f0(5, 2)
    assert (5, 2) not in search.whole
    search.full(5, 2)
    search.full(5, 2)
    assert [band is None for coarse, fine, band in calls if (coarse, fine) == (5, 2)] == [False, True]
    assert (5, 2) in search.whole


@pytest.mark.parametrize("shift", [1 + 3e-4, 1 - 3e-4])
def test_narrow_and_full_f0_that_disagree_stop_the_search(shift):
    f0 = plain()

    def measure(coarse, fine, band=None):
        return Response(f0(coarse, fine) * (shift if band is not None else 1.0), 4.0, 0.0)

    search = Search(measure, narrow=True)
    search.f0(9, 0)
    search.f0(5, 2)
    with pytest.raises(MeasurementError, match="narrow sweep"):
        search.full(5, 2)


def test_codes_near_the_target_are_swept_whole():
    f0 = plain()
    measure, calls = banded(f0)
    target = 300e3
    Search(measure, narrow=True).trim(target)
    for coarse, fine, band in calls[1:]:
        near = abs(math.log(f0(coarse, fine) / target)) < math.log(NEAR)
        assert (band is None) == near, (coarse, fine)


def test_search_without_narrow_never_asks_for_a_band():
    measure, calls = banded(plain())
    Search(measure).trim(300e3)
    assert all(band is None for *_, band in calls)
