# Verilog-A model of the channel against the transistors

import math
import shutil
import subprocess
import sys
from collections.abc import Callable
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import NenwakeFilterError
from .measure import BandPass
from .slew import LOAD_FARAD
from .slew import measure as measure_slew
from .spice import (
    BIAS_CURRENT,
    DEFAULT_INCLUDES,
    ONE_CHANNEL,
    SOURCE_RESISTANCE,
    TONE_HZ,
    TRIM_BITS,
    Condition,
    Ngspice,
    Script,
    SetupError,
    SimulationError,
    Top,
    bit_levels,
    number,
    progress,
    resolve_includes,
    rewrite_header,
    run_command,
    write_deck,
)
from .trim import CHANNEL_4K, Channel, add_sweep, arguments, read_response, response_figures, search, sweep_at_condition
from .waveform import Table, WaveformError

SOURCE = Path(__file__).resolve().parents[1] / "model" / "nenwakefilter.va"
COMPILED = "nenwakefilter.osdi"
LOW_HZ = 100.0
HIGH_HZ = TONE_HZ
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

# Conveyor ports and filter resistor ends that the model's equations stand for, as ip/channel.spice connects them
TOPOLOGY = {
    "XA": ("VDD", "VSS", "IBA", "LP", "XA", "OUT"),
    "XB": ("VDD", "VSS", "IBB", "VCM", "XB", "LP"),
}
RESISTOR_ENDS = {"1": ("IN", "XA"), "2": ("OUT", "XB")}
LOAD_MODELS = ("capbank", "cparasitic")
LOAD_SUPPLIES = ("VDD", "VSS", *[f"T{bit}" for bit in range(TRIM_BITS)])
TOPOLOGY_NODES = ("VDD", "VSS", "IN", "OUT", "VCM", "IBA", "IBB", "LP", "XA", "XB")
BIAS_PORTS = ("IBA0", "IBB0", "IBA1", "IBB1")


class ModelError(NenwakeFilterError):
    """A block measurement that gives no usable model parameter."""


def search_one(simulator: Ngspice) -> tuple[tuple[int, ...], dict[int, BandPass]]:
    code, results = search(simulator, full=True)
    return (code,), results


@dataclass(frozen=True)
class ModelBench:
    """One channel of a top as the model bench simulates it, in its top and in its blocks."""

    name: str
    subckt: str
    includes: tuple[str, ...]
    top: Top
    channel: Channel
    search: Callable[[Ngspice], tuple[tuple[int, ...], dict[int, BandPass]]]
    bias_pins: tuple[str, str]
    slew_pins: dict[str, tuple[str, str]]
    slew_own_bias: bool
    resistors: dict[str, tuple[str, ...]]
    tone_hz: float
    noise_band: tuple[float, float]
    held: dict[str, Channel] = field(default_factory=dict)
    conveyor: str = "ccii"

    @property
    def block_sweep(self) -> str:
        return f"ac lin 3 {LOW_HZ:g} {self.tone_hz:g}"

    @property
    def block_noise(self) -> str:
        return f"dec 10 {self.noise_band[0]:g} {self.noise_band[1]:g}"

    @property
    def channel_noise(self) -> str:
        return f"dec 50 {self.noise_band[0]:g} {self.noise_band[1]:g}"


# Both slew orders run at the 4 kHz currents, so each order takes a bias cell of its own
MODEL_4K = ModelBench(
    name="model",
    subckt="channel",
    includes=DEFAULT_INCLUDES,
    top=ONE_CHANNEL,
    channel=CHANNEL_4K,
    search=search_one,
    bias_pins=("IBA0", "IBB0"),
    slew_pins={"up": ("IBA0", "IBB0"), "down": ("IBA0", "IBB0")},
    slew_own_bias=True,
    resistors={"1": ("XR1",), "2": ("XR2",)},
    tone_hz=TONE_HZ,
    noise_band=(1e3, 1e4),
)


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


