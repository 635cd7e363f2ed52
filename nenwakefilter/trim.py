# Trim code search and trimmed response

import argparse
import sys
from dataclasses import dataclass

from . import NenwakeFilterError
from .measure import REJECT_HIGH_HZ, REJECT_LOW_HZ, BandPass, band_pass
from .spice import (
    DEFAULT_INCLUDES,
    SEARCH_TEMP,
    SEARCH_VDD,
    TRIM_BITS,
    Condition,
    Ngspice,
    Script,
    progress,
    resolve_includes,
    run_command,
    write_deck,
)

# Aim the code a little under 4 kHz. rhigh's TC lifts f0 by about 12 % at 70 C but
# lowers it only 6.5 % at 0 C, so a code landing at the top of a 4.7 % step would
# leave 70 C at the 4600 Hz limit.
TARGET_HZ = 3985.0
SWEEP = "ac dec 200 500 40k"


@dataclass(frozen=True)
class Channel:
    """One channel of a top: its output, its trim bits, its target and the band it is judged on."""

    label: str
    output: str
    first_bit: int
    target_hz: float
    sweep: str
    reject_hz: tuple[float, float]

    @property
    def index(self) -> int:
        return self.first_bit // TRIM_BITS

    def file(self, stem: str) -> str:
        return f"{stem}_{self.label}" if self.label else stem


# The 2 kHz channel aims at half the 4 kHz target for the same temperature reason.
CHANNEL_4K = Channel("", "out", 0, TARGET_HZ, SWEEP, (REJECT_LOW_HZ, REJECT_HIGH_HZ))
CHANNEL_2K = Channel("2k", "out2", TRIM_BITS, TARGET_HZ / 2, "ac dec 200 250 20k", (500.0, 8000.0))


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


def add_sweep(script: Script, name: str, channel: Channel = CHANNEL_4K) -> None:
    script.analysis(channel.sweep)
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


def search(simulator: Ngspice, channel: Channel = CHANNEL_4K, codes=(0,)) -> tuple[int, dict[int, BandPass]]:
    """Sweep every code of one channel at the search point, the other channels held at codes, and pick
    the code nearest the channel's target f0."""
    held = list(codes)
    held[channel.index] = 0
    script = Script()
    script.set_temperature(SEARCH_TEMP)
    script.set_supply(SEARCH_VDD, *held)
    for code in range(2 ** TRIM_BITS):
        script.set_code(code, SEARCH_VDD, channel.first_bit)
        script.align_input(0.0, f"{channel.file('search')}_dc_{code:02d}.dat")
        add_sweep(script, f"{channel.file('search')}_ac_{code:02d}.dat", channel)
    owner = f" of the {channel.label} channel" if channel.label else ""
    progress(f"searching {2 ** TRIM_BITS} trim codes{owner} at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V")
    simulator.run(script)

    results = {}
    for code in range(2 ** TRIM_BITS):
        simulator.check_input(f"{channel.file('search')}_dc_{code:02d}.dat", 0.0)
        results[code] = read_response(simulator, f"{channel.file('search')}_ac_{code:02d}.dat", channel)
        progress(f"code {code:2d}: f0 {results[code].f0_hz:.1f} Hz")
    picked = min(results, key=lambda code: abs(results[code].f0_hz - channel.target_hz))
    progress(f"picked code {picked}")
    return picked, results


def sweep_at_condition(simulator: Ngspice, condition: Condition, codes, channels=(CHANNEL_4K,)) -> dict:
    """Sweep each channel with every code held, at the condition's temperature and supply."""
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, *codes)
    script.align_input(0.0, "condition_dc.dat")
    for channel in channels:
        add_sweep(script, f"{channel.file('condition')}_ac.dat", channel)
    listed = " and ".join(str(code) for code in codes)
    progress(f"measuring code{'s' if len(codes) > 1 else ''} {listed} at {condition.temp:g} C and {condition.vdd:g} V")
    simulator.run(script)
    simulator.check_input("condition_dc.dat", 0.0)
    return {channel: read_sweep(simulator, f"{channel.file('condition')}_ac.dat") for channel in channels}


def measure_at_condition(simulator: Ngspice, condition: Condition, code: int) -> BandPass:
    sweeps = sweep_at_condition(simulator, condition, (code,))
    return response_figures("condition_ac.dat", *sweeps[CHANNEL_4K])


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "trim.sp", "nenwakefilter trim testbench")
    with Ngspice(deck, condition.folder / "trim.log") as simulator:
        code, results = search(simulator)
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
