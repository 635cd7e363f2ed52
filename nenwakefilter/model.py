# Verilog-A model of the channel against the transistors

import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import NenwakeFilterError
from .measure import BandPass
from .slew import LOAD_FARAD
from .slew import measure as measure_slew
from .spice import (
    BIAS_CURRENT,
    SOURCE_RESISTANCE,
    TONE_HZ,
    TRIM_BITS,
    Condition,
    Ngspice,
    Script,
    SetupError,
    SimulationError,
    bit_levels,
    number,
    progress,
    resolve_includes,
    rewrite_header,
    run_command,
    write_deck,
)
from .trim import add_sweep, arguments, read_response, search
from .waveform import Table, WaveformError

SOURCE = Path(__file__).resolve().parents[1] / "model" / "nenwakefilter.va"
COMPILED = "nenwakefilter.osdi"
LOW_HZ = 100.0
HIGH_HZ = TONE_HZ
BLOCK_SWEEP = f"ac lin 3 {LOW_HZ:g} {HIGH_HZ:g}"
BLOCK_NOISE = "dec 10 1k 10k"
CHANNEL_NOISE = "dec 50 1k 10k"
SENSE_GAIN = 1e6
CONDUCTANCE_FLOOR = 1e-4
CONVEYORS = ("a", "b")
RESISTORS = ("1", "2")
LOAD_NODES = ("OUT", "LP", "IN", "XA", "XB")
EXCITATIONS = {
    "y": ["vy_a", "vy_b", "vrd_1", "vrd_2", *[f"vload_{node.lower()}" for node in LOAD_NODES]],
    "x": ["ix_a", "ix_b"],
    "z": ["vz_a", "vz_b"],
}

# Channel elements that the model's equations stand for, as ip/channel.spice connects them
TOPOLOGY = {
    "XR1": (("IN", "XA", "VSS"), "rhigh"),
    "XR2": (("OUT", "XB", "VSS"), "rhigh"),
    "XA": (("VDD", "VSS", "IBA", "LP", "XA", "OUT"), "ccii"),
    "XB": (("VDD", "VSS", "IBB", "VCM", "XB", "LP"), "ccii"),
}
LOAD_MODELS = ("capbank", "cparasitic")
LOAD_SUPPLIES = ("VDD", "VSS", *[f"T{bit}" for bit in range(TRIM_BITS)])


class ModelError(NenwakeFilterError):
    """A block measurement that gives no usable model parameter."""


# Channel netlist

@dataclass
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: str


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def channel_elements(text: str) -> dict[str, Element]:
    """Elements of the subcircuit channel, by upper-case instance name."""
    elements: dict[str, Element] = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "channel"
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise ModelError(f"channel holds {words[0]}, which is not a subcircuit instance the model knows")
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise ModelError(f"cannot read the channel line: {line}")
        parameters = " ".join(word for word in words[1:] if "=" in word)
        elements[words[0].upper()] = Element(words[0].upper(), tuple(name.upper() for name in names[:-1]), names[-1].lower(), parameters)
    if not elements:
        raise ModelError("no subcircuit channel in the included netlists")
    return elements


def check_topology(elements: dict[str, Element]) -> dict[str, list[Element]]:
    """Compare the channel with the model's equations and return the loads on each node."""
    for name, (nodes, model) in TOPOLOGY.items():
        element = elements.get(name)
        if element is None:
            raise ModelError(f"channel has no {name}")
        if element.nodes != nodes or element.model != model:
            raise ModelError(
                f"channel connects {name} as {' '.join(element.nodes)} {element.model}, "
                f"the model expects {' '.join(nodes)} {model}"
            )

    loads: dict[str, list[Element]] = {node: [] for node in LOAD_NODES}
    for element in elements.values():
        if element.name in TOPOLOGY:
            continue
        node = element.nodes[0] if element.nodes else ""
        if element.model not in LOAD_MODELS or node not in loads:
            raise ModelError(f"the model has no equation for {element.name} ({' '.join(element.nodes)} {element.model})")
        others = [other for other in element.nodes[1:] if other not in LOAD_SUPPLIES]
        if others:
            raise ModelError(f"{element.name} reaches {' '.join(others)} besides {node}")
        loads[node].append(element)
    return loads


