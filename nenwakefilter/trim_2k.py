# Trim of both channels of the two-tone top

import sys
from dataclasses import replace

from .measure import attenuation_db
from .spice import TRIM_BITS, TWO_TONE, TWO_TONE_INCLUDES, Condition, Ngspice, progress, resolve_includes, run_command, write_deck
from .trim import CHANNEL_2K, CHANNEL_4K, arguments, read_sweep, response_figures, search, sweep_at_condition

TONE_4K_HZ = 4000.0
TONE_2K_HZ = 2000.0


def search_both(simulator: Ngspice, process: str | None = None):
    """Pick the 4 kHz code with the 2 kHz channel at code 0, then the 2 kHz code with the 4 kHz code held.
    Both searches run at the same point, so the second keeps the alignment of the first."""
    code_4k, results_4k = search(simulator, CHANNEL_4K, (0, 0), process=process)
    code_2k, results_2k = search(simulator, CHANNEL_2K, (code_4k, 0), align=False, process=process)
    return (code_4k, code_2k), {CHANNEL_4K: results_4k, CHANNEL_2K: results_2k}


def measure_both(simulator: Ngspice, condition: Condition, codes, searches) -> list[tuple[str, float]]:
    """Both channels' figures at the condition with both codes held, after a search at the search point."""
    if condition.is_search_point:
        # The 2 kHz search has swept both codes at this point already
        sweeps = sweep_at_condition(simulator, condition, codes, (CHANNEL_4K,), align=False)
        sweeps[CHANNEL_2K] = read_sweep(simulator, f"{CHANNEL_2K.file('search')}_ac_{codes[CHANNEL_2K.index]:02d}.dat")
    else:
        sweeps = sweep_at_condition(simulator, condition, codes, (CHANNEL_4K, CHANNEL_2K))

    four = response_figures("condition_ac.dat", *sweeps[CHANNEL_4K], CHANNEL_4K)
    two = response_figures("condition_2k_ac.dat", *sweeps[CHANNEL_2K], CHANNEL_2K)
    atten_4k_in_2k = attenuation_db(*sweeps[CHANNEL_2K], TONE_4K_HZ)
    atten_2k_in_4k = attenuation_db(*sweeps[CHANNEL_4K], TONE_2K_HZ)
    progress(f"2 kHz channel: f0 {two.f0_hz:.1f} Hz, Q {two.q:.3f}, {two.gain_db:+.2f} dB, 4 kHz down {atten_4k_in_2k:.1f} dB")
    progress(f"4 kHz channel: f0 {four.f0_hz:.1f} Hz, Q {four.q:.3f}, {four.gain_db:+.2f} dB, 2 kHz down {atten_2k_in_4k:.1f} dB")

    last = 2 ** TRIM_BITS - 1
    return [
        ("f0_hz", two.f0_hz),
        ("gain_db", two.gain_db),
        ("q", two.q),
        ("reject_db", two.reject_db),
        ("code", int(codes[CHANNEL_2K.index])),
        ("f0_untrimmed_hz", searches[CHANNEL_2K][0].f0_hz),
        ("f0_code15_hz", searches[CHANNEL_2K][last].f0_hz),
        ("f0_4k_hz", four.f0_hz),
        ("gain_4k_db", four.gain_db),
        ("q_4k", four.q),
        ("reject_4k_db", four.reject_db),
        ("code_4k", int(codes[CHANNEL_4K.index])),
        ("f0_untrimmed_4k_hz", searches[CHANNEL_4K][0].f0_hz),
        ("f0_code15_4k_hz", searches[CHANNEL_4K][last].f0_hz),
        ("atten_4k_in_2k_db", atten_4k_in_2k),
        ("atten_2k_in_4k_db", atten_2k_in_4k),
    ]


def run(condition: Condition, includes) -> list[tuple[str, float]]:
    deck = write_deck(condition, includes, "trim_2k.sp", "nenwakefilter two-tone trim testbench", top=TWO_TONE, saved=TWO_TONE.signals)
    with Ngspice(deck, condition.folder / "trim_2k.log") as simulator:
        codes, searches = search_both(simulator, condition.process)
        return measure_both(simulator, condition, codes, searches)


def run_points(condition: Condition, includes, points) -> dict[tuple[float, float], dict[str, float]]:
    """The figures of run at several points from one search, the search point first when it is listed."""
    deck = write_deck(condition, includes, "trim_2k.sp", "nenwakefilter two-tone trim testbench", top=TWO_TONE, saved=TWO_TONE.signals)
    ordered = sorted(points, key=lambda point: replace(condition, temp=point[0], vdd=point[1]).is_search_point, reverse=True)
    found = {}
    with Ngspice(deck, condition.folder / "trim_2k.log") as simulator:
        codes, searches = search_both(simulator, condition.process)
        for temp, vdd in ordered:
            found[temp, vdd] = dict(measure_both(simulator, replace(condition, temp=temp, vdd=vdd), codes, searches))
    return found


def main(argv=None) -> int:
    options = arguments(
        "trim_2k", "Pick the codes of both channels of the two-tone top and measure their responses.", argv, TWO_TONE_INCLUDES
    )
    return run_command("trim_2k", lambda: run(Condition.from_environment(), resolve_includes(options.include)))


if __name__ == "__main__":
    sys.exit(main())
