"""Production trim of the HG/LG gain ratio.

The LG copy is (45 + 5 code/64) fingers against 380 for HG, so 1/ratio is linear in the code. We read the peaks
for two charges at two codes, solve that line for the target ratio, round, then verify the code and its two
neighbours and keep the best. The same procedure drives ngspice in the bench and a tester in production.
"""

import dataclasses
import math

TARGET = 8.0
CODES = range(64)
SEARCH_CODES = (16, 48)
CHARGES_PC = (0.5, 4.0)


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Reading:
    """Mean shaper peaks (V) at one code, one pair for each injected charge (pC)."""

    code: int
    charges: tuple
    high: tuple
    low: tuple

    def checked(self):
        if self.code not in CODES:
            raise TrimError(f"code {self.code!r} is outside 0 to 63")
        columns = (self.charges, self.high, self.low)
        if any(len(column) != 2 for column in columns):
            raise TrimError(f"code {self.code}: two readings are needed, one for each charge")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for column in columns for value in column):
            raise TrimError(f"code {self.code}: a reading is missing or not a number")
        if not 0 < self.charges[0] < self.charges[1]:
            raise TrimError(f"code {self.code}: charges must be positive and increasing")
        for name, peaks in (("HG", self.high), ("LG", self.low)):
            if not 0 < peaks[0] < peaks[1]:
                raise TrimError(f"code {self.code}: {name} peaks {peaks} do not rise with charge")
        return self

    @property
    def ratio(self):
        self.checked()
        span = self.charges[1] - self.charges[0]
        return ((self.high[1] - self.high[0]) / span) / ((self.low[1] - self.low[0]) / span)


def error_percent(ratio, target=TARGET):
    return (ratio / target - 1) * 100


def drift_percent(held, typical):
    """Change of one code's ratio from its typical reading to another corner's, in percent."""
    if held.code != typical.code:
        raise TrimError(f"the drift compares one code, not {held.code} with {typical.code}")
    return (held.ratio / typical.ratio - 1) * 100


def solve(first, second, target=TARGET):
    """The code, rounded and clamped, at which the line through 1/ratio of two readings meets 1/target."""
    if first.code == second.code:
        raise TrimError("the two search codes must differ")
    inverse_first, inverse_second = 1 / first.ratio, 1 / second.ratio
    step = (inverse_second - inverse_first) / (second.code - first.code)
    if step <= 0:
        raise TrimError(f"the ratio does not fall with the code ({first.ratio:.5f} at {first.code}, "
                        f"{second.ratio:.5f} at {second.code})")
    code = first.code + (1 / target - inverse_first) / step
    return min(max(round(code), CODES[0]), CODES[-1])


@dataclasses.dataclass(frozen=True)
class Result:
    code: int
    error_pct: float
    estimate: int
    search: tuple
    verified: tuple


def trim(read, target=TARGET, search_codes=SEARCH_CODES):
    """Run the procedure. read(codes) returns one Reading for each code, in order."""
    search = tuple(_read(read, search_codes))
    estimate = solve(*search, target=target)
    neighbours = sorted({min(max(code, CODES[0]), CODES[-1]) for code in (estimate - 1, estimate, estimate + 1)})
    verified = tuple(_read(read, neighbours))
    best = min(verified, key=lambda reading: abs(error_percent(reading.ratio, target)))
    return Result(best.code, error_percent(best.ratio, target), estimate, search, verified)


def _read(read, codes):
    readings = list(read(list(codes)))
    if [reading.code for reading in readings] != list(codes):
        raise TrimError(f"asked for codes {list(codes)}, got {[reading.code for reading in readings]}")
    return [reading.checked() for reading in readings]
