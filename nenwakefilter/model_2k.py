# Verilog-A model of the 2 kHz channel against the transistors

import sys

from .measure import BandPass
from .model import ModelBench, main
from .spice import TWO_TONE, TWO_TONE_INCLUDES, Ngspice
from .trim import CHANNEL_2K, CHANNEL_4K
from .trim_2k import TONE_2K_HZ, search_both


def search_two_tone(simulator: Ngspice) -> tuple[tuple[int, ...], dict[int, BandPass]]:
    codes, searches = search_both(simulator)
    return codes, searches[CHANNEL_2K]


# Both slew orders run at 11 and 7 nA, so each order takes a bias cell of its own
MODEL_2K = ModelBench(
    name="model_2k",
    subckt="channel2k",
    includes=TWO_TONE_INCLUDES,
    top=TWO_TONE,
    channel=CHANNEL_2K,
    search=search_two_tone,
    bias_pins=("IBA1", "IBB1"),
    slew_pins={"up": ("IBA1", "IBB1"), "down": ("IBA1", "IBB1")},
    slew_own_bias=True,
    resistors={"1": ("XR1A", "XR1B"), "2": ("XR2A", "XR2B")},
    tone_hz=TONE_2K_HZ,
    noise_band=(500.0, 5000.0),
    held={"4k": CHANNEL_4K},
    conveyor="ccii_half",
)


if __name__ == "__main__":
    sys.exit(main(bench=MODEL_2K))