def channel_elements(text: str, subckt: str = "channel") -> dict[str, Element]:
    """Elements of one channel subcircuit, by upper-case instance name."""
    elements: dict[str, Element] = {}
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise ModelError(f"{subckt} holds {words[0]}, which is not a subcircuit instance the model knows")
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise ModelError(f"cannot read the {subckt} line: {line}")
        parameters = " ".join(word for word in words[1:] if "=" in word)
        elements[words[0].upper()] = Element(words[0].upper(), tuple(name.upper() for name in names[:-1]), names[-1].lower(), parameters)
    if not elements:
        raise ModelError(f"no subcircuit {subckt} in the included netlists")
    return elements


def resistor_chain(elements: dict[str, Element], resistor: str, names: tuple[str, ...]) -> list[str]:
    """Check that the named rhigh segments run in order between the ends of one filter resistor, and
    return the nodes between them."""
    start, end = RESISTOR_ENDS[resistor]
    node = start
    inner = []
    for index, name in enumerate(names):
        element = elements.get(name)
        if element is None:
            raise ModelError(f"channel has no {name}")
        last = index == len(names) - 1
        connected = element.model == "rhigh" and len(element.nodes) == 3 and element.nodes[0] == node and element.nodes[2] == "VSS"
        after = element.nodes[1] if connected else ""
        if last:
            connected = connected and after == end
        else:
            connected = connected and after not in (*TOPOLOGY_NODES, *LOAD_SUPPLIES, *inner)
        if not connected:
            expected = f"{node} {end if last else 'a node of its own'} VSS rhigh"
            raise ModelError(
                f"channel connects {name} as {' '.join(element.nodes)} {element.model}, "
                f"R{resistor} expects {expected}"
            )
        if not last:
            inner.append(after)
        node = after
    return inner


def check_topology(elements: dict[str, Element], bench: ModelBench = MODEL_4K) -> dict[str, list[Element]]:
    """Compare the channel with the model's equations and return the loads on each node, those between
    resistor segments included."""
    inner = [node for resistor, names in bench.resistors.items() for node in resistor_chain(elements, resistor, names)]
    for name, nodes in TOPOLOGY.items():
        element = elements.get(name)
        if element is None:
            raise ModelError(f"channel has no {name}")
        if element.nodes != nodes or element.model != bench.conveyor:
            raise ModelError(
                f"channel connects {name} as {' '.join(element.nodes)} {element.model}, "
                f"the model expects {' '.join(nodes)} {bench.conveyor}"
            )
    segments = {name for names in bench.resistors.values() for name in names}

    loads: dict[str, list[Element]] = {node: [] for node in (*LOAD_NODES, *inner)}
    for element in elements.values():
        if element.name in TOPOLOGY or element.name in segments:
            continue
        node = element.nodes[0] if element.nodes else ""
        if element.model not in LOAD_MODELS or node not in loads:
            raise ModelError(f"the model has no equation for {element.name} ({' '.join(element.nodes)} {element.model})")
        others = [other for other in element.nodes[1:] if other not in LOAD_SUPPLIES]
        if others:
            raise ModelError(f"{element.name} reaches {' '.join(others)} besides {node}")
        loads[node].append(element)
    return loads


def read_channel(includes: list[Path], bench: ModelBench = MODEL_4K) -> tuple[dict[str, Element], dict[str, list[Element]]]:
    for path in includes:
        text = path.read_text()
        if any(line.split()[:2] == [".subckt", bench.subckt] for line in (row.lower() for row in text.splitlines()) if line.strip()):
            elements = channel_elements(text, bench.subckt)
            return elements, check_topology(elements, bench)
    raise SetupError(f"no included netlist defines the subcircuit {bench.subckt}")


# Block testbenches

def deck_head(
    condition: Condition, title: str, references: tuple[str, ...] = ("",), options: tuple[str, ...] = ()
) -> list[str]:
    header = rewrite_header(condition.header.read_text())
    lines = [
        f"* {title}",
        f".param vdd={number(condition.vdd)}",
        f".temp {number(condition.temp)}",
        header.rstrip("\n"),
        f".include {condition.netlist}",
        *[f".option {option}" for option in options],
        "",
        "* Supply, mid-supply and bias reference",
        f"VVDD vdd 0 dc {number(condition.vdd)}",
        f"VVCM vcm 0 dc {number(condition.vdd / 2)}",
    ]
    for suffix in references:
        lines += [
            f"IREF{suffix} vdd ibias{suffix} dc {BIAS_CURRENT:g}",
            f"RREF{suffix} vdd ibias{suffix} 10g",
            f"CREF{suffix} vdd ibias{suffix} 0.2p",
        ]
    return lines