def read_channel(includes: list[Path]) -> tuple[dict[str, Element], dict[str, list[Element]]]:
    for path in includes:
        text = path.read_text()
        if any(line.split()[:2] == [".subckt", "channel"] for line in (row.lower() for row in text.splitlines()) if line.strip()):
            elements = channel_elements(text)
            return elements, check_topology(elements)
    raise SetupError("no included netlist defines the subcircuit channel")


# Block testbenches

def deck_head(condition: Condition, title: str) -> list[str]:
    header = rewrite_header(condition.header.read_text())
    return [
        f"* {title}",
        f".param vdd={number(condition.vdd)}",
        f".temp {number(condition.temp)}",
        header.rstrip("\n"),
        f".include {condition.netlist}",
        "",
        "* Supply, mid-supply and bias reference",
        f"VVDD vdd 0 dc {number(condition.vdd)}",
        f"VVCM vcm 0 dc {number(condition.vdd / 2)}",
        f"IREF vdd ibias dc {BIAS_CURRENT:g}",
        "RREF vdd ibias 10g",
        "CREF vdd ibias 0.2p",
    ]


def block_deck(condition: Condition, elements: dict[str, Element], loads: dict[str, list[Element]], code: int) -> Path:
    lines = deck_head(condition, "nenwakefilter model block testbench")
    lines += [
        "XBIAS vdd 0 ibias iba ibb iba_spare ibb_spare vcm_bias bias",
        "",
        "* Trim bits at the picked code",
    ]
    for bit, level in enumerate(bit_levels(code, condition.vdd)):
        lines += [f"VT{bit} tdrive{bit} 0 dc {number(level)}", f"RT{bit} tdrive{bit} t{bit} 10k"]

    # Each conveyor: Y driven, X into its filter resistor through a sense source, Z held at VCM
    for conveyor, resistor in (("a", "XR1"), ("b", "XR2")):
        lines += [
            "",
            f"* CCII {conveyor.upper()}",
            f"VY_{conveyor} y_{conveyor} vcm dc 0 ac 0",
            f"XC_{conveyor} vdd 0 ib{conveyor} y_{conveyor} x_{conveyor} z_{conveyor} ccii",
            f"VSX_{conveyor} x_{conveyor} xl_{conveyor} dc 0",
            f"XRL_{conveyor} xl_{conveyor} vcm 0 rhigh {elements[resistor].parameters}",
            f"IX_{conveyor} vcm xl_{conveyor} dc 0 ac 0",
            f"VZ_{conveyor} z_{conveyor} vcm dc 0 ac 0",
            f"HZ_{conveyor} zsense_{conveyor} 0 VZ_{conveyor} {SENSE_GAIN:g}",
        ]

    # Filter resistors alone, driven at one end and held at the other
    for resistor in RESISTORS:
        lines += [
            "",
            f"* R{resistor} alone",
            f"VRD_{resistor} rd_{resistor} vcm dc 0 ac 0",
            f"XR_{resistor} rd_{resistor} rs_{resistor} 0 rhigh {elements['XR' + resistor].parameters}",
            f"VRS_{resistor} rs_{resistor} vcm dc 0",
        ]

    # Banks and wire loads of each channel node
    mapping = {"VDD": "vdd", "VSS": "0", **{f"T{bit}": f"t{bit}" for bit in range(TRIM_BITS)}}
    for node in LOAD_NODES:
        test = f"load_{node.lower()}"
        lines += ["", f"* loads on {node}", f"VLOAD_{node.lower()} {test} vcm dc 0 ac 0"]
        for element in loads[node]:
            nodes = [test] + [mapping[other] for other in element.nodes[1:]]
            lines.append(f"X{node.lower()}_{element.name.lower()} {' '.join(nodes)} {element.model} {element.parameters}".rstrip())
    lines += [".end", ""]
    deck = condition.folder / "blocks.sp"
    deck.write_text("\n".join(lines))
    return deck


