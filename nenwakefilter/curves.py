# Datasheet curve data

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import NenwakeFilterError
from .measure import band_pass
from .slew import find_edges
from .waveform import WaveformError, check_time, read_table

RESPONSE_COLUMN = re.compile(r"gain_code(\d+)_db")
TEMPERATURE_SPAN = (0.0, 70.0)
NOISE_BAND_HZ = (1e3, 10e3)
THD_COLUMNS = ("amplitude_mvpp", "out_mvpp", "thd_pct", "h2_pct", "h3_pct")
EDGE_WINDOW = 40e-6


class CurveError(NenwakeFilterError):
    """Data that a datasheet curve cannot be drawn from."""


def _finite(values, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise CurveError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise CurveError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name: str) -> np.ndarray:
    array = _finite(values, name)
    if np.any(np.diff(array) <= 0):
        raise CurveError(f"{name} does not increase monotonically")
    return array


# Tables written by the datasheet benches

def write_columns(path, names: list[str], columns) -> Path:
    """Whitespace table with a header of names, as ngspice's wrdata writes it."""
    columns = [_finite(column, name) for name, column in zip(names, columns)]
    if len(columns) != len(names) or len({len(column) for column in columns}) != 1:
        raise CurveError(f"{path}: columns of unequal length or a missing column")
    path = Path(path)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_columns(path, names: tuple[str, ...], minimum_rows: int = 2) -> dict[str, np.ndarray]:
    try:
        table = read_table(path, minimum_rows=minimum_rows, columns=len(names))
    except WaveformError as error:
        raise CurveError(str(error)) from None
    if [name.lower() for name in table.names] != [name.lower() for name in names]:
        raise CurveError(f"{path}: columns {' '.join(table.names)}, expected {' '.join(names)}")
    return {name: table.data[:, index] for index, name in enumerate(names)}


def _frequency_axis(frequency) -> np.ndarray:
    frequency = _increasing(frequency, "frequency")
    if np.any(frequency <= 0):
        raise CurveError("frequencies must be positive")
    return frequency


# Channel response at several codes

@dataclass
class Responses:
    frequency: np.ndarray
    gains: dict[int, np.ndarray]


def response_table(frequency, gains: dict[int, np.ndarray]) -> Responses:
    frequency = _frequency_axis(frequency)
    if not gains:
        raise CurveError("no response to draw")
    checked = {}
    for code in sorted(gains):
        gain = _finite(gains[code], f"gain of code {code}")
        if len(gain) != len(frequency):
            raise CurveError(f"code {code}: {len(gain)} gains for {len(frequency)} frequencies")
        checked[int(code)] = gain
    return Responses(frequency, checked)


def write_responses(path, responses: Responses) -> Path:
    names = ["frequency_hz", *(f"gain_code{code:02d}_db" for code in responses.gains)]
    return write_columns(path, names, [responses.frequency, *responses.gains.values()])


def read_responses(path) -> Responses:
    try:
        table = read_table(path, minimum_rows=5)
    except WaveformError as error:
        raise CurveError(str(error)) from None
    if table.names[0].lower() != "frequency_hz" or len(table.names) < 2:
        raise CurveError(f"{path}: expected frequency_hz and gain columns, found {' '.join(table.names)}")
    gains = {}
    for index, name in enumerate(table.names[1:], start=1):
        match = RESPONSE_COLUMN.fullmatch(name.lower())
        if not match:
            raise CurveError(f"{path}: column {name} is not a gain_codeNN_db column")
        gains[int(match.group(1))] = table.data[:, index]
    return response_table(table.scale, gains)


# Both channels of the two-tone top

TWO_CHANNEL_COLUMNS = ("frequency_hz", "gain_4k_db", "gain_2k_db")
CHANNEL_TONES_HZ = {"4k": 4000.0, "2k": 2000.0}


@dataclass
class TwoChannel:
    frequency: np.ndarray
    gains: dict[str, np.ndarray]


