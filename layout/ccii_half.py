# Layout of the ccii_half conveyor

from ccii import Design, main

# name, kind, w, l, ng, drain, gate, source, bulk
DEVICES = [
    ("MVU", "pmos", "0.5u", "20u", 1, "VB", "VB", "VDD", "VDD"),
    ("MVL", "pmos", "0.5u", "20u", 1, "VSS", "VSS", "VB", "VB"),
    ("MB1", "pmos", "1.485u", "7.92u", 1, "IB", "IB", "VDD", "VB"),
    ("MJ", "pmos", "4.245u", "7.92u", 1, "S", "IB", "VDD", "VB"),
    ("MC", "pmos", "1.485u", "7.92u", 1, "C", "IB", "VDD", "VB"),
    ("M1", "pmos", "5.445u", "7.92u", 1, "E", "IB", "VDD", "Y"),
    ("M2", "pmos", "5.445u", "7.92u", 1, "D", "IB", "VDD", "X"),
    ("M3", "pmos", "14.2u", "12.9u", 2, "X", "E", "VDD", "X"),
    ("M4", "pmos", "14.2u", "12.9u", 2, "Z", "E", "VDD", "X"),
    ("M5", "pmos", "4.1u", "4.65u", 1, "R", "E", "VDD", "X"),
    ("M6", "nmos", "1.6u", "51.2u", 1, "D", "D", "VSS", "VSS"),
    ("M7", "nmos", "1.6u", "51.2u", 1, "E", "D", "VSS", "VSS"),
    ("M8", "nmos", "1.5u", "4u", 3, "P8", "S", "VSS", "VSS"),
    ("M9", "nmos", "1.5u", "4u", 3, "P9", "S", "VSS", "VSS"),
    ("M10", "nmos", "1.06u", "17u", 1, "R", "R", "VSS", "VSS"),
    ("M11", "nmos", "1.06u", "17u", 1, "S", "R", "VSS", "VSS"),
    ("M12A", "nmos", "0.5u", "4u", 1, "S", "S", "N12", "VSS"),
    ("M12B", "nmos", "0.5u", "4u", 1, "N12", "S", "VSS", "VSS"),
    ("M8C", "nmos", "5u", "8u", 1, "X", "C", "P8", "VSS"),
    ("M9C", "nmos", "5u", "8u", 1, "Z", "C", "P9", "VSS"),
    ("MCD", "nmos", "0.3u", "40u", 1, "C", "C", "VSS", "VSS"),
    ("DY1", "pmos", "5.445u", "7.92u", 1, "Y", "Y", "Y", "Y"),
    ("DY2", "pmos", "5.445u", "7.92u", 1, "Y", "Y", "Y", "Y"),
    ("DX1", "pmos", "5.445u", "7.92u", 1, "X", "X", "X", "X"),
    ("DX2", "pmos", "5.445u", "7.92u", 1, "X", "X", "X", "X"),
]

# Three fingers of M8 and three of M9 cannot share a centre in two rows, so the upper
# pull row holds two of M8 and the lower one two of M9. The centres then coincide in x
# and lie a third of the row distance apart in y.
ROWS = [
    ("bias and pair", "down", [
        (0.0, "Y", ["DY1", "M1", "DY2"]),
        (3.0, "X", ["DX1", "M2", "DX2"]),
        (3.0, "VB", ["MVL", "MB1", "MJ", "MC"]),
        (3.0, "VDD", ["MVU"]),
        (3.0, "X", [("ABBA", "M3", "M4"), "M5"]),
    ]),
    ("mirror", "up", [
        (0.0, None, [("AB", "M6", "M7")]),
    ]),
    ("pull", "down", [
        (0.0, None, [("ABA", "M8", "M9"), "M10", "M11", "M12A", "M12B"]),
    ]),
    ("pull and cascode", "up", [
        (0.0, None, [("BAB", "M8", "M9"), ("ABBA", "M8C", "M9C"), "MCD"]),
    ]),
]

# track order of each channel, from its top
CHANNELS = {
    "A": ["VB", "VSS", "C", "S", "Y", "X", "IB", "Z", "R", "E", "D"],
    "B": ["S", "R", "N12", "P8", "P9", "C", "X", "Z"],
}
CHANNEL_OF_ROW = {"bias and pair": "A", "mirror": "A", "pull": "B", "pull and cascode": "B"}

PORT_LABELS = ["VDD", "VSS", "IB", "Y", "X", "Z"]
NET_LABELS = ["E", "D", "S", "R", "C", "P8", "P9", "N12", "VB"]

CCII_HALF = Design("ccii_half", DEVICES, ROWS, CHANNELS, CHANNEL_OF_ROW, {"pull and cascode"}, PORT_LABELS, NET_LABELS)


if __name__ == "__main__":
    main(CCII_HALF)
