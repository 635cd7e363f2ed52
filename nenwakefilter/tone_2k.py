# Tones at 2 and 4 kHz through the trimmed two-tone top

import sys

from .spice import TWO_TONE, TWO_TONE_INCLUDES, Condition, Ngspice, resolve_includes, run_command, write_deck
from .tone import OFFSETS, pass_tones
from .trim import arguments
from .trim_2k import TONE_2K_HZ, TONE_4K_HZ, search_both


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(
        condition, includes, "tone_2k.sp", "nenwakefilter two-tone tone testbench", top=TWO_TONE, tones=(TONE_2K_HZ, TONE_4K_HZ),
        saved=TWO_TONE.signals,
    )
    with Ngspice(deck, condition.folder / "tone_2k.log") as simulator:
        codes, _ = search_both(simulator)
        gains, ripple = pass_tones(
            simulator, condition, codes, paths=(("out2", TONE_2K_HZ), ("out", TONE_4K_HZ)), ripple_hz=TONE_4K_HZ
        )
    low, high = (name for name, _ in OFFSETS)

    return [
        ("passband_db", gains["out2", low]),
        ("passband_db", gains["out2", high]),
        ("passband_low_db", gains["out2", low]),
        ("passband_high_db", gains["out2", high]),
        ("passband_4k_low_db", gains["out", low]),
        ("passband_4k_high_db", gains["out", high]),
        ("vcm_ripple_uv", ripple * 1e6),
    ]


def main(argv=None) -> int:
    options = arguments(
        "tone_2k", "Pass 2 and 4 kHz tones through the trimmed channels of the two-tone top.", argv, TWO_TONE_INCLUDES
    )
    return run_command("tone_2k", lambda: run(Condition.from_environment(), resolve_includes(options.include)))


if __name__ == "__main__":
    sys.exit(main())
