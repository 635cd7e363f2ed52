# THD against tone amplitude

import sys
from concurrent.futures import ThreadPoolExecutor

from .curves import THD_COLUMNS, CurveError, ThdPoint, check_thd_points, write_columns
from .spice import (
    TONE_HZ,
    Condition,
    Ngspice,
    Script,
    SimulationError,
    number,
    progress,
    resolve_includes,
    run_command,
    write_deck,
)
from .thd import ANALYSED_FRACTION, distortion
from .trim import arguments, search
from .waveform import WaveformError, check_time, harmonics

AMPLITUDES_MVPP = (20, 40, 60, 80, 100, 120, 140, 160, 180, 200)
STOP_TIME = 6e-3
MAXIMUM_STEP = 1e-6
WORKERS = 2
TABLE = "thd_sweep.dat"


def tone_script(condition: Condition, code: int, amplitude_mvpp: int) -> Script:
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, code)
    script.align_input(0.0, f"thd_{amplitude_mvpp:03d}_dc.dat", sine=True)
    script.add(
        "let sine_offset = @vsrc[dc]",
        f"alter vsrc sin = [ $&sine_offset {number(amplitude_mvpp / 2e3)} {number(TONE_HZ)} ]",
        "option method=gear",
        "option reltol=1e-4",
    )
    script.analysis(f"tran {MAXIMUM_STEP:g} {STOP_TIME:g} 0 {MAXIMUM_STEP:g}")
    script.write(f"thd_{amplitude_mvpp:03d}.dat", "v(in)", "v(out)")
    return script


def tone_point(time, source, out, amplitude_mvpp: float, name: str) -> ThdPoint:
    """THD, H2 and H3 at OUT and its fundamental, over the second half of the record."""
    check_time(time, name)
    _, source_h2, _ = distortion(time, source, TONE_HZ, f"{name} v(in)")
    thd, second, third = distortion(time, out, TONE_HZ, f"{name} v(out)")
    fundamental = harmonics(time, out, TONE_HZ, 1, ANALYSED_FRACTION * (time[-1] - time[0]))[0]
    progress(f"{amplitude_mvpp:g} mVpp: THD {thd:.3f} %, H2 {second:.3f} %, H3 {third:.3f} %, H2 at IN {source_h2:.4f} %")
    return ThdPoint(float(amplitude_mvpp), 2e3 * fundamental, thd, second, third)


def measure_tone(simulator: Ngspice, amplitude_mvpp: int) -> ThdPoint:
    simulator.check_input(f"thd_{amplitude_mvpp:03d}_dc.dat", 0.0)
    name = f"thd_{amplitude_mvpp:03d}.dat"
    table = simulator.table(name, minimum_rows=100, columns=3)
    if table.scale[-1] < STOP_TIME * (1 - 1e-6):
        raise SimulationError(f"{name} ends at {table.scale[-1]:g} s, before {STOP_TIME:g} s")
    try:
        return tone_point(table.scale, table.column("v(in)"), table.column("v(out)"), amplitude_mvpp, name)
    except WaveformError as error:
        raise SimulationError(str(error)) from None


def run_share(simulator: Ngspice, condition: Condition, code: int, amplitudes) -> list[ThdPoint]:
    points = []
    for amplitude in amplitudes:
        progress(f"running a {STOP_TIME * 1e3:g} ms tone of {amplitude} mVpp with code {code}")
        simulator.run(tone_script(condition, code, amplitude))
        points.append(measure_tone(simulator, amplitude))
    return points


def second_share(deck, condition: Condition, code: int, amplitudes) -> list[ThdPoint]:
    with Ngspice(deck, condition.folder / "thdsweep_2.log") as simulator:
        return run_share(simulator, condition, code, amplitudes)


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "thdsweep.sp", "nenwakefilter THD sweep testbench")
    with Ngspice(deck, condition.folder / "thdsweep_1.log") as simulator:
        code, _ = search(simulator)

        # Split the amplitudes between two ngspice processes, one thread each
        shares = [AMPLITUDES_MVPP[index::WORKERS] for index in range(WORKERS)]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            other = pool.submit(second_share, deck, condition, code, shares[1])
            points = run_share(simulator, condition, code, shares[0])
            points += other.result()

    try:
        points = check_thd_points(points)
        columns = [[getattr(point, name) for point in points] for name in THD_COLUMNS]
        write_columns(condition.folder / TABLE, list(THD_COLUMNS), columns)
    except CurveError as error:
        raise SimulationError(str(error)) from None
    progress(f"wrote {TABLE} in {condition.folder}")
    return [
        ("code", int(code)),
        ("thd_max_pct", max(point.thd_pct for point in points)),
        ("thd_100mvpp_pct", next(point.thd_pct for point in points if point.amplitude_mvpp == 100)),
    ]


def main(argv=None) -> int:
    options = arguments("thdsweep", "Measure the THD at OUT for tones of 20 to 200 mVpp at 4 kHz.", argv)
    return run_command("thdsweep", lambda: run(Condition.from_environment(), resolve_includes(options.include)))


if __name__ == "__main__":
    sys.exit(main())
