# f0 of every trim code over supply and temperature

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import NenwakeFilterError
from .procedure import CELLS, ROOT, Corner, corner_header, find_corner, find_kit
from .spice import (
    DEFAULT_CLOAD,
    DEFAULT_INCLUDES,
    ONE_CHANNEL,
    SEARCH_TEMP,
    SEARCH_VDD,
    TRIM_BITS,
    TWO_TONE,
    TWO_TONE_INCLUDES,
    Condition,
    Ngspice,
    Script,
    SetupError,
    Top,
    progress,
    resolve_includes,
    write_deck,
)
from .trim import CHANNEL_2K, CHANNEL_4K, Channel, add_sweep, read_response

# The search point first, then the supply ends at 27 C, then both temperature ends at both supplies
POINTS = ((27.0, 0.5), (27.0, 0.45), (27.0, 0.55), (0.0, 0.45), (0.0, 0.55), (70.0, 0.45), (70.0, 0.55))
CODES = tuple(range(2 ** TRIM_BITS))
TOPS = {"one": (ONE_CHANNEL, DEFAULT_INCLUDES, (CHANNEL_4K,)), "two": (TWO_TONE, TWO_TONE_INCLUDES, (CHANNEL_4K, CHANNEL_2K))}


@dataclass(frozen=True)
class Die:
    """A die of the passive spread: rhigh's sheet resistance and the MIM area capacitance over their typical values."""

    resistance: float = 1.0
    capacitance: float = 1.0

    def scales(self) -> dict[str, float]:
        return {"cornerRES.lib": self.resistance, "cornerCAP.lib": self.capacitance}

    def label(self) -> str:
        return f"r{self.resistance:.4f}_c{self.capacitance:.4f}"


def sweep_codes(simulator: Ngspice, channels, points=POINTS, codes=CODES, held: int = 0, others=None) -> dict:
    """f0 of each channel at each code and point, with the other channels at code held. With others,
    only those codes are swept away from the search point.

    Returns {channel label: {(temp, vdd): {code: f0}}}."""
    found = {channel.label: {} for channel in channels}
    for temp, vdd in points:
        swept = codes if others is None or (temp, vdd) == POINTS[0] else others
        script = Script()
        script.set_temperature(temp)
        script.set_supply(vdd, *[held] * len(channels))
        script.align_input(0.0, "points_dc.dat")
        for channel in channels:
            for code in swept:
                script.set_code(code, vdd, channel.first_bit)
                add_sweep(script, f"{channel.file('points')}_{code:02d}.dat", channel, channel.figures_sweep)
            script.set_code(held, vdd, channel.first_bit)
        progress(f"sweeping {len(swept)} codes of {len(channels)} channel(s) at {temp:g} C and {vdd:g} V")
        simulator.run(script)
        simulator.check_input("points_dc.dat", 0.0)
        for channel in channels:
            found[channel.label][temp, vdd] = {
                code: read_response(simulator, f"{channel.file('points')}_{code:02d}.dat", channel).f0_hz for code in swept
            }
    return found


def run_die(corner: Corner, die: Die, top: str, folder: Path, kit: Path, cells=CELLS, points=POINTS, others=None) -> dict:
    """Sweep every code of the top's channels at every point for one process corner and one die."""
    if top not in TOPS:
        raise SetupError(f"no top {top!r} (the tops are {', '.join(TOPS)})")
    subckt, includes, channels = TOPS[top]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner, kit, die.scales()))
    netlist = folder / "cells.spice"
    paths = [ROOT / name for name in cells]
    for path in paths:
        if not path.is_file():
            raise SetupError(f"{path} is missing (make gds extract first)")
    netlist.write_text("* cells of the code sweep\n" + "".join(f".include {path}\n" for path in paths))
    condition = Condition(
        header=header, netlist=netlist, folder=folder, corner=corner.name, process=corner.process,
        vdd=SEARCH_VDD, temp=SEARCH_TEMP, seed=None, cload=DEFAULT_CLOAD,
    )
    deck = write_deck(condition, resolve_includes(includes), "codes.sp", "nenwakefilter code sweep", top=subckt, saved=subckt.signals)
    with Ngspice(deck, folder / "codes.log") as simulator:
        return sweep_codes(simulator, channels, points, others=others)


def table(found: dict, codes) -> str:
    lines = []
    for label, by_point in found.items():
        name = f"{label} channel" if label else "4 kHz channel"
        lines.append(f"{name}, f0 in Hz")
        lines.append("| Point | " + " | ".join(f"code {code}" for code in codes) + " |")
        lines.append("|---|" + "---|" * len(codes))
        for (temp, vdd), values in by_point.items():
            lines.append(f"| {temp:g} C, {vdd:g} V | " + " | ".join(f"{values[code]:.1f}" for code in codes) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m nenwakefilter.codesweep",
        description="Print f0 of every trim code at 27 C and each supply and at 0 and 70 C, for one die of the passive spread.",
    )
    parser.add_argument("--corner", default="tt", help="transistor corner of the trim procedure (default: %(default)s)")
    parser.add_argument("--resistance", type=float, default=1.0, help="rhigh sheet resistance over its value at the corner")
    parser.add_argument("--capacitance", type=float, default=1.0, help="MIM area capacitance over its value at the corner")
    parser.add_argument("--top", default="two", choices=sorted(TOPS), help="one-channel or two-tone top (default: %(default)s)")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES), help="codes to print (all are swept)")
    parser.add_argument("--folder", required=True, help="run folder")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        die = Die(options.resistance, options.capacitance)
        found = run_die(find_corner(options.corner), die, options.top, Path(options.folder).resolve(), find_kit())
        for code in options.codes:
            if code not in CODES:
                raise SetupError(f"{code} is not a trim code")
    except NenwakeFilterError as error:
        print(f"codesweep failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(found, options.codes))
    progress(f"codesweep: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
