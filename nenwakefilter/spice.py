# ngspice driver and channel testbench

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import NenwakeFilterError
from .waveform import WaveformError, read_table

DEFAULT_INCLUDES = ("ip/channel.spice", "ip/nenwakefilter.spice")
TWO_TONE_INCLUDES = ("ip/channel.spice", "ip/channel2k.spice", "ip/nenwakefilter2.spice")
DEFAULT_CLOAD = 0.5e-12
SEARCH_TEMP = 27.0
SEARCH_VDD = 0.5
BIAS_CURRENT = 10e-9
SOURCE_RESISTANCE = 20e3
TRIM_BITS = 4
TONE_AMPLITUDE = 0.05
TONE_HZ = 4000.0
DC_TOLERANCE = 2e-3

# Lines that mean ngspice did not do what was asked
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"simulation\(s\) aborted",
        r"timestep too small",
        r"singular matrix",
        r"iteration limit",
        r"is not available",
        r"no such (vector|device|file|command)",
        r"could not find",
        r"unknown (subckt|model|device|parameter)",
        r"unable to find",
        r"fatal",
        r"no circuit loaded",
    )
]
STEPPING_FAILED = re.compile(r"stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)
TRANSIENT_OP_DONE = re.compile(r"transient op finished successfully", re.IGNORECASE)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SimulationError(NenwakeFilterError):
    """ngspice failed, stopped early or wrote output that cannot be read."""


class SetupError(NenwakeFilterError):
    """The environment or the input files of a command are not usable."""


def progress(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def number(value: float) -> str:
    return repr(float(value))


def print_figures(figures: list[tuple[str, float]]) -> None:
    """Print every figure, or none when any of them is not a finite number."""
    for name, value in figures:
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not a finite number")
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    sys.stdout.flush()


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def read_figures(text: str) -> dict[str, float]:
    """The figures that print_figures wrote, refusing any other line."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"unreadable figure line: {line.strip()[:80]!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise SimulationError(f"figure {name} holds {text_value!r}, which is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not a finite number")
        if name in figures:
            raise SimulationError(f"figure {name} is printed twice")
        figures[name] = value
    if not figures:
        raise SimulationError("no figures were printed")
    return figures


def run_command(name: str, figures) -> int:
    """Print the figures that figures() returns, or an error and exit status 1."""
    try:
        print_figures(figures())
    except NenwakeFilterError as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    return 0


# Conditions from the sign-off environment

def _variable(environ, name: str, required: bool = True) -> str | None:
    value = environ.get(name, "").strip()
    if not value and required:
        raise SetupError(f"environment variable {name} is not set")
    return value or None


def _float(environ, name: str, default: float | None = None) -> float:
    text = _variable(environ, name, required=default is None)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise SetupError(f"{name} holds {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise SetupError(f"{name} holds {text!r}, which is not a finite number")
    return value


@dataclass
class Condition:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int | None
    cload: float

    @classmethod
    def from_environment(cls, environ=None) -> "Condition":
        environ = os.environ if environ is None else environ
        header = Path(_variable(environ, "SIGNOFF_HEADER"))
        netlist = Path(_variable(environ, "SIGNOFF_NETLIST"))
        folder = Path(_variable(environ, "SIGNOFF_DIR"))
        for path in (header, netlist):
            if not path.is_file():
                raise SetupError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)

        seed_text = _variable(environ, "SIGNOFF_SEED", required=False)
        try:
            seed = None if seed_text is None else int(seed_text)
        except ValueError:
            raise SetupError(f"SIGNOFF_SEED holds {seed_text!r}, which is not an integer") from None
        cload = _float(environ, "SIGNOFF_CLOAD", DEFAULT_CLOAD)
        if cload < 0:
            raise SetupError(f"SIGNOFF_CLOAD must not be negative, not {cload:g}")
        return cls(
            header=header.resolve(),
            netlist=netlist.resolve(),
            folder=folder.resolve(),
            corner=_variable(environ, "SIGNOFF_CORNER", required=False) or "",
            process=_variable(environ, "SIGNOFF_PROCESS", required=False) or "",
            vdd=_float(environ, "SIGNOFF_VDD"),
            temp=_float(environ, "SIGNOFF_TEMP"),
            seed=seed,
            cload=cload,
        )

    @property
    def is_search_point(self) -> bool:
        return math.isclose(self.temp, SEARCH_TEMP, abs_tol=1e-9) and math.isclose(self.vdd, SEARCH_VDD, abs_tol=1e-9)


def signoff_file(name: str, environ=None) -> Path:
    environ = os.environ if environ is None else environ
    folder = Path(_variable(environ, "SIGNOFF_DIR"))
    if not folder.is_dir():
        raise SetupError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder / name


def resolve_includes(names) -> list[Path]:
    paths = []
    for name in names:
        path = Path(name)
        if not path.is_absolute():
            path = Path.cwd() / path
        if not path.is_file():
            raise SetupError(f"include file {name} is missing")
        paths.append(path.resolve())
    return paths


# Header rewrite

def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


VDD_ASSIGNMENT = re.compile(r"(?<![\w.])vdd\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", re.IGNORECASE)


def rewrite_header(text: str) -> str:
    """Drop the .temp line and the vdd parameter, keep every other line in order."""
    kept = []
    for line in _logical_lines(text):
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if word == ".temp":
            continue
        if word == ".param" and VDD_ASSIGNMENT.search(line):
            line = VDD_ASSIGNMENT.sub("", line)
            if not line.strip()[len(".param"):].strip():
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# Channel testbench

@dataclass(frozen=True)
class Top:
    """A top cell as the testbench sees it: its outputs, and the one that SIGNOFF_CLOAD loads."""

    subckt: str
    outputs: tuple[str, ...]
    loaded: str
    options: tuple[str, ...] = ()

    @property
    def bits(self) -> int:
        return TRIM_BITS * len(self.outputs)

    @property
    def signals(self) -> tuple[str, ...]:
        """The node voltages that the trim and tone benches read."""
        return tuple(f"v({node})" for node in ("in", "vcm", *self.outputs))


# Go straight to gmin stepping in the two-tone top. The plain Newton attempt failed at
# every operating point there, and once stopped on a singular matrix at the node between
# two R1 segments. gmin stepping reaches the same point, 1.5 s sooner a run of three.
ONE_CHANNEL = Top("nenwakefilter", ("out",), "out")
TWO_TONE = Top("nenwakefilter2", ("out", "out2"), "out2", options=("noopiter",))


def bit_levels(code: int, vdd: float) -> list[float]:
    if not 0 <= code < 2 ** TRIM_BITS:
        raise SetupError(f"trim code {code} is out of range")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]


def load_lines(top: Top, cload: float) -> list[str]:
    lines = []
    for output in top.outputs:
        value = cload if output == top.loaded else DEFAULT_CLOAD
        name = "CLOAD" + output.removeprefix("out")
        lines.append(f"{name} {output} 0 {value:g}" if value > 0 else f"* {output.upper()} unloaded")
    return lines


def source_lines(tones: tuple[float, ...]) -> list[str]:
    """The first tone rides on the aligned DC source, every further one is a source in series below it."""
    if not tones:
        raise SetupError("the input needs at least one tone")
    nodes = ["src", *[f"src{index}" for index in range(1, len(tones))], "0"]
    first = f"VSRC src {nodes[1]} dc {SEARCH_VDD / 2:g} ac 1 sin({SEARCH_VDD / 2:g} {TONE_AMPLITUDE:g} {tones[0]:g})"
    further = [
        f"VTONE{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {TONE_AMPLITUDE:g} {tones[index]:g})"
        for index in range(1, len(tones))
    ]
    return [first, *further]


def write_deck(
    condition: Condition,
    includes: list[Path],
    name: str,
    title: str,
    top: Top = ONE_CHANNEL,
    tones: tuple[float, ...] = (TONE_HZ,),
    saved: tuple[str, ...] | None = None,
) -> Path:
    """A testbench deck of the top. With saved, ngspice keeps only those vectors."""
    header = rewrite_header(condition.header.read_text())
    pins = [*top.outputs, "vcm", *[f"t{bit}" for bit in range(top.bits)]]
    lines = [
        f"* {title}",
        f".param vdd={SEARCH_VDD:g}",
        f".temp {SEARCH_TEMP:g}",
        *[f".option {option}" for option in top.options],
        header.rstrip("\n"),
        f".include {condition.netlist}",
        *[f".include {path}" for path in includes],
        "",
        "* Supply and bias reference",
        f"VVDD vdd 0 dc {SEARCH_VDD:g}",
        f"IREF vdd ibias dc {BIAS_CURRENT:g}",
        "RREF vdd ibias 10g",
        "CREF vdd ibias 0.2p",
        "",
        "* Signal source and load",
        *source_lines(tones),
        f"RSRC src in {SOURCE_RESISTANCE:g}",
        *load_lines(top, condition.cload),
        "",
        "* Trim bits",
        *[line for bit in range(top.bits) for line in (f"VT{bit} tdrive{bit} 0 dc 0", f"RT{bit} tdrive{bit} t{bit} 10k")],
        "",
        f"XDUT vdd 0 ibias in {' '.join(pins)} {top.subckt}",
        *([f".save {' '.join(saved)}"] if saved else []),
        ".end",
        "",
    ]
    deck = condition.folder / name
    deck.write_text("\n".join(lines))
    return deck


@dataclass
class Script:
    """Control commands of one block and the temperature each analysis must run at."""

    temp: float = SEARCH_TEMP
    commands: list[str] = field(default_factory=list)
    temperatures: list[float] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)

    def add(self, *commands: str) -> None:
        self.commands.extend(commands)

    def analysis(self, command: str) -> None:
        self.commands.append(command)
        self.temperatures.append(self.temp)

    def set_temperature(self, temp: float) -> None:
        self.temp = temp
        self.add(f"option temp={number(temp)}")

    def set_supply(self, vdd: float, *codes: int) -> None:
        """Set the supply and then every channel's code, T0 to T3 first, since the bit levels follow VDD."""
        self.add(f"alter vvdd dc = {number(vdd)}")
        for index, code in enumerate(codes):
            self.set_code(code, vdd, index * TRIM_BITS)

    def set_code(self, code: int, vdd: float, first_bit: int = 0) -> None:
        for bit, level in enumerate(bit_levels(code, vdd)):
            self.add(f"alter vt{first_bit + bit} dc = {number(level)}")

    def align_input(self, offset: float, check_file: str, sine: bool = False, tone_hz: float = TONE_HZ) -> None:
        """Bring the DC of IN to V(VCM) + offset by correcting the source twice."""
        self.analysis("op")
        for _ in range(2):
            self.add(f"let vnew = @vsrc[dc] + v(vcm) + {number(offset)} - v(in)", "alter vsrc dc = vnew")
            if sine:
                self.add(f"alter vsrc sin = [ $&vnew {TONE_AMPLITUDE:g} {tone_hz:g} ]")
            self.analysis("op")
        self.add("let check_in = v(in)", "let check_vcm = v(vcm)")
        self.write(check_file, "check_in", "check_vcm")

    def write(self, name: str, *vectors: str) -> None:
        self.add(f"wrdata {name} {' '.join(vectors)}")
        self.outputs.append(name)


def analyses(lines: list[str]) -> list[list[str]]:
    """The log split at every analysis, each piece starting with its "Doing analysis" line."""
    pieces: list[list[str]] = [[]]
    for line in lines:
        if ANALYSIS_TEMP.search(line):
            pieces.append([])
        pieces[-1].append(line)
    return pieces


def operating_point_recovery(lines: list[str]) -> str | None:
    """How one analysis reached its operating point: "direct", "stepping" when a later gmin or source
    stepping completed after a failed one, "transient" for the transient fallback, or None if it did not."""
    failed = [index for index, line in enumerate(lines) if STEPPING_FAILED.search(line)]
    if not failed:
        return "direct"
    later = lines[failed[-1] + 1:]
    if any(TRANSIENT_OP_DONE.search(line) for line in later):
        return "transient"
    if any(STEPPING_DONE.search(line) for line in later):
        return "stepping"
    return None


class Ngspice:
    """One ngspice process in pipe mode, so that one mismatch draw serves every analysis."""

    def __init__(self, deck: Path, log: Path):
        executable = shutil.which("ngspice")
        if executable is None:
            raise SimulationError("ngspice is not on PATH")
        self.folder = deck.parent
        self.log = open(log, "w")
        self.log_path = log
        self.blocks = 0
        self.process = subprocess.Popen(
            [executable, "-p", deck.name],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )

        # Wait for the netlist to load and check it
        script = Script()
        script.add("set wr_singlescale", "set wr_vecnames")
        try:
            self.run(script)
        except NenwakeFilterError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        code = self.close()
        if kind is None and code != 0:
            raise SimulationError(f"ngspice exited with code {code}, see {self.log_path}")

    def close(self) -> int:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                rest, _ = self.process.communicate(timeout=60)
                self.log.write(rest)
            except subprocess.TimeoutExpired:
                # Kill a process that does not quit, so that no simulator is left behind
                self.process.kill()
                self.process.communicate()
        self.log.close()
        return self.process.returncode

    def run(self, script: Script) -> None:
        self.blocks += 1
        marker = f"nenwakefilter_block_{self.blocks}_done"
        for name in script.outputs:
            (self.folder / name).unlink(missing_ok=True)

        # Send the block and read up to its marker
        try:
            self.process.stdin.write("\n".join([*script.commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice exited early, see {self.log_path}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimulationError(f"ngspice stopped before finishing block {self.blocks}, see {self.log_path}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line.rstrip("\n"))
        self.log.flush()
        self._check(output, script)

    def _check(self, output: list[str], script: Script) -> None:
        lines = [line for line in output if not PROMPT.match(line)]

        # Reject ngspice's own errors
        for line in lines:
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
                raise SimulationError(f"ngspice reported: {line.strip()} (see {self.log_path})")
        for segment in analyses(lines):
            recovery = operating_point_recovery(segment)
            if recovery is None:
                raise SimulationError(f"the operating point did not converge (see {self.log_path})")
            if recovery == "transient":
                progress("an operating point needed the transient fallback of ngspice")

        # Compare the temperature of every analysis with the one asked for
        found = []
        for line in lines:
            match = ANALYSIS_TEMP.search(line)
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise SimulationError(f"unreadable temperature in the log: {line.strip()}") from None
        if len(found) != len(script.temperatures):
            raise SimulationError(
                f"ngspice ran {len(found)} analyses, {len(script.temperatures)} were asked for (see {self.log_path})"
            )
        for done, asked in zip(found, script.temperatures):
            if abs(done - asked) > 1e-6:
                raise SimulationError(f"an analysis ran at {done:g} C instead of {asked:g} C (see {self.log_path})")

    def table(self, name: str, **options):
        try:
            return read_table(self.folder / name, **options)
        except WaveformError as error:
            raise SimulationError(str(error)) from None

    def check_input(self, name: str, offset: float) -> float:
        table = self.table(name, minimum_rows=1)
        error = float(table.column("check_in")[-1] - table.column("check_vcm")[-1] - offset)
        if abs(error) > DC_TOLERANCE:
            raise SimulationError(
                f"DC of IN misses V(VCM) {offset * 1e3:+g} mV by {error * 1e3:.3g} mV after correction ({name})"
            )
        return float(table.column("check_vcm")[-1])
