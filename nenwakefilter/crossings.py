# Crossing corner runs

import argparse
import ast
import csv
import datetime
import io
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import NenwakeFilterError
from .spice import progress

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/nenwakefilter.toml")
LIMITS = Path("signoff/nenwakefilter.limits.toml")
FOLDER = Path("build/crossings")
REPORT = Path("doc/crossings.md")
BENCHES = ("trim", "trim_2k", "follower", "follower_2k", "slew", "stability")
WORKERS = 3
SUMMARY_EXTRAS = ("trim.code", "trim.f0_untrimmed_hz", "trim_2k.code", "trim_2k.f0_untrimmed_hz")
SPEC_KEYS = ("name", "figure", "min", "max", "unit", "about", "stretch", "cell")
PASSIVE_LIBRARIES = (("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"), ("hbt", "cornerHBT.lib"))
SUMMARY_PAIR = re.compile(r"([A-Za-z_][\w.]*)=(\S+)")
LEFT_OFF = re.compile(r" and (\d+) more$")
ROW_LINE = re.compile(r"row (?P<row>\S+), (?P<status>not measured|met|missed|measured)\b(?P<rest>.*)")
CLOSING_LINE = "Not a sign-off."


class CrossingError(NenwakeFilterError):
    """A crossing run crashed, or printed what cannot be read."""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def corner(self) -> dict:
        entry = {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}
        for key in ("res", "cap", "hbt"):
            if getattr(self, key) != "typ":
                entry[key] = getattr(self, key)
        return entry

    def passives(self) -> str:
        kinds = {self.res, self.cap, self.hbt}
        if len(kinds) == 1:
            return f"{self.res} passives" if self.res != "typ" else "typical passives"
        return ", ".join(f"{key} {getattr(self, key)}" for key in ("res", "cap", "hbt"))


CROSSINGS = (
    Crossing("ss_0v45_0c", "ss", 0.45, 0),
    Crossing("ff_0v45_70c", "ff", 0.45, 70),
    Crossing("ss_0v55_0c", "ss", 0.55, 0),
    Crossing("sf_0v45_0c", "sf", 0.45, 0),
    Crossing("sf_0v45_70c", "sf", 0.45, 70),
    Crossing("fs_0v45_0c", "fs", 0.45, 0),
    Crossing("fs_0v45_70c", "fs", 0.45, 70),
    Crossing("ss_bcs_0c", "ss", 0.45, 0, "bcs", "bcs", "bcs"),
    Crossing("ss_bcs_70c", "ss", 0.45, 70, "bcs", "bcs", "bcs"),
    Crossing("ff_wcs_0c", "ff", 0.45, 0, "wcs", "wcs", "wcs"),
    Crossing("ff_wcs_70c", "ff", 0.45, 70, "wcs", "wcs", "wcs"),
    Crossing("tt_res_wcs", "tt", 0.5, 27, res="wcs"),
    Crossing("tt_cap_wcs", "tt", 0.5, 27, cap="wcs"),
)


@dataclass
class Figure:
    bench: str
    name: str
    value: float
    row: str = ""
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    stretch: bool = False
    status: str = "no limit"


@dataclass
class Outcome:
    crossing: Crossing
    figures: list[Figure] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


# Project files

def load(path: Path) -> dict:
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None


def project_benches(project: dict) -> dict[str, dict]:
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise CrossingError(f"{CONFIG} has no bench {', '.join(missing)}")
    return benches


