"""The tester's trim search: the coarse state by bisection at fine code 0, then
the closest code of all, measured only where the order of the codes leaves a
doubt."""

import math
import numbers
from dataclasses import dataclass, field

from .measure import MeasurementError, OutsideBand, Response

STATES = 20
CODES = 8

# log f0 of one coarse state and of the whole fine range, as designed
NOMINAL_STEP = math.log(1.13)
NOMINAL_SPAN = math.log(1.18)

# A narrow sweep runs from the estimate over NARROW to the estimate times
# NARROW. The -3 dB points lie at 0.855 and 1.170 f0 at Q = 3.2, so 1.5 leaves
# about 28% either side for the estimate's error.
NARROW = 1.5

# During a trim, a code whose estimate lies within this ratio of the target is
# swept over the whole band at once. It may well be the trimmed code, and a
# second sweep of it costs a whole operating point, where the longer band
# costs about a fifth of one.
NEAR = 1.015

# f0 of a code from a narrow record and from a full one must agree to this
# fraction. Their points lie up to half a step apart, which moved f0 by at most
# 3.3e-6 on biquads of Q = 3.2 to 4.8 from 45 to 520 kHz.
AGREEMENT = 1e-4


@dataclass
class Trim:
    coarse: int
    fine: int
    response: Response
    target: float

    @property
    def error_pct(self):
        return 100 * (self.response.f0 / self.target - 1)


def check_target(target):
    if isinstance(target, bool) or not isinstance(target, numbers.Real):
        raise MeasurementError(f"the target {target!r} is not a frequency")
    if not math.isfinite(target) or target <= 0:
        raise MeasurementError(f"the target {target!r} is not a positive, finite frequency")
    return float(target)


def subset(inner, outer):
    return inner & ~outer == 0