def block_vectors() -> dict[str, str]:
    """Complex quantities of the block testbench, each as its current out of a port or node voltage."""
    vectors = {}
    for conveyor in CONVEYORS:
        vectors[f"{conveyor}_vy"] = f"v(y_{conveyor})"
        vectors[f"{conveyor}_vx"] = f"v(x_{conveyor})"
        vectors[f"{conveyor}_vz"] = f"v(z_{conveyor})"
        vectors[f"{conveyor}_ix"] = f"i(vsx_{conveyor})"
        vectors[f"{conveyor}_iz"] = f"i(vz_{conveyor})"
        vectors[f"{conveyor}_iy"] = f"-i(vy_{conveyor})"
    for resistor in RESISTORS:
        vectors[f"r{resistor}_v"] = f"v(rd_{resistor})"
        vectors[f"r{resistor}_drive"] = f"-i(vrd_{resistor})"
        vectors[f"r{resistor}_through"] = f"i(vrs_{resistor})"
    for node in LOAD_NODES:
        vectors[f"load_{node.lower()}_v"] = f"v(load_{node.lower()})"
        vectors[f"load_{node.lower()}_i"] = f"-i(vload_{node.lower()})"
    return vectors


def block_script(condition: Condition) -> tuple[Script, dict[str, str]]:
    script = Script()
    script.set_temperature(condition.temp)
    vectors = block_vectors()
    columns = [f"{name}_{part}" for name in vectors for part in ("re", "im")]
    sources = [source for group in EXCITATIONS.values() for source in group]
    files = {}
    for excitation, driven in EXCITATIONS.items():
        for source in sources:
            script.add(f"alter @{source}[acmag] = {1 if source in driven else 0}")
        script.analysis(BLOCK_SWEEP)
        for name, expression in vectors.items():
            script.add(f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})")
        files[excitation] = f"blocks_{excitation}.dat"
        script.write(files[excitation], *columns)

    # Noise of each conveyor at X and at Z, referred to its Y source
    for source in sources:
        script.add(f"alter @{source}[acmag] = {1 if source in ('vy_a', 'vy_b') else 0}")
    for conveyor in CONVEYORS:
        for port, node in (("x", f"x_{conveyor}"), ("z", f"zsense_{conveyor}")):
            # A noise analysis leaves its totals plot current, the spectrum is the one before
            script.analysis(f"noise v({node}) vy_{conveyor} {BLOCK_NOISE}")
            script.add("setplot previous")
            files[f"noise_{port}_{conveyor}"] = f"blocks_noise_{port}_{conveyor}.dat"
            script.write(files[f"noise_{port}_{conveyor}"], "onoise_spectrum", "inoise_spectrum")
    return script, files


# Parameter extraction

@dataclass
class Conveyor:
    beta: float
    alpha: float
    rx: float
    tau: float
    cx: float
    cy: float
    rz: float
    cz: float
    rload: float


@dataclass
class Noise:
    white: float
    flicker: float

    def density(self, frequency: float) -> float:
        return self.white + self.flicker / frequency


def phasors(table: Table, frequency: float) -> dict[str, complex]:
    rows = np.nonzero(np.isclose(table.scale, frequency, rtol=1e-6))[0]
    if len(rows) != 1:
        raise ModelError(f"{table.path}: {len(rows)} rows at {frequency:g} Hz, one was expected")
    row = table.data[rows[0]]
    values = {}
    for index, name in enumerate(table.names[1:], start=1):
        if name.endswith("_re"):
            partner = name[:-3] + "_im"
            if partner not in table.names:
                raise ModelError(f"{table.path}: column {name} has no {partner}")
            values[name[:-3]] = complex(row[index], row[table.names.index(partner)])
    return values


def quantity(values: dict[str, complex], name: str, source: str) -> complex:
    if name not in values:
        raise ModelError(f"{source} has no column {name}")
    value = values[name]
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"{source}: {name} is not finite")
    return value


def positive(value: float, what: str) -> float:
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{what} is {value:.6g}, a positive value was expected")
    return value