def two_channel_table(frequency, gains: dict[str, np.ndarray]) -> TwoChannel:
    """Gain in dB of the 4 kHz and the 2 kHz channel on one frequency axis."""
    frequency = _frequency_axis(frequency)
    if set(gains) != set(CHANNEL_TONES_HZ):
        raise CurveError(f"channels {', '.join(sorted(gains)) or 'none'}, expected 4k and 2k")
    checked = {}
    for label in CHANNEL_TONES_HZ:
        gain = _finite(gains[label], f"gain of the {label} channel")
        if len(gain) != len(frequency):
            raise CurveError(f"{label} channel: {len(gain)} gains for {len(frequency)} frequencies")
        checked[label] = gain
    return TwoChannel(frequency, checked)


def two_channel_f0(table: TwoChannel) -> dict[str, float]:
    """f0 of each channel, which must lie nearer its own tone than the other channel's."""
    found = {}
    for label, gain in table.gains.items():
        try:
            found[label] = band_pass(table.frequency, 10 ** (gain / 20)).f0_hz
        except NenwakeFilterError as error:
            raise CurveError(f"{label} channel: {error}") from None

    # Compare on a log axis, so a swapped pair of columns is caught
    for label, f0 in found.items():
        distance = {tone: abs(math.log(f0 / hz)) for tone, hz in CHANNEL_TONES_HZ.items()}
        if min(distance, key=distance.get) != label:
            raise CurveError(f"the {label} channel peaks at {f0:.0f} Hz, nearer the other channel's tone")
    return found


def write_two_channel(path, table: TwoChannel) -> Path:
    return write_columns(path, list(TWO_CHANNEL_COLUMNS), [table.frequency, table.gains["4k"], table.gains["2k"]])


def read_two_channel(path) -> TwoChannel:
    columns = read_columns(path, TWO_CHANNEL_COLUMNS, minimum_rows=5)
    return two_channel_table(
        columns["frequency_hz"], {"4k": columns["gain_4k_db"], "2k": columns["gain_2k_db"]}
    )


# f0 against temperature

@dataclass
class TemperatureCurve:
    temperature: np.ndarray
    f0_hz: np.ndarray


def f0_against_temperature(points, span=TEMPERATURE_SPAN) -> TemperatureCurve:
    """f0 of each (temperature, frequency, complex response) point, sorted by temperature."""
    points = list(points)
    if len(points) < 2:
        raise CurveError(f"{len(points)} temperature points, at least two are needed")
    rows = []
    for temperature, frequency, response in points:
        if not math.isfinite(temperature):
            raise CurveError(f"temperature {temperature} is not a number")
        try:
            rows.append((float(temperature), band_pass(frequency, response).f0_hz))
        except NenwakeFilterError as error:
            raise CurveError(f"response at {temperature:g} C: {error}") from None
    rows.sort()
    temperature = np.array([row[0] for row in rows])
    if np.any(np.diff(temperature) == 0):
        raise CurveError("a temperature appears twice")
    if temperature[0] > span[0] or temperature[-1] < span[1]:
        raise CurveError(
            f"temperatures {temperature[0]:g} to {temperature[-1]:g} C do not cover {span[0]:g} to {span[1]:g} C"
        )
    return TemperatureCurve(temperature, np.array([row[1] for row in rows]))


def write_temperature_curve(path, curve: TemperatureCurve) -> Path:
    return write_columns(path, ["temperature_c", "f0_hz"], [curve.temperature, curve.f0_hz])


def read_temperature_curve(path) -> TemperatureCurve:
    columns = read_columns(path, ("temperature_c", "f0_hz"))
    temperature = _increasing(columns["temperature_c"], f"{path} temperature")
    f0 = _finite(columns["f0_hz"], f"{path} f0")
    if np.any(f0 <= 0):
        raise CurveError(f"{path}: f0 must be positive")
    return TemperatureCurve(temperature, f0)


# Output noise

