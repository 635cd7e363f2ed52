# Post scripts on waveforms with known answers

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.1
BASE = 0.25


def run_script(name, folder, extra=None, args=()):
    environ = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environ.pop("SIGNOFF_F0", None)
    environ.update(extra or {})
    result = subprocess.run(
        [sys.executable, "-m", f"nenwakefilter.{name}", *args],
        cwd=ROOT,
        env=environ,
        capture_output=True,
        text=True,
        timeout=120,
    )
    print(result.stderr.strip())
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def assert_fails(code, figures, stderr):
    assert code != 0
    assert figures == {}
    assert "failed" in stderr


# Slew

def ramp(time, start, rate_v_per_ms, direction):
    duration = STEP / (rate_v_per_ms * 1e3)
    return direction * STEP * np.clip((time - start) / duration, 0, 1)


def bias_columns(time, rates, swap_x=False, load_scale=1.0):
    """Y steps and X ramps at the given V/ms for the up order (rise, fall) and the down order (fall, rise)."""
    first, second = 1e-3, 2.5e-3
    lag = 2e-6
    y_up = BASE + ramp(time, first, 100, +1) + ramp(time, second, 100, -1)
    y_down = BASE + ramp(time, first, 100, -1) + ramp(time, second, 100, +1)
    x_up = BASE + ramp(time, first + lag, rates[0], +1) + ramp(time, second + lag, rates[1], -1)
    x_down = BASE + ramp(time, first + lag, rates[2], -1) + ramp(time, second + lag, rates[3], +1)
    if swap_x:
        x_up, x_down = x_down, x_up

    # Current into 10 pF, scaled to check that the figures read this column
    load_up = load_scale * 10e-12 * np.gradient(x_up, time)
    load_down = load_scale * 10e-12 * np.gradient(x_down, time)
    return [y_up, x_up, y_down, x_down], [load_up, load_down]


def slew_columns(rates_a, rates_b, swap_x=False, load_scale_b=1.0):
    time = np.arange(0, 4e-3 + 1e-10, 2e-7)
    signals_a, loads_a = bias_columns(time, rates_a, swap_x)
    signals_b, loads_b = bias_columns(time, rates_b, swap_x, load_scale_b)
    return [time] + signals_a + signals_b + loads_a + loads_b


NAMES = ["time"]
for bias in "ab":
    NAMES += [f"v(y_up_{bias})", f"v(x_up_{bias})", f"v(y_down_{bias})", f"v(x_down_{bias})"]
NAMES += ["load_up_a", "load_down_a", "load_up_b", "load_down_b"]


@pytest.mark.parametrize(
    "rates_a, rates_b, worst_ratio",
    [
        ((20.0, 8.0, 15.0, 12.0), (10.0, 9.0, 9.5, 9.0), 8.0 / 20.0),
        ((10.0, 9.0, 9.5, 9.0), (20.0, 18.0, 6.0, 12.0), 6.0 / 12.0),
    ],
)
def test_slew_known_rates(tmp_path, rates_a, rates_b, worst_ratio):
    print(f"slew with edges at {rates_a} V/ms for CCII A and {rates_b} V/ms for CCII B")
    write_table(tmp_path / "slew.dat", NAMES, slew_columns(rates_a, rates_b, load_scale_b=2.0))
    code, figures, _ = run_script("slew", tmp_path)
    assert code == 0
    for bias, rates in (("a", rates_a), ("b", rates_b)):
        names = [f"sr_rise_up_{bias}_v_per_ms", f"sr_fall_up_{bias}_v_per_ms",
                 f"sr_fall_down_{bias}_v_per_ms", f"sr_rise_down_{bias}_v_per_ms"]
        assert [figures[name] for name in names] == pytest.approx(list(rates), rel=5e-3)
    assert figures["sr_min_v_per_ms"] == pytest.approx(min(rates_a + rates_b), rel=5e-3)
    assert figures["sr_ratio"] == pytest.approx(worst_ratio, rel=5e-3)

    # Edge currents: 10 pF times each ramp, the pull's weakest edge over the push's steepest
    push_a = 10e-12 * max(rates_a[0], rates_a[3]) * 1e3
    pull_a = 10e-12 * min(rates_a[1], rates_a[2]) * 1e3
    assert figures["push_edge_peak_a_na"] == pytest.approx(push_a * 1e9, rel=2e-2)
    assert figures["pull_edge_peak_a_na"] == pytest.approx(pull_a * 1e9, rel=2e-2)
    assert figures["pull_peak_over_push_need_a"] == pytest.approx(pull_a / push_a, rel=2e-2)
    pull_b = 2.0 * 10e-12 * min(rates_b[1], rates_b[2]) * 1e3
    assert figures["pull_edge_peak_b_na"] == pytest.approx(pull_b * 1e9, rel=2e-2)


def test_slew_rejects_swapped_edges(tmp_path):
    print("slew with X moving against Y")
    write_table(tmp_path / "slew.dat", NAMES, slew_columns((20.0, 8.0, 15.0, 12.0), (10.0, 9.0, 9.5, 9.0), swap_x=True))
    assert_fails(*run_script("slew", tmp_path))


