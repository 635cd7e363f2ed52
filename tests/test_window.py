# Trim window: code rule, ratio table and yield fit

import math

import numpy as np
import pytest

from nenwakefilter import window
from nenwakefilter.trimyield import bands, quadratic
from nenwakefilter.window import BOUNDS, CODES, WindowError, choose, code_window, point_key, ratios_for

RISE = 1.12
DROP = 0.935


def flat_ratios(rise=RISE, drop=DROP, supply=0.0) -> dict:
    """Every code alike: f0 moves by supply per volt at 27 C, rises at 70 C and drops at 0 C."""
    table = {}
    for bound in BOUNDS["4k"]:
        if bound.point == (27.0, 0.5):
            continue
        factor = {27.0: 1.0, 70.0: rise, 0.0: drop}[bound.temp] * (1 + supply * (bound.vdd - 0.5))
        table[point_key(bound.point)] = [factor] * CODES
    return table


def grid(step=0.05, top=5000.0) -> list[float]:
    return [top / (1 + step * code) for code in range(CODES)]


def test_known_window_and_code():
    print("flat ratios: window 3880 to 4600/1.12 Hz, code 5 sits at 4000 Hz")
    choice = choose(grid(), flat_ratios(), BOUNDS["4k"])
    assert choice.code == 5
    assert choice.low_hz == pytest.approx(3880.0)
    assert choice.high_hz == pytest.approx(4600.0 / RISE)
    assert choice.fits
    assert choice.margin_pct == pytest.approx(100 * math.log(4600.0 / (4000.0 * RISE)))
    assert choice.binding.row == "f0_over_temperature" and choice.binding.temp == 70.0


def test_largest_margin_wins_in_both_orders():
    print("two codes inside the window, the one nearer its middle is picked whichever comes first")
    values = [5000.0] * CODES
    values[3], values[9] = 3900.0, 4000.0
    assert choose(values, flat_ratios(), BOUNDS["4k"]).code == 9
    values[3], values[9] = 4000.0, 3900.0
    assert choose(values, flat_ratios(), BOUNDS["4k"]).code == 3


def test_each_code_has_its_own_ratio():
    print("code 4 rises 14 %, so its window closes at 4600/1.14 Hz and code 5 is picked")
    table = flat_ratios()
    for key in table:
        if key.startswith("70C"):
            table[key] = list(table[key])
            table[key][4] = 1.14
    values = [5000.0] * CODES
    values[4], values[5] = 4010.0, 3950.0
    low, high = code_window(table, 4, BOUNDS["4k"])
    assert high == pytest.approx(4600.0 / 1.14)
    assert choose(values, table, BOUNDS["4k"]).code == 5


def test_supply_spread_narrows_the_window():
    print("f0 2 % higher at 0.55 V than at 0.5 V: the top of the window is 4120/1.01 Hz")
    table = flat_ratios(rise=1.0, drop=1.0, supply=0.2)
    low, high = code_window(table, 0, BOUNDS["4k"])
    assert high == pytest.approx(4120.0 / 1.01)
    assert low == pytest.approx(3880.0 / 0.99)


def test_no_code_fits_names_the_row():
    print("steps straddle the window: 4150 Hz over f0_trimmed at 0.55 V is the closer miss")
    values = [5000.0] * CODES
    values[2], values[3] = 4150.0, 3700.0
    choice = choose(values, flat_ratios(rise=1.0, drop=1.0), BOUNDS["4k"])
    assert not choice.fits
    assert choice.code == 2
    text = choice.miss_text()
    print(text)
    assert "no code fits" in text and "f0_trimmed at 27 C" in text
    assert "30.0 Hz" in text and "over 4120 Hz" in text


def test_no_code_fits_at_the_temperature_row():
    values = [5000.0] * CODES
    values[7] = 4110.0
    choice = choose(values, flat_ratios(), BOUNDS["4k"])
    assert choice.code == 7 and not choice.fits
    assert "f0_over_temperature at 70 C" in choice.miss_text()
    assert f"{4110.0 * RISE - 4600.0:.1f} Hz" in choice.miss_text()


