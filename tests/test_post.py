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


def run_script(name, folder, extra=None):
    environ = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environ.pop("SIGNOFF_F0", None)
    environ.update(extra or {})
    result = subprocess.run(
        [sys.executable, "-m", f"nenwakefilter.{name}"],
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


def slew_columns(rates, swap_x=False):
    """Y steps and X ramps at the given V/ms for the up order (rise, fall) and the down order (fall, rise)."""
    time = np.arange(0, 4e-3 + 1e-10, 2e-7)
    first, second = 1e-3, 2.5e-3
    lag = 2e-6
    y_up = BASE + ramp(time, first, 100, +1) + ramp(time, second, 100, -1)
    y_down = BASE + ramp(time, first, 100, -1) + ramp(time, second, 100, +1)
    x_up = BASE + ramp(time, first + lag, rates[0], +1) + ramp(time, second + lag, rates[1], -1)
    x_down = BASE + ramp(time, first + lag, rates[2], -1) + ramp(time, second + lag, rates[3], +1)
    if swap_x:
        x_up, x_down = x_down, x_up
    return [time, y_up, x_up, y_down, x_down]


NAMES = ["time", "v(y_up)", "v(x_up)", "v(y_down)", "v(x_down)"]


@pytest.mark.parametrize(
    "rates, worst_ratio",
    [
        ((20.0, 8.0, 15.0, 12.0), 8.0 / 20.0),
        ((20.0, 18.0, 6.0, 12.0), 6.0 / 12.0),
    ],
)
def test_slew_known_rates(tmp_path, rates, worst_ratio):
    print(f"slew with edges at {rates} V/ms")
    write_table(tmp_path / "slew.dat", NAMES, slew_columns(rates))
    code, figures, _ = run_script("slew", tmp_path)
    assert code == 0
    assert list(figures) == [
        "sr_rise_up_v_per_ms",
        "sr_fall_up_v_per_ms",
        "sr_fall_down_v_per_ms",
        "sr_rise_down_v_per_ms",
        "sr_min_v_per_ms",
        "sr_ratio",
    ]
    measured = [figures[name] for name in list(figures)[:4]]
    assert measured == pytest.approx(list(rates), rel=5e-3)
    assert figures["sr_min_v_per_ms"] == pytest.approx(min(rates), rel=5e-3)
    assert figures["sr_ratio"] == pytest.approx(worst_ratio, rel=5e-3)


def test_slew_rejects_swapped_edges(tmp_path):
    print("slew with X moving against Y")
    write_table(tmp_path / "slew.dat", NAMES, slew_columns((20.0, 8.0, 15.0, 12.0), swap_x=True))
    assert_fails(*run_script("slew", tmp_path))


def test_slew_rejects_wrong_edge_order(tmp_path):
    print("slew with the two orders exchanged")
    time, y_up, x_up, y_down, x_down = slew_columns((20.0, 8.0, 15.0, 12.0))
    write_table(tmp_path / "slew.dat", NAMES, [time, y_down, x_down, y_up, x_up])
    assert_fails(*run_script("slew", tmp_path))


def test_slew_rejects_unsettled_record(tmp_path):
    print("slew record cut during the second edge")
    columns = slew_columns((20.0, 8.0, 15.0, 0.05))
    write_table(tmp_path / "slew.dat", NAMES, columns)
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


# THD

def tone_columns(frequency=4000.0):
    time = np.arange(0, 3e-3, 1e-6)
    omega = 2 * math.pi * frequency
    out = (
        0.25
        + 0.05 * np.sin(omega * time)
        + 0.0005 * np.sin(2 * omega * time + 0.3)
        + 0.00025 * np.sin(3 * omega * time - 1.1)
        + 0.0001 * np.sin(7 * omega * time)
    )
    return [time, out]


EXPECTED_THD = 100 * math.sqrt(0.01 ** 2 + 0.005 ** 2 + 0.002 ** 2)


def test_thd_from_parameter_file(tmp_path):
    print(f"THD of a tone with known harmonics, expected {EXPECTED_THD:.4f} %")
    write_table(tmp_path / "thd.dat", ["time", "v(out)"], tone_columns())
    (tmp_path / "thd.param").write_text("f0 = 4000\n")
    code, figures, _ = run_script("thd", tmp_path)
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(EXPECTED_THD, rel=1e-2)


def test_thd_from_environment(tmp_path):
    write_table(tmp_path / "thd.dat", ["time", "v(out)"], tone_columns(5000.0))
    code, figures, _ = run_script("thd", tmp_path, {"SIGNOFF_F0": "5000"})
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(EXPECTED_THD, rel=1e-2)


def test_thd_needs_a_frequency(tmp_path):
    write_table(tmp_path / "thd.dat", ["time", "v(out)"], tone_columns())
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
        write_table(tmp_path / file, NAMES, slew_columns((20.0, 8.0, 15.0, 12.0)))
    elif script == "settle":
        write_table(tmp_path / file, *startup_columns())
    else:
        write_table(tmp_path / file, ["time", "v(out)"], tone_columns())
        (tmp_path / "thd.param").write_text("f0 = 4000\n")
    code, figures, _ = run_script(script, tmp_path)
    assert code == 0
    if GARBLE[damage] is None:
        (tmp_path / file).unlink()
    else:
        path = tmp_path / file
        path.write_text(GARBLE[damage](path.read_text()))
    assert_fails(*run_script(script, tmp_path))
