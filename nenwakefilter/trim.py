# Trim code search and trimmed response

import argparse
import sys

from . import NenwakeFilterError
from .measure import BandPass, band_pass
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


def arguments(command: str, description: str, argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=f"python3 -m nenwakefilter.{command}", description=description)
    parser.add_argument(
        "--include",
        nargs="+",
        default=list(DEFAULT_INCLUDES),
        metavar="FILE",
        help="top-level netlists included after the leaf cells, relative to the project root "
        f"(default: {' '.join(DEFAULT_INCLUDES)})",
    )
    return parser.parse_args(argv)


def add_sweep(script: Script, name: str) -> None:
    script.analysis(SWEEP)
    script.add("let hre = real(v(out)/v(in))", "let him = imag(v(out)/v(in))")
    script.write(name, "hre", "him")


def read_response(simulator: Ngspice, name: str) -> BandPass:
    table = simulator.table(name, minimum_rows=5, columns=3)
    response = table.column("hre") + 1j * table.column("him")
    try:
        return band_pass(table.scale, response)
    except NenwakeFilterError as error:
        raise type(error)(f"{name}: {error}") from None


def search(simulator: Ngspice) -> tuple[int, dict[int, BandPass]]:
    """Sweep every code at the search point and pick the one nearest the target f0."""
    script = Script()
    script.set_temperature(SEARCH_TEMP)
    script.set_supply(SEARCH_VDD, 0)
    for code in range(2 ** TRIM_BITS):
        script.set_code(code, SEARCH_VDD)
        script.align_input(0.0, f"search_dc_{code:02d}.dat")
        add_sweep(script, f"search_ac_{code:02d}.dat")
    progress(f"searching {2 ** TRIM_BITS} trim codes at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V")
    simulator.run(script)

    results = {}
    for code in range(2 ** TRIM_BITS):
        simulator.check_input(f"search_dc_{code:02d}.dat", 0.0)
        results[code] = read_response(simulator, f"search_ac_{code:02d}.dat")
        progress(f"code {code:2d}: f0 {results[code].f0_hz:.1f} Hz")
    picked = min(results, key=lambda code: abs(results[code].f0_hz - TARGET_HZ))
    progress(f"picked code {picked}")
    return picked, results


def measure_at_condition(simulator: Ngspice, condition: Condition, code: int) -> BandPass:
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, code)
    script.align_input(0.0, "condition_dc.dat")
    add_sweep(script, "condition_ac.dat")
    progress(f"measuring code {code} at {condition.temp:g} C and {condition.vdd:g} V")
    simulator.run(script)
    simulator.check_input("condition_dc.dat", 0.0)
    return read_response(simulator, "condition_ac.dat")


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
