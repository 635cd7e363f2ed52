# Datasheet curve data

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nenwakefilter.curves import (
    CurveError,
    ThdPoint,
    band_noise,
    compare_responses,
    model_bench_tables,
    edge_overlay,
    f0_against_temperature,
    read_gain_table,
    read_responses,
    read_temperature_curve,
    read_thd_record,
    read_thd_table,
    read_two_channel,
    response_table,
    thd_table_lines,
    two_channel_f0,
    two_channel_table,
    write_columns,
    write_responses,
    write_temperature_curve,
    write_two_channel,
)
from nenwakefilter.datasheet import DatasheetError, cells_text, extracted_cells, thd_record_run
from nenwakefilter.thdsweep import tone_point
from test_commands import STANDIN, TWO_TONE_STANDIN, environment, lone_resistor_ratio, octave_loss

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(math.log10(500), math.log10(40e3), 400)


def band_pass_response(f0: float, q: float = 2.0, frequency=FREQUENCY) -> np.ndarray:
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return -(s * w0 / q) / (s**2 + s * w0 / q + w0**2)


def gain_db(f0: float, frequency=FREQUENCY) -> np.ndarray:
    return 20 * np.log10(np.abs(band_pass_response(f0, frequency=frequency)))


# f0 against temperature

def test_f0_against_temperature_known_slope():
    print("f0 rising 0.3 %/K from 4 kHz at 27 C, points given hot first")
    temperatures = (70, 50, 27, 0, 10, 30, 60, 20, 40)
    points = [(t, FREQUENCY, band_pass_response(4000 * (1 + 3e-3 * (t - 27)))) for t in temperatures]
    curve = f0_against_temperature(points)
    assert list(curve.temperature) == sorted(temperatures)
    assert curve.f0_hz[0] == pytest.approx(4000 * (1 - 0.081), rel=2e-3)
    assert curve.f0_hz[-1] == pytest.approx(4000 * (1 + 0.129), rel=2e-3)
    assert np.all(np.diff(curve.f0_hz) > 0)


def test_temperature_curve_round_trip(tmp_path):
    points = [(t, FREQUENCY, band_pass_response(4000 - 5 * t)) for t in (0, 35, 70)]
    path = write_temperature_curve(tmp_path / "temperature.dat", f0_against_temperature(points))
    curve = read_temperature_curve(path)
    assert curve.f0_hz == pytest.approx([4000, 3825, 3650], rel=2e-3)


