# Band-pass response figures

import math
from dataclasses import dataclass

import numpy as np

from . import NenwakeFilterError

HALF_POWER_DB = 10 * math.log10(0.5)
REJECT_LOW_HZ = 1000.0
REJECT_HIGH_HZ = 16000.0
MINIMUM_POINTS = 5


class MeasurementError(NenwakeFilterError):
    """A frequency response that the band-pass figures cannot be taken from."""


@dataclass
class BandPass:
    f0_hz: float
    gain_db: float
    q: float
    reject_db: float
    f_low_hz: float
    f_high_hz: float
    gain_low_db: float
    gain_high_db: float


def _check(frequency, response) -> tuple[np.ndarray, np.ndarray]:
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.ndim != 1:
        raise MeasurementError("frequency and response must be one-dimensional")
    if len(frequency) != len(response):
        raise MeasurementError(f"{len(frequency)} frequencies but {len(response)} response values")
    if len(frequency) < MINIMUM_POINTS:
        raise MeasurementError(f"{len(frequency)} points, at least {MINIMUM_POINTS} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("the response holds NaN or infinite values")
    if np.any(frequency <= 0):
        raise MeasurementError("frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies do not increase monotonically")
    if np.any(np.abs(response) == 0):
        raise MeasurementError("the response is exactly zero at some frequency")
    return frequency, response


def _peak(x: np.ndarray, level: np.ndarray) -> tuple[float, float, int]:
    index = int(np.argmax(level))
    if index == 0 or index == len(level) - 1:
        raise MeasurementError(f"the peak lies at the edge of the sweep ({10 ** x[index]:.6g} Hz)")

    # Fit a parabola through the three samples around the maximum
    coefficients = np.polyfit(x[index - 1:index + 2], level[index - 1:index + 2], 2)
    curvature, slope, _ = coefficients
    if curvature >= 0:
        return float(x[index]), float(level[index]), index
    vertex = -slope / (2 * curvature)
    return float(vertex), float(np.polyval(coefficients, vertex)), index


def _edge(x: np.ndarray, level: np.ndarray, threshold: float, index: int, step: int) -> float:
    """Walk from the peak until the level drops below threshold and interpolate."""
    position = index
    while 0 <= position + step < len(level):
        following = position + step
        if level[following] < threshold:
            fraction = (level[position] - threshold) / (level[position] - level[following])
            return float(x[position] + fraction * (x[following] - x[position]))
        position = following
    side = "low" if step < 0 else "high"
    raise MeasurementError(f"no -3 dB point on the {side} side of the peak within the sweep")


def _level_at(x: np.ndarray, level: np.ndarray, frequency: float) -> float:
    target = math.log10(frequency)
    if target < x[0] or target > x[-1]:
        raise MeasurementError(
            f"{frequency:g} Hz lies outside the sweep ({10 ** x[0]:.6g} to {10 ** x[-1]:.6g} Hz)"
        )
    return float(np.interp(target, x, level))


def _reject_pair(reject_hz) -> tuple[float, float]:
    try:
        low, high = (float(value) for value in reject_hz)
    except (TypeError, ValueError):
        raise MeasurementError(f"rejection needs two frequencies, not {reject_hz!r}") from None
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise MeasurementError(f"rejection frequencies must be positive, not {low:g} and {high:g}")
    return min(low, high), max(low, high)


def band_pass(frequency, response, reject_hz=(REJECT_LOW_HZ, REJECT_HIGH_HZ)) -> BandPass:
    """Figures of a band-pass response, with the rejection judged at the two frequencies of reject_hz."""
    reject_low_hz, reject_high_hz = _reject_pair(reject_hz)
    frequency, response = _check(frequency, response)
    x = np.log10(frequency)
    level = 20 * np.log10(np.abs(response))

    peak_x, gain_db, index = _peak(x, level)
    threshold = gain_db + HALF_POWER_DB
    f_low = 10 ** _edge(x, level, threshold, index, -1)
    f_high = 10 ** _edge(x, level, threshold, index, +1)
    f0 = 10 ** peak_x

    gain_low = _level_at(x, level, reject_low_hz)
    gain_high = _level_at(x, level, reject_high_hz)
    reject = min(gain_db - gain_low, gain_db - gain_high)
    return BandPass(
        f0_hz=f0,
        gain_db=gain_db,
        q=f0 / (f_high - f_low),
        reject_db=reject,
        f_low_hz=f_low,
        f_high_hz=f_high,
        gain_low_db=gain_low,
        gain_high_db=gain_high,
    )


def attenuation_db(frequency, response, tone_hz: float) -> float:
    """Gain at the peak over the gain at tone_hz, in dB."""
    try:
        tone_hz = float(tone_hz)
    except (TypeError, ValueError):
        raise MeasurementError(f"the tone must be a frequency, not {tone_hz!r}") from None
    if not (math.isfinite(tone_hz) and tone_hz > 0):
        raise MeasurementError(f"the tone must be a positive frequency, not {tone_hz!r}")
    frequency, response = _check(frequency, response)
    x = np.log10(frequency)
    level = 20 * np.log10(np.abs(response))
    _, gain_db, _ = _peak(x, level)
    return gain_db - _level_at(x, level, tone_hz)
