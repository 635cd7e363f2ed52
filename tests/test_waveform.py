# Waveform files and fits

import math

import numpy as np
import pytest

from nenwakefilter import NenwakeFilterError
from nenwakefilter.waveform import WaveformError, fit_sine, harmonics, read_table, settle_time

GOOD = """ time            v(out)          v(in)
 0.00000000e+00  2.50000000e-01  2.50000000e-01
 1.00000000e-06  2.51000000e-01  2.49000000e-01
 2.00000000e-06  2.52000000e-01  2.48000000e-01
"""


def test_read_table(tmp_path):
    print("reading a wrdata file with vector names")
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    table = read_table(path)
    assert table.names == ["time", "v(out)", "v(in)"]
    assert table.scale.tolist() == [0.0, 1e-6, 2e-6]
    assert table.column("V(IN)")[-1] == pytest.approx(0.248)


@pytest.mark.parametrize(
    "case, text",
    [
        ("empty", ""),
        ("no header", GOOD.split("\n", 1)[1]),
        ("truncated row", GOOD + " 3.00000000e-06  2.53000000e-01\n"),
        ("text in a column", GOOD.replace("2.51000000e-01", "abc")),
        ("nan", GOOD.replace("2.51000000e-01", "nan")),
        ("header only", GOOD.split("\n", 1)[0] + "\n"),
    ],
)
def test_bad_table_raises(tmp_path, case, text):
    print(f"bad table: {case}")
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveformError) as caught:
        read_table(path)
    print(f"raised: {caught.value}")
    assert issubclass(WaveformError, NenwakeFilterError)


def test_absent_table_raises(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_table(tmp_path / "absent.dat")


def test_unknown_column_raises(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    with pytest.raises(WaveformError, match="no column"):
        read_table(path).column("v(vcm)")


def uneven_time(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_fit_sine_on_uneven_steps():
    print("fitting a 4 kHz sine sampled at uneven steps")
    time = uneven_time(3e-3, 1e-6)
    values = 0.25 + 0.047 * np.sin(2 * math.pi * 4000 * time + 0.7) + 0.01 * np.exp(-time / 1e-4)
    sine = fit_sine(time, values, 4000.0, 1e-3)
    assert sine.amplitude == pytest.approx(0.047, rel=1e-4)
    assert sine.offset == pytest.approx(0.25, abs=1e-6)


def test_harmonics_of_known_signal():
    print("harmonics of a tone with 2 % second and 1 % fifth")
    time = uneven_time(2e-3, 1e-6)
    omega = 2 * math.pi * 5000
    values = 0.1 * np.sin(omega * time) + 0.002 * np.sin(2 * omega * time + 1) + 0.001 * np.cos(5 * omega * time)
    amplitudes = harmonics(time, values, 5000.0, 9, 1e-3)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.002, rel=1e-2)
    assert amplitudes[4] == pytest.approx(0.001, rel=2e-2)
    assert amplitudes[2] < 1e-5


def test_settle_time_of_exponential():
    print("settling of an exponential into a 1 mV band")
    time = np.linspace(0, 5e-3, 50001)
    values = 0.2 * np.exp(-time / 2e-4)
    assert settle_time(time, values, 0.0, 1e-3) == pytest.approx(2e-4 * math.log(200), rel=1e-3)
    with pytest.raises(WaveformError):
        settle_time(time, values + (time > 4.9e-3) * 0.1, 0.0, 1e-3)
