# Waveform files and signal fits

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import NenwakeFilterError


class WaveformError(NenwakeFilterError):
    """A waveform file or signal that cannot be judged."""


@dataclass
class Table:
    path: Path
    names: list[str]
    data: np.ndarray

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def column(self, name: str) -> np.ndarray:
        matches = [i for i, item in enumerate(self.names) if item.lower() == name.lower()]
        if not matches:
            raise WaveformError(f"{self.path}: no column named {name} (columns: {' '.join(self.names)})")
        if len(matches) > 1:
            raise WaveformError(f"{self.path}: column name {name} is ambiguous")
        return self.data[:, matches[0]]


def read_table(path, minimum_rows: int = 2, columns: int | None = None) -> Table:
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # Parse the header of vector names
    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: the first line holds numbers, not vector names")
    if columns is not None and len(names) != columns:
        raise WaveformError(f"{path}: expected {columns} columns, the header names {len(names)}")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, the header names {len(names)} (truncated file?)"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds text where a number belongs: {line.strip()[:60]}") from None
    if len(rows) < minimum_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {minimum_rows} are needed")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds NaN or infinite values")
    return Table(path, names, data)


def check_time(time: np.ndarray, source: str = "waveform") -> None:
    if time.ndim != 1 or len(time) < 2:
        raise WaveformError(f"{source}: fewer than two time points")
    if not np.all(np.isfinite(time)):
        raise WaveformError(f"{source}: time holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{source}: time does not increase monotonically")


def resample(time: np.ndarray, values: np.ndarray, start: float, stop: float, count: int) -> tuple[np.ndarray, np.ndarray]:
    """Linear resampling on count points from start, stop excluded."""
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def period_window(time: np.ndarray, frequency: float, span: float) -> tuple[float, float, int]:
    """The last whole number of periods that fits in span seconds at the end of the record."""
    check_time(time)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise WaveformError(f"tone frequency {frequency} is not a positive number")
    periods = int(math.floor(span * frequency + 1e-9))
    if periods < 1:
        raise WaveformError(f"a span of {span:g} s holds no whole period at {frequency:g} Hz")
    stop = float(time[-1])
    start = stop - periods / frequency
    if start < time[0] - 1e-12 * abs(stop):
        raise WaveformError(f"the record ({time[-1] - time[0]:g} s) is shorter than {periods} periods at {frequency:g} Hz")
    return max(start, float(time[0])), stop, periods


@dataclass
class Sine:
    amplitude: float
    phase: float
    offset: float


def fit_sine(time, values, frequency: float, span: float, points_per_period: int = 200) -> Sine:
    """Least-squares sine of a known frequency with offset, over the last whole periods within span."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop, periods = period_window(time, frequency, span)
    if not np.all(np.isfinite(values)):
        raise WaveformError("signal holds NaN or infinite values")
    grid, samples = resample(time, values, start, stop, periods * points_per_period)

    # Solve for sine, cosine and offset
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * grid), np.cos(omega * grid), np.ones_like(grid)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return Sine(float(math.hypot(a, b)), float(math.atan2(b, a)), float(offset))


def harmonics(time, values, frequency: float, count: int, span: float, points_per_period: int = 256) -> np.ndarray:
    """Amplitudes of harmonics 1..count by a DFT over the last whole periods within span."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if 2 * count >= points_per_period:
        raise WaveformError("too few points a period for the harmonics asked for")
    start, stop, periods = period_window(time, frequency, span)
    _, samples = resample(time, values, start, stop, periods * points_per_period)
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = periods * np.arange(1, count + 1)
    return 2 * np.abs(spectrum[bins])


def settle_time(time, values, final: float, band: float) -> float:
    """Time at which a signal enters its band around final for good, interpolated."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(values, dtype=float) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = int(outside[-1])
    if last == len(time) - 1:
        raise WaveformError("the signal never enters its settling band")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def crossing(time, values, level: float, start: int, rising: bool) -> float:
    """First crossing of level at or after index start, in the given direction, interpolated."""
    values = np.asarray(values, dtype=float)
    above = values >= level if rising else values <= level
    hits = np.nonzero(above[start:])[0]
    if len(hits) == 0:
        raise WaveformError(f"the signal never crosses {level:.6g}")
    index = start + int(hits[0])
    if index == 0:
        return float(time[0])
    before, after = values[index - 1], values[index]
    fraction = 0.0 if after == before else (level - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