@pytest.mark.parametrize(
    "case",
    ["no_hot_end", "repeated", "single", "nan_response", "flat_response"],
)
def test_f0_against_temperature_rejects(case):
    good = {t: band_pass_response(4000.0) for t in (0, 27, 70)}
    points = [(t, FREQUENCY, response) for t, response in good.items()]
    if case == "no_hot_end":
        points = points[:2]
    elif case == "repeated":
        points.append((27, FREQUENCY, good[27]))
    elif case == "single":
        points = points[:1]
    elif case == "nan_response":
        broken = good[27].copy()
        broken[100] = np.nan
        points[1] = (27, FREQUENCY, broken)
    elif case == "flat_response":
        points[1] = (27, FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(CurveError):
        f0_against_temperature(points)


def test_temperature_file_garbled(tmp_path):
    path = tmp_path / "temperature.dat"
    path.write_text("temperature_c f0_hz\n0 3900\n70 oops\n")
    with pytest.raises(CurveError):
        read_temperature_curve(path)
    path.write_text("temperature_c f0_hz\n70 3900\n0 4100\n")
    with pytest.raises(CurveError, match="increase"):
        read_temperature_curve(path)
    with pytest.raises(CurveError, match="missing"):
        read_temperature_curve(tmp_path / "absent.dat")


# Responses at several codes

def test_responses_round_trip(tmp_path):
    responses = response_table(FREQUENCY, {15: gain_db(2800), 0: gain_db(5400), 5: gain_db(4090)})
    back = read_responses(write_responses(tmp_path / "response.dat", responses))
    assert list(back.gains) == [0, 5, 15]
    assert back.gains[5] == pytest.approx(gain_db(4090), abs=1e-6)


def test_responses_reject_unknown_column(tmp_path):
    path = tmp_path / "response.dat"
    write_columns(path, ["frequency_hz", "gain_db"], [FREQUENCY, gain_db(4000)])
    with pytest.raises(CurveError, match="gain_codeNN_db"):
        read_responses(path)


# Both channels of the two-tone top

TWO_CHANNEL_FREQUENCY = np.logspace(2, 5, 301)


def test_two_channel_known_peaks(tmp_path):
    print("band-pass gains at 3990 and 1995 Hz, given 2 kHz first")
    gains = {"2k": gain_db(1995, TWO_CHANNEL_FREQUENCY), "4k": gain_db(3990, TWO_CHANNEL_FREQUENCY)}
    table = read_two_channel(write_two_channel(tmp_path / "two_channel.dat", two_channel_table(TWO_CHANNEL_FREQUENCY, gains)))
    assert list(table.gains) == ["4k", "2k"]
    peaks = two_channel_f0(table)
    assert peaks["4k"] == pytest.approx(3990, rel=2e-3)
    assert peaks["2k"] == pytest.approx(1995, rel=2e-3)


def test_two_channel_swapped_columns_fail():
    print("the 4 kHz column holds the 2 kHz response and the other way round")
    gains = {"4k": gain_db(1995, TWO_CHANNEL_FREQUENCY), "2k": gain_db(3990, TWO_CHANNEL_FREQUENCY)}
    with pytest.raises(CurveError, match="nearer the other"):
        two_channel_f0(two_channel_table(TWO_CHANNEL_FREQUENCY, gains))


@pytest.mark.parametrize("case", ["text", "header_order", "one_channel", "short_column", "missing"])
def test_two_channel_garbled_fail(tmp_path, case):
    path = tmp_path / "two_channel.dat"
    good = [TWO_CHANNEL_FREQUENCY, gain_db(3990, TWO_CHANNEL_FREQUENCY), gain_db(1995, TWO_CHANNEL_FREQUENCY)]
    if case == "text":
        write_columns(path, ["frequency_hz", "gain_4k_db", "gain_2k_db"], good)
        lines = path.read_text().splitlines()
        lines[7] = lines[7].rsplit(" ", 1)[0] + " nan?"
        path.write_text("\n".join(lines) + "\n")
    elif case == "header_order":
        write_columns(path, ["frequency_hz", "gain_2k_db", "gain_4k_db"], good)
    elif case == "one_channel":
        write_columns(path, ["frequency_hz", "gain_4k_db"], good[:2])
    elif case == "short_column":
        with pytest.raises(CurveError, match="gains for"):
            two_channel_table(TWO_CHANNEL_FREQUENCY, {"4k": good[1], "2k": good[2][:-1]})
        return
    with pytest.raises(CurveError):
        read_two_channel(path)


# Output noise

def test_band_noise_white():
    print("100 nV/sqrt(Hz) from 1 to 10 kHz is 9.487 uVrms")
    frequency = np.logspace(2, 5, 121)
    assert band_noise(frequency, np.full_like(frequency, 100e-9)) == pytest.approx(100e-9 * math.sqrt(9000), rel=1e-6)


def test_band_noise_flicker():
    print("a 1/f power density of 1e-12 V^2 gives sqrt(1e-12 ln 10) over a decade")
    frequency = np.logspace(2, 5, 121)
    density = np.sqrt(1e-12 / frequency)
    assert band_noise(frequency, density) == pytest.approx(math.sqrt(1e-12 * math.log(10)), rel=2e-3)
    assert band_noise(frequency, density, 100, 1000) == pytest.approx(band_noise(frequency, density), rel=2e-3)


@pytest.mark.parametrize(
    "frequency, density, band",
    [
        (np.logspace(3.5, 5, 50), np.full(50, 1e-7), (1e3, 1e4)),
        (np.logspace(2, 5, 50), np.full(50, -1e-7), (1e3, 1e4)),
        (np.logspace(2, 5, 50), np.full(49, 1e-7), (1e3, 1e4)),
        (np.logspace(5, 2, 50), np.full(50, 1e-7), (1e3, 1e4)),
        (np.logspace(2, 5, 50), np.full(50, np.nan), (1e3, 1e4)),
        (np.logspace(2, 5, 50), np.full(50, 1e-7), (1e4, 1e3)),
    ],
)
def test_band_noise_rejects(frequency, density, band):
    with pytest.raises(CurveError):
        band_noise(frequency, density, *band)


# Slew edges

def slew_record(rise_v_per_ms: float, fall_v_per_ms: float):
    """Y steps 100 mV up at 100 us and down at 400 us, X follows at fixed rates."""
    time = np.arange(0, 700e-6, 0.1e-6)
    y = 0.2 + 0.1 * np.clip((time - 100e-6) / 1e-6, 0, 1) - 0.1 * np.clip((time - 400e-6) / 1e-6, 0, 1)
    x = 0.2 + np.clip((time - 100e-6) * rise_v_per_ms * 1e3, 0, 0.1) - np.clip((time - 400e-6) * fall_v_per_ms * 1e3, 0, 0.1)
    return time, y, x


def half_time(edge) -> float:
    return float(np.interp(0.5, edge.fraction, edge.time))


def test_edge_overlay_known_rates():
    print("rising at 20 V/ms and falling at 10 V/ms reach half of 100 mV after 2.5 and 5 us")
    rising, falling = edge_overlay(*slew_record(20, 10), "synthetic")
    assert (rising.direction, falling.direction) == (1, -1)
    assert half_time(rising) == pytest.approx(2.5e-6, abs=0.2e-6)
    assert half_time(falling) == pytest.approx(5.0e-6, abs=0.2e-6)
    assert rising.step_v == pytest.approx(0.1, rel=1e-3)
    assert falling.step_v == pytest.approx(-0.1, rel=1e-3)
    assert rising.fraction[-1] == pytest.approx(1.0, abs=1e-3)
    assert falling.fraction[-1] == pytest.approx(1.0, abs=1e-3)

    # Swap the rates and the edges swap too
    rising, falling = edge_overlay(*slew_record(10, 20), "synthetic")
    assert half_time(rising) == pytest.approx(5.0e-6, abs=0.2e-6)
    assert half_time(falling) == pytest.approx(2.5e-6, abs=0.2e-6)


def test_edge_overlay_rejects_bad_records():
    time, y, x = slew_record(20, 10)
    with pytest.raises(CurveError, match="does not step"):
        edge_overlay(time, np.full_like(y, 0.25), x, "flat")
    with pytest.raises(CurveError, match="does not follow"):
        edge_overlay(time, y, 0.5 - x, "inverted")
    with pytest.raises(CurveError):
        edge_overlay(time[::-1], y, x, "reversed time")


# THD against amplitude

def test_tone_point_known_harmonics():
    print("a 4 kHz tone of 97 mVpp with 2 % H2 and 0.5 % H3")
    time = np.arange(0, 6e-3, 0.5e-6)
    phase = 2 * math.pi * 4000 * time
    source = 0.25 + 0.05 * np.sin(phase)
    out = 0.25 - 0.0485 * (np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3) + 0.005 * np.sin(3 * phase))
    point = tone_point(time, source, out, 100, "synthetic")
    assert point.amplitude_mvpp == 100
    assert point.out_mvpp == pytest.approx(97.0, rel=1e-3)
    assert point.h2_pct == pytest.approx(2.0, rel=1e-2)
    assert point.h3_pct == pytest.approx(0.5, rel=2e-2)
    assert point.thd_pct == pytest.approx(math.hypot(2.0, 0.5), rel=1e-2)


