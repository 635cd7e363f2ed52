# Supply split of the power command

from pathlib import Path

import pytest

from nenwakefilter import power

CELLS = Path(__file__).resolve().parent / "cases" / "power_cells.spice"
CONVEYORS = power.TOPS["nenwakefilter2"].conveyors


def values(**changes):
    measured = {
        "supply_current": -1.0e-6,
        "supply_volts": 0.5,
        "reference_current": 10e-9,
        "ccii_a_current": 480e-9,
        "ccii_b_current": 200e-9,
        "ccii_a_2k_current": 240e-9,
        "ccii_b_2k_current": 60e-9,
    }
    measured.update(changes)
    return measured


def test_split_known_currents():
    print("supply split of 1 uA at 0.5 V")
    figures = dict(power.split(values(), CONVEYORS))
    assert figures["total_nw"] == pytest.approx(500.0)
    assert figures["total_na"] == pytest.approx(1000.0)
    assert figures["reference_na"] == pytest.approx(10.0)
    assert figures["ccii_a_na"] == pytest.approx(480.0)
    assert figures["ccii_b_2k_na"] == pytest.approx(60.0)
    assert figures["rest_na"] == pytest.approx(10.0)


def test_split_keeps_each_conveyor_apart():
    print("supply split with the 2 kHz conveyors exchanged")
    figures = dict(power.split(values(ccii_a_2k_current=60e-9, ccii_b_2k_current=240e-9), CONVEYORS))
    assert figures["ccii_a_2k_na"] == pytest.approx(60.0)
    assert figures["ccii_b_2k_na"] == pytest.approx(240.0)
    assert figures["rest_na"] == pytest.approx(10.0)


@pytest.mark.parametrize(
    "changes",
    [
        {"supply_current": 1.0e-6},
        {"ccii_a_current": -480e-9},
        {"ccii_b_current": 300e-9},
        {"supply_volts": 0.0},
    ],
    ids=["supply-sign", "block-sign", "over-total", "no-supply"],
)
def test_split_rejects_impossible_currents(changes):
    with pytest.raises(power.PowerError):
        power.split(values(**changes), CONVEYORS)


def test_split_needs_every_block():
    measured = values()
    del measured["ccii_b_2k_current"]
    with pytest.raises(power.PowerError):
        power.split(measured, CONVEYORS)


def test_sensed_cells_wrap_the_conveyor():
    print("conveyor renamed and wrapped in a sense source")
    text = power.sensed_cells(CELLS.read_text())
    assert ".subckt ccii_core VDD VSS IB Y X Z" in text
    assert ".ends ccii_core" in text
    assert ".subckt bias VDD" in text
    wrapper = text.split(".subckt ccii VDD VSS IB Y X Z\n")[1].split(".ends ccii\n")[0]
    assert wrapper.splitlines() == ["Vsense VDD VDDCORE 0", "XCORE VDDCORE VSS IB Y X Z ccii_core"]


@pytest.mark.parametrize("damage", [lambda text: text.replace(".subckt ccii ", ".subckt other "), lambda text: text + text])
def test_sensed_cells_need_one_conveyor(damage):
    with pytest.raises(power.PowerError):
        power.sensed_cells(damage(CELLS.read_text()))


def test_read_split_rejects_garbled_listing(tmp_path):
    path = tmp_path / "power_split.txt"
    with pytest.raises(power.PowerError):
        power.read_split(path)
    path.write_text("supply_current = -6.894307e-07\nsupply_volts = 5.0x-01\n")
    with pytest.raises(power.PowerError):
        power.read_split(path)
    path.write_text("supply_current = -6.894307e-07\nsupply_volts = 0.5\n")
    assert power.read_split(path) == {"supply_current": -6.894307e-07, "supply_volts": 0.5}
