# Harmonic distortion of a tone

import math
import os
import re
import sys

import numpy as np

from .spice import SetupError, progress, run_command, signoff_file
from .waveform import WaveformError, check_time, harmonics, read_table

HARMONICS = 9
FREQUENCY_VARIABLE = "SIGNOFF_F0"
ANALYSED_FRACTION = 0.5
NODES = (("out", "v(out)"), ("lp", "v(xdut.xch.lp)"), ("xa", "v(xdut.xch.xa)"))


def read_frequency(path) -> float:
    """Tone frequency from the deck's parameter file, else from the environment."""
    found = []
    if path.is_file():
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*f0\s*=\s*(\S+)\s*", line)
            if match:
                found.append(match.group(1))
            elif line.strip():
                raise SetupError(f"{path}: unreadable line {line.strip()[:60]!r}")
        if len(found) != 1:
            raise SetupError(f"{path}: expected exactly one f0 line, found {len(found)}")
    text = os.environ.get(FREQUENCY_VARIABLE, "").strip()
    if text:
        found.append(text)
    if not found:
        raise SetupError(f"no tone frequency: {path} is missing and {FREQUENCY_VARIABLE} is not set")
    try:
        values = [float(item) for item in found]
    except ValueError:
        raise SetupError(f"tone frequency {found} is not a number") from None
    if any(not (math.isfinite(value) and value > 0) for value in values):
        raise SetupError(f"tone frequency {found} is not a positive number")
    if len(values) == 2 and not math.isclose(values[0], values[1], rel_tol=1e-6):
        raise SetupError(f"{path} gives {values[0]:g} Hz but {FREQUENCY_VARIABLE} gives {values[1]:g} Hz")
    return values[0]


def distortion(time, signal, frequency, name) -> tuple[float, float, float]:
    """THD, second and third harmonics of one node, in percent of its fundamental."""
    span = ANALYSED_FRACTION * (time[-1] - time[0])
    amplitudes = harmonics(time, signal, frequency, HARMONICS, span)
    if amplitudes[0] <= 0:
        raise WaveformError(f"{name}: no fundamental at {frequency:g} Hz")
    progress(f"{name}: fundamental {amplitudes[0] * 1e3:.4g} mV at {frequency:g} Hz")
    thd = 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]
    return thd, 100 * amplitudes[1] / amplitudes[0], 100 * amplitudes[2] / amplitudes[0]


def measure(path, frequency: float) -> list[tuple[str, float]]:
    table = read_table(path, minimum_rows=20)
    time = table.scale
    check_time(time, str(path))

    # OUT gives the row, LP and X of CCII A show where the harmonics start
    figures = []
    for label, column in NODES:
        thd, second, third = distortion(time, table.column(column), frequency, f"{path} {column}")
        if label == "out":
            figures.append(("thd_pct", thd))
        else:
            figures.append((f"thd_{label}_pct", thd))
        figures += [(f"h2_{label}_pct", second), (f"h3_{label}_pct", third)]
    return figures


def figures() -> list[tuple[str, float]]:
    path = signoff_file("thd.dat")
    frequency = read_frequency(signoff_file("thd.param"))
    progress(f"reading {path}")
    return measure(path, frequency)


def main() -> int:
    return run_command("thd", figures)


if __name__ == "__main__":
    sys.exit(main())