def bias_line(suffix: str, nets: dict[str, str]) -> str:
    """A bias cell whose named ports drive the given nets, the others left open."""
    unknown = set(nets) - set(BIAS_PORTS)
    if unknown:
        raise SetupError(f"the bias cell has no port {' '.join(sorted(unknown))}")
    ports = [nets.get(port, f"{port.lower()[:3]}_spare") + suffix for port in BIAS_PORTS]
    return f"XBIAS{suffix} vdd 0 ibias{suffix} {' '.join(ports)} vcm_bias{suffix} bias"


def deck_node(mapping: dict[str, str], node: str, owner: str) -> str:
    if node not in mapping:
        raise ModelError(f"{owner} reaches {node}, which its block testbench does not drive")
    return mapping[node]


def chain_lines(
    name: str, start: str, end: str, segments: list[Element], loads: dict[str, list[Element]], mapping: dict[str, str]
) -> list[str]:
    """A filter resistor between two testbench nodes, segment by segment, with the loads between them."""
    lines = []
    node = start
    for index, segment in enumerate(segments):
        last = index == len(segments) - 1
        label = name if len(segments) == 1 else f"{name}_{index + 1}"
        after = end if last else f"{name.lower()}_m{index + 1}"
        lines.append(f"{label} {node} {after} 0 rhigh {segment.parameters}")
        if not last:
            for element in loads[segment.nodes[1]]:
                nodes = [after] + [deck_node(mapping, other, element.name) for other in element.nodes[1:]]
                lines.append(f"{label}_{element.name.lower()} {' '.join(nodes)} {element.model} {element.parameters}".rstrip())
        node = after
    return lines


def block_deck(
    condition: Condition,
    elements: dict[str, Element],
    loads: dict[str, list[Element]],
    code: int,
    bench: ModelBench = MODEL_4K,
) -> Path:
    lines = deck_head(condition, "nenwakefilter model block testbench", options=bench.top.options)
    lines += [
        bias_line("", dict(zip(bench.bias_pins, ("iba", "ibb")))),
        "",
        "* Trim bits at the picked code",
    ]
    for bit, level in enumerate(bit_levels(code, condition.vdd)):
        lines += [f"VT{bit} tdrive{bit} 0 dc {number(level)}", f"RT{bit} tdrive{bit} t{bit} 10k"]
    mapping = {"VDD": "vdd", "VSS": "0", **{f"T{bit}": f"t{bit}" for bit in range(TRIM_BITS)}}
    segments = {resistor: [elements[name] for name in names] for resistor, names in bench.resistors.items()}

    # Each conveyor: Y driven, X into its filter resistor through a sense source, Z held at VCM
    for conveyor, resistor in zip(CONVEYORS, RESISTORS):
        lines += [
            "",
            f"* CCII {conveyor.upper()}",
            f"VY_{conveyor} y_{conveyor} vcm dc 0 ac 0",
            f"XC_{conveyor} vdd 0 ib{conveyor} y_{conveyor} x_{conveyor} z_{conveyor} {bench.conveyor}",
            f"VSX_{conveyor} x_{conveyor} xl_{conveyor} dc 0",
            *chain_lines(f"XRL_{conveyor}", f"xl_{conveyor}", "vcm", segments[resistor], loads, mapping),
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
            *chain_lines(f"XR_{resistor}", f"rd_{resistor}", f"rs_{resistor}", segments[resistor], loads, mapping),
            f"VRS_{resistor} rs_{resistor} vcm dc 0",
        ]

    # Banks and wire loads of each channel node
    for node in LOAD_NODES:
        test = f"load_{node.lower()}"
        lines += ["", f"* loads on {node}", f"VLOAD_{node.lower()} {test} vcm dc 0 ac 0"]
        for element in loads[node]:
            nodes = [test] + [deck_node(mapping, other, element.name) for other in element.nodes[1:]]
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


