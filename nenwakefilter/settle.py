# Start-up settling time

import re
import sys

import numpy as np

from .spice import progress, run_command, signoff_file
from .waveform import WaveformError, check_time, read_table, settle_time

FINAL_FRACTION = 0.05
VOLTAGE_BAND = 1e-3
CURRENT_BAND = 0.02
CURRENT_NAME = "supply_current"
RECORD = "startup.dat"


def figure_name(signal: str) -> str:
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", signal).strip("_")
    return f"settle_{cleaned}_ms"


def measure(path) -> list[tuple[str, float]]:
    table = read_table(path, minimum_rows=20)
    time = table.scale
    check_time(time, str(path))
    signals = table.names[1:]
    if not signals or signals[-1].lower() != CURRENT_NAME:
        raise WaveformError(f"{path}: the last column must be {CURRENT_NAME}")
    for signal in signals[:-1]:
        if not re.fullmatch(r"v\(.+\)", signal, re.IGNORECASE):
            raise WaveformError(f"{path}: column {signal} is neither a v(...) voltage nor {CURRENT_NAME}")
    names = [figure_name(signal) for signal in signals]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: two columns give the same figure name")

    # Final values from the end of the record
    tail = time >= time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        raise WaveformError(f"{path}: too few samples in the last {FINAL_FRACTION:.0%} of the record")

    times = []
    for column, signal in enumerate(signals, start=1):
        values = table.data[:, column]
        final = float(np.mean(values[tail]))
        if signal.lower() == CURRENT_NAME:
            if final == 0:
                raise WaveformError(f"{path}: the final supply current is zero")
            band = CURRENT_BAND * abs(final)
        else:
            band = VOLTAGE_BAND
        if np.max(np.abs(values[tail] - final)) > band:
            raise WaveformError(f"{path}: {signal} is still moving at the end, the record is too short")
        try:
            settled = settle_time(time, values, final, band)
        except WaveformError as error:
            raise WaveformError(f"{path}: {signal}: {error}") from None
        times.append(settled * 1e3)
        progress(f"{signal} settles at {settled * 1e3:.4g} ms")
    return [("settle_ms", max(times)), *zip(names, times)]


def figures(name: str = RECORD) -> list[tuple[str, float]]:
    path = signoff_file(name)
    progress(f"reading {path}")
    return measure(path)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m nenwakefilter.settle [RECORD]", file=sys.stderr)
        return 2
    return run_command("settle", lambda: figures(*argv))


if __name__ == "__main__":
    sys.exit(main())