def deck_figures(text: str) -> list[str]:
    """Names that a deck prints through meas and print."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        command = words[0].lower().lstrip(".")
        if command in ("meas", "measure") and len(words) > 2:
            names.append(words[2])
        elif command == "print":
            names += [word for word in words[1:] if word.lower() != "all" and not re.search(r"[@()\[\]]", word)]
    return list(dict.fromkeys(names))


def script_figures(command: str) -> list[str]:
    """Names in the figure lists that a project script returns, as ("name", value) pairs."""
    words = shlex.split(command)
    if "-m" in words and words.index("-m") + 1 < len(words):
        path = ROOT / (words[words.index("-m") + 1].replace(".", "/") + ".py")
    else:
        scripts = [word for word in words if word.endswith(".py")]
        if not scripts:
            return []
        path = ROOT / scripts[0]
    if not path.is_file():
        return []

    names = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Return) and isinstance(node.value, ast.List):
            for element in node.value.elts:
                if (
                    isinstance(element, ast.Tuple)
                    and len(element.elts) == 2
                    and isinstance(element.elts[0], ast.Constant)
                    and isinstance(element.elts[0].value, str)
                ):
                    names.append(element.elts[0].value)
    return list(dict.fromkeys(names))


def deck_text(deck: Path) -> str:
    """A deck's text with the files it includes from its own folder put in their place."""
    lines = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = deck.parent / words[1]
            if included.is_file() and included.suffix == ".inc":
                lines += deck_text(included).splitlines()
                continue
        lines.append(line)
    return "\n".join(lines)


def bench_figures(bench: dict) -> list[str]:
    names = []
    if "deck" in bench:
        deck = ROOT / bench["deck"]
        if not deck.is_file():
            raise CrossingError(f"deck {bench['deck']} of bench {bench['name']} is missing")
        names += deck_figures(deck_text(deck))
    for key in ("post", "command"):
        if key in bench:
            names += script_figures(bench[key])
    return list(dict.fromkeys(names))


# Limit rows

def covers(row: dict, crossing: Crossing) -> bool:
    """True when a row of the specification holds at this crossing's temperature and supply."""
    if "samples" in row:
        return False
    if "corners" in row and crossing.name not in row["corners"]:
        return False
    point = {"temp": crossing.temp, "vdd": crossing.vdd}
    for key, allowed in row.get("at", {}).items():
        if key not in point:
            return False
        values = allowed if isinstance(allowed, list) else [allowed]
        if not any(
            isinstance(value, (int, float)) and math.isclose(value, point[key], abs_tol=1e-9) for value in values
        ):
            return False
    return True


