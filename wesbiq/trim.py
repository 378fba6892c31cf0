"""The tester's trim search: coarse state by bisection at fine code 0, then
the fine code by bisection, keeping the closest of the neighbours."""

import math
from dataclasses import dataclass, field

from .measure import MeasurementError, Response

STATES = 20
CODES = 8


@dataclass
class Trim:
    coarse: int
    fine: int
    response: Response
    target: float

    @property
    def error_pct(self):
        return 100 * (self.response.f0 / self.target - 1)


@dataclass
class Search:
    """Runs measure(coarse, fine) -> Response at most once for each code."""

    measure: object
    band: tuple = (1e3, 1e8)
    seen: dict = field(default_factory=dict)

    def __call__(self, coarse, fine):
        key = (coarse, fine)
        if key not in self.seen:
            if not (0 <= coarse < STATES and 0 <= fine < CODES):
                raise ValueError(f"code {key} is outside the array and the DAC")
            response = self.measure(coarse, fine)
            if not isinstance(response, Response):
                raise MeasurementError(f"code {key} gave {response!r}, not a response")
            if not (math.isfinite(response.f0) and math.isfinite(response.q) and math.isfinite(response.gain_db)):
                raise MeasurementError(f"code {key} gave a value that is not finite: {response}")
            if not self.band[0] <= response.f0 <= self.band[1]:
                raise MeasurementError(f"code {key} gave f0 = {response.f0:.4g} Hz, outside {self.band[0]:g} to {self.band[1]:g} Hz")
            self.seen[key] = response
        return self.seen[key]

    def f0(self, coarse, fine):
        return self(coarse, fine).f0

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

    def fine(self, state, target):
        """The highest code whose f0 does not exceed target; f0 rises with the code."""
        low, high = 0, CODES - 1
        while low < high:
            middle = (low + high + 1) // 2
            if self.f0(state, middle) <= target:
                low = middle
            else:
                high = middle - 1
        return low

    def trim(self, target):
        if target <= 0:
            raise ValueError("the target frequency must be positive")
        state = self.coarse(target)
        code = self.fine(state, target)
        if state == 0 and code == CODES - 1 and self.f0(0, CODES - 1) < target:
            raise MeasurementError(f"{target:g} Hz lies above the trim range ({self.f0(0, CODES - 1):.4g} Hz at state 0, code 7)")
        candidates = [(state, code)]
        if code + 1 < CODES:
            candidates.append((state, code + 1))
        if state > 0:
            candidates.append((state - 1, 0))
        best = min(candidates, key=lambda key: (abs(math.log(self.f0(*key) / target)), key))
        return Trim(best[0], best[1], self(*best), target)

    def fine_over_step(self, state):
        """Fine range at a state over its coarse step, both as ratios of f0 in log."""
        span = math.log(self.f0(state, CODES - 1) / self.f0(state, 0))
        step = math.log(self.f0(state - 1, 0) / self.f0(state, 0)) if state > 0 else math.log(self.f0(state, 0) / self.f0(state + 1, 0))
        if step <= 0:
            raise MeasurementError(f"f0 does not fall from state {state - 1 if state else state} to the next")
        return span / step
