# Block tables of known conveyors and passives

import math
from dataclasses import dataclass
from pathlib import Path

FREQUENCIES = (100.0, 2050.0, 4000.0)
FREQUENCIES_2K = (100.0, 1050.0, 2000.0)


@dataclass
class Truth:
    """A conveyor with a lag on its follower and one on its Z copy, and its filter resistor."""

    beta: float
    alpha: float
    rx: float
    follower_lag: float
    copy_lag: float
    cx: float
    cy: float
    rz: float
    cz: float
    load: float


CCII_A = Truth(beta=1.0078, alpha=1.006, rx=5.3e3, follower_lag=1.8e-6, copy_lag=0.0, cx=1.2e-12, cy=63e-15, rz=326e6, cz=68e-15, load=2.41e6)
CCII_B = Truth(beta=0.9992, alpha=1.009, rx=12.1e3, follower_lag=4.4e-6, copy_lag=0.3e-6, cx=1.26e-12, cy=63e-15, rz=945e6, cz=74e-15, load=2.56e6)
RESISTORS = {"1": (2.4127e6, 35e-15), "2": (2.5617e6, 37e-15)}
LOADS = {"out": (30.9e-12, 2e-10), "lp": (7.75e-12, 0.0), "in": (20e-15, 0.0), "xa": (15e-15, 0.0), "xb": (15e-15, 0.0)}


def conveyor_run(truth: Truth, excitation: str, frequency: float) -> dict[str, complex]:
    """Port quantities of one conveyor in the block testbench, each current leaving its port."""
    s = 2j * math.pi * frequency
    follower = truth.alpha / (1 + s * truth.follower_lag)
    copy = truth.beta / (1 + s * truth.copy_lag)
    xnode = 1 / truth.load + s * truth.cx
    values = {"vy": 0j, "vx": 0j, "vz": 0j, "ix": 0j, "iz": 0j, "iy": 0j}
    if excitation == "y":
        values["vy"] = 1 + 0j
        values["vx"] = follower / (1 + truth.rx * xnode)
        values["ix"] = values["vx"] / truth.load
        values["iz"] = copy * values["vx"] * xnode
        values["iy"] = s * truth.cy
    elif excitation == "x":
        # One ampere into the load node, shared by the load and the X port
        stage = -1 / (1 + truth.rx * xnode)
        values["vx"] = -truth.rx * stage
        values["ix"] = stage - s * truth.cx * values["vx"]
        values["iz"] = copy * stage
    elif excitation == "z":
        values["vz"] = 1 + 0j
        values["iz"] = -(1 / truth.rz + s * truth.cz)
    return values


def passive_run(frequency: float) -> dict[str, complex]:
    s = 2j * math.pi * frequency
    values = {}
    for name, (resistance, end) in RESISTORS.items():
        values[f"r{name}_v"] = 1 + 0j
        values[f"r{name}_through"] = 1 / resistance + 0j
        values[f"r{name}_drive"] = 1 / resistance + s * end
    for node, (capacitance, conductance) in LOADS.items():
        values[f"load_{node}_v"] = 1 + 0j
        values[f"load_{node}_i"] = conductance + s * capacitance
    return values


def write_run(path: Path, rows: list[tuple[float, dict[str, complex]]]) -> Path:
    names = list(rows[0][1])
    header = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    lines = [" ".join(header)]
    for frequency, values in rows:
        numbers = [frequency] + [part for name in names for part in (values[name].real, values[name].imag)]
        lines.append(" ".join(f"{number:.15e}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_blocks(folder: Path, conveyors=None, frequencies=FREQUENCIES) -> dict[str, Path]:
    """blocks_y.dat, blocks_x.dat and blocks_z.dat as the model bench writes them."""
    conveyors = conveyors or {"a": CCII_A, "b": CCII_B}
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for excitation in ("y", "x", "z"):
        rows = []
        for frequency in frequencies:
            values = {}
            for name, truth in conveyors.items():
                values |= {f"{name}_{key}": value for key, value in conveyor_run(truth, excitation, frequency).items()}
            values |= passive_run(frequency) if excitation == "y" else {key: 0j for key in passive_run(frequency)}
            rows.append((frequency, values))
        paths[excitation] = write_run(folder / f"blocks_{excitation}.dat", rows)
    return paths


def write_noise(path: Path, frequencies, output, referred) -> Path:
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    lines += [f"{f:.15e} {o:.15e} {i:.15e}" for f, o, i in zip(frequencies, output, referred)]
    path.write_text("\n".join(lines) + "\n")
    return path
