# Trim code search and trimmed response

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from . import NenwakeFilterError
from .window import BOUNDS, Choice, choose, ratios_for
from .measure import REJECT_HIGH_HZ, REJECT_LOW_HZ, BandPass, band_pass
from .spice import (
    DEFAULT_INCLUDES,
    SEARCH_TEMP,
    SEARCH_VDD,
    TRIM_BITS,
    Condition,
    ONE_CHANNEL,
    Ngspice,
    Script,
    SetupError,
    progress,
    resolve_includes,
    run_command,
    write_deck,
)

SWEEP = "ac dec 200 500 40k"
DECADE_SWEEP = re.compile(r"^ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
SUFFIXES = {"": 1.0, "k": 1e3, "meg": 1e6}


def frequency_value(text: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(k|meg)?", text.strip().lower())
    if not match:
        raise SetupError(f"{text!r} is not a frequency")
    value = float(match.group(1)) * SUFFIXES[match.group(2) or ""]
    if not (math.isfinite(value) and value > 0):
        raise SetupError(f"{text!r} is not a positive frequency")
    return value


def narrowed_sweep(sweep: str, band_hz) -> str:
    """The part of a decade sweep that brackets both frequencies of band_hz, on the same points."""
    match = DECADE_SWEEP.match(sweep.strip())
    if not match:
        raise SetupError(f"{sweep!r} is not a decade AC sweep")
    points = int(match.group(1))
    start, stop = frequency_value(match.group(2)), frequency_value(match.group(3))
    try:
        low, high = sorted(float(value) for value in band_hz)
    except (TypeError, ValueError):
        raise SetupError(f"the band needs two frequencies, not {band_hz!r}") from None
    if not (points > 0 and start < stop):
        raise SetupError(f"{sweep!r} holds no points")
    if not (start <= low and high <= stop):
        raise SetupError(f"{low:g} to {high:g} Hz does not lie within {sweep!r}")

    # Round outwards to whole steps from the start, so that every point is one of the full sweep's
    first = math.floor(points * math.log10(low / start) + 1e-9)
    last = math.ceil(points * math.log10(high / start) - 1e-9)
    low_edge = start * 10 ** (first / points)
    high_edge = min(start * 10 ** (last / points), stop)

    # Give the stop a hair of margin, so that rounding in ngspice cannot drop the last point
    return f"ac dec {points} {low_edge:.12g} {high_edge * (1 + 1e-7):.12g}"


@dataclass(frozen=True)
class Channel:
    """One channel of a top: its output, its trim bits and the band it is judged on."""

    label: str
    output: str
    first_bit: int
    sweep: str
    reject_hz: tuple[float, float]

    @property
    def index(self) -> int:
        return self.first_bit // TRIM_BITS

    @property
    def figures_sweep(self) -> str:
        return narrowed_sweep(self.sweep, self.reject_hz)

    def file(self, stem: str) -> str:
        return f"{stem}_{self.label}" if self.label else stem


CHANNEL_4K = Channel("", "out", 0, SWEEP, (REJECT_LOW_HZ, REJECT_HIGH_HZ))
CHANNEL_2K = Channel("2k", "out2", TRIM_BITS, "ac dec 200 250 20k", (500.0, 8000.0))


def arguments(command: str, description: str, argv=None, includes=DEFAULT_INCLUDES) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=f"python3 -m nenwakefilter.{command}", description=description)
    parser.add_argument(
        "--include",
        nargs="+",
        default=list(includes),
        metavar="FILE",
        help="top-level netlists included after the leaf cells, relative to the project root "
        f"(default: {' '.join(includes)})",
    )
    return parser.parse_args(argv)


def add_sweep(script: Script, name: str, channel: Channel = CHANNEL_4K, sweep: str | None = None) -> None:
    script.analysis(sweep or channel.sweep)
    script.add(f"let hre = real(v({channel.output})/v(in))", f"let him = imag(v({channel.output})/v(in))")
    script.write(name, "hre", "him")


def read_sweep(simulator: Ngspice, name: str):
    table = simulator.table(name, minimum_rows=5, columns=3)
    return table.scale, table.column("hre") + 1j * table.column("him")


def response_figures(name: str, frequency, response, channel: Channel = CHANNEL_4K) -> BandPass:
    try:
        return band_pass(frequency, response, channel.reject_hz)
    except NenwakeFilterError as error:
        raise type(error)(f"{name}: {error}") from None


def read_response(simulator: Ngspice, name: str, channel: Channel = CHANNEL_4K) -> BandPass:
    return response_figures(name, *read_sweep(simulator, name), channel)


def search(
    simulator: Ngspice,
    channel: Channel = CHANNEL_4K,
    codes=(0,),
    align: bool = True,
    full: bool = False,
    process: str | None = None,
) -> tuple[int, dict[int, BandPass]]:
    """Sweep every code of one channel at the search point, the other channels held at codes, and pick
    the code that keeps both f0 rows with the largest margin, from each code's ratios at the process
    corner (SIGNOFF_PROCESS unless process is given).

    IN is aligned once for all codes, because the code only switches capacitor banks. With align off,
    the search keeps the alignment that the previous search left at the same point. The sweeps span
    what the figures read, or the channel's whole sweep with full on, for curves."""
    held = list(codes)
    held[channel.index] = 0
    stem = channel.file("search")
    sweep = channel.sweep if full else channel.figures_sweep
    script = Script()
    script.set_temperature(SEARCH_TEMP)
    script.set_supply(SEARCH_VDD, *held)
    if align:
        script.align_input(0.0, f"{stem}_dc.dat")
    for code in range(2 ** TRIM_BITS):
        script.set_code(code, SEARCH_VDD, channel.first_bit)
        add_sweep(script, f"{stem}_ac_{code:02d}.dat", channel, sweep)
    owner = f" of the {channel.label} channel" if channel.label else ""
    progress(f"searching {2 ** TRIM_BITS} trim codes{owner} at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V")
    simulator.run(script)
    if align:
        simulator.check_input(f"{stem}_dc.dat", 0.0)

    results = {}
    for code in range(2 ** TRIM_BITS):
        results[code] = read_response(simulator, f"{stem}_ac_{code:02d}.dat", channel)
        progress(f"code {code:2d}: f0 {results[code].f0_hz:.1f} Hz")
    choice = pick(results, channel, process)
    progress(f"picked code {choice.code}, {choice.window_text()}, margin {choice.margin_pct:+.2f} % at {choice.binding.describe()}")
    if not choice.fits:
        progress(choice.miss_text())
    return choice.code, results


def pick(results: dict[int, BandPass], channel: Channel, process: str | None = None) -> Choice:
    """The code of the trim window rule for this channel at the process corner."""
    if process is None:
        process = os.environ.get("SIGNOFF_PROCESS", "").strip()
    if not process:
        raise SetupError("the trim window needs the process corner, and SIGNOFF_PROCESS is not set")
    label = channel.label or "4k"
    ratios = ratios_for(process, label)
    return choose([results[code].f0_hz for code in range(2 ** TRIM_BITS)], ratios, BOUNDS[label])


def sweep_at_condition(simulator: Ngspice, condition: Condition, codes, channels=(CHANNEL_4K,), align: bool = True) -> dict:
    """Sweep each channel with every code held, at the condition's temperature and supply. With align
    off, the sweeps keep the alignment of a search at the same point."""
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, *codes)
    if align:
        script.align_input(0.0, "condition_dc.dat")
    for channel in channels:
        add_sweep(script, f"{channel.file('condition')}_ac.dat", channel, channel.figures_sweep)
    listed = " and ".join(str(code) for code in codes)
    progress(f"measuring code{'s' if len(codes) > 1 else ''} {listed} at {condition.temp:g} C and {condition.vdd:g} V")
    simulator.run(script)
    if align:
        simulator.check_input("condition_dc.dat", 0.0)
    return {channel: read_sweep(simulator, f"{channel.file('condition')}_ac.dat") for channel in channels}


def measure_at_condition(simulator: Ngspice, condition: Condition, code: int) -> BandPass:
    sweeps = sweep_at_condition(simulator, condition, (code,))
    return response_figures("condition_ac.dat", *sweeps[CHANNEL_4K])


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "trim.sp", "nenwakefilter trim testbench", saved=ONE_CHANNEL.signals)
    with Ngspice(deck, condition.folder / "trim.log") as simulator:
        code, results = search(simulator, process=condition.process)
        if condition.is_search_point:
            trimmed = results[code]
        else:
            trimmed = measure_at_condition(simulator, condition, code)
    return [
        ("f0_hz", trimmed.f0_hz),
        ("gain_db", trimmed.gain_db),
        ("q", trimmed.q),
        ("reject_db", trimmed.reject_db),
        ("code", int(code)),
        ("f0_untrimmed_hz", results[0].f0_hz),
        ("f0_code15_hz", results[2 ** TRIM_BITS - 1].f0_hz),
    ]


def main(argv=None) -> int:
    options = arguments("trim", "Pick the trim code of the channel and measure its response.", argv)
    return run_command(
        "trim", lambda: run(Condition.from_environment(), resolve_includes(options.include))
    )


if __name__ == "__main__":
    sys.exit(main())