def conveyor_parameters(runs: dict[str, Table], conveyor: str, follows_y: bool, resistance: float) -> Conveyor:
    """Port parameters of one conveyor from its Y-, X- and Z-driven runs at LOW_HZ and HIGH_HZ.

    The lag of the Z copy is taken in the conveyor's own role in the channel: from Y to Z with the
    filter resistor on X when its Y carries the signal, and from the X current to Z through the
    filter resistor of the given resistance when its Y sits at VCM.
    """
    label = f"CCII {conveyor.upper()}"
    low = 2 * math.pi * LOW_HZ
    high = 2 * math.pi * HIGH_HZ

    def get(run, frequency, name):
        return quantity(phasors(runs[run], frequency), f"{conveyor}_{name}", f"{runs[run].path}")

    # X resistance with Y held and X driven by a current
    rx = positive((-get("x", LOW_HZ, "vx") / get("x", LOW_HZ, "ix")).real, f"{label} Rx")

    # X capacitance whose current Z copies, Y and Z ports
    beta_y = positive((get("y", LOW_HZ, "iz") / get("y", LOW_HZ, "ix")).real, f"{label} beta from Y")
    vx = get("y", HIGH_HZ, "vx")
    cx = ((get("y", HIGH_HZ, "iz") / beta_y - get("y", HIGH_HZ, "ix")) / vx).imag / high
    cy = (get("y", HIGH_HZ, "iy") / get("y", HIGH_HZ, "vy")).imag / high
    admittance_low = -get("z", LOW_HZ, "iz") / get("z", LOW_HZ, "vz")
    admittance_high = -get("z", HIGH_HZ, "iz") / get("z", HIGH_HZ, "vz")
    rz = 1 / positive(admittance_low.real, f"{label} Z output conductance")
    cz = admittance_high.imag / high
    for name, value in (("Cx", cx), ("Cy", cy), ("Cz", cz)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{label} {name} is {value:.6g} F, not a capacitance")

    # Follower gain, the Rx drop of the stage current taken out
    stage = get("y", LOW_HZ, "ix") + 1j * low * cx * get("y", LOW_HZ, "vx")
    alpha = positive(((get("y", LOW_HZ, "vx") + rx * stage) / get("y", LOW_HZ, "vy")).real, f"{label} follower gain")
    rload = 1 / positive((get("y", LOW_HZ, "ix") / get("y", LOW_HZ, "vx")).real, f"{label} load conductance")

    if follows_y:
        # Y to Z: the model's X follows at once, so its lag holds the follower's delay
        beta = beta_y
        load = get("y", HIGH_HZ, "ix") / vx + 1j * high * cx
        undelayed = beta * alpha * get("y", HIGH_HZ, "vy") * load / (1 + rx * load)
        lag = undelayed / get("y", HIGH_HZ, "iz")
    else:
        # X current to Z through the filter resistor, the X impedance at HIGH_HZ included
        beta = positive((get("x", LOW_HZ, "iz") / get("x", LOW_HZ, "ix")).real, f"{label} beta from X")
        transfer = get("x", HIGH_HZ, "iz") / get("x", HIGH_HZ, "ix")
        impedance = -get("x", HIGH_HZ, "vx") / get("x", HIGH_HZ, "ix")
        lag = beta * (resistance + impedance) / (transfer * (1 + 1j * high * cx * rx) * (resistance + rx))
    phase = math.atan2(lag.imag, lag.real)
    if not 0 <= phase < math.pi / 2:
        raise ModelError(f"{label} Z copy phase at {HIGH_HZ:g} Hz is {math.degrees(-phase):.4g} degrees, not a lag")
    tau = math.tan(phase) / high
    return Conveyor(beta, alpha, rx, tau, cx, cy, rz, cz, rload)


def resistor_parameters(run: Table, resistor: str) -> tuple[float, float]:
    """Resistance and the capacitance at each end of one filter resistor."""
    low = phasors(run, LOW_HZ)
    high = phasors(run, HIGH_HZ)
    source = str(run.path)
    resistance = 1 / positive(
        (quantity(low, f"r{resistor}_through", source) / quantity(low, f"r{resistor}_v", source)).real, f"R{resistor} conductance"
    )
    ends = (quantity(high, f"r{resistor}_drive", source) - quantity(high, f"r{resistor}_through", source)) / quantity(
        high, f"r{resistor}_v", source
    )
    capacitance = ends.imag / (2 * math.pi * HIGH_HZ)
    if not capacitance >= 0:
        raise ModelError(f"R{resistor} end capacitance is {capacitance:.6g} F")
    return resistance, capacitance


def load_parameters(run: Table, node: str) -> tuple[float, float]:
    """Capacitance and conductance of one node's loads at HIGH_HZ."""
    high = phasors(run, HIGH_HZ)
    source = str(run.path)
    name = node.lower()
    admittance = quantity(high, f"load_{name}_i", source) / quantity(high, f"load_{name}_v", source)
    capacitance = admittance.imag / (2 * math.pi * HIGH_HZ)

    # Take a conductance within the solver's noise of zero as zero
    conductance = admittance.real
    if -CONDUCTANCE_FLOOR * admittance.imag < conductance < 0:
        conductance = 0.0
    if not capacitance >= 0 or not conductance >= 0:
        raise ModelError(f"the loads on {node} give {capacitance:.6g} F and {admittance.real:.6g} S")
    return capacitance, conductance


def fit_noise(frequency, density) -> Noise:
    """White and 1/f parts of a power spectral density, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(density):
        raise ModelError("a noise fit needs at least three points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(frequency > 0)):
        raise ModelError("the noise density holds negative or non-finite values")
    if not np.any(density > 0):
        return Noise(0.0, 0.0)

    # Fit both parts, then refit with one part alone if the other comes out negative
    weight = 1 / np.maximum(density, density.max() * 1e-6)
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white < 0 or flicker < 0:
        column = 1 if white < 0 else 0
        (alone,), *_ = np.linalg.lstsq(basis[:, [column]], np.ones_like(frequency), rcond=None)
        white, flicker = (0.0, max(alone, 0.0)) if column == 1 else (max(alone, 0.0), 0.0)
    return Noise(float(white), float(flicker))


def conveyor_noise(x_table: Table, z_table: Table, conveyor: Conveyor) -> tuple[Noise, Noise]:
    """Follower voltage noise at the lag's input and the Z current noise that the X current does not explain."""
    for table in (x_table, z_table):
        if table.names[1:] != ["onoise_spectrum", "inoise_spectrum"]:
            raise ModelError(f"{table.path}: columns {' '.join(table.names)} are not a noise spectrum")
    if len(x_table.scale) != len(z_table.scale) or not np.allclose(x_table.scale, z_table.scale, rtol=1e-9):
        raise ModelError(f"{x_table.path} and {z_table.path} have different frequencies")
    frequency = x_table.scale
    follower = (x_table.column("inoise_spectrum") * conveyor.alpha) ** 2
    at_x = x_table.column("onoise_spectrum") ** 2
    at_z = (z_table.column("onoise_spectrum") / SENSE_GAIN) ** 2
    excess = np.maximum(at_z - (conveyor.beta / conveyor.rload) ** 2 * at_x, 0.0)
    return fit_noise(frequency, follower), fit_noise(frequency, excess)


def slew_currents(figures: dict[str, float], conveyor: str, cx: float) -> tuple[float, float]:
    """Push and pull limits of the X stage from the edge currents into the slew load."""
    push = positive(figures[f"push_edge_peak_{conveyor}_na"] * 1e-9, f"CCII {conveyor.upper()} push current")
    pull = positive(figures[f"pull_edge_peak_{conveyor}_na"] * 1e-9, f"CCII {conveyor.upper()} pull current")

    # The stage also charges its own X capacitance during an edge
    scale = 1 + cx / LOAD_FARAD
    return push * scale, pull * scale


def f0_error_pct(model_hz: float, transistors_hz: float) -> float:
    positive(transistors_hz, "f0 of the transistors")
    positive(model_hz, "f0 of the model")
    return abs(model_hz / transistors_hz - 1) * 100


# Model

def compile_model(folder: Path) -> Path:
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise SetupError("openvaf is not on PATH")
    if not SOURCE.is_file():
        raise SetupError(f"{SOURCE} is missing")
    target = folder / COMPILED
    target.unlink(missing_ok=True)
    progress(f"compiling {SOURCE.name}")
    result = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SetupError(f"openvaf failed on {SOURCE}: {(result.stderr or result.stdout).strip()}")
    return target


def model_parameters(resistors, loads, conveyors, limits, noises) -> dict[str, dict[str, float]]:
    """Instance parameters of the channel module and of each conveyor module."""
    channel = {
        "r1": resistors["1"][0],
        "r2": resistors["2"][0],
        "cr1": resistors["1"][1],
        "cr2": resistors["2"][1],
        "c1": loads["OUT"][0],
        "g1": loads["OUT"][1],
        "c2": loads["LP"][0],
        "g2": loads["LP"][1],
        "cin": loads["IN"][0],
        "cxa": loads["XA"][0],
        "cxb": loads["XB"][0],
    }
    single = {}
    for name in CONVEYORS:
        conveyor = conveyors[name]
        follower, z = noises[name]
        push, pull = limits[name]
        channel |= {
            f"beta_{name}": conveyor.beta,
            f"rx_{name}": conveyor.rx,
            f"tau_{name}": conveyor.tau,
            f"cx_{name}": conveyor.cx,
            f"rz_{name}": conveyor.rz,
            f"cz_{name}": conveyor.cz,
            f"ipush_{name}": push,
            f"ipull_{name}": pull,
            f"sv_{name}": follower.white,
            f"kv_{name}": follower.flicker,
            f"si_{name}": z.white,
            f"ki_{name}": z.flicker,
        }
        single[name] = {
            "beta": conveyor.beta,
            "alpha": conveyor.alpha,
            "rx": conveyor.rx,
            "tau": conveyor.tau,
            "cx": conveyor.cx,
            "cy": conveyor.cy,
            "rz": conveyor.rz,
            "cz": conveyor.cz,
            "ipush": push,
            "ipull": pull,
        }
    channel |= {"alpha_a": conveyors["a"].alpha, "cy_a": conveyors["a"].cy}
    return {"channel": channel, **single}


def model_line(name: str, module: str, parameters: dict[str, float]) -> list[str]:
    return [f".model {name} {module}", *[f"+ {key}={number(value)}" for key, value in parameters.items()]]


def osdi_control(osdi: Path) -> list[str]:
    # The model must be loaded before the netlist is read, hence pre_osdi
    return [".control", f"pre_osdi {osdi}", ".endc"]


def channel_model_deck(condition: Condition, osdi: Path, parameters: dict[str, float]) -> Path:
    lines = [
        "* nenwakefilter model channel testbench",
        *model_line("channel", "nenwakefilter", parameters),
        "",
        "* Supply, signal source and load",
        f"VVDD vdd 0 dc {number(condition.vdd)}",
        f"VSRC src 0 dc {number(condition.vdd / 2)} ac 1",
        f"RSRC src in {SOURCE_RESISTANCE:g}",
        f"CLOAD out 0 {condition.cload:g}" if condition.cload > 0 else "* OUT unloaded",
        "NDUT vdd 0 in out vcm channel",
        *osdi_control(osdi),
        ".end",
        "",
    ]
    deck = condition.folder / "channel_model.sp"
    deck.write_text("\n".join(lines))
    return deck


# Slew testbench, as benches/slew.sp

SLEW_ORDERS = (("up", -1), ("down", +1))


def slew_lines(condition: Condition, instance) -> list[str]:
    """100 mV steps into 10 pF in both edge orders, one conveyor of each bias per order."""
    half = condition.vdd / 2
    lines = []
    for order, sign in SLEW_ORDERS:
        start, stop = half + sign * 0.05, half - sign * 0.05
        lines.append(
            f"VY_{order} ys_{order} 0 dc {number(start)} pulse({number(start)} {number(stop)} 100u 1u 1u 300u 1)"
        )
    for order, _ in SLEW_ORDERS:
        for conveyor in CONVEYORS:
            tag = f"{order}_{conveyor}"
            lines += [
                f"RY_{tag} ys_{order} y_{tag} 20k",
                instance(tag, conveyor, f"y_{tag}", f"x_{tag}", f"z_{tag}"),
                f"CX_{tag} x_{tag} cx_{tag} 10p",
                f"VCX_{tag} cx_{tag} 0 0",
                f"CZ_{tag} z_{tag} 0 10p",
            ]
    return lines


def slew_script(name: str, temp: float) -> Script:
    script = Script()
    script.set_temperature(temp)
    script.add("option method=gear", "option reltol=1e-4")
    script.analysis("tran 0.1u 700u 0 0.2u")
    vectors = []
    for order, _ in SLEW_ORDERS:
        for conveyor in CONVEYORS:
            tag = f"{order}_{conveyor}"
            script.add(f"let load_{tag} = i(vcx_{tag})")
            vectors += [f"v(y_{tag})", f"v(x_{tag})", f"load_{tag}"]
    script.write(name, *vectors)
    return script


def transistor_slew_deck(condition: Condition, elements: dict[str, Element]) -> Path:
    # Z returns to VCM through R1, as in the slew deck
    bias = {"up_a": "iba0", "down_a": "iba1", "up_b": "ibb0", "down_b": "ibb1"}

    def instance(tag, conveyor, y, x, z):
        return f"XS_{tag} vdd 0 {bias[tag]} {y} {x} {z} ccii\nXRZ_{tag} {z} vcm 0 rhigh {elements['XR1'].parameters}"

    lines = deck_head(condition, "nenwakefilter model slew testbench, transistors")
    lines += ["XBIAS vdd 0 ibias iba0 ibb0 iba1 ibb1 vcm_bias bias", ""]
    lines += slew_lines(condition, instance)
    lines += [".end", ""]
    deck = condition.folder / "slew_transistors.sp"
    deck.write_text("\n".join(lines))
    return deck


def model_slew_deck(condition: Condition, osdi: Path, parameters: dict[str, dict[str, float]], rload: float) -> Path:
    def instance(tag, conveyor, y, x, z):
        return f"NS_{tag} vdd 0 {y} {x} {z} ccii_{conveyor}\nRZ_{tag} {z} vcm {number(rload)}"

    lines = ["* nenwakefilter model slew testbench, model"]
    for conveyor in CONVEYORS:
        lines += model_line(f"ccii_{conveyor}", "nenwakefilter_ccii", parameters[conveyor])
    lines += [
        "",
        f"VVDD vdd 0 dc {number(condition.vdd)}",
        f"VVCM vcm 0 dc {number(condition.vdd / 2)}",
        *slew_lines(condition, instance),
        *osdi_control(osdi),
        ".end",
        "",
    ]
    deck = condition.folder / "slew_model.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_slew(deck: Path, name: str, temp: float) -> dict[str, float]:
    with Ngspice(deck, deck.with_suffix(".log")) as simulator:
        simulator.run(slew_script(f"{name}.dat", temp))
    try:
        return dict(measure_slew(deck.parent / f"{name}.dat"))
    except WaveformError as error:
        raise SimulationError(f"{name}.dat: {error}") from None


# Channel response and noise

def noise_total(simulator: Ngspice, name: str) -> float:
    table = simulator.table(name, minimum_rows=1)
    if set(table.names) != {"onoise_total"}:
        raise SimulationError(f"{name} holds {' '.join(table.names)}, not onoise_total")
    value = float(table.data[-1, -1])
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"{name}: output noise is {value:g}")
    return value