def test_slew_rejects_wrong_edge_order(tmp_path):
    print("slew with the two orders exchanged")
    columns = slew_columns((20.0, 8.0, 15.0, 12.0), (10.0, 9.0, 9.5, 9.0))
    columns[1:5] = [columns[3], columns[4], columns[1], columns[2]]
    columns[9:11] = [columns[10], columns[9]]
    write_table(tmp_path / "slew.dat", NAMES, columns)
    assert_fails(*run_script("slew", tmp_path))


def test_slew_rejects_unsettled_record(tmp_path):
    print("slew record cut during the second edge")
    columns = slew_columns((20.0, 8.0, 15.0, 12.0), (10.0, 9.0, 9.5, 0.05))
    write_table(tmp_path / "slew.dat", NAMES, columns)
    assert_fails(*run_script("slew", tmp_path))


def test_slew_rejects_missing_current(tmp_path):
    print("slew record without the load current of CCII B")
    columns = slew_columns((20.0, 8.0, 15.0, 12.0), (10.0, 9.0, 9.5, 9.0))
    names = list(NAMES)
    del columns[-1], names[-1]
    write_table(tmp_path / "slew.dat", names, columns)
    assert_fails(*run_script("slew", tmp_path))


# Settle

def startup_columns(stop=10e-3):
    time = np.linspace(0, stop, 20001)
    out = 0.25 * (1 - np.exp(-time / 5e-4))
    vcm = 0.25 - 0.2 * np.exp(-time / 2e-4)
    current = 100e-9 * (1 + np.exp(-time / 1e-3))
    return ["time", "v(xdut.out)", "v(vcm)", "supply_current"], [time, out, vcm, current]


def test_settle_known_times(tmp_path):
    print("start-up of three exponentials")
    names, columns = startup_columns()
    write_table(tmp_path / "startup.dat", names, columns)
    code, figures, _ = run_script("settle", tmp_path)
    assert code == 0
    expected = {
        "settle_v_xdut_out_ms": 0.5 * math.log(250),
        "settle_v_vcm_ms": 0.2 * math.log(200),
        "settle_supply_current_ms": 1.0 * math.log(50),
    }
    assert list(figures) == ["settle_ms", *expected]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-3)
    assert figures["settle_ms"] == pytest.approx(max(expected.values()), rel=2e-3)


def test_settle_rejects_short_record(tmp_path):
    print("start-up record that ends before the current settles")
    names, columns = startup_columns(stop=1.5e-3)
    write_table(tmp_path / "startup.dat", names, columns)
    assert_fails(*run_script("settle", tmp_path))


def test_settle_rejects_unknown_column(tmp_path):
    names, columns = startup_columns()
    names[2] = "i(vdd)"
    write_table(tmp_path / "startup.dat", names, columns)
    assert_fails(*run_script("settle", tmp_path))


def test_settle_reads_the_named_record(tmp_path):
    print("start-up record under another name, with a second output")
    names, columns = startup_columns()
    names.insert(2, "v(out2)")
    columns.insert(2, 0.25 * (1 - np.exp(-columns[0] / 8e-4)))
    write_table(tmp_path / "startup_two_tone.dat", names, columns)
    code, figures, _ = run_script("settle", tmp_path, args=["startup_two_tone.dat"])
    assert code == 0
    assert figures["settle_v_out2_ms"] == pytest.approx(0.8 * math.log(250), rel=2e-3)
    assert figures["settle_ms"] == pytest.approx(0.8 * math.log(250), rel=2e-3)
    assert_fails(*run_script("settle", tmp_path))


# Flicker share

NOISE_CASE = ROOT / "tests" / "cases" / "noise_totals.txt"


def run_share(folder, text):
    (folder / "noise.txt").write_text(text)
    return run_script("noiseshare", folder, args=["noise.txt"])


def test_noise_share_known_split(tmp_path):
    print("flicker share of a listing with 0.12 of 0.4 fV^2 from 1/f sources")
    code, figures, _ = run_share(tmp_path, NOISE_CASE.read_text())
    assert code == 0
    assert figures == {"flicker_pct": pytest.approx(30.0, rel=1e-9)}


def test_noise_share_swapped_sources(tmp_path):
    print("flicker share with the thermal and 1/f values exchanged")
    text = NOISE_CASE.read_text()
    text = text.replace("pmos_flicker = 1.0", "pmos_flicker = 2.0").replace("pmos_idid = 2.0", "pmos_idid = 1.0")
    text = text.replace("body 1/f noise = 2.0", "body 1/f noise = 8.0").replace("thermal noise = 8.0", "thermal noise = 2.0")
    code, figures, _ = run_share(tmp_path, text)
    assert code == 0
    assert figures["flicker_pct"] == pytest.approx(70.0, rel=1e-9)


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("onoise_total = 4.0", "onoise_total = 2.0"),
        lambda text: text.replace("onoise_total = 4.0000000000e-10\n", ""),
        lambda text: text + "onoise_total = 4.0000000000e-10\n",
        lambda text: text.replace("idid = 2.0000000000e-10", "idid = 2.0000000000x-10"),
        lambda text: text.replace("onoise_total_rsrc = ", "onoise_total_rsrc "),
        lambda text: "\n".join(line for line in text.splitlines() if line.startswith(("inoise", "onoise_total ", "vout"))),
    ],
    ids=["sum", "no-total", "two-totals", "number", "line", "no-sources"],
)
def test_noise_share_rejects_bad_listing(tmp_path, damage):
    print("flicker share of a damaged listing")
    assert_fails(*run_share(tmp_path, damage(NOISE_CASE.read_text())))