def band_noise(frequency, density, low: float = NOISE_BAND_HZ[0], high: float = NOISE_BAND_HZ[1]) -> float:
    """RMS noise from low to high Hz of a density in V/sqrt(Hz), by trapezoids in frequency."""
    frequency = _increasing(frequency, "noise frequency")
    density = _finite(density, "noise density")
    if len(density) != len(frequency):
        raise CurveError(f"{len(density)} noise values for {len(frequency)} frequencies")
    if np.any(density < 0):
        raise CurveError("noise density is negative")
    if not 0 < low < high:
        raise CurveError(f"noise band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise CurveError(
            f"noise band {low:g} to {high:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )

    # Interpolate the power density on a log axis at the band edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def read_noise(path) -> tuple[np.ndarray, np.ndarray]:
    columns = read_columns(path, ("frequency", "onoise_spectrum"), minimum_rows=5)
    return _increasing(columns["frequency"], f"{path} frequency"), _finite(columns["onoise_spectrum"], f"{path} noise")


# Slew edges

@dataclass
class EdgeCurve:
    direction: int
    time: np.ndarray
    fraction: np.ndarray
    step_v: float


def edge_overlay(time, y, x, name: str, window: float = EDGE_WINDOW) -> list[EdgeCurve]:
    """Each edge of X from the start of its Y step, as the completed fraction of its settled swing."""
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    try:
        check_time(time, name)
        edges = find_edges(time, np.asarray(y, dtype=float), name)
    except WaveformError as error:
        raise CurveError(str(error)) from None
    if not edges:
        raise CurveError(f"{name}: Y has no edge")

    curves = []
    bounds = [0] + [edge.start for edge in edges] + [len(time) - 1]
    for number, edge in enumerate(edges):
        before = _settled(time, x, bounds[number], bounds[number + 1])
        after = _settled(time, x, bounds[number + 1], bounds[number + 2])
        step = after - before
        if abs(step) < 1e-6 or np.sign(step) != edge.direction:
            raise CurveError(f"{name}: X does not follow Y on edge {number + 1}")
        start = time[edge.start]
        keep = (time >= start) & (time <= start + window)
        if np.count_nonzero(keep) < 10:
            raise CurveError(f"{name}: too few samples on edge {number + 1}")
        curves.append(EdgeCurve(edge.direction, time[keep] - start, (x[keep] - before) / step, step))
    return curves


def _settled(time, x, start: int, stop: int) -> float:
    """Mean of X over the last fifth of an interval."""
    begin = time[start] + 0.8 * (time[stop] - time[start])
    window = x[(time >= begin) & (time <= time[stop])]
    if len(window) < 2:
        raise CurveError("too few samples to find a settled level of X")
    return float(np.mean(window))


# THD against amplitude

@dataclass
class ThdPoint:
    amplitude_mvpp: float
    out_mvpp: float
    thd_pct: float
    h2_pct: float
    h3_pct: float


def verdict(point: ThdPoint, limit_pct: float) -> str:
    return "missed" if point.thd_pct > limit_pct else "met"


def check_thd_points(points) -> list[ThdPoint]:
    points = sorted(points, key=lambda point: point.amplitude_mvpp)
    if len(points) < 2:
        raise CurveError(f"{len(points)} amplitudes, at least two are needed")
    for point in points:
        values = [getattr(point, name) for name in THD_COLUMNS]
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise CurveError(f"THD point at {point.amplitude_mvpp} mVpp holds a value that is not a number or negative")
        if point.amplitude_mvpp == 0 or point.out_mvpp == 0:
            raise CurveError(f"THD point at {point.amplitude_mvpp} mVpp has no tone")

        # The record rounds every figure to 0.001 %, so a lone harmonic may read that much above the THD
        if max(point.h2_pct, point.h3_pct) > point.thd_pct + 1e-3:
            raise CurveError(f"THD point at {point.amplitude_mvpp} mVpp: a harmonic exceeds the THD")
    amplitudes = [point.amplitude_mvpp for point in points]
    if len(set(amplitudes)) != len(amplitudes):
        raise CurveError("an amplitude appears twice")
    return points


THD_HEADER = re.compile(
    r"\| Source \(mVpp\) \| OUT \(mVpp\) \| THD \(%\) \| H2 \(%\) \| H3 \(%\) \| Against (\S+) % \|"
)
THD_RULE = "|---|---|---|---|---|---|"


def thd_table_lines(points, limit_pct: float) -> list[str]:
    lines = [
        f"| Source (mVpp) | OUT (mVpp) | THD (%) | H2 (%) | H3 (%) | Against {limit_pct:g} % |",
        THD_RULE,
    ]
    for point in check_thd_points(points):
        lines.append(
            f"| {point.amplitude_mvpp:g} | {point.out_mvpp:.4g} | {point.thd_pct:.3f} "
            f"| {point.h2_pct:.3f} | {point.h3_pct:.3f} | {verdict(point, limit_pct)} |"
        )
    return lines


def read_thd_record(path) -> tuple[list[ThdPoint], float]:
    """The THD table of a record that thd_table_lines wrote, and its limit in percent."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing, run make thd-sweep first")
    lines = [line.strip() for line in path.read_text().splitlines()]
    headers = [index for index, line in enumerate(lines) if THD_HEADER.fullmatch(line)]
    if len(headers) != 1:
        raise CurveError(f"{path}: expected exactly one THD table, found {len(headers)}")
    start = headers[0]
    try:
        limit = float(THD_HEADER.fullmatch(lines[start]).group(1))
    except ValueError:
        raise CurveError(f"{path}: the THD table states no readable limit") from None
    if not (math.isfinite(limit) and limit > 0):
        raise CurveError(f"{path}: the THD limit {limit:g} % is not a positive number")
    if start + 1 >= len(lines) or lines[start + 1] != THD_RULE:
        raise CurveError(f"{path}: the THD table has no rule under its header")

    points = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 6:
            raise CurveError(f"{path}: row {line!r} has {len(cells)} cells, 6 expected")
        try:
            point = ThdPoint(*(float(cell) for cell in cells[:5]))
        except ValueError:
            raise CurveError(f"{path}: row {line!r} holds text where a number belongs") from None
        if cells[5] != verdict(point, limit):
            raise CurveError(f"{path}: row {line!r} says {cells[5]}, which its THD contradicts")
        points.append(point)
    return check_thd_points(points), limit


# Model against the transistors

@dataclass
class ModelComparison:
    model_f0_hz: float
    transistor_f0_hz: float

    @property
    def f0_error_pct(self) -> float:
        return 100 * (self.model_f0_hz - self.transistor_f0_hz) / self.transistor_f0_hz


def read_gain_table(path) -> tuple[np.ndarray, np.ndarray]:
    """A (frequency_hz, gain_db) table, such as the model bench is to write."""
    columns = read_columns(path, ("frequency_hz", "gain_db"), minimum_rows=5)
    return columns["frequency_hz"], columns["gain_db"]


MODEL_CODE_LINE = re.compile(r"^code = (\d+)$", re.MULTILINE)


def complex_gain_db(path) -> tuple[np.ndarray, np.ndarray]:
    """Gain in dB of a (frequency, hre, him) sweep that the trim and model benches write."""
    columns = read_columns(path, ("frequency", "hre", "him"), minimum_rows=5)
    magnitude = np.hypot(columns["hre"], columns["him"])
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise CurveError(f"{path}: the response is not a positive finite magnitude")
    return columns["frequency"], 20 * np.log10(magnitude)


def model_bench_tables(folder) -> tuple[tuple, tuple, int]:
    """The model's and the transistors' responses at the picked code, from a model bench run at tt.

    The transistors' sweep is the search sweep at the picked code, taken at 27 C and 0.5 V,
    so it matches the model's only at the typical corner.
    """
    folder = Path(folder)
    try:
        log = (folder / "command.log").read_text()
    except OSError as error:
        raise CurveError(f"{folder}: no command.log ({error.strerror})") from None
    codes = MODEL_CODE_LINE.findall(log)
    if len(codes) != 1:
        raise CurveError(f"{folder}/command.log: expected one 'code = N' line, found {len(codes)}")
    code = int(codes[0])
    model = complex_gain_db(folder / "model_ac.dat")
    transistors = complex_gain_db(folder / f"search_ac_{code:02d}.dat")
    return model, transistors, code


def compare_responses(model, transistors) -> ModelComparison:
    """f0 of two (frequency, gain dB) tables, taken as the interpolated peak of each."""
    found = []
    for label, (frequency, gain) in (("model", model), ("transistors", transistors)):
        frequency = _increasing(frequency, f"{label} frequency")
        gain = _finite(gain, f"{label} gain")
        try:
            found.append(band_pass(frequency, 10 ** (gain / 20)).f0_hz)
        except NenwakeFilterError as error:
            raise CurveError(f"{label}: {error}") from None
    return ModelComparison(*found)


def read_thd_table(path) -> list[ThdPoint]:
    columns = read_columns(path, THD_COLUMNS)
    rows = zip(*(columns[name] for name in THD_COLUMNS))
    return check_thd_points([ThdPoint(*(float(value) for value in row)) for row in rows])
