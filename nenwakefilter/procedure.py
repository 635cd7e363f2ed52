# Trim procedure over the process corners

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import NenwakeFilterError
from .spice import (
    DEFAULT_CLOAD,
    SEARCH_TEMP,
    SEARCH_VDD,
    TRIM_BITS,
    TWO_TONE_INCLUDES,
    SetupError,
    SimulationError,
    progress,
    read_figures,
    resolve_includes,
)

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
MODELS = Path("libs.tech/ngspice/models")
OSDI = Path("libs.tech/ngspice/osdi")
CELLS = ("build/extracted/ccii.spice", "build/extracted/ccii_half.spice", "ip/bias.spice", "ip/capbank.spice")
FOLDER = Path("build/trim")
COMMAND = "trim_2k"


@dataclass(frozen=True)
class Names:
    """Names of one channel's figures in the output of the two-tone trim command."""

    channel: str
    f0_untrimmed_hz: str
    code: str
    f0_hz: str
    q: str
    gain_db: str


CHANNELS = (
    Names("4 kHz", "f0_untrimmed_4k_hz", "code_4k", "f0_4k_hz", "q_4k", "gain_4k_db"),
    Names("2 kHz", "f0_untrimmed_hz", "code", "f0_hz", "q", "gain_db"),
)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    passives: str = "typ"

    @property
    def passive_name(self) -> str:
        return "typical" if self.passives == "typ" else self.passives

    def description(self) -> str:
        return f"{self.process} transistors, {self.passive_name} passives"

    def sections(self) -> list[tuple[str, str]]:
        """Library file and section of every device family the channel can load."""
        diode = self.process if self.process in ("ss", "ff") else "tt"
        return [
            ("cornerMOSlv.lib", f"mos_{self.process}"),
            ("cornerMOShv.lib", f"mos_{self.process}"),
            ("cornerRES.lib", f"res_{self.passives}"),
            ("cornerCAP.lib", f"cap_{self.passives}"),
            ("cornerHBT.lib", f"hbt_{self.passives}"),
            ("cornerDIO.lib", f"dio_{diode}"),
        ]


# The slow and fast transistors go with the slow and fast passives, as in the signed corners
CORNERS = (
    Corner("tt", "tt"),
    Corner("ss", "ss", "wcs"),
    Corner("ff", "ff", "bcs"),
    Corner("sf", "sf"),
    Corner("fs", "fs"),
)


@dataclass
class Trimmed:
    channel: str
    f0_untrimmed_hz: float
    code: int
    f0_hz: float
    q: float
    gain_db: float


@dataclass
class Result:
    corner: Corner
    channels: list[Trimmed]


class CornerError(NenwakeFilterError):
    """A corner whose trim run failed or printed what cannot be read."""


def find_corner(name: str) -> Corner:
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise SetupError(f"no corner {name!r} (the corners are {', '.join(corner.name for corner in CORNERS)})")


# Kit and corner header

def find_kit(environ=None) -> Path:
    environ = os.environ if environ is None else environ
    root = Path(environ.get("PDK_ROOT", "").strip() or DEFAULT_PDK_ROOT)
    kit = root / KIT
    if not kit.is_dir():
        raise SetupError(f"no {KIT} kit under {root} (set PDK_ROOT to the folder that holds it)")
    for folder in (MODELS, OSDI):
        if not (kit / folder).is_dir():
            raise SetupError(f"the kit under {root} has no {folder}")
    return kit


def has_section(library: Path, section: str) -> bool:
    text = library.read_text(errors="replace")
    return re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.MULTILINE | re.IGNORECASE) is not None


# The parameter that each passive library's spread acts on
SPREAD_PARAMETERS = {"cornerRES.lib": "rsh_rhigh", "cornerCAP.lib": "cap_carea"}


def section_lines(library: Path, section: str) -> list[str]:
    text = library.read_text(errors="replace").splitlines()
    start = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE)
    end = re.compile(rf"^\s*\.endl\b", re.IGNORECASE)
    for index, line in enumerate(text):
        if start.match(line):
            body = []
            for inner in text[index + 1:]:
                if end.match(inner):
                    return body
                body.append(inner)
    raise SetupError(f"{library} has no section {section}")


def scaled_section(library: Path, section: str, parameter: str, scale: float) -> list[str]:
    """A library section written out with one parameter times scale and its includes made absolute."""
    assignment = re.compile(rf"^\s*\.param\s+{re.escape(parameter)}\s*=\s*(.+?)\s*$", re.IGNORECASE)
    lines = [f"* {library.name} {section}, {parameter} times {scale:g}"]
    scaled = 0
    for line in section_lines(library, section):
        match = assignment.match(line)
        words = line.split()
        if match:
            lines.append(f".param {parameter} = {{({match.group(1)})*{float(scale)!r}}}")
            scaled += 1
        elif words and words[0].lower() == ".include" and len(words) == 2:
            lines.append(f".include {library.parent / words[1]}")
        elif line.strip():
            lines.append(line)
    if scaled != 1:
        raise SetupError(f"{library} section {section} sets {parameter} {scaled} times, not once")
    return lines