@dataclass
class Search:
    """Runs measure(coarse, fine) -> Response once for each code. With
    narrow set, a code with an estimate is measured by measure(coarse, fine,
    band) over a band about it. A narrow record refused because its peak or a
    -3 dB point lies outside it is measured again over the whole band, and so
    is the code that a trim returns.

    f0 must fall as the state rises at every fine code, or the search stops.
    Setting a fine bit is taken to raise f0 (or leave it), because each bit
    adds current to every tail, so a code whose bits are a subset of another's
    lies below it. The step from one code to the next may still fall, as from
    3 to 4 when the upper weight falls short of the two below. Once a measured
    pair breaks the bit order, the search stops relying on it and brackets
    the target at every fine code on its own."""

    measure: object
    band: tuple = (1e3, 1e8)
    narrow: bool = False
    seen: dict = field(default_factory=dict)
    whole: set = field(default_factory=set)
    refused: list = field(default_factory=list)
    bit_order: bool = field(default=True, init=False)
    target: float = field(default=None, init=False)

    def __call__(self, coarse, fine):
        key = (coarse, fine)
        if key not in self.seen:
            estimate = self.estimate(key) if self.narrow else None
            if estimate is not None and self.target is not None and abs(math.log(estimate / self.target)) < math.log(NEAR):
                estimate = None
            self.take(key, estimate)
        return self.seen[key]

    def full(self, coarse, fine):
        """The response of a code from a sweep of the whole band. A code held
        from a narrow sweep is measured again, and its f0 must not move."""
        key = (coarse, fine)
        if key not in self.seen:
            self.take(key, None)
        elif key not in self.whole:
            response = self.checked(key, self.measure(coarse, fine))
            if abs(response.f0 / self.seen[key].f0 - 1) > AGREEMENT:
                raise MeasurementError(f"code {key} gave f0 = {self.seen[key].f0:.7g} Hz from a narrow sweep "
                                       f"and {response.f0:.7g} Hz from the whole band")
            self.seen[key] = response
            self.whole.add(key)
        return self.seen[key]

    def take(self, key, estimate):
        """Measure a code over a narrow band about its estimate, or over the
        whole band where there is no estimate or the narrow record is refused."""
        if not (0 <= key[0] < STATES and 0 <= key[1] < CODES):
            raise ValueError(f"code {key} is outside the array and the DAC")
        response = None
        if estimate is not None:
            try:
                response = self.checked(key, self.measure(*key, (estimate / NARROW, estimate * NARROW)))
            except OutsideBand:
                self.refused.append(key)
        if response is None:
            response = self.checked(key, self.measure(*key))
            self.whole.add(key)
        self.seen[key] = response
        self.check_order(key)

    def checked(self, key, response):
        if not isinstance(response, Response):
            raise MeasurementError(f"code {key} gave {response!r}, not a response")
        if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in (response.f0, response.q, response.gain_db)):
            raise MeasurementError(f"code {key} gave a value that is not a finite number: {response}")
        if not self.band[0] <= response.f0 <= self.band[1]:
            raise MeasurementError(f"code {key} gave f0 = {response.f0:.4g} Hz, outside {self.band[0]:g} to {self.band[1]:g} Hz")
        return response

    def estimate(self, code):
        """f0 of a code from the codes measured so far, or None before the first at fine code 0."""
        if not any(fine == 0 for _, fine in self.seen):
            return None
        return math.exp(self.guesses()[code])

    def f0(self, coarse, fine):
        return self(coarse, fine).f0

    def check_order(self, new):
        for other in self.seen:
            for low, high in ((new, other), (other, new)):
                if low == high or low[0] < high[0] or not subset(low[1], high[1]):
                    continue
                if self.seen[low].f0 <= self.seen[high].f0:
                    continue
                if low[1] == high[1]:
                    raise MeasurementError(f"f0 rises from state {high[0]} to state {low[0]} at fine code {low[1]} "
                                           f"({self.seen[high].f0:.5g} to {self.seen[low].f0:.5g} Hz), so the array is out of order")
                self.bit_order = False

    def coarse(self, target):
        """The state M with f0(M, 0) <= target < f0(M - 1, 0); f0 falls with M."""
        low, high = 0, STATES - 1
        while low < high:
            middle = (low + high) // 2
            if self.f0(middle, 0) <= target:
                high = middle
            else:
                low = middle + 1
        if self.f0(low, 0) > target:
            raise MeasurementError(f"{target:g} Hz lies below the trim range (state {low}, code 0 gives {self.f0(low, 0):.4g} Hz)")
        return low

    def settled(self, code, target):
        """True when a measured code is at least as close to target as this one
        must be, by the order of states and fine bits."""
        state, fine = code
        for (other_state, other_fine), response in self.seen.items():
            same_column = other_fine == fine
            if response.f0 <= target:
                if state >= other_state and (same_column or self.bit_order and subset(fine, other_fine)):
                    return True
            elif state <= other_state and (same_column or self.bit_order and subset(other_fine, fine)):
                return True
        return False

    def guesses(self):
        """log f0 of every code from the measured ones, taking f0 as a
        function of the state times one of the fine code. They order the
        measurements and centre the narrow sweeps, so a poor guess costs runs
        and never the result."""
        column = {state: math.log(response.f0) for (state, fine), response in self.seen.items() if fine == 0}
        offsets = {}
        for (state, fine), response in self.seen.items():
            if state in column:
                offsets.setdefault(fine, []).append(math.log(response.f0) - column[state])
        guesses = {}
        for state in range(STATES):
            near = sorted(column, key=lambda measured: (abs(measured - state), measured))[:2]
            slope = (column[near[1]] - column[near[0]]) / (near[1] - near[0]) if len(near) == 2 else -NOMINAL_STEP
            base = column[near[0]] + slope * (state - near[0])
            for fine in range(CODES):
                offset = sum(offsets[fine]) / len(offsets[fine]) if fine in offsets else NOMINAL_SPAN * fine / (CODES - 1)
                guesses[state, fine] = base + offset
        return guesses

    def trim(self, target):
        """The closest code of all to target, in log f0."""
        self.target = check_target(target)
        try:
            return self.closest(self.target)
        finally:
            self.target = None

    def closest(self, target):
        self.coarse(target)

        # measure the undecided code that looks closest until none is left
        while True:
            open_codes = [(state, fine) for state in range(STATES) for fine in range(CODES)
                          if (state, fine) not in self.seen and not self.settled((state, fine), target)]
            if not open_codes:
                break
            guesses = self.guesses()
            self(*min(open_codes, key=lambda code: (abs(guesses[code] - math.log(target)), code)))

        best = min(self.seen, key=lambda code: (abs(math.log(self.seen[code].f0 / target)), code))
        if all(response.f0 < target for response in self.seen.values()):
            raise MeasurementError(f"{target:g} Hz lies above the trim range ({self.seen[best].f0:.4g} Hz at state {best[0]}, code {best[1]})")
        return Trim(best[0], best[1], self.full(*best), target)

    def fine_over_step(self, state):
        """Fine range at a state over its coarse step, both as ratios of f0 in log."""
        span = math.log(self.f0(state, CODES - 1) / self.f0(state, 0))
        step = math.log(self.f0(state - 1, 0) / self.f0(state, 0)) if state > 0 else math.log(self.f0(state, 0) / self.f0(state + 1, 0))
        if step <= 0:
            raise MeasurementError(f"f0 does not fall from state {state - 1 if state else state} to the next")
        return span / step