def test_tone_point_rejects_short_record():
    time = np.arange(0, 0.2e-3, 1e-6)
    with pytest.raises(Exception, match="period"):
        tone_point(time, np.sin(time), np.sin(time), 100, "short")


def test_thd_record_round_trip(tmp_path):
    points = [ThdPoint(200, 190, 2.5, 2.4, 0.4), ThdPoint(20, 19.4, 0.2, 0.19, 0.02)]
    path = tmp_path / "record.md"
    path.write_text("# Record\n\n" + "\n".join(thd_table_lines(points, 1.0)) + "\n")
    back, limit = read_thd_record(path)
    assert limit == 1.0
    assert [point.amplitude_mvpp for point in back] == [20, 200]
    assert back[1].thd_pct == 2.5
    assert "| 200 | 190 | 2.500 | 2.400 | 0.400 | missed |" in path.read_text()


def test_extracted_cells_of_each_bench(tmp_path):
    project = {"cell": [{"name": "ccii", "layout": "a.gds"}, {"name": "ccii_half", "layout": "b.gds"}, {"name": "bias"}]}
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ccii.spice").write_text("* ccii, extracted by Magic\n")
    (netlists / "bias.schematic.spice").write_text("* bias\n")
    assert extracted_cells(tmp_path, project, ["ccii", "bias", "capbank"]) == ["ccii"]

    # a drawn cell of the bench without its extracted netlist
    with pytest.raises(DatasheetError, match="ccii_half"):
        extracted_cells(tmp_path, project, ["ccii", "ccii_half", "bias"])
    (netlists / "ccii_half.spice").write_text("* ccii_half\n.subckt ccii_half VDD VSS IB Y X Z\n")
    with pytest.raises(DatasheetError, match="ccii_half"):
        extracted_cells(tmp_path, project, ["ccii_half", "ccii"])

    assert cells_text(["ccii", "ccii_half"], ["ccii", "ccii_half", "bias", "capbank"]) == (
        "ccii and ccii_half extracted from their layouts, bias and capbank from their schematics"
    )


