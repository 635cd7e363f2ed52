# Passband tone through the trimmed channel

import math
import sys

from .spice import (
    ONE_CHANNEL,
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


def pass_tones(simulator: Ngspice, condition: Condition, codes, paths=(("out", TONE_HZ),), ripple_hz=TONE_HZ):
    """Run the tone transient at both input offsets with the codes held.

    Each path is an output and the tone it passes. Returns the gain of every path at each offset,
    keyed by output and offset name, and the largest amplitude on VCM at ripple_hz."""
    signals = ["v(in)", *[f"v({output})" for output, _ in paths], "v(vcm)"]
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, *codes)
    for name, offset in OFFSETS:
        script.align_input(offset, f"tone_{name}_dc.dat", sine=True, tone_hz=paths[0][1])
        script.add("option method=gear", "option reltol=1e-4")
        script.analysis(f"tran {MAXIMUM_STEP:g} {STOP_TIME:g} 0 {MAXIMUM_STEP:g}")
        script.write(f"tone_{name}.dat", *signals)
    listed = " and ".join(str(code) for code in codes)
    plural = "s" if len(codes) > 1 else ""
    progress(f"running two {STOP_TIME * 1e3:g} ms tones with code{plural} {listed} at {condition.temp:g} C and {condition.vdd:g} V")
    simulator.run(script)

    gains = {}
    ripple = 0.0
    for name, offset in OFFSETS:
        simulator.check_input(f"tone_{name}_dc.dat", offset)
        table = simulator.table(f"tone_{name}.dat", minimum_rows=100, columns=len(signals) + 1)
        if table.scale[-1] < STOP_TIME * (1 - 1e-6):
            raise SimulationError(f"tone_{name}.dat ends at {table.scale[-1]:g} s, before {STOP_TIME:g} s")
        try:
            for output, tone_hz in paths:
                source = fit_sine(table.scale, table.column("v(in)"), tone_hz, FIT_SPAN)
                response = fit_sine(table.scale, table.column(f"v({output})"), tone_hz, FIT_SPAN)
                if source.amplitude <= 0 or response.amplitude <= 0:
                    raise SimulationError(f"tone_{name}.dat: no {tone_hz:g} Hz tone at IN or {output.upper()}")
                gains[output, name] = 20 * math.log10(response.amplitude / source.amplitude)
                progress(f"offset {offset * 1e3:+g} mV: passband {gains[output, name]:.3f} dB at {output.upper()}")
            ripple = max(ripple, fit_sine(table.scale, table.column("v(vcm)"), ripple_hz, FIT_SPAN).amplitude)
        except WaveformError as error:
            raise SimulationError(f"tone_{name}.dat: {error}") from None
    return gains, ripple


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "tone.sp", "nenwakefilter tone testbench", saved=ONE_CHANNEL.signals)
    with Ngspice(deck, condition.folder / "tone.log") as simulator:
        code, _ = search(simulator)
        found, ripple = pass_tones(simulator, condition, (code,))
    gains = {name: found["out", name] for name, _ in OFFSETS}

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