def spec_rows(crossing: Crossing, benches: dict[str, dict], limits: dict) -> list[dict]:
    rows = []
    judged = set()
    for row in limits.get("spec", []):
        bench = row["figure"].split(".", 1)[0]
        if bench in BENCHES and covers(row, crossing):
            rows.append({key: row[key] for key in SPEC_KEYS if key in row})
            judged.add(row["figure"])

    # Ask for the other figures without a limit
    for bench in BENCHES:
        for name in bench_figures(benches[bench]):
            figure = f"{bench}.{name}"
            if figure not in judged:
                rows.append({"name": f"{bench}_{name}", "figure": figure, "stretch": True})

    names = [row["name"] for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CrossingError(f"row names repeat in the configuration of {crossing.name}: {', '.join(repeated)}")
    return rows


# Configuration writer

def toml_key(key: str) -> str:
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CrossingError(f"{value} cannot be written to TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"{value!r} cannot be written to TOML")


def toml_table(header: str, table: dict) -> list[str]:
    return [header, *(f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()), ""]


def configuration_head(comments: list[str], project: dict, limits: dict) -> list[str]:
    """Comments, kind, kit, the project's tables and its cells, as a generated configuration begins."""
    lines = comments + [
        "",
        f"kind = {toml_value(limits['kind'])}",
        f"kit = {toml_value(limits['kit'])}",
        "",
    ]
    for key in ("vars", "models", "spice", "library"):
        source = limits if key == "models" else project
        if key in source:
            lines += toml_table(f"[{key}]", source[key])
    for cell in project.get("cell", []):
        lines += toml_table("[[cell]]", cell)
    return lines


def configuration(crossing: Crossing, project: dict, limits: dict) -> str:
    benches = project_benches(project)
    lines = configuration_head([
        f"# Generated by make crossings (nenwakefilter/crossings.py) for the crossing {crossing.name}.",
        f"# Do not edit: it is written again from {CONFIG} and {LIMITS} on every run.",
    ], project, limits)
    lines += toml_table("[[corner]]", crossing.corner())
    for bench in benches.values():
        lines += toml_table("[[bench]]", bench)
    for row in spec_rows(crossing, benches, limits):
        lines += toml_table("[[spec]]", row)
    return "\n".join(lines)


# Output of signoff sim

def parse_summary(text: str, bench: str, corner: str) -> list[tuple[str, float]]:
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} figure lines for {bench} at {corner}, one was expected")
    body = lines[0][len(prefix):]
    if not SUMMARY_PAIR.match(body):
        raise CrossingError(f"the run gave no figures: {body}")
    # Take the figures that the line left off from values.csv later
    left_off = LEFT_OFF.search(body)
    if left_off:
        body = body[: left_off.start()]
    figures = []
    for piece in body.split(", "):
        match = SUMMARY_PAIR.fullmatch(piece.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingError(f"unreadable figure {piece.strip()!r} in: {lines[0]}")
        figures.append((match.group(1), value))
    return figures


def parse_output(text: str, bench: str, corner: str) -> tuple[list[tuple[str, float]], dict[str, str], list[str]]:
    """Figures, row statuses and notes that signoff sim printed for one bench at one corner."""
    figures = parse_summary(text, bench, corner)
    statuses = {}
    notes = []
    closed = False
    for line in text.splitlines():
        if not line.strip() or line.startswith(f"{bench} {corner}: "):
            continue
        if line.startswith(CLOSING_LINE):
            closed = True
            continue
        if line.startswith("note:"):
            notes.append(line)
            continue
        match = ROW_LINE.fullmatch(line)
        if not match:
            raise CrossingError(f"unexpected line from signoff sim: {line}")
        if match["status"] == "not measured":
            raise CrossingError(line)
        if match["row"] in statuses:
            raise CrossingError(f"row {match['row']} is printed twice")
        statuses[match["row"]] = match["status"]
    if not closed:
        raise CrossingError(f"the output of signoff sim ends early (no line '{CLOSING_LINE}')")
    return figures, statuses, notes


def parse_values(text: str, corner: str) -> dict[str, list[float]]:
    values: dict[str, list[float]] = {}
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CrossingError("values.csv lacks the columns row, where and value")
    for line in reader:
        if line["where"] != corner:
            raise CrossingError(f"values.csv holds row {line['row']} at {line['where']}, not at {corner}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise CrossingError(f"values.csv holds {line['value']!r} for row {line['row']}")
        values.setdefault(line["row"], []).append(value)
    return values


def collect(bench: str, corner: str, rows: list[dict], text: str, values_text: str) -> tuple[list[Figure], list[str]]:
    """Join the printed figures with the rows that judge them, taking each row's full-precision value."""
    printed, statuses, notes = parse_output(text, bench, corner)
    values = parse_values(values_text, corner)
    judged: dict[str, list[dict]] = {}
    for row in rows:
        if row["figure"].split(".", 1)[0] == bench:
            judged.setdefault(row["figure"].split(".", 1)[1], []).append(row)

    # Figures past the printed line's end come from values.csv alone
    shown_names = {name for name, _ in printed}
    for name in sorted(set(judged) - shown_names):
        found = [values.get(row["name"], []) for row in judged[name]]
        if not all(found):
            continue
        printed += [(name, value) for value in found[0]]
    missing = sorted(set(judged) - {name for name, _ in printed})
    if missing:
        raise CrossingError(f"the bench printed no {', '.join(missing)}")

    figures = []
    for name in dict.fromkeys(name for name, _ in printed):
        shown = [value for figure, value in printed if figure == name]
        if name not in judged:
            figures += [Figure(bench=bench, name=name, value=value) for value in shown]
            continue
        for row in judged[name]:
            if row["name"] not in statuses:
                raise CrossingError(f"signoff sim printed no verdict for row {row['name']}")
            found = values.get(row["name"], [])
            if len(found) != len(shown):
                raise CrossingError(f"row {row['name']} has {len(found)} values, the bench printed {len(shown)}")

            # Make sure the values file belongs to this run
            for full, rounded in zip(found, shown):
                if not math.isclose(full, rounded, rel_tol=1e-4, abs_tol=1e-12):
                    raise CrossingError(f"row {row['name']}: values.csv holds {full:g}, signoff sim printed {rounded:g}")

            limited = statuses[row["name"]] != "measured"
            figures += [
                Figure(
                    bench=bench,
                    name=name,
                    value=value,
                    row=row["name"] if limited else "",
                    minimum=row.get("min"),
                    maximum=row.get("max"),
                    unit=row.get("unit", ""),
                    stretch=bool(row.get("stretch")) and limited,
                    status=statuses[row["name"]] if limited else "no limit",
                )
                for value in found
            ]
    return figures, notes


def check_models(folder: Path, crossing: Crossing) -> None:
    """Confirm from the run's header that the crossing's models, temperature and supply were simulated."""
    header = next((folder / name for name in ("header.spice", "run.sp") if (folder / name).is_file()), None)
    if header is None:
        raise CrossingError(f"{folder} holds neither header.spice nor run.sp")
    text = header.read_text()
    expected = [("cornerMOSlv.lib", f"mos_{crossing.process}")]
    expected += [(library, f"{key}_{getattr(crossing, key)}") for key, library in PASSIVE_LIBRARIES]
    for library, section in expected:
        if not re.search(rf"^\.lib\s+\S*{re.escape(library)}\s+{section}\s*$", text, re.MULTILINE | re.IGNORECASE):
            raise CrossingError(f"{header} does not load {section} from {library}")
    for pattern, wanted, name in (
        (r"^\.temp\s+(\S+)", crossing.temp, "temperature"),
        (r"^\.param\s+vdd\s*=\s*(\S+)", crossing.vdd, "supply"),
    ):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not match or not math.isclose(float(match.group(1)), wanted, abs_tol=1e-9):
            raise CrossingError(f"{header} does not set the {name} to {wanted:g}")


# Runs

def environment() -> dict:
    environ = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")

    # Put this interpreter first so that the bench commands find the measurement package
    environ["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environ.get("PATH", "")])
    return environ


def run_bench(config: Path, bench: str, crossing: Crossing, rows: list[dict], outcome: Outcome) -> None:
    started = time.monotonic()
    result = subprocess.run(
        ["signoff", "sim", str(config), bench, "--corner", crossing.name],
        cwd=ROOT,
        env=environment(),
        capture_output=True,
        text=True,
    )
    log = ROOT / FOLDER / f"{crossing.name}.{bench}.log"
    log.write_text(result.stdout + result.stderr)
    try:
        if result.returncode not in (0, 1):
            raise CrossingError(f"signoff sim exited with {result.returncode}: {result.stdout.strip()[-300:]}")
        run = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec"
        values = run / "values.csv"
        if not values.is_file():
            raise CrossingError(f"{values.relative_to(ROOT)} is missing")

        # Read the figures, then confirm the corner that was simulated
        figures, notes = collect(bench, crossing.name, rows, result.stdout, values.read_text())
        check_models(run / bench / crossing.name, crossing)
        missed = any(figure.status == "missed" and not figure.stretch for figure in figures)
        if missed != (result.returncode == 1):
            raise CrossingError(f"signoff sim exited with {result.returncode}, which does not agree with its rows")
    except CrossingError as error:
        outcome.failures.append(f"{bench}: {error} (log in {log.relative_to(ROOT)})")
        progress(f"crossings: {crossing.name} {bench} failed: {error}")
        return
    outcome.figures += figures
    outcome.notes += [f"{bench}: {note}" for note in notes]
    misses = sum(figure.status == "missed" for figure in figures)
    progress(
        f"crossings: {crossing.name} {bench} done in {time.monotonic() - started:.0f} s, "
        f"{len(figures)} figures, {misses} missed"
    )


def run_crossing(crossing: Crossing, project: dict, limits: dict) -> Outcome:
    outcome = Outcome(crossing)
    config = FOLDER / f"{crossing.name}.toml"
    try:
        text = configuration(crossing, project, limits)
        (ROOT / config).write_text(text)
        check = subprocess.run(
            ["signoff", "validate", str(config)], cwd=ROOT, env=environment(), capture_output=True, text=True
        )
        if check.returncode != 0:
            raise CrossingError(f"signoff validate {config}: {check.stdout.strip()} {check.stderr.strip()}")
    except CrossingError as error:
        outcome.failures.append(str(error))
        return outcome

    rows = tomllib.loads(text)["spec"]
    for bench in BENCHES:
        progress(f"crossings: {crossing.name} {bench} started")
        run_bench(config, bench, crossing, rows, outcome)
    return outcome


# Report

def number(value: float) -> str:
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


def table_cell(text: str) -> str:
    return text.replace("|", "\\|").replace("\n", " ")


def limit_text(figure: Figure) -> str:
    unit = f" {figure.unit}" if figure.unit else ""
    if figure.minimum is not None and figure.maximum is not None:
        return f"{number(figure.minimum)} to {number(figure.maximum)}{unit}"
    if figure.minimum is not None:
        return f"at least {number(figure.minimum)}{unit}"
    if figure.maximum is not None:
        return f"at most {number(figure.maximum)}{unit}"
    return "none"


def status_text(figure: Figure) -> str:
    return f"{figure.status} (stretch)" if figure.stretch else figure.status


def revision() -> str:
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--", ".", f":!{REPORT}")
    return f"{commit} with uncommitted changes" if changes else commit


def summary(outcomes: list[Outcome]) -> list[str]:
    """One line per crossing with the judged figures and the trim code."""
    columns = [f"{figure.bench}.{figure.name}" for outcome in outcomes for figure in outcome.figures if figure.row]
    columns = list(dict.fromkeys([*columns, *SUMMARY_EXTRAS]))
    lines = [
        "## Summary",
        "",
        "A value marked missed is outside its limit. The full tables below give every figure with its limit.",
        "",
        "| Crossing | " + " | ".join(columns) + " |",
        "|---|" + "---|" * len(columns),
    ]
    for outcome in outcomes:
        entries = []
        for column in columns:
            found = [figure for figure in outcome.figures if f"{figure.bench}.{figure.name}" == column]
            texts = dict.fromkeys(
                number(figure.value) + (" missed" if figure.status == "missed" else "") for figure in found
            )
            entries.append(", ".join(texts) or ("failed" if outcome.failures else "none"))
        lines.append(f"| {outcome.crossing.name} | " + " | ".join(entries) + " |")
    return lines


def report(outcomes: list[Outcome], commit: str, date: str, seconds: float) -> str:
    lines = [
        "Generated by `make crossings` (nenwakefilter/crossings.py). Do not edit this file by hand.",
        "",
        "# Crossing runs",
        "",
        "The crossing runs take the trim benches of the one-channel and the two-tone top and the conveyor's "
        "follower (at the currents of both channels), slew and stability benches to corners that the specification does not sign. Each crossing changes the transistor "
        "corner, the supply, the temperature or the passives against the signed corners, and the trim bench "
        "searches the code at 27 °C and 0.5 V and then measures at the crossing's own temperature and supply. "
        "Every run goes through `signoff sim` with the configuration's netlists: the conveyor extracted from its layout, the bias cell and the capacitor slice from their schematics. "
        "A figure is judged against the specification's row for the same figure where that row covers the "
        "crossing's temperature and supply, and the mismatch rows are left out. These runs gate nothing.",
        "",
        f"The figures below come from commit {commit}, run on {date}. The {len(outcomes)} crossings took "
        f"{seconds:.0f} s with at most {WORKERS} simulations at a time. You run them again with `make crossings`.",
        "",
        "## Crossings",
        "",
        "| Crossing | Transistors | VDD | Temperature | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        crossing = outcome.crossing
        lines.append(
            f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} V | {crossing.temp:g} °C "
            f"| {crossing.res} | {crossing.cap} | {crossing.hbt} |"
        )
    lines += ["", *summary(outcomes), "", "## Figures"]
    for outcome in outcomes:
        crossing = outcome.crossing
        lines += [
            "",
            f"### {crossing.name}",
            "",
            f"{crossing.process} transistors at {crossing.vdd:g} V and {crossing.temp:g} °C with {crossing.passives()}.",
            "",
            "| Figure | Value | Limit | Row | Status |",
            "|---|---|---|---|---|",
        ]
        for figure in outcome.figures:
            unit = f" {figure.unit}" if figure.unit else ""
            lines.append(
                f"| {figure.bench}.{figure.name} | {number(figure.value)}{unit} | {limit_text(figure)} "
                f"| {figure.row} | {status_text(figure)} |"
            )
        for failure in outcome.failures:
            lines.append(f"| run failed | {table_cell(failure)} | | | failed |")
        if outcome.notes:
            lines += [""] + [f"- {note}" for note in outcome.notes]

    misses = [(outcome.crossing, figure) for outcome in outcomes for figure in outcome.figures if figure.status == "missed"]
    lines += ["", "## Misses", ""]
    if misses:
        for crossing, figure in misses:
            unit = f" {figure.unit}" if figure.unit else ""
            stretch = ", a stretch row" if figure.stretch else ""
            lines.append(
                f"- {crossing.name}: {figure.bench}.{figure.name} is {number(figure.value)}{unit} against "
                f"{limit_text(figure)} (row {figure.row}{stretch})."
            )
    else:
        lines.append("No figure missed its limit.")

    failures = [(outcome.crossing, failure) for outcome in outcomes for failure in outcome.failures]
    if failures:
        lines += ["", "## Failed runs", ""]
        lines += [f"- {crossing.name}, {failure}" for crossing, failure in failures]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m nenwakefilter.crossings",
        description="Run the trim, trim_2k, follower, follower_2k, slew and stability benches at the crossing corners.",
    )
    parser.add_argument("--crossing", action="append", metavar="NAME", help="run only this crossing (repeatable)")
    parser.add_argument("--output", default=str(REPORT), metavar="FILE", help=f"report file (default: {REPORT})")
    options = parser.parse_args(argv)

    # Refuse to start without the tools
    for tool in ("signoff", "ngspice", "git"):
        if shutil.which(tool) is None:
            print(f"crossings: {tool} is not on PATH", file=sys.stderr)
            return 1
    crossings = [crossing for crossing in CROSSINGS if not options.crossing or crossing.name in options.crossing]
    unknown = set(options.crossing or []) - {crossing.name for crossing in CROSSINGS}
    if unknown:
        print(f"crossings: no crossing {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    try:
        project = load(CONFIG)
        limits = load(LIMITS)
        project_benches(project)
        commit = revision()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)

    # Run three crossings at a time, the benches of one crossing in turn
    started = time.monotonic()
    progress(f"crossings: {len(crossings)} crossings, {WORKERS} at a time, commit {commit}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda crossing: run_crossing(crossing, project, limits), crossings))
    seconds = time.monotonic() - started

    output = ROOT / options.output
    output.write_text(report(outcomes, commit, datetime.date.today().isoformat(), seconds))
    misses = sum(figure.status == "missed" for outcome in outcomes for figure in outcome.figures)
    failures = sum(len(outcome.failures) for outcome in outcomes)
    progress(f"crossings: wrote {options.output}, {misses} misses, {failures} failed runs, took {seconds:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