def test_thd_record_case():
    points, limit = read_thd_record(CASES / "thd_sweep_record.md")
    run, source = thd_record_run(CASES / "thd_sweep_record.md")
    assert (run, source) == ("thd-case", "ccii extracted from its layout, bias and capbank from their schematics")
    with pytest.raises(DatasheetError):
        thd_record_run(CASES / "thd_sweep_garbled.md")
    assert limit == 1.0
    assert [point.amplitude_mvpp for point in points] == [20, 40, 100]
    assert [point.thd_pct for point in points] == [0.21, 0.42, 1.08]


@pytest.mark.parametrize(
    "name, message",
    [
        ("thd_sweep_garbled.md", "text where a number belongs"),
        ("thd_sweep_wrong_verdict.md", "contradicts"),
        ("absent.md", "missing"),
        ("standin_filter.spice", "exactly one THD table"),
    ],
)
def test_thd_record_rejects(name, message):
    with pytest.raises(CurveError, match=message):
        read_thd_record(CASES / name)


@pytest.mark.parametrize(
    "points",
    [
        [ThdPoint(20, 19, 0.2, 0.19, 0.02)],
        [ThdPoint(20, 19, 0.2, 0.19, 0.02), ThdPoint(20, 19, 0.3, 0.29, 0.02)],
        [ThdPoint(20, 19, 0.2, 0.5, 0.02), ThdPoint(40, 38, 0.3, 0.29, 0.02)],
        [ThdPoint(20, 19, float("nan"), 0.19, 0.02), ThdPoint(40, 38, 0.3, 0.29, 0.02)],
        [ThdPoint(20, 0, 0.2, 0.19, 0.02), ThdPoint(40, 38, 0.3, 0.29, 0.02)],
    ],
    ids=["single", "repeated", "harmonic_over_thd", "nan", "no_tone"],
)
def test_thd_table_rejects(points):
    with pytest.raises(CurveError):
        thd_table_lines(points, 1.0)


# Model against the transistors

def test_model_comparison_known_error(tmp_path):
    print("model at 4080 Hz against transistors at 4000 Hz is +2 %")
    model = write_columns(tmp_path / "model.txt", ["frequency_hz", "gain_db"], [FREQUENCY, gain_db(4080)])
    transistors = write_columns(tmp_path / "transistors.txt", ["frequency_hz", "gain_db"], [FREQUENCY, gain_db(4000)])
    comparison = compare_responses(read_gain_table(model), read_gain_table(transistors))
    assert comparison.model_f0_hz == pytest.approx(4080, rel=1e-3)
    assert comparison.transistor_f0_hz == pytest.approx(4000, rel=1e-3)
    assert comparison.f0_error_pct == pytest.approx(2.0, abs=0.05)
    swapped = compare_responses(read_gain_table(transistors), read_gain_table(model))
    assert swapped.f0_error_pct == pytest.approx(-100 * 80 / 4080, abs=0.05)