def corner_header(corner: Corner, kit: Path, scales: dict[str, float] | None = None) -> str:
    """Model sections, OSDI models and simulator settings for one corner at the search point.

    scales multiplies the spread parameter of a passive library, keyed by the library's file name
    (rhigh's sheet resistance for cornerRES.lib, the MIM area capacitance for cornerCAP.lib)."""
    scales = dict(scales or {})
    unknown = sorted(set(scales) - set(SPREAD_PARAMETERS))
    if unknown:
        raise SetupError(f"no spread parameter is known for {', '.join(unknown)}")
    lines = [f"* {corner.name}, {corner.description()}"]
    for name, section in corner.sections():
        library = kit / MODELS / name
        if not library.is_file():
            raise SetupError(f"{library} is missing")
        if not has_section(library, section):
            raise SetupError(f"{library} has no section {section}")
        scale = scales.get(name, 1.0)
        if scale != 1.0:
            if not (scale > 0):
                raise SetupError(f"the scale of {name} must be positive, not {scale:g}")
            lines += scaled_section(library, section, SPREAD_PARAMETERS[name], scale)
        else:
            lines.append(f".lib {library} {section}")

    osdi = sorted((kit / OSDI).glob("*.osdi"))
    if not osdi:
        raise SetupError(f"{kit / OSDI} holds no OSDI models")

    # Load the OSDI models from the deck itself, so that no start-up file is needed
    lines.append(".control")
    lines += [f"pre_osdi {path}" for path in osdi]
    lines += ["pre_set ng_nomodcheck", "set num_threads=1", "set numdgt=10", "set norefvalue", ".endc"]
    lines += [f".temp {SEARCH_TEMP:g}", f".param vdd={SEARCH_VDD:g}"]
    return "\n".join(lines) + "\n"


def cells_netlist(paths) -> str:
    lines = ["* cells of the trim runs"]
    for path in paths:
        if not path.is_file():
            raise SetupError(f"{path} is missing (make trim extracts the conveyor first)")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


# Corner runs

class Relay:
    """Progress lines of several corners, a whole line at a time."""

    def __init__(self):
        self.lock = threading.Lock()

    def __call__(self, corner: Corner, text: str) -> None:
        with self.lock:
            progress(f"{corner.name}: {text}")


