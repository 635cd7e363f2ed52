# Passband tone through the trimmed channel

import math
import sys

from .spice import (
    TONE_HZ,
    Condition,
    Ngspice,
    Script,
    SimulationError,
    progress,
    resolve_includes,
    run_command,
    write_deck,
)
from .trim import arguments, search
from .waveform import WaveformError, fit_sine

STOP_TIME = 3e-3
MAXIMUM_STEP = 1e-6
FIT_SPAN = 1e-3
OFFSETS = (("low", -0.025), ("high", 0.025))


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "tone.sp", "nenwakefilter tone testbench")
    with Ngspice(deck, condition.folder / "tone.log") as simulator:
        code, _ = search(simulator)

        # Run both transients at the condition with the picked code
        script = Script()
        script.set_temperature(condition.temp)
        script.set_supply(condition.vdd, code)
        for name, offset in OFFSETS:
            script.align_input(offset, f"tone_{name}_dc.dat", sine=True)
            script.add("option method=gear", "option reltol=1e-4")
            script.analysis(f"tran {MAXIMUM_STEP:g} {STOP_TIME:g} 0 {MAXIMUM_STEP:g}")
            script.write(f"tone_{name}.dat", "v(in)", "v(out)", "v(vcm)")
        progress(f"running two {STOP_TIME * 1e3:g} ms tones with code {code} at {condition.temp:g} C and {condition.vdd:g} V")
        simulator.run(script)

        gains = {}
        ripple = 0.0
        for name, offset in OFFSETS:
            simulator.check_input(f"tone_{name}_dc.dat", offset)
            table = simulator.table(f"tone_{name}.dat", minimum_rows=100, columns=4)
            if table.scale[-1] < STOP_TIME * (1 - 1e-6):
                raise SimulationError(f"tone_{name}.dat ends at {table.scale[-1]:g} s, before {STOP_TIME:g} s")
            try:
                fits = {
                    signal: fit_sine(table.scale, table.column(signal), TONE_HZ, FIT_SPAN)
                    for signal in ("v(in)", "v(out)", "v(vcm)")
                }
            except WaveformError as error:
                raise SimulationError(f"tone_{name}.dat: {error}") from None
            if fits["v(in)"].amplitude <= 0 or fits["v(out)"].amplitude <= 0:
                raise SimulationError(f"tone_{name}.dat: no tone at IN or OUT")
            gains[name] = 20 * math.log10(fits["v(out)"].amplitude / fits["v(in)"].amplitude)
            ripple = max(ripple, fits["v(vcm)"].amplitude)
            progress(f"offset {offset * 1e3:+g} mV: passband {gains[name]:.3f} dB")

    return [
        ("passband_db", gains["low"]),
        ("passband_db", gains["high"]),
        ("passband_low_db", gains["low"]),
        ("passband_high_db", gains["high"]),
        ("vcm_ripple_uv", ripple * 1e6),
    ]


def main(argv=None) -> int:
    options = arguments("tone", "Pass a 4 kHz tone through the trimmed channel at two input offsets.", argv)
    return run_command(
        "tone", lambda: run(Condition.from_environment(), resolve_includes(options.include))
    )


if __name__ == "__main__":
    sys.exit(main())
