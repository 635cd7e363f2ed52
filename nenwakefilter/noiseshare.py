# Flicker share of the integrated output noise

import math
import re
import sys

from . import NenwakeFilterError
from .spice import progress, run_command, signoff_file

TOTAL_NAME = "onoise_total"
LINE = re.compile(r"^(\S.*?) = (\S+)$")
FLICKER = re.compile(r"(_flicker|_1overf|1/f noise)$")
SUM_TOLERANCE = 1e-6


class NoiseError(NenwakeFilterError):
    """The integrated noise listing is missing, garbled or does not add up."""


def read_totals(text: str, source: str = "noise listing") -> list[tuple[str, float]]:
    """Every integrated output noise entry, in V^2, duplicates kept."""
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{source} line {number} is not 'name = value': {line.strip()[:80]!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise NoiseError(f"{source} line {number}: {text_value!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{source} line {number}: {name} holds {value!r}, not a power")
        if name.startswith(TOTAL_NAME):
            entries.append((name, value))
    return entries


def flicker_share(entries: list[tuple[str, float]]) -> tuple[float, float]:
    """Total output noise in V^2 and the share of it from 1/f sources, in percent."""
    totals = [value for name, value in entries if name == TOTAL_NAME]
    if len(totals) != 1:
        raise NoiseError(f"{len(totals)} lines give {TOTAL_NAME}, one was expected")
    total = totals[0]
    if total <= 0:
        raise NoiseError(f"{TOTAL_NAME} is {total!r}")

    # Keep the sources only: a device's own total is the prefix of its sources' names
    names = [name for name, _ in entries if name != TOTAL_NAME]
    if not names:
        raise NoiseError("the listing holds no device contributions; was sqrnoise set?")
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    sources = [(name, value) for name, value in entries if name != TOTAL_NAME and name not in devices]

    # The sources must add up to the total, which also shows the values are in V^2
    summed = sum(value for _, value in sources)
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"the sources add up to {summed:.6g} V^2 against {TOTAL_NAME} = {total:.6g} V^2")
    flicker = sum(value for name, value in sources if FLICKER.search(name))
    return total, 100.0 * flicker / total


def figures(name: str) -> list[tuple[str, float]]:
    path = signoff_file(name)
    progress(f"reading {path}")
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    total, share = flicker_share(read_totals(text, str(path)))
    progress(f"output noise {math.sqrt(total) * 1e6:.4g} uVrms, {share:.3g} % of its power from 1/f sources")
    return [("flicker_pct", share)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nenwakefilter.noiseshare LISTING", file=sys.stderr)
        return 2
    return run_command("noiseshare", lambda: figures(argv[0]))


if __name__ == "__main__":
    sys.exit(main())
