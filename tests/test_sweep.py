# Narrowed sweeps of the trim search

import math

import numpy as np
import pytest

from nenwakefilter.spice import SetupError
from nenwakefilter.trim import CHANNEL_2K, CHANNEL_4K, frequency_value, narrowed_sweep


def points(sweep: str) -> np.ndarray:
    """Frequencies of a decade sweep as ngspice steps them, from the start while within the stop."""
    words = sweep.split()
    count, start, stop = int(words[2]), frequency_value(words[3]), frequency_value(words[4])
    steps = math.floor(count * math.log10(stop / start) + 1e-9)
    return start * 10 ** (np.arange(steps + 1) / count)


def test_frequency_values():
    assert frequency_value("40k") == 40e3
    assert frequency_value("2.5meg") == 2.5e6
    assert frequency_value("997.6") == 997.6
    for text in ("forty", "-1k", "0", "1x", ""):
        with pytest.raises(SetupError):
            frequency_value(text)


def test_known_narrowing():
    print("ac dec 200 500 40k narrowed to 1 and 16 kHz")
    sweep = narrowed_sweep("ac dec 200 500 40k", (1000.0, 16000.0))
    assert sweep == "ac dec 200 997.631157484 16179.6844644"
    narrow = points(sweep)
    full = points("ac dec 200 500 40k")
    assert len(narrow) == 243
    assert np.allclose(narrow, full[60:303], rtol=1e-10, atol=0)
    assert narrow[0] < 1000 < narrow[1] and narrow[-2] < 16000 < narrow[-1]


def test_band_given_in_either_order():
    forward = narrowed_sweep("ac dec 10 100 10k", (150.0, 2000.0))
    assert forward == narrowed_sweep("ac dec 10 100 10k", (2000.0, 150.0))
    assert points(forward)[0] == pytest.approx(100 * 10 ** 0.1, rel=1e-10)
    assert points(forward)[-1] == pytest.approx(100 * 10 ** 1.4, rel=1e-10)


def test_channel_sweeps_cover_their_figures():
    print("both channels' sweeps against the frequencies their figures read")
    for channel, frequencies in ((CHANNEL_4K, (1000, 2000, 16000)), (CHANNEL_2K, (500, 4000, 8000))):
        grid = points(channel.figures_sweep)
        assert grid[0] <= min(frequencies) and max(frequencies) <= grid[-1]
        assert len(grid) < len(points(channel.sweep))


@pytest.mark.parametrize(
    "sweep, band",
    [
        ("ac lin 100 1k 10k", (2e3, 5e3)),
        ("ac dec 200 500 forty", (1e3, 16e3)),
        ("ac dec 200 500 40k", (100.0, 16e3)),
        ("ac dec 200 500 40k", (1e3, 50e3)),
        ("ac dec 200 40k 500", (1e3, 16e3)),
        ("ac dec 200 500 40k", ("low", "high")),
        ("ac dec 200 500 40k", (1e3,)),
        ("ac dec 200 500 40k", None),
    ],
)
def test_garbled_sweep_or_band_is_refused(sweep, band):
    with pytest.raises(SetupError):
        narrowed_sweep(sweep, band)
