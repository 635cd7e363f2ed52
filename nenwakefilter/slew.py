# Slew rate of the conveyor follower

import math
import sys
from dataclasses import dataclass

import numpy as np

from .spice import progress, run_command, signoff_file
from .waveform import WaveformError, check_time, crossing, read_table

# Fraction of each interval, at its end, that gives a settled level
LEVEL_WINDOW = 0.2
SETTLED_FRACTION = 0.02
DETECT_LOW = 0.25
DETECT_HIGH = 0.75
ORDERS = (("up", (+1, -1)), ("down", (-1, +1)))
BIASES = ("a", "b")

# Load on X in the deck
LOAD_FARAD = 10e-12


@dataclass
class Edge:
    index: int
    direction: int
    start: int


def find_edges(time: np.ndarray, y: np.ndarray, name: str) -> list[Edge]:
    """Y edges by a Schmitt trigger at 25 % and 75 % of its swing."""
    low, high = float(np.min(y)), float(np.max(y))
    swing = high - low
    if swing <= 1e-9:
        raise WaveformError(f"{name}: Y does not step")
    middle = low + 0.5 * swing
    state_high = y[0] > middle
    edges = []
    last = 0
    for index in range(1, len(y)):
        rising = not state_high and y[index] > low + DETECT_HIGH * swing
        falling = state_high and y[index] < low + DETECT_LOW * swing
        if not (rising or falling):
            continue
        state_high = rising

        # Find where Y left its previous level
        previous = float(np.median(y[last:index]))
        start = index
        while start > last and abs(y[start] - previous) > SETTLED_FRACTION * swing:
            start -= 1
        edges.append(Edge(index, +1 if rising else -1, start))
        last = index
    return edges


def level(time: np.ndarray, x: np.ndarray, start: int, stop: int, swing_scale: float, name: str) -> float:
    """Mean of X over the end of an interval, which must be flat."""
    begin = time[start] + (1 - LEVEL_WINDOW) * (time[stop] - time[start])
    window = x[(time >= begin) & (time <= time[stop])]
    if len(window) < 2:
        raise WaveformError(f"{name}: too few samples to find a settled level")
    if np.ptp(window) > SETTLED_FRACTION * swing_scale:
        raise WaveformError(f"{name}: X has not settled by {time[stop] * 1e3:.4g} ms")
    return float(np.mean(window))


def order_rates(time: np.ndarray, y: np.ndarray, x: np.ndarray, name: str, expected) -> list[float]:
    edges = find_edges(time, y, name)
    directions = tuple(edge.direction for edge in edges)
    if directions != expected:
        words = {+1: "up", -1: "down"}
        raise WaveformError(
            f"{name}: Y steps {' then '.join(words[d] for d in directions) or 'never'}, "
            f"expected {' then '.join(words[d] for d in expected)}"
        )
    swing_y = float(np.ptp(y))

    # Settled X levels between the edges
    bounds = [0] + [edge.start for edge in edges] + [len(time) - 1]
    levels = [level(time, x, bounds[k], bounds[k + 1], swing_y, name) for k in range(len(bounds) - 1)]

    rates = []
    for k, edge in enumerate(edges):
        before, after = levels[k], levels[k + 1]
        swing = after - before
        if abs(swing) < 0.1 * swing_y:
            raise WaveformError(f"{name}: X does not follow Y on edge {k + 1}")
        if np.sign(swing) != edge.direction:
            raise WaveformError(f"{name}: X moves against Y on edge {k + 1}")
        rising = swing > 0
        t10 = crossing(time, x, before + 0.1 * swing, edge.start, rising)
        start90 = int(np.searchsorted(time, t10))
        t90 = crossing(time, x, before + 0.9 * swing, start90, rising)
        if t90 <= t10:
            raise WaveformError(f"{name}: edge {k + 1} has no measurable duration")
        rates.append(0.8 * abs(swing) / (t90 - t10) / 1e3)
        progress(f"{name} order, edge {k + 1} at {time[edge.index] * 1e3:.4g} ms: {rates[-1]:.4g} V/ms")
    return rates


def edge_currents(time, x, load, edges, name):
    """Largest current into the load on the rising and the falling edges, and the falling peak over the rising need."""
    push_peak = 0.0
    pull_peak = 0.0
    push_need = 0.0
    bounds = [edge.start for edge in edges] + [len(time) - 1]
    for edge, stop in zip(edges, bounds[1:]):
        window = slice(edge.start, stop)
        if edge.direction > 0:
            push_peak = max(push_peak, float(np.max(load[window])))
            slope = np.gradient(x[window], time[window])
            push_need = max(push_need, LOAD_FARAD * float(np.max(slope)))
        else:
            pull_peak = max(pull_peak, float(np.max(-load[window])))
    if push_peak <= 0 or pull_peak <= 0 or push_need <= 0:
        raise WaveformError(f"{name}: the load current does not follow the edges")
    return push_peak, pull_peak, push_need


def measure(path) -> list[tuple[str, float]]:
    table = read_table(path, minimum_rows=10)
    time = table.scale
    check_time(time, str(path))
    figures = []
    worst_rate = math.inf
    worst_ratio = math.inf
    for bias in BIASES:
        rates = {}
        ratios = []
        push_peak, pull_peak, push_need = 0.0, math.inf, 0.0
        for name, directions in ORDERS:
            label = f"{name} order of CCII {bias.upper()}"
            y = table.column(f"v(y_{name}_{bias})")
            x = table.column(f"v(x_{name}_{bias})")
            first, second = order_rates(time, y, x, label, directions)
            rates[name] = (first, second)
            ratios.append(min(first, second) / max(first, second))
            push, pull, need = edge_currents(time, x, table.column(f"load_{name}_{bias}"), find_edges(time, y, label), label)
            push_peak = max(push_peak, push)
            pull_peak = min(pull_peak, pull)
            push_need = max(push_need, need)
        rise_up, fall_up = rates["up"]
        fall_down, rise_down = rates["down"]
        ratio = min(ratios)
        figures += [
            (f"sr_rise_up_{bias}_v_per_ms", rise_up),
            (f"sr_fall_up_{bias}_v_per_ms", fall_up),
            (f"sr_fall_down_{bias}_v_per_ms", fall_down),
            (f"sr_rise_down_{bias}_v_per_ms", rise_down),
            (f"sr_ratio_{bias}", ratio),
            (f"push_edge_peak_{bias}_na", push_peak * 1e9),
            (f"pull_edge_peak_{bias}_na", pull_peak * 1e9),
            (f"pull_peak_over_push_need_{bias}", pull_peak / push_need),
        ]
        worst_rate = min(worst_rate, rise_up, fall_up, fall_down, rise_down)
        worst_ratio = min(worst_ratio, ratio)
    figures += [("sr_min_v_per_ms", worst_rate), ("sr_ratio", worst_ratio)]
    return figures


def figures() -> list[tuple[str, float]]:
    path = signoff_file("slew.dat")
    progress(f"reading {path}")
    return measure(path)


def main() -> int:
    return run_command("slew", figures)


if __name__ == "__main__":
    sys.exit(main())
