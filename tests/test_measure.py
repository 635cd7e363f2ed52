# Band-pass figures on analytic responses

import math

import numpy as np
import pytest

from nenwakefilter import NenwakeFilterError
from nenwakefilter.measure import MeasurementError, attenuation_db, band_pass

F0 = 4000.0
Q = 2.0
W0 = 2 * math.pi * F0


def sweep(start=500.0, stop=40e3, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def biquad(frequency, scale=1.0):
    s = 2j * math.pi * np.asarray(frequency)
    return -scale * (W0 / Q) * s / (s * s + (W0 / Q) * s + W0 ** 2)


def low_pole(frequency, corner):
    return 1 / (1 + 1j * np.asarray(frequency) / corner)


def high_zero(frequency, corner):
    ratio = 1j * np.asarray(frequency) / corner
    return ratio / (1 + ratio)


def reference(function):
    """Peak and rejection of an analytic response on a dense grid."""
    dense = np.logspace(math.log10(500), math.log10(40e3), 400001)
    level = 20 * np.log10(np.abs(function(dense)))
    peak = level.max()
    low = 20 * math.log10(abs(function(np.array([1000.0]))[0]))
    high = 20 * math.log10(abs(function(np.array([16000.0]))[0]))
    return dense[level.argmax()], peak, peak - low, peak - high


def test_biquad_figures():
    print("measuring the analytic biquad at 200 points a decade")
    frequency = sweep()
    result = band_pass(frequency, biquad(frequency, scale=0.9))
    x = 0.25
    expected_reject = 10 * math.log10(1 + Q ** 2 * (x - 1 / x) ** 2)
    print(f"f0 {result.f0_hz:.2f} Hz, Q {result.q:.4f}, gain {result.gain_db:.4f} dB, reject {result.reject_db:.3f} dB")
    assert result.f0_hz == pytest.approx(F0, rel=2e-3)
    assert result.q == pytest.approx(Q, rel=1e-2)
    assert result.gain_db == pytest.approx(20 * math.log10(0.9), abs=0.05)
    assert result.reject_db == pytest.approx(expected_reject, abs=0.1)
    assert result.f_low_hz < F0 < result.f_high_hz


def test_sparse_sweep_still_interpolates():
    print("measuring the analytic biquad at 50 points a decade")
    frequency = sweep(per_decade=50)
    result = band_pass(frequency, biquad(frequency))
    assert result.f0_hz == pytest.approx(F0, rel=2e-3)
    assert result.q == pytest.approx(Q, rel=1e-2)
    assert result.gain_db == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize(
    "side, shape",
    [
        ("low", lambda f: biquad(f) * low_pole(f, 6000.0)),
        ("high", lambda f: biquad(f) * high_zero(f, 3000.0)),
    ],
)
def test_rejection_takes_the_worse_side(side, shape):
    print(f"asymmetric band-pass, the smaller rejection on the {side} side")
    _, peak, reject_low, reject_high = reference(shape)
    assert abs(reject_low - reject_high) > 1.0
    frequency = sweep()
    result = band_pass(frequency, shape(frequency))
    expected = min(reject_low, reject_high)
    print(f"reject {result.reject_db:.3f} dB against {expected:.3f} dB")
    assert result.reject_db == pytest.approx(expected, abs=0.1)
    assert result.gain_db == pytest.approx(peak, abs=0.05)
    worse = result.gain_low_db if side == "low" else result.gain_high_db
    assert result.gain_db - worse == pytest.approx(result.reject_db)
    if side == "low":
        assert reject_low < reject_high
    else:
        assert reject_high < reject_low


def test_error_is_a_project_error():
    assert issubclass(MeasurementError, NenwakeFilterError)


def bad_inputs():
    frequency = sweep()
    response = biquad(frequency)
    with_nan = response.copy()
    with_nan[100] = np.nan
    shuffled = frequency.copy()
    shuffled[[50, 51]] = shuffled[[51, 50]]
    repeated = frequency.copy()
    repeated[60] = repeated[59]
    narrow = sweep(2000.0, 9000.0)
    return {
        "empty": (np.array([]), np.array([])),
        "short": (frequency[:3], response[:3]),
        "length mismatch": (frequency, response[:-1]),
        "nan": (frequency, with_nan),
        "non-increasing": (shuffled, response),
        "repeated frequency": (repeated, response),
        "peak at low edge": (sweep(4000.0, 40e3), biquad(sweep(4000.0, 40e3))),
        "peak at high edge": (sweep(500.0, 4000.0), biquad(sweep(500.0, 4000.0))),
        "no low -3 dB point": (sweep(3500.0, 40e3), biquad(sweep(3500.0, 40e3))),
        "no high -3 dB point": (sweep(500.0, 4600.0), biquad(sweep(500.0, 4600.0))),
        "1 kHz outside": (narrow, biquad(narrow)),
        "16 kHz outside": (sweep(500.0, 12e3), biquad(sweep(500.0, 12e3))),
    }


@pytest.mark.parametrize("case", list(bad_inputs()))
def test_bad_response_raises(case):
    print(f"bad response: {case}")
    frequency, response = bad_inputs()[case]
    with pytest.raises(MeasurementError) as caught:
        band_pass(frequency, response)
    print(f"raised: {caught.value}")


# Rejection and cross attenuation of the 2 kHz channel

F0_2K = 2000.0


def centred(frequency, f0, q=Q, scale=1.0):
    s = 2j * math.pi * np.asarray(frequency)
    w0 = 2 * math.pi * f0
    return -scale * (w0 / q) * s / (s * s + (w0 / q) * s + w0 ** 2)


def biquad_loss(x, q=Q):
    return 10 * math.log10(1 + q ** 2 * (x - 1 / x) ** 2)


def test_2k_rejection_at_its_own_frequencies():
    print("2 kHz biquad judged at 0.5 and 8 kHz, then at the 4 kHz channel's 1 and 16 kHz")
    frequency = sweep(250.0, 20e3)
    response = centred(frequency, F0_2K, scale=0.9)
    result = band_pass(frequency, response, (500.0, 8000.0))
    print(f"f0 {result.f0_hz:.2f} Hz, Q {result.q:.4f}, reject {result.reject_db:.3f} dB")
    assert result.f0_hz == pytest.approx(F0_2K, rel=2e-3)
    assert result.q == pytest.approx(Q, rel=1e-2)
    assert result.gain_db == pytest.approx(20 * math.log10(0.9), abs=0.05)
    assert result.reject_db == pytest.approx(biquad_loss(0.25), abs=0.1)

    # 1 kHz lies an octave from a 2 kHz f0, so the default pair gives about 10 dB
    default = band_pass(frequency, response)
    assert default.reject_db == pytest.approx(biquad_loss(0.5), abs=0.1)
    assert default.reject_db < result.reject_db - 5


@pytest.mark.parametrize(
    "side, shape",
    [
        ("low", lambda f: centred(f, F0_2K) * low_pole(f, 3000.0)),
        ("high", lambda f: centred(f, F0_2K) * high_zero(f, 1500.0)),
    ],
)
@pytest.mark.parametrize("pair", [(500.0, 8000.0), (8000.0, 500.0)])
def test_2k_rejection_takes_the_worse_side(side, shape, pair):
    print(f"asymmetric 2 kHz band-pass, worse on the {side} side, frequencies given as {pair}")
    frequency = sweep(250.0, 20e3)
    response = shape(frequency)
    dense = np.logspace(math.log10(250), math.log10(20e3), 200001)
    peak = 20 * np.log10(np.abs(shape(dense))).max()
    low = peak - 20 * math.log10(abs(shape(np.array([500.0]))[0]))
    high = peak - 20 * math.log10(abs(shape(np.array([8000.0]))[0]))
    assert abs(low - high) > 1.0
    assert (low < high) == (side == "low")
    result = band_pass(frequency, response, pair)
    print(f"reject {result.reject_db:.3f} dB, low {low:.3f} dB, high {high:.3f} dB")
    assert result.reject_db == pytest.approx(min(low, high), abs=0.1)
    assert result.gain_db - result.gain_low_db == pytest.approx(low, abs=0.1)
    assert result.gain_db - result.gain_high_db == pytest.approx(high, abs=0.1)


@pytest.mark.parametrize(
    "pair",
    [(500.0,), (500.0, 8000.0, 16000.0), ("low", "high"), None, (0.0, 8000.0), (-500.0, 8000.0), (math.nan, 8000.0), (200.0, 8000.0)],
)
def test_bad_rejection_frequencies_raise(pair):
    print(f"rejection frequencies {pair!r}")
    frequency = sweep(250.0, 20e3)
    with pytest.raises(MeasurementError) as caught:
        band_pass(frequency, centred(frequency, F0_2K), pair)
    print(f"raised: {caught.value}")


@pytest.mark.parametrize(
    "f0, tone, sweep_range",
    [(F0_2K, 4000.0, (250.0, 20e3)), (F0, 2000.0, (500.0, 40e3)), (F0_2K, 8000.0, (250.0, 20e3))],
)
def test_cross_attenuation_known_answer(f0, tone, sweep_range):
    print(f"attenuation of a {f0:g} Hz biquad at {tone:g} Hz")
    frequency = sweep(*sweep_range)
    found = attenuation_db(frequency, centred(frequency, f0, scale=0.8), tone)
    expected = biquad_loss(tone / f0)
    print(f"{found:.3f} dB against {expected:.3f} dB")
    assert found == pytest.approx(expected, abs=0.05)

    # Q of 1 instead of 2 would give about 5 dB an octave away
    assert attenuation_db(frequency, centred(frequency, f0, q=1.0), tone) == pytest.approx(biquad_loss(tone / f0, 1.0), abs=0.05)


def test_cross_attenuation_follows_the_tone():
    print("the octave below and the two octaves above a 2 kHz biquad")
    frequency = sweep(250.0, 20e3)
    response = centred(frequency, F0_2K) * low_pole(frequency, 3000.0)
    below = attenuation_db(frequency, response, 1000.0)
    above = attenuation_db(frequency, response, 8000.0)
    assert below > 0 and above > 0
    assert above - below > 5
    assert below == pytest.approx(band_pass(frequency, response, (1000.0, 8000.0)).reject_db, abs=1e-9)


def bad_attenuation_inputs():
    frequency = sweep(250.0, 20e3)
    response = centred(frequency, F0_2K)
    with_nan = response.copy()
    with_nan[80] = np.nan
    narrow = sweep(250.0, 3000.0)
    edge = sweep(2000.0, 20e3)
    return {
        "tone above the sweep": (frequency, response, 40e3),
        "tone below the sweep": (frequency, response, 100.0),
        "tone outside a narrow sweep": (narrow, centred(narrow, F0_2K), 4000.0),
        "tone as text": (frequency, response, "4k"),
        "negative tone": (frequency, response, -4000.0),
        "nan tone": (frequency, response, math.nan),
        "nan response": (frequency, with_nan, 4000.0),
        "length mismatch": (frequency, response[:-1], 4000.0),
        "peak at the edge": (edge, centred(edge, F0_2K), 4000.0),
    }


@pytest.mark.parametrize("case", list(bad_attenuation_inputs()))
def test_bad_attenuation_raises(case):
    print(f"bad attenuation input: {case}")
    frequency, response, tone = bad_attenuation_inputs()[case]
    with pytest.raises(MeasurementError) as caught:
        attenuation_db(frequency, response, tone)
    print(f"raised: {caught.value}")
