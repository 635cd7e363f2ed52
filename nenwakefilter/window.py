# Trim window from both f0 rows

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import NenwakeFilterError
from .spice import SEARCH_TEMP, SEARCH_VDD, TRIM_BITS

RATIOS = Path(__file__).resolve().parent / "trim_ratios.toml"
CODES = 2 ** TRIM_BITS


class WindowError(NenwakeFilterError):
    """A ratio table or a search that the trim window cannot be taken from."""


@dataclass(frozen=True)
class Bound:
    """One condition of a row that the trimmed f0 must meet."""

    row: str
    temp: float
    vdd: float
    low_hz: float
    high_hz: float

    @property
    def point(self) -> tuple[float, float]:
        return (self.temp, self.vdd)

    def describe(self) -> str:
        return f"{self.row} at {self.temp:g} C and {self.vdd:g} V"


def row_bounds(trimmed_row: str, temperature_row: str, nominal_hz: float) -> tuple[Bound, ...]:
    """f0 within 3 % at 27 C and every supply, and within 15 % at 0 and 70 C at both supply ends."""
    at_27 = tuple(Bound(trimmed_row, SEARCH_TEMP, vdd, 0.97 * nominal_hz, 1.03 * nominal_hz) for vdd in (0.45, 0.5, 0.55))
    ends = tuple(
        Bound(temperature_row, temp, vdd, 0.85 * nominal_hz, 1.15 * nominal_hz) for temp in (0.0, 70.0) for vdd in (0.45, 0.55)
    )
    return at_27 + ends


BOUNDS = {
    "4k": row_bounds("f0_trimmed", "f0_over_temperature", 4000.0),
    "2k": row_bounds("f0_trimmed_2k", "f0_over_temperature_2k", 2000.0),
}


@dataclass(frozen=True)
class Choice:
    code: int
    low_hz: float
    high_hz: float
    margin_pct: float
    binding: Bound
    predicted_hz: float

    @property
    def fits(self) -> bool:
        return self.margin_pct >= 0

    def window_text(self) -> str:
        return f"window {self.low_hz:.1f} to {self.high_hz:.1f} Hz at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V"

    def miss_text(self) -> str:
        """The row that the closest code misses, and by how much."""
        limit = self.binding.high_hz if self.predicted_hz > self.binding.high_hz else self.binding.low_hz
        side = "over" if self.predicted_hz > limit else "under"
        return (
            f"no code fits: code {self.code} is predicted at {self.predicted_hz:.1f} Hz, "
            f"{abs(self.predicted_hz - limit):.1f} Hz ({abs(self.margin_pct):.2f} %) {side} {limit:g} Hz of {self.binding.describe()}"
        )


def point_key(point: tuple[float, float]) -> str:
    return f"{point[0]:g}C_{point[1]:g}V"


SEARCH_POINT = (SEARCH_TEMP, SEARCH_VDD)


def ratio(ratios: dict, point: tuple[float, float], code: int) -> float:
    """f0 of the code at the point over its f0 at the search point."""
    return 1.0 if point == SEARCH_POINT else ratios[point_key(point)][code]


def code_window(ratios: dict, code: int, bounds) -> tuple[float, float]:
    """The f0 at the search point that keeps every bound, from this code's ratio at each condition."""
    low = max(bound.low_hz / ratio(ratios, bound.point, code) for bound in bounds)
    high = min(bound.high_hz / ratio(ratios, bound.point, code) for bound in bounds)
    return low, high


def margin(f0_hz: float, ratios: dict, code: int, bounds) -> tuple[float, Bound, float]:
    """The smallest margin in percent (log scale) of a code over every bound, the bound that sets it, and the
    f0 predicted there."""
    worst = None
    for bound in bounds:
        predicted = f0_hz * ratio(ratios, bound.point, code)
        value = 100 * min(math.log(predicted / bound.low_hz), math.log(bound.high_hz / predicted))
        if worst is None or value < worst[0]:
            worst = (value, bound, predicted)
    return worst


def choose(f0_by_code, ratios: dict, bounds) -> Choice:
    """Pick the code whose predicted f0 keeps the largest margin to every bound.

    f0_by_code holds the f0 of each code at the search point. The first of equal codes wins."""
    values = list(f0_by_code)
    if len(values) != CODES:
        raise WindowError(f"the search gave {len(values)} codes, not {CODES}")
    for code, value in enumerate(values):
        if not (math.isfinite(value) and value > 0):
            raise WindowError(f"f0 of code {code} is {value!r}")
    best = None
    for code, value in enumerate(values):
        found = margin(value, ratios, code, bounds)
        if best is None or found[0] > best[1][0]:
            best = (code, found)
    code, (value, bound, predicted) = best
    low, high = code_window(ratios, code, bounds)
    return Choice(code, low, high, value, bound, predicted)


# Ratio table

def check_table(table: dict, where: str, bounds) -> dict:
    wanted = {point_key(bound.point) for bound in bounds if bound.point != SEARCH_POINT}
    missing = sorted(wanted - set(table))
    if missing:
        raise WindowError(f"{where} has no ratios at {', '.join(missing)}")
    for key in wanted:
        values = table[key]
        if not isinstance(values, list) or len(values) != CODES:
            raise WindowError(f"{where} at {key} must hold {CODES} ratios")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and 0.5 < value < 2):
                raise WindowError(f"{where} at {key} holds {value!r}, which is not a ratio of f0")
    return table


def load_ratios(path: Path = RATIOS) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise WindowError(f"cannot read the ratio table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WindowError(f"the ratio table {path} is not TOML: {error}") from None


def ratios_for(process: str, label: str, path: Path = RATIOS) -> dict:
    """Each code's f0 at every condition over its f0 at the search point, for one process corner and channel."""
    if label not in BOUNDS:
        raise WindowError(f"no bounds for channel {label!r}")
    table = load_ratios(path)
    by_process = table.get("ratios", {}).get(process)
    if not isinstance(by_process, dict):
        raise WindowError(f"the ratio table {path.name} has no process corner {process!r}")
    by_channel = by_process.get(label)
    if not isinstance(by_channel, dict):
        raise WindowError(f"the ratio table {path.name} has no {label} channel at {process}")
    return check_table(by_channel, f"{path.name}, {process}, {label}", BOUNDS[label])
