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


def measure(path, frequency: float) -> list[tuple[str, float]]:
    table = read_table(path, minimum_rows=20, columns=2)
    time = table.scale
    check_time(time, str(path))
    span = ANALYSED_FRACTION * (time[-1] - time[0])
    amplitudes = harmonics(time, table.data[:, 1], frequency, HARMONICS, span)
    if amplitudes[0] <= 0:
        raise WaveformError(f"{path}: no fundamental at {frequency:g} Hz")
    thd = 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]
    progress(f"fundamental {amplitudes[0] * 1e3:.4g} mV at {frequency:g} Hz")
    return [("thd_pct", thd)]


def figures() -> list[tuple[str, float]]:
    path = signoff_file("thd.dat")
    frequency = read_frequency(signoff_file("thd.param"))
    progress(f"reading {path}")
    return measure(path, frequency)


def main() -> int:
    return run_command("thd", figures)


if __name__ == "__main__":
    sys.exit(main())