def add_noise(script: Script, name: str) -> None:
    script.analysis(f"noise v(out) vsrc {CHANNEL_NOISE}")
    script.write(name, "onoise_total")


def transistor_channel(condition: Condition, includes: list[Path]) -> tuple[int, BandPass, float]:
    deck = write_deck(condition, includes, "channel_transistors.sp", "nenwakefilter model testbench, transistors")
    with Ngspice(deck, condition.folder / "channel_transistors.log") as simulator:
        code, results = search(simulator, full=True)

        # Measure response and noise on one alignment, or on the search's at the search point
        script = Script()
        script.set_temperature(condition.temp)
        script.set_supply(condition.vdd, code)
        if not condition.is_search_point:
            script.align_input(0.0, "condition_dc.dat")
            add_sweep(script, "condition_ac.dat")
        add_noise(script, "noise_transistors.dat")
        progress(f"response and output noise of the transistors with code {code} at {condition.temp:g} C and {condition.vdd:g} V")
        simulator.run(script)
        if condition.is_search_point:
            response = results[code]
        else:
            simulator.check_input("condition_dc.dat", 0.0)
            response = read_response(simulator, "condition_ac.dat")
        noise = noise_total(simulator, "noise_transistors.dat")
    return code, response, noise


def model_channel(condition: Condition, osdi: Path, parameters: dict[str, float]) -> tuple[BandPass, float]:
    deck = channel_model_deck(condition, osdi, parameters)
    with Ngspice(deck, condition.folder / "channel_model.log") as simulator:
        script = Script()
        script.set_temperature(condition.temp)
        script.align_input(0.0, "model_dc.dat")
        add_sweep(script, "model_ac.dat")
        add_noise(script, "noise_model.dat")
        progress(f"model channel at {condition.temp:g} C and {condition.vdd:g} V")
        simulator.run(script)
        simulator.check_input("model_dc.dat", 0.0)
        response = read_response(simulator, "model_ac.dat")
        noise = noise_total(simulator, "noise_model.dat")
    return response, noise