def test_model_comparison_rejects(tmp_path):
    with pytest.raises(CurveError):
        read_gain_table(CASES / "model_response_garbled.txt")
    narrow = np.logspace(3.3, 3.9, 30)
    with pytest.raises(CurveError, match="model"):
        compare_responses((narrow, gain_db(4000, narrow)), (FREQUENCY, gain_db(4000)))
    with pytest.raises(CurveError, match="increase"):
        compare_responses((FREQUENCY[::-1], gain_db(4000)), (FREQUENCY, gain_db(4000)))


def write_sweep(path: Path, f0: float) -> Path:
    response = band_pass_response(f0)
    rows = ["frequency hre him"] + [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(FREQUENCY, response)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_model_bench_tables_read_the_picked_code(tmp_path):
    print("model bench folder: code 6, model at 3900 Hz, code 6 sweep at 3950 Hz, code 5 sweep at 4100 Hz")
    (tmp_path / "command.log").write_text("searching\nf0_error_pct = 1.27\ncode = 6\n")
    write_sweep(tmp_path / "model_ac.dat", 3900)
    write_sweep(tmp_path / "search_ac_06.dat", 3950)
    write_sweep(tmp_path / "search_ac_05.dat", 4100)
    model, transistors, code = model_bench_tables(tmp_path)
    assert code == 6
    comparison = compare_responses(model, transistors)
    assert comparison.model_f0_hz == pytest.approx(3900, rel=1e-3)
    assert comparison.transistor_f0_hz == pytest.approx(3950, rel=1e-3)
    assert comparison.f0_error_pct == pytest.approx(-100 * 50 / 3950, abs=0.05)


def test_model_bench_tables_reject(tmp_path):
    with pytest.raises(CurveError, match="command.log"):
        model_bench_tables(tmp_path)
    (tmp_path / "command.log").write_text("code = 6\ncode = 7\n")
    with pytest.raises(CurveError, match="found 2"):
        model_bench_tables(tmp_path)
    (tmp_path / "command.log").write_text("code = 6\n")
    write_sweep(tmp_path / "model_ac.dat", 3900)
    with pytest.raises(CurveError):
        model_bench_tables(tmp_path)
    (tmp_path / "search_ac_06.dat").write_text("frequency hre him\n500 0.1 nan\n600 0.1 0.2\n")
    with pytest.raises(CurveError):
        model_bench_tables(tmp_path)


# Drawing

def test_plots_draw_from_synthetic_tables(tmp_path):
    from nenwakefilter import plots

    print("drawing every datasheet plot from synthetic tables")
    responses = response_table(FREQUENCY, {0: gain_db(5400), 5: gain_db(4090), 15: gain_db(2800)})
    curve = f0_against_temperature([(t, FREQUENCY, band_pass_response(3800 + 10 * t)) for t in (0, 35, 70)])
    edges = edge_overlay(*slew_record(20, 10), "synthetic")
    frequency = np.logspace(2, 5, 121)
    points = [ThdPoint(20, 19.4, 0.2, 0.19, 0.02), ThdPoint(200, 190, 2.5, 2.4, 0.4)]
    comparison = compare_responses((FREQUENCY, gain_db(4080)), (FREQUENCY, gain_db(4000)))
    drawn = [
        plots.draw_response(responses, {0: 5400, 5: 4090, 15: 2800}, 5, tmp_path / "response.png", "synthetic"),
        plots.draw_temperature({"tt": ("tt", curve)}, (3400, 4600), tmp_path / "temperature.png", "synthetic"),
        plots.draw_slew({"CCII A": [(edges[0], 20.0), (edges[1], 10.0)]}, tmp_path / "slew.png", "synthetic"),
        plots.draw_noise(frequency, np.full_like(frequency, 1e-6), (1e3, 1e4), 94.9, tmp_path / "noise.png", "synthetic"),
        plots.draw_thd(points, 1.0, tmp_path / "thd.png", "synthetic"),
        plots.draw_model((FREQUENCY, gain_db(4080)), (FREQUENCY, gain_db(4000)), comparison, 5, tmp_path / "model.png", "synthetic"),
        plots.draw_two_channel(
            two_channel_table(FREQUENCY, {"4k": gain_db(4000), "2k": gain_db(2000)}),
            {"4k": "code 6", "2k": "code 6"}, {"4k": 4000.0, "2k": 2000.0}, tmp_path / "two_tone.png", "synthetic",
        ),
    ]
    for path in drawn:
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < len(data) < 150_000


# Commands on the stand-in channel

def run_module(name: str, environ) -> tuple[int, dict, str]:
    result = subprocess.run(
        [sys.executable, "-m", f"nenwakefilter.{name}", "--include", STANDIN],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300,
    )
    print(result.stderr.strip()[-2000:])
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {key: float(value) for key, value in figures.items()}, result.stderr


def test_sheet_on_standin(tmp_path):
    print("datasheet bench on the stand-in: f0 over temperature follows the rhigh resistors")
    environ = environment(tmp_path)
    ratio = lone_resistor_ratio(tmp_path, environ)
    code, figures, _ = run_module("sheet", environ)
    assert code == 0
    assert figures["code"] == 7
    curve = read_temperature_curve(tmp_path / "run" / "temperature.dat")
    assert list(curve.temperature) == [0, 10, 20, 27, 30, 40, 50, 60, 70]
    assert curve.f0_hz[3] == pytest.approx(figures["f0_search_hz"], rel=1e-6)
    assert figures["f0_hot_hz"] / figures["f0_search_hz"] == pytest.approx(ratio, rel=2e-3)
    assert figures["f0_cold_hz"] < figures["f0_search_hz"] < figures["f0_hot_hz"]
    responses = read_responses(tmp_path / "run" / "response.dat")
    assert list(responses.gains) == [0, 7, 15]
    assert 0 < figures["noise_uvrms"] < 1000


def test_sheet_fails_on_broken_channel(tmp_path):
    environ = environment(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "nenwakefilter.sheet", "--include", "tests/cases/broken_filter.spice"],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode != 0 and result.stdout == ""
    assert "ngspice reported" in result.stderr


def test_sheet_2k_on_standin(tmp_path):
    print("two-channel datasheet bench on the two-tone stand-in")
    environ = environment(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "nenwakefilter.sheet_2k", "--include", TWO_TONE_STANDIN],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300,
    )
    print(result.stderr.strip()[-2000:])
    assert result.returncode == 0
    figures = {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}

    # The stand-in's 2 kHz channel has twice the capacitors, so both searches land on code 7
    assert figures["code_4k"] == figures["code_2k"] == 7
    assert figures["f0_4k_hz"] == pytest.approx(3999.0, rel=2e-3)
    assert figures["f0_2k_hz"] == pytest.approx(figures["f0_4k_hz"] / 2, rel=2e-3)
    assert figures["atten_4k_in_2k_db"] == pytest.approx(octave_loss(4000 / figures["f0_2k_hz"]), abs=0.1)
    assert figures["atten_2k_in_4k_db"] == pytest.approx(octave_loss(figures["f0_4k_hz"] / 2000), abs=0.1)
    peaks = two_channel_f0(read_two_channel(tmp_path / "run" / "two_channel.dat"))
    assert peaks["4k"] == pytest.approx(figures["f0_4k_hz"], rel=1e-3)
    assert peaks["2k"] == pytest.approx(figures["f0_2k_hz"], rel=1e-3)


def test_sheet_2k_fails_on_the_one_channel_top(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "nenwakefilter.sheet_2k", "--include", STANDIN],
        cwd=ROOT, env=environment(tmp_path), capture_output=True, text=True, timeout=300,
    )
    assert result.returncode != 0 and result.stdout == ""


def test_thd_sweep_on_standin(tmp_path):
    print("THD sweep on the stand-in: ideal amplifiers, so no distortion")
    code, figures, _ = run_module("thdsweep", environment(tmp_path))
    assert code == 0
    assert figures["code"] == 7
    points = read_thd_table(tmp_path / "run" / "thd_sweep.dat")
    assert [point.amplitude_mvpp for point in points] == [20, 40, 60, 80, 100, 120, 140, 160, 180, 200]
    for point in points:
        assert point.out_mvpp / point.amplitude_mvpp == pytest.approx(0.97, abs=0.02)
        assert point.thd_pct < 0.01
