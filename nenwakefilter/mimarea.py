# MIM area counted from the netlists

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import NenwakeFilterError

MIM = "cap_cmim"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cparasitic", MIM}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", re.IGNORECASE)
NETLISTS = sorted(Path(__file__).resolve().parents[1].glob("ip/*.spice"))


class AreaError(NenwakeFilterError):
    """A netlist whose MIM area cannot be counted."""


@dataclass(frozen=True)
class Group:
    """MIM devices of one size in one cell, counted over a whole top."""

    cell: str
    width_um: float
    length_um: float
    count: int

    @property
    def area_um2(self) -> float:
        return self.count * self.width_um * self.length_um


def value(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AreaError(f"{where}: {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text: str, source: str):
    """Lines with comments removed and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def read_cells(paths) -> dict[str, list[tuple[str, str, dict[str, str]]]]:
    """Each subcircuit's instances as (instance, model or subcircuit, parameters)."""
    cells: dict[str, list] = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path} is missing")
        current = None
        for number, line in logical_lines(path.read_text(), str(path)):
            where = f"{path}:{number}"
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None or len(tokens) < 2:
                    raise AreaError(f"{where}: .subckt inside another or without a name")
                current = tokens[1].lower()
                if current in cells:
                    raise AreaError(f"{where}: subcircuit {current} is defined twice")
                cells[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends without .subckt")
                current = None
            elif keyword.startswith("x"):
                if current is None:
                    raise AreaError(f"{where}: instance outside a subcircuit")
                parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
                names = [token.lower() for token in tokens[1:] if "=" not in token]
                if not names:
                    raise AreaError(f"{where}: instance {tokens[0]} names no model or subcircuit")
                cells[current].append((tokens[0], names[-1], parameters))
        if current is not None:
            raise AreaError(f"{path}: subcircuit {current} has no .ends")
    return cells


def count(cells, top: str) -> list[Group]:
    """MIM devices of a top grouped by cell and size, every instance path counted once."""
    top = top.lower()
    if top not in cells:
        raise AreaError(f"no subcircuit named {top}")
    tally: dict[tuple[str, float, float], int] = {}

    def walk(cell: str, multiplier: int, path: tuple[str, ...]) -> None:
        if cell in path:
            raise AreaError(f"subcircuit {cell} contains itself ({' > '.join((*path, cell))})")
        for instance, model, parameters in cells[cell]:
            where = f"{cell}.{instance}"
            copies = parameters.get("m", "1")
            copies = int(value(copies, where)) if copies else 1
            if model == MIM:
                if "w" not in parameters or "l" not in parameters:
                    raise AreaError(f"{where}: cap_cmim without w and l")
                width = value(parameters["w"], where) * 1e6
                length = value(parameters["l"], where) * 1e6
                if width <= 0 or length <= 0:
                    raise AreaError(f"{where}: cap_cmim of {width:g} by {length:g} um")
                key = (cell, round(width, 4), round(length, 4))
                tally[key] = tally.get(key, 0) + multiplier * copies
            elif model in cells:
                walk(model, multiplier * copies, (*path, cell))
            elif model not in KIT_DEVICES:
                raise AreaError(f"{where}: {model} is neither a subcircuit nor a device of the kit")

    walk(top, 1, ())
    return [Group(cell, width, length, number) for (cell, width, length), number in sorted(tally.items())]


def total(groups) -> float:
    return sum(group.area_um2 for group in groups)


def table_lines(tops: dict[str, list[Group]]) -> list[str]:
    lines = ["| Top | Cell | Device W x L (µm) | Devices | Area (µm²) |", "|---|---|---|---|---|"]
    for top, groups in tops.items():
        for group in groups:
            lines.append(
                f"| {top} | {group.cell} | {group.width_um:g} x {group.length_um:g} | {group.count} | {group.area_um2:,.0f} |"
            )
        lines.append(f"| {top} | total | | {sum(group.count for group in groups)} | {total(groups):,.0f} |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nenwakefilter.mimarea", description="Count the cap_cmim area of each top.")
    parser.add_argument("tops", nargs="+", help="subcircuit names, such as nenwakefilter nenwakefilter2")
    parser.add_argument("--netlist", nargs="+", default=NETLISTS, type=Path, help="netlists to read (default: ip/*.spice)")
    options = parser.parse_args(argv)
    try:
        cells = read_cells(options.netlist)
        tops = {top: count(cells, top) for top in options.tops}
    except (AreaError, OSError) as error:
        print(f"mimarea: {error}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(tops)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