def blocks(condition: Condition, elements, loads, code: int):
    deck = block_deck(condition, elements, loads, code)
    script, files = block_script(condition)
    progress(f"block simulations with code {code} at {condition.temp:g} C and {condition.vdd:g} V")
    with Ngspice(deck, condition.folder / "blocks.log") as simulator:
        simulator.run(script)
        tables = {key: simulator.table(name, minimum_rows=3) for key, name in files.items()}
    runs = {key: tables[key] for key in EXCITATIONS}

    resistors = {resistor: resistor_parameters(runs["y"], resistor) for resistor in RESISTORS}
    node_loads = {node: load_parameters(runs["y"], node) for node in LOAD_NODES}
    conveyors = {
        "a": conveyor_parameters(runs, "a", True, resistors["1"][0]),
        "b": conveyor_parameters(runs, "b", False, resistors["2"][0]),
    }
    noises = {
        name: conveyor_noise(tables[f"noise_x_{name}"], tables[f"noise_z_{name}"], conveyors[name]) for name in CONVEYORS
    }
    return resistors, node_loads, conveyors, noises


def run(condition: Condition, includes: list[Path]) -> list[tuple[str, float]]:
    elements, loads = read_channel(includes)
    osdi = compile_model(condition.folder)

    # Transistors: code at the search point, response and noise at the condition
    code, transistors, noise_transistors = transistor_channel(condition, includes)

    # Blocks at the condition with that code
    resistors, node_loads, conveyors, noises = blocks(condition, elements, loads, code)
    progress("slew of the transistor conveyors")
    slew_transistors = run_slew(transistor_slew_deck(condition, elements), "slew_transistors", condition.temp)
    limits = {name: slew_currents(slew_transistors, name, conveyors[name].cx) for name in CONVEYORS}
    parameters = model_parameters(resistors, node_loads, conveyors, limits, noises)

    # Model: channel and slew
    model, noise_model = model_channel(condition, osdi, parameters["channel"])
    progress("slew of the model conveyors")
    slew_model = run_slew(model_slew_deck(condition, osdi, parameters, resistors["1"][0]), "slew_model", condition.temp)

    error = f0_error_pct(model.f0_hz, transistors.f0_hz)
    progress(f"f0 {model.f0_hz:.1f} Hz (model) against {transistors.f0_hz:.1f} Hz (transistors), {error:.3f} %")
    figures = [
        ("f0_error_pct", error),
        ("code", int(code)),
        ("f0_model_hz", model.f0_hz),
        ("f0_transistors_hz", transistors.f0_hz),
        ("q_model", model.q),
        ("q_transistors", transistors.q),
        ("gain_model_db", model.gain_db),
        ("gain_transistors_db", transistors.gain_db),
        ("sr_ratio_model", slew_model["sr_ratio"]),
        ("sr_ratio_transistors", slew_transistors["sr_ratio"]),
        ("noise_model_uvrms", noise_model * 1e6),
        ("noise_transistors_uvrms", noise_transistors * 1e6),
        ("r1_mohm", resistors["1"][0] / 1e6),
        ("r2_mohm", resistors["2"][0] / 1e6),
        ("c1_pf", node_loads["OUT"][0] * 1e12),
        ("c2_pf", node_loads["LP"][0] * 1e12),
    ]
    for name in CONVEYORS:
        conveyor = conveyors[name]
        follower, z = noises[name]
        push, pull = limits[name]
        figures += [
            (f"beta_{name}", conveyor.beta),
            (f"alpha_{name}", conveyor.alpha),
            (f"rx_{name}_kohm", conveyor.rx / 1e3),
            (f"tau_{name}_us", conveyor.tau * 1e6),
            (f"cx_{name}_ff", conveyor.cx * 1e15),
            (f"cy_{name}_ff", conveyor.cy * 1e15),
            (f"rz_{name}_mohm", conveyor.rz / 1e6),
            (f"cz_{name}_ff", conveyor.cz * 1e15),
            (f"ipush_{name}_na", push * 1e9),
            (f"ipull_{name}_na", pull * 1e9),
            (f"en_{name}_nv_1khz", math.sqrt(follower.density(1e3)) * 1e9),
            (f"en_{name}_nv_10khz", math.sqrt(follower.density(1e4)) * 1e9),
            (f"in_z_{name}_fa_1khz", math.sqrt(z.density(1e3)) * 1e15),
        ]
    return figures


def main(argv=None) -> int:
    options = arguments("model", "Extract the model's parameters from block simulations and compare it with the transistors.", argv)
    return run_command("model", lambda: run(Condition.from_environment(), resolve_includes(options.include)))


if __name__ == "__main__":
    sys.exit(main())