def test_2k_bounds():
    assert {(bound.row, bound.low_hz, bound.high_hz) for bound in BOUNDS["2k"]} == {
        ("f0_trimmed_2k", 1940.0, 2060.0),
        ("f0_over_temperature_2k", 1700.0, 2300.0),
    }
    assert len(BOUNDS["2k"]) == 7


@pytest.mark.parametrize("values", [grid()[:15], [math.nan] + grid()[1:], [-1.0] + grid()[1:]])
def test_garbled_search_fails(values):
    with pytest.raises(WindowError):
        choose(values, flat_ratios(), BOUNDS["4k"])


# Ratio table

def write_table(path, body: str):
    path.write_text(body)
    return path


def table_text(values) -> str:
    lines = ['[ratios.tt."4k"]']
    for key in flat_ratios():
        lines.append(f'"{key}" = {values}')
    return "\n".join(lines) + "\n"


def test_table_is_read(tmp_path):
    path = write_table(tmp_path / "ratios.toml", table_text([1.0] * CODES))
    assert ratios_for("tt", "4k", path)["70C_0.55V"] == [1.0] * CODES


@pytest.mark.parametrize(
    "body, message",
    [
        (None, "cannot read"),
        ("[ratios.tt\n", "not TOML"),
        (table_text([1.0] * (CODES - 1)), "must hold 16"),
        (table_text(['"one"'] * CODES), "not a ratio"),
        (table_text([0.0] * CODES), "not a ratio"),
        ('[ratios.tt."4k"]\n"27C_0.45V" = [' + ", ".join(["1.0"] * CODES) + "]\n", "has no ratios at"),
    ],
)
def test_garbled_table_fails(tmp_path, body, message):
    path = tmp_path / "ratios.toml"
    if body is not None:
        path.write_text(body)
    with pytest.raises(WindowError, match=message):
        ratios_for("tt", "4k", path)


def test_missing_process_and_channel_fail(tmp_path):
    path = write_table(tmp_path / "ratios.toml", table_text([1.0] * CODES))
    with pytest.raises(WindowError, match="no process corner 'ss'"):
        ratios_for("ss", "4k", path)
    with pytest.raises(WindowError, match="no 2k channel"):
        ratios_for("tt", "2k", path)


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_committed_table_rises_with_temperature(process):
    print(f"committed ratios at {process}: f0 rises from 27 to 70 C and falls at 0 C at every code")
    for label in ("4k", "2k"):
        table = ratios_for(process, label, window.RATIOS)
        for key in ("70C_0.45V", "70C_0.55V"):
            assert all(1.05 < value < 1.25 for value in table[key])
        for key in ("0C_0.45V", "0C_0.55V"):
            assert all(0.85 < value < 0.98 for value in table[key])


# Yield fit

def test_quadratic_known_answer():
    slope, curve = quadratic({-0.2: 0.2 * -0.2 + 3 * 0.04, 0.0: 0.0, 0.25: 0.2 * 0.25 + 3 * 0.0625})
    assert (slope, curve) == (pytest.approx(0.2), pytest.approx(3.0))


def test_bands_are_found_on_a_synthetic_spread():
    print("a spread that fails between RC 1.20 and 1.22 gives one band there")

    class Fake:
        pass

    spread = Fake()
    spread.resistance, spread.capacitance = np.meshgrid(np.linspace(0.75, 1.25, 51), np.linspace(0.9, 1.1, 21), indexing="ij")
    product = spread.resistance * spread.capacitance
    spread.exists = ~((product > 1.2) & (product < 1.22))
    spread.weight = np.full(product.shape, 1 / product.size)
    found = bands(spread)
    assert len(found) == 1
    low, high, share = found[0]
    assert 1.2 < low < high < 1.22
    assert share == pytest.approx((~spread.exists).mean())