def block_script(condition: Condition, bench: ModelBench = MODEL_4K) -> tuple[Script, dict[str, str]]:
    script = Script()
    script.set_temperature(condition.temp)
    vectors = block_vectors()
    columns = [f"{name}_{part}" for name in vectors for part in ("re", "im")]
    sources = [source for group in EXCITATIONS.values() for source in group]
    files = {}
    for excitation, driven in EXCITATIONS.items():
        for source in sources:
            script.add(f"alter @{source}[acmag] = {1 if source in driven else 0}")
        script.analysis(bench.block_sweep)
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
            script.analysis(f"noise v({node}) vy_{conveyor} {bench.block_noise}")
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


def conveyor_parameters(
    runs: dict[str, Table], conveyor: str, follows_y: bool, resistance: float, high_hz: float = HIGH_HZ
) -> Conveyor:
    """Port parameters of one conveyor from its Y-, X- and Z-driven runs at LOW_HZ and at its channel's tone.

    The lag of the Z copy is taken in the conveyor's own role in the channel: from Y to Z with the
    filter resistor on X when its Y carries the signal, and from the X current to Z through the
    filter resistor of the given resistance when its Y sits at VCM.
    """
    label = f"CCII {conveyor.upper()}"
    low = 2 * math.pi * LOW_HZ
    high = 2 * math.pi * high_hz

    def get(run, frequency, name):
        return quantity(phasors(runs[run], frequency), f"{conveyor}_{name}", f"{runs[run].path}")

    # X resistance with Y held and X driven by a current
    rx = positive((-get("x", LOW_HZ, "vx") / get("x", LOW_HZ, "ix")).real, f"{label} Rx")

    # X capacitance whose current Z copies, Y and Z ports
    beta_y = positive((get("y", LOW_HZ, "iz") / get("y", LOW_HZ, "ix")).real, f"{label} beta from Y")
    vx = get("y", high_hz, "vx")
    cx = ((get("y", high_hz, "iz") / beta_y - get("y", high_hz, "ix")) / vx).imag / high
    cy = (get("y", high_hz, "iy") / get("y", high_hz, "vy")).imag / high
    admittance_low = -get("z", LOW_HZ, "iz") / get("z", LOW_HZ, "vz")
    admittance_high = -get("z", high_hz, "iz") / get("z", high_hz, "vz")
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
        load = get("y", high_hz, "ix") / vx + 1j * high * cx
        undelayed = beta * alpha * get("y", high_hz, "vy") * load / (1 + rx * load)
        lag = undelayed / get("y", high_hz, "iz")
    else:
        # X current to Z through the filter resistor, the X impedance at the tone included
        beta = positive((get("x", LOW_HZ, "iz") / get("x", LOW_HZ, "ix")).real, f"{label} beta from X")
        transfer = get("x", high_hz, "iz") / get("x", high_hz, "ix")
        impedance = -get("x", high_hz, "vx") / get("x", high_hz, "ix")
        lag = beta * (resistance + impedance) / (transfer * (1 + 1j * high * cx * rx) * (resistance + rx))
    phase = math.atan2(lag.imag, lag.real)
    if not 0 <= phase < math.pi / 2:
        raise ModelError(f"{label} Z copy phase at {high_hz:g} Hz is {math.degrees(-phase):.4g} degrees, not a lag")
    tau = math.tan(phase) / high
    return Conveyor(beta, alpha, rx, tau, cx, cy, rz, cz, rload)


def resistor_parameters(run: Table, resistor: str, high_hz: float = HIGH_HZ) -> tuple[float, float]:
    """Resistance and the capacitance at each end of one filter resistor."""
    low = phasors(run, LOW_HZ)
    high = phasors(run, high_hz)
    source = str(run.path)
    resistance = 1 / positive(
        (quantity(low, f"r{resistor}_through", source) / quantity(low, f"r{resistor}_v", source)).real, f"R{resistor} conductance"
    )
    ends = (quantity(high, f"r{resistor}_drive", source) - quantity(high, f"r{resistor}_through", source)) / quantity(
        high, f"r{resistor}_v", source
    )
    capacitance = ends.imag / (2 * math.pi * high_hz)
    if not capacitance >= 0:
        raise ModelError(f"R{resistor} end capacitance is {capacitance:.6g} F")
    return resistance, capacitance


