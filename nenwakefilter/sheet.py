# Datasheet curves at one corner

import sys

import numpy as np

from .curves import (
    NOISE_BAND_HZ,
    CurveError,
    band_noise,
    f0_against_temperature,
    read_noise,
    response_table,
    write_responses,
    write_temperature_curve,
)
from .spice import (
    TRIM_BITS,
    Condition,
    Ngspice,
    Script,
    SimulationError,
    progress,
    resolve_includes,
    run_command,
    write_deck,
)
from .trim import add_sweep, arguments, search

TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0)
NOISE_SWEEP = "noise v(out) vsrc dec 40 100 100k"
NOISE_SPOT_HZ = 4000.0


def read_complex(simulator: Ngspice, name: str) -> tuple[np.ndarray, np.ndarray]:
    table = simulator.table(name, minimum_rows=5, columns=3)
    return table.scale, table.column("hre") + 1j * table.column("him")


def temperature_sweep(simulator: Ngspice, condition: Condition, code: int):
    script = Script()
    for index, temperature in enumerate(TEMPERATURES):
        script.set_temperature(temperature)
        script.set_supply(condition.vdd, code)
        script.align_input(0.0, f"temperature_dc_{index}.dat")
        add_sweep(script, f"temperature_ac_{index}.dat")
    progress(f"sweeping {len(TEMPERATURES)} temperatures at {condition.vdd:g} V with code {code}")
    simulator.run(script)

    points = []
    for index, temperature in enumerate(TEMPERATURES):
        simulator.check_input(f"temperature_dc_{index}.dat", 0.0)
        points.append((temperature, *read_complex(simulator, f"temperature_ac_{index}.dat")))
    return f0_against_temperature(points)


def output_noise(simulator: Ngspice, condition: Condition, code: int):
    # The spectrum is the plot before the integrated noise, whose number ngspice counts with other plots
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, code)
    script.align_input(0.0, "noise_dc.dat")
    script.analysis(NOISE_SWEEP)
    script.add("setplot previous")
    script.write("noise.dat", "onoise_spectrum")
    progress(f"output noise with code {code} at {condition.temp:g} C and {condition.vdd:g} V")
    simulator.run(script)
    simulator.check_input("noise_dc.dat", 0.0)
    return read_noise(condition.folder / "noise.dat")


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "sheet.sp", "nenwakefilter datasheet testbench")
    try:
        with Ngspice(deck, condition.folder / "sheet.log") as simulator:
            code, results = search(simulator, full=True)

            # Keep the responses at both ends of the grid and at the picked code
            codes = sorted({0, code, 2 ** TRIM_BITS - 1})
            gains = {}
            for each in codes:
                frequency, response = read_complex(simulator, f"search_ac_{each:02d}.dat")
                gains[each] = 20 * np.log10(np.abs(response))
            write_responses(condition.folder / "response.dat", response_table(frequency, gains))

            curve = temperature_sweep(simulator, condition, code)
            write_temperature_curve(condition.folder / "temperature.dat", curve)
            frequency, density = output_noise(simulator, condition, code)
        noise = band_noise(frequency, density, *NOISE_BAND_HZ)
    except CurveError as error:
        raise SimulationError(str(error)) from None
    spot = float(np.exp(np.interp(np.log(NOISE_SPOT_HZ), np.log(frequency), np.log(density))))
    progress(f"wrote response.dat, temperature.dat and noise.dat in {condition.folder}")
    return [
        ("code", int(code)),
        ("f0_search_hz", results[code].f0_hz),
        ("f0_cold_hz", float(curve.f0_hz[0])),
        ("f0_hot_hz", float(curve.f0_hz[-1])),
        ("f0_lowest_hz", float(np.min(curve.f0_hz))),
        ("f0_highest_hz", float(np.max(curve.f0_hz))),
        ("noise_uvrms", noise * 1e6),
        ("noise_4k_nv", spot * 1e9),
    ]


def main(argv=None) -> int:
    options = arguments("sheet", "Measure the datasheet curves of the channel at one corner.", argv)
    return run_command("sheet", lambda: run(Condition.from_environment(), resolve_includes(options.include)))


if __name__ == "__main__":
    sys.exit(main())
