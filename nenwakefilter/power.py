# Supply power of a top and the current of each block

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import NenwakeFilterError
from .spice import (
    Condition,
    Ngspice,
    Script,
    SimulationError,
    progress,
    read_figures,
    resolve_includes,
    rewrite_header,
    run_command,
)

SETTLE_FROM = "2m"
STOP = "4m"
CELL = "ccii"
SENSE = "sense"
SPLIT = "power_split.txt"


@dataclass(frozen=True)
class Top:
    includes: tuple[str, ...]
    codes: dict[str, int]
    conveyors: dict[str, str]
    cells: tuple[str, ...] = (CELL,)


# tt picks code 6 in both channels
TOPS = {
    "nenwakefilter": Top(
        includes=("ip/channel.spice", "ip/nenwakefilter.spice", "benches/top_tb.inc"),
        codes={"code": 6},
        conveyors={"ccii_a": "xdut.xch.xa", "ccii_b": "xdut.xch.xb"},
    ),
    "nenwakefilter2": Top(
        includes=("ip/channel.spice", "ip/channel2k.spice", "ip/nenwakefilter2.spice", "benches/top2_tb.inc"),
        codes={"code": 6, "code2": 6},
        conveyors={
            "ccii_a": "xdut.xch.xa",
            "ccii_b": "xdut.xch.xb",
            "ccii_a_2k": "xdut.xch2.xa",
            "ccii_b_2k": "xdut.xch2.xb",
        },
        cells=(CELL, "ccii_half"),
    ),
}


class PowerError(NenwakeFilterError):
    """The supply split cannot be measured or does not add up."""


def sensed_cells(netlist: str, cells: tuple[str, ...] = (CELL,)) -> str:
    """The signed-off cells with each conveyor cell renamed and wrapped in a supply sense source."""
    text = netlist
    wrapper = ["", "* supply sense around each conveyor, part of the testbench"]
    for cell in cells:
        opening = re.compile(rf"^(\.subckt\s+){cell}(\s)", re.IGNORECASE | re.MULTILINE)
        closing = re.compile(rf"^(\.ends\s+){cell}\s*$", re.IGNORECASE | re.MULTILINE)
        if len(opening.findall(text)) != 1:
            raise PowerError(f"the cell netlist must define {cell} exactly once")
        text = opening.sub(rf"\g<1>{cell}_core\g<2>", text)
        text = closing.sub(rf"\g<1>{cell}_core", text)
        wrapper += [
            f".subckt {cell} VDD VSS IB Y X Z",
            f"V{SENSE} VDD VDDCORE 0",
            f"XCORE VDDCORE VSS IB Y X Z {cell}_core",
            f".ends {cell}",
            "",
        ]
    return text.rstrip("\n") + "\n" + "\n".join(wrapper)


def write_deck(condition: Condition, top: str) -> Path:
    design = TOPS[top]
    cells = condition.folder / "cells_sensed.spice"
    cells.write_text(sensed_cells(condition.netlist.read_text(), design.cells))
    parameters = " ".join(f"{name}={value}" for name, value in design.codes.items())
    lines = [
        f"* supply power testbench of {top}",
        f".param vdd={condition.vdd!r} {parameters}",
        f".temp {condition.temp!r}",
        rewrite_header(condition.header.read_text()).rstrip("\n"),
        f".include {cells}",
        *[f".include {path}" for path in resolve_includes(design.includes)],
        "",
        "* source returned to VSS, its DC set from VCM after a first op",
        "VSRC src 0 dc {vdd/2}",
        "RSRC src in 20k",
        ".end",
        "",
    ]
    deck = condition.folder / "power.sp"
    deck.write_text("\n".join(lines))
    return deck


def script(condition: Condition, top: str) -> Script:
    design = TOPS[top]
    steps = Script()
    steps.set_temperature(condition.temp)
    steps.analysis("op")
    steps.add("let vin_dc = v(vcm)", 'set vin_value = "$&vin_dc"', "alter vsrc dc = $vin_value")
    steps.add("save all @iref[current]")
    steps.analysis(f"tran 10u {STOP}")

    # Average every supply branch over the settled part of the record
    steps.add(
        f"meas tran supply_current avg i(vdd) from={SETTLE_FROM} to={STOP}",
        f"meas tran supply_volts avg v(vdd) from={SETTLE_FROM} to={STOP}",
        f"meas tran reference_current avg @iref[current] from={SETTLE_FROM} to={STOP}",
    )
    for name, instance in design.conveyors.items():
        steps.add(f"meas tran {name}_current avg i(v.{instance}.v{SENSE}) from={SETTLE_FROM} to={STOP}")
    vectors = ["supply_current", "supply_volts", "reference_current", *[f"{name}_current" for name in design.conveyors]]
    steps.add(f"print {' '.join(vectors)} > {SPLIT}")
    steps.outputs.append(SPLIT)
    return steps


def read_split(path: Path) -> dict[str, float]:
    try:
        text = path.read_text()
    except OSError as error:
        raise PowerError(f"{path}: {error.strerror}") from None
    try:
        return read_figures(text)
    except SimulationError as error:
        raise PowerError(f"{path}: {error}") from None


def split(values: dict[str, float], conveyors) -> list[tuple[str, float]]:
    """Total power and each block's current, the rest taken by difference."""
    for name in ("supply_current", "supply_volts", "reference_current", *[f"{block}_current" for block in conveyors]):
        if name not in values:
            raise PowerError(f"{name} was not measured")
    total = -values["supply_current"]
    volts = values["supply_volts"]
    if total <= 0 or volts <= 0:
        raise PowerError(f"the supply gives {total:.4g} A at {volts:.4g} V")
    reference = values["reference_current"]
    blocks = {block: values[f"{block}_current"] for block in conveyors}
    for name, current in [("reference", reference), *blocks.items()]:
        if current <= 0:
            raise PowerError(f"the {name} draws {current:.4g} A from the supply")
    rest = total - reference - sum(blocks.values())
    if rest < 0:
        raise PowerError(f"the blocks draw {total - rest:.4g} A, more than the supply's {total:.4g} A")
    figures = [("total_nw", total * volts * 1e9), ("total_na", total * 1e9), ("reference_na", reference * 1e9)]
    figures += [(f"{block}_na", current * 1e9) for block, current in blocks.items()]
    figures.append(("rest_na", rest * 1e9))
    return figures


def run(condition: Condition, top: str) -> list[tuple[str, float]]:
    deck = write_deck(condition, top)
    with Ngspice(deck, condition.folder / "power.log") as simulator:
        progress(f"running {top} for {STOP} at {condition.temp:g} C and {condition.vdd:g} V")
        simulator.run(script(condition, top))
    figures = split(read_split(condition.folder / SPLIT), TOPS[top].conveyors)
    for name, value in figures:
        progress(f"{name} {value:.4g}")
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m nenwakefilter.power",
        description="Measure the supply power of a top and the current of each conveyor.",
    )
    parser.add_argument("top", choices=sorted(TOPS), help="top cell, each with its own testbench and codes")
    options = parser.parse_args(argv)
    return run_command("power", lambda: run(Condition.from_environment(), options.top))


if __name__ == "__main__":
    sys.exit(main())