def load_parameters(run: Table, node: str, high_hz: float = HIGH_HZ) -> tuple[float, float]:
    """Capacitance and conductance of one node's loads at the channel's tone."""
    high = phasors(run, high_hz)
    source = str(run.path)
    name = node.lower()
    admittance = quantity(high, f"load_{name}_i", source) / quantity(high, f"load_{name}_v", source)
    capacitance = admittance.imag / (2 * math.pi * high_hz)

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


def slew_bias(bench: ModelBench) -> tuple[tuple[str, ...], list[str], dict[str, str]]:
    """References, bias cells and the bias net of each slew conveyor, one cell for both orders or one each."""
    cells = {order: f"_{order}" if bench.slew_own_bias else "" for order, _ in SLEW_ORDERS}
    nets = {}
    for order, _ in SLEW_ORDERS:
        for conveyor, pin in zip(CONVEYORS, bench.slew_pins[order]):
            if pin not in BIAS_PORTS:
                raise SetupError(f"the bias cell has no port {pin}")
            nets[f"{order}_{conveyor}"] = pin.lower() + cells[order]
    if len(set(nets.values())) != len(nets):
        raise SetupError("two slew conveyors share one bias pin")
    suffixes = tuple(dict.fromkeys(cells.values()))
    lines = [bias_line(suffix, {port: port.lower() for port in BIAS_PORTS}) for suffix in suffixes]
    return suffixes, lines, nets


def transistor_slew_deck(
    condition: Condition, elements: dict[str, Element], loads: dict[str, list[Element]], bench: ModelBench = MODEL_4K
) -> Path:
    references, cells, bias = slew_bias(bench)
    return_path = [elements[name] for name in bench.resistors["1"]]
    mapping = {"VDD": "vdd", "VSS": "0"}

    # Z returns to VCM through R1, as in the slew deck
    def instance(tag, conveyor, y, x, z):
        return "\n".join(
            [f"XS_{tag} vdd 0 {bias[tag]} {y} {x} {z} {bench.conveyor}", *chain_lines(f"XRZ_{tag}", z, "vcm", return_path, loads, mapping)]
        )

    lines = deck_head(condition, "nenwakefilter model slew testbench, transistors", references, bench.top.options)
    lines += [*cells, ""]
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


def add_noise(script: Script, name: str, output: str = "out", band: str = MODEL_4K.channel_noise) -> None:
    script.analysis(f"noise v({output}) vsrc {band}")
    script.write(name, "onoise_total")


def transistor_channel(
    condition: Condition, includes: list[Path], bench: ModelBench = MODEL_4K
) -> tuple[tuple[int, ...], BandPass, float]:
    """Codes picked at the search point, and the response and output noise of the bench's channel at the condition."""
    channel = bench.channel
    deck = write_deck(condition, includes, "channel_transistors.sp", "nenwakefilter model testbench, transistors", top=bench.top)
    with Ngspice(deck, condition.folder / "channel_transistors.log") as simulator:
        codes, results = bench.search(simulator)
        code = codes[channel.index]
        if condition.is_search_point:
            response = results[code]
        else:
            sweeps = sweep_at_condition(simulator, condition, codes, (channel,))
            response = response_figures(f"{channel.file('condition')}_ac.dat", *sweeps[channel], channel)

        # Run the noise on the alignment of the last sweep, which was made at this condition
        script = Script()
        script.set_temperature(condition.temp)
        script.set_supply(condition.vdd, *codes)
        add_noise(script, "noise_transistors.dat", channel.output, bench.channel_noise)
        listed = " and ".join(str(each) for each in codes)
        progress(f"output noise of the transistors with code{'s' if len(codes) > 1 else ''} {listed}")
        simulator.run(script)
        noise = noise_total(simulator, "noise_transistors.dat")
    return codes, response, noise