def parse_result(corner: Corner, text: str) -> Result:
    try:
        figures = read_figures(text)
    except SimulationError as error:
        raise CornerError(str(error)) from None
    wanted = [getattr(names, field) for names in CHANNELS for field in ("f0_untrimmed_hz", "code", "f0_hz", "q", "gain_db")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise CornerError(f"the trim run printed no {', '.join(missing)}")

    channels = []
    for names in CHANNELS:
        code = figures[names.code]
        if not code.is_integer() or not 0 <= code < 2 ** TRIM_BITS:
            raise CornerError(f"the trim run printed {names.code} = {code:g}, which is not a trim code")
        for name in (names.f0_untrimmed_hz, names.f0_hz, names.q):
            if figures[name] <= 0:
                raise CornerError(f"the trim run printed {name} = {figures[name]:g}")
        channels.append(
            Trimmed(
                channel=names.channel,
                f0_untrimmed_hz=figures[names.f0_untrimmed_hz],
                code=int(code),
                f0_hz=figures[names.f0_hz],
                q=figures[names.q],
                gain_db=figures[names.gain_db],
            )
        )
    return Result(corner=corner, channels=channels)


def corner_environment(corner: Corner, header: Path, netlist: Path, folder: Path) -> dict:
    environ = dict(
        os.environ,
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER=corner.name,
        SIGNOFF_PROCESS=corner.process,
        SIGNOFF_VDD=repr(SEARCH_VDD),
        SIGNOFF_TEMP=repr(SEARCH_TEMP),
        SIGNOFF_SEED="",
        SIGNOFF_CLOAD=repr(DEFAULT_CLOAD),
        OMP_NUM_THREADS="1",
        OPENBLAS_NUM_THREADS="1",
    )

    # Point ngspice's start-up file at the run folder, which holds none, so that a user's
    # .spiceinit cannot load the OSDI models a second time
    environ["SPICE_USERINIT_DIR"] = str(folder)
    return environ


def run_corner(corner: Corner, kit: Path, netlist: Path, includes: list[Path], folder: Path, relay: Relay) -> Result:
    """Run the two-tone trim command of the package on one corner and read both channels' figures."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner, kit))

    relay(corner, f"started, {corner.description()}")
    started = time.monotonic()
    process = subprocess.Popen(
        [sys.executable, "-m", f"nenwakefilter.{COMMAND}", "--include", *map(str, includes)],
        cwd=ROOT,
        env=corner_environment(corner, header, netlist, folder),
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        text=True,
    )

    # Pass on the progress lines while the run goes on, and keep its error for the summary
    failed = f"{COMMAND} failed: "
    last = ""
    for line in process.stderr:
        line = line.rstrip("\n")
        if not line.strip():
            continue
        last = line.strip()
        if not last.startswith(failed):
            relay(corner, line)
    output = process.stdout.read()
    status = process.wait()
    if status != 0:
        raise CornerError(last.removeprefix(failed) or f"the trim run exited with status {status}")

    result = parse_result(corner, output)
    codes = " and ".join(str(trimmed.code) for trimmed in result.channels)
    f0 = " and ".join(f"{trimmed.f0_hz:.1f}" for trimmed in result.channels)
    relay(corner, f"done in {time.monotonic() - started:.0f} s, codes {codes}, f0 {f0} Hz")
    return result


def run_corners(corners, kit: Path, cells, includes, folder: Path, jobs: int) -> tuple[list[Result], list[str]]:
    """Results in the order of corners, and one line for each corner that failed."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells_netlist(cells))
    relay = Relay()

    def attempt(corner: Corner):
        try:
            return run_corner(corner, kit, netlist, includes, folder / corner.name, relay)
        except (NenwakeFilterError, OSError) as error:
            relay(corner, f"failed: {error}")
            return f"trim failed at corner {corner.name}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(attempt, corners))
    results = [outcome for outcome in outcomes if isinstance(outcome, Result)]
    failures = [outcome for outcome in outcomes if isinstance(outcome, str)]
    return results, failures


# Table

COLUMNS = (
    "Corner",
    "Transistors",
    "Passives",
    "Channel",
    "Untrimmed f0 (Hz)",
    "Code",
    "Trimmed f0 (Hz)",
    "Q",
    "Gain at f0 (dB)",
)


def table(results: list[Result]) -> str:
    rows = [
        (
            result.corner.name,
            result.corner.process,
            result.corner.passive_name,
            trimmed.channel,
            f"{trimmed.f0_untrimmed_hz:.1f}",
            str(trimmed.code),
            f"{trimmed.f0_hz:.1f}",
            f"{trimmed.q:.3f}",
            f"{trimmed.gain_db:+.2f}",
        )
        for result in results
        for trimmed in result.channels
    ]
    widths = [max(len(row[index]) for row in [COLUMNS, *rows]) for index in range(len(COLUMNS))]

    def line(cells) -> str:
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(COLUMNS), rule, *map(line, rows)]) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m nenwakefilter.procedure",
        description=f"Pick both trim codes of the two-tone top at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V for each "
        "process corner and print each channel's untrimmed f0, code, trimmed f0, Q and gain at f0.",
    )
    parser.add_argument(
        "--corner", action="append", metavar="NAME", help="run only this corner (repeatable, default: all five)"
    )
    parser.add_argument("-j", "--jobs", type=int, default=len(CORNERS), help="corners run at a time (default: %(default)s)")
    parser.add_argument(
        "--cells", nargs="+", default=list(CELLS), metavar="FILE", help="leaf cell netlists (default: %(default)s)"
    )
    parser.add_argument(
        "--include", nargs="+", default=list(TWO_TONE_INCLUDES), metavar="FILE", help="top-level netlists (default: %(default)s)"
    )
    parser.add_argument("--folder", default=str(FOLDER), help="run folder, one subfolder a corner (default: %(default)s)")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if options.jobs < 1:
            raise SetupError(f"--jobs must be at least 1, not {options.jobs}")
        names = dict.fromkeys(options.corner) if options.corner else [corner.name for corner in CORNERS]
        corners = [find_corner(name) for name in names]
        kit = find_kit()
        if shutil.which("ngspice") is None:
            raise SetupError("ngspice is not on PATH")
        cells = [Path(name).resolve() for name in options.cells]
        includes = resolve_includes(options.include)
        folder = Path(options.folder).resolve()

        jobs = min(options.jobs, len(corners))
        progress(
            f"trim: {len(corners)} corners of the two-tone top, {jobs} at a time, at {SEARCH_TEMP:g} C and {SEARCH_VDD:g} V "
            f"with {DEFAULT_CLOAD * 1e12:g} pF on OUT and OUT2, kit {kit}"
        )
        results, failures = run_corners(corners, kit, cells, includes, folder, jobs)
    except NenwakeFilterError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    # Print the table only when every corner gave its figures
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        return 1
    sys.stdout.write(table(results))
    sys.stdout.flush()
    progress(f"trim: {len(results)} corners in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
