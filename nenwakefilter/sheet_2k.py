# Two-channel response of the two-tone top

import sys

import numpy as np

from .curves import CurveError, two_channel_table, write_two_channel
from .measure import attenuation_db
from .spice import (
    TWO_TONE,
    TWO_TONE_INCLUDES,
    Condition,
    Ngspice,
    Script,
    SimulationError,
    progress,
    resolve_includes,
    run_command,
    write_deck,
)
from .trim import CHANNEL_2K, CHANNEL_4K, arguments, response_figures
from .trim_2k import TONE_2K_HZ, TONE_4K_HZ, search_both

# One sweep wide enough for both channels' rejection points
SWEEP = "ac dec 100 100 100k"


def both_responses(simulator: Ngspice, condition: Condition, codes):
    script = Script()
    script.set_temperature(condition.temp)
    script.set_supply(condition.vdd, *codes)
    script.align_input(0.0, "two_channel_dc.dat")
    script.analysis(SWEEP)
    for channel in (CHANNEL_4K, CHANNEL_2K):
        name = channel.label or "4k"
        script.add(
            f"let hre_{name} = real(v({channel.output})/v(in))",
            f"let him_{name} = imag(v({channel.output})/v(in))",
        )
    script.write("two_channel_ac.dat", "hre_4k", "him_4k", "hre_2k", "him_2k")
    progress(f"sweeping both channels with codes {codes[0]} and {codes[1]} at {condition.temp:g} C and {condition.vdd:g} V")
    simulator.run(script)
    simulator.check_input("two_channel_dc.dat", 0.0)

    table = simulator.table("two_channel_ac.dat", minimum_rows=5, columns=5)
    return table.scale, {
        CHANNEL_4K: table.column("hre_4k") + 1j * table.column("him_4k"),
        CHANNEL_2K: table.column("hre_2k") + 1j * table.column("him_2k"),
    }


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "sheet_2k.sp", "nenwakefilter two-channel datasheet testbench", top=TWO_TONE)
    with Ngspice(deck, condition.folder / "sheet_2k.log") as simulator:
        codes, _ = search_both(simulator)
        frequency, responses = both_responses(simulator, condition, codes)

    four = response_figures("two_channel_ac.dat", frequency, responses[CHANNEL_4K], CHANNEL_4K)
    two = response_figures("two_channel_ac.dat", frequency, responses[CHANNEL_2K], CHANNEL_2K)
    try:
        table = two_channel_table(
            frequency,
            {label: 20 * np.log10(np.abs(responses[channel])) for label, channel in (("4k", CHANNEL_4K), ("2k", CHANNEL_2K))},
        )
    except CurveError as error:
        raise SimulationError(str(error)) from None
    write_two_channel(condition.folder / "two_channel.dat", table)
    progress(f"wrote two_channel.dat in {condition.folder}")

    return [
        ("code_4k", int(codes[CHANNEL_4K.index])),
        ("code_2k", int(codes[CHANNEL_2K.index])),
        ("f0_4k_hz", four.f0_hz),
        ("q_4k", four.q),
        ("gain_4k_db", four.gain_db),
        ("f0_2k_hz", two.f0_hz),
        ("q_2k", two.q),
        ("gain_2k_db", two.gain_db),
        ("atten_4k_in_2k_db", attenuation_db(frequency, responses[CHANNEL_2K], TONE_4K_HZ)),
        ("atten_2k_in_4k_db", attenuation_db(frequency, responses[CHANNEL_4K], TONE_2K_HZ)),
    ]


def main(argv=None) -> int:
    options = arguments(
        "sheet_2k", "Measure both channels' responses of the two-tone top at their picked codes.", argv, TWO_TONE_INCLUDES
    )
    return run_command("sheet_2k", lambda: run(Condition.from_environment(), resolve_includes(options.include)))


if __name__ == "__main__":
    sys.exit(main())