def model_channel(
    condition: Condition, osdi: Path, parameters: dict[str, float], bench: ModelBench = MODEL_4K
) -> tuple[BandPass, float]:
    # The model's band-pass output is OUT whichever channel it stands for
    channel = replace(bench.channel, output="out")
    deck = channel_model_deck(condition, osdi, parameters)
    with Ngspice(deck, condition.folder / "channel_model.log") as simulator:
        script = Script()
        script.set_temperature(condition.temp)
        script.align_input(0.0, "model_dc.dat")
        add_sweep(script, "model_ac.dat", channel)
        add_noise(script, "noise_model.dat", channel.output, bench.channel_noise)
        progress(f"model channel at {condition.temp:g} C and {condition.vdd:g} V")
        simulator.run(script)
        simulator.check_input("model_dc.dat", 0.0)
        response = read_response(simulator, "model_ac.dat", channel)
        noise = noise_total(simulator, "noise_model.dat")
    return response, noise


def blocks(condition: Condition, elements, loads, code: int, bench: ModelBench = MODEL_4K):
    deck = block_deck(condition, elements, loads, code, bench)
    script, files = block_script(condition, bench)
    progress(f"block simulations with code {code} at {condition.temp:g} C and {condition.vdd:g} V")
    with Ngspice(deck, condition.folder / "blocks.log") as simulator:
        simulator.run(script)
        tables = {key: simulator.table(name, minimum_rows=3) for key, name in files.items()}
    runs = {key: tables[key] for key in EXCITATIONS}

    tone = bench.tone_hz
    resistors = {resistor: resistor_parameters(runs["y"], resistor, tone) for resistor in RESISTORS}
    node_loads = {node: load_parameters(runs["y"], node, tone) for node in LOAD_NODES}
    conveyors = {
        "a": conveyor_parameters(runs, "a", True, resistors["1"][0], tone),
        "b": conveyor_parameters(runs, "b", False, resistors["2"][0], tone),
    }
    noises = {
        name: conveyor_noise(tables[f"noise_x_{name}"], tables[f"noise_z_{name}"], conveyors[name]) for name in CONVEYORS
    }
    return resistors, node_loads, conveyors, noises


def run(condition: Condition, includes: list[Path], bench: ModelBench = MODEL_4K) -> list[tuple[str, float]]:
    elements, loads = read_channel(includes, bench)
    osdi = compile_model(condition.folder)

    # Transistors: codes at the search point, response and noise at the condition
    codes, transistors, noise_transistors = transistor_channel(condition, includes, bench)
    code = codes[bench.channel.index]

    # Blocks at the condition with the channel's code
    resistors, node_loads, conveyors, noises = blocks(condition, elements, loads, code, bench)
    progress("slew of the transistor conveyors")
    slew_deck = transistor_slew_deck(condition, elements, loads, bench)
    slew_transistors = run_slew(slew_deck, "slew_transistors", condition.temp)
    limits = {name: slew_currents(slew_transistors, name, conveyors[name].cx) for name in CONVEYORS}
    parameters = model_parameters(resistors, node_loads, conveyors, limits, noises)

    # Model: channel and slew
    model, noise_model = model_channel(condition, osdi, parameters["channel"], bench)
    progress("slew of the model conveyors")
    slew_model = run_slew(model_slew_deck(condition, osdi, parameters, resistors["1"][0]), "slew_model", condition.temp)

    error = f0_error_pct(model.f0_hz, transistors.f0_hz)
    progress(f"f0 {model.f0_hz:.1f} Hz (model) against {transistors.f0_hz:.1f} Hz (transistors), {error:.3f} %")
    figures = [
        ("f0_error_pct", error),
        ("code", int(code)),
        *[(f"code_{name}", int(codes[other.index])) for name, other in bench.held.items()],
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


def main(argv=None, bench: ModelBench = MODEL_4K) -> int:
    options = arguments(
        bench.name,
        "Extract the model's parameters from block simulations and compare it with the transistors.",
        argv,
        bench.includes,
    )
    return run_command(bench.name, lambda: run(Condition.from_environment(), resolve_includes(options.include), bench))


if __name__ == "__main__":
    sys.exit(main())