def test_noise_share_needs_the_listing(tmp_path):
    assert_fails(*run_script("noiseshare", tmp_path, args=["noise.txt"]))


# THD

def tone(time, frequency, second, third):
    omega = 2 * math.pi * frequency
    return (
        0.25
        + 0.05 * np.sin(omega * time)
        + second * 0.05 * np.sin(2 * omega * time + 0.3)
        + third * 0.05 * np.sin(3 * omega * time - 1.1)
        + 0.002 * 0.05 * np.sin(7 * omega * time)
    )


def tone_columns(frequency=4000.0):
    """OUT, LP and X of CCII A with unequal harmonics, so that a swapped column shows."""
    time = np.arange(0, 3e-3, 1e-6)
    return [time, tone(time, frequency, 0.01, 0.005), tone(time, frequency, 0.02, 0.001), tone(time, frequency, 0.004, 0.03)]


TONE_NAMES = ["time", "v(out)", "v(xdut.xch.lp)", "v(xdut.xch.xa)"]
EXPECTED_THD = 100 * math.sqrt(0.01 ** 2 + 0.005 ** 2 + 0.002 ** 2)


def test_thd_from_parameter_file(tmp_path):
    print(f"THD of a tone with known harmonics, expected {EXPECTED_THD:.4f} %")
    write_table(tmp_path / "thd.dat", TONE_NAMES, tone_columns())
    (tmp_path / "thd.param").write_text("f0 = 4000\n")
    code, figures, _ = run_script("thd", tmp_path)
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(EXPECTED_THD, rel=1e-2)
    assert figures["h2_out_pct"] == pytest.approx(1.0, rel=1e-2)
    assert figures["h3_out_pct"] == pytest.approx(0.5, rel=1e-2)
    assert figures["h2_lp_pct"] == pytest.approx(2.0, rel=1e-2)
    assert figures["h3_lp_pct"] == pytest.approx(0.1, rel=1e-2)
    assert figures["h2_xa_pct"] == pytest.approx(0.4, rel=1e-2)
    assert figures["h3_xa_pct"] == pytest.approx(3.0, rel=1e-2)


def test_thd_needs_every_node(tmp_path):
    print("THD record without X of CCII A")
    columns = tone_columns()
    write_table(tmp_path / "thd.dat", TONE_NAMES[:3], columns[:3])
    (tmp_path / "thd.param").write_text("f0 = 4000\n")
    assert_fails(*run_script("thd", tmp_path))


def test_thd_from_environment(tmp_path):
    write_table(tmp_path / "thd.dat", TONE_NAMES, tone_columns(5000.0))
    code, figures, _ = run_script("thd", tmp_path, {"SIGNOFF_F0": "5000"})
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(EXPECTED_THD, rel=1e-2)


def test_thd_needs_a_frequency(tmp_path):
    write_table(tmp_path / "thd.dat", TONE_NAMES, tone_columns())
    assert_fails(*run_script("thd", tmp_path))
    (tmp_path / "thd.param").write_text("f0 = 4000\n")
    assert_fails(*run_script("thd", tmp_path, {"SIGNOFF_F0": "5000"}))


# Garbled deck output

def truncate(text):
    """Cut the file inside a row, as a simulator stopped while writing."""
    head = text[: len(text) // 2].rsplit("\n", 1)[0]
    return head + "\n" + text[len(head) + 1:].split()[0] + "\n"


GARBLE = {
    "absent": None,
    "truncated": truncate,
    "text": lambda text: text.replace("e-0", "x-0", 1).replace("\n 1", "\n word", 1),
}


@pytest.mark.parametrize("script, file", [("slew", "slew.dat"), ("settle", "startup.dat"), ("thd", "thd.dat")])
@pytest.mark.parametrize("damage", list(GARBLE))
def test_garbled_output_fails(tmp_path, script, file, damage):
    print(f"{script} with {damage} {file}")
    if script == "slew":
        write_table(tmp_path / file, NAMES, slew_columns((20.0, 8.0, 15.0, 12.0), (10.0, 9.0, 9.5, 9.0)))
    elif script == "settle":
        write_table(tmp_path / file, *startup_columns())
    else:
        write_table(tmp_path / file, TONE_NAMES, tone_columns())
        (tmp_path / "thd.param").write_text("f0 = 4000\n")
    code, figures, _ = run_script(script, tmp_path)
    assert code == 0
    if GARBLE[damage] is None:
        (tmp_path / file).unlink()
    else:
        path = tmp_path / file
        path.write_text(GARBLE[damage](path.read_text()))
    assert_fails(*run_script(script, tmp_path))
