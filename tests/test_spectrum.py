"""Spectrum and SNDR of a converter record"""

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spectrum
import wfmeasure as wf


def tone(length, cycles, amplitude=1.0, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * n / length + phase) for n in range(length)]


def quantise(level):
    """Ideal 3-bit flash: seven thresholds at 0.6 V to 1.2 V."""
    return sum(1 for k in range(1, 8) if level > 0.5 + 0.1 * k)


def test_fft_matches_direct_transform():
    values = [math.sin(0.7 * n) + 0.3 * math.cos(2.1 * n) + 0.01 * n for n in range(32)]
    fast = spectrum.fft(values)
    for k in range(32):
        direct = sum(values[n] * cmath.exp(-2j * math.pi * k * n / 32) for n in range(32))
        assert abs(fast[k] - direct) < 1e-9


def test_second_tone_a_tenth_gives_20_db():
    record = [a + b for a, b in zip(tone(64, 31), tone(64, 5, amplitude=0.1, phase=1.1))]
    value, _ = spectrum.sndr_db(record, 31)
    assert value == pytest.approx(20.0, abs=1e-6)


def test_nyquist_bin_counts_once():
    # A sine of amplitude 1 holds 0.5; (-1)^n of amplitude 0.1 holds 0.01
    record = [a + 0.1 * (-1) ** n for n, a in enumerate(tone(64, 31))]
    value, _ = spectrum.sndr_db(record, 31)
    assert value == pytest.approx(10 * math.log10(0.5 / 0.01), abs=1e-6)


def test_ideal_three_bit_quantiser_long_record():
    # A prime number of cycles spreads the error over the codes. With eight levels the
    # error of a sine is not uniform, so the result sits 0.3 dB under 6.02 N + 1.76 dB.
    record = [quantise(0.9 + 0.4 * math.sin(2 * math.pi * 2039 * n / 4096 + 0.1)) for n in range(4096)]
    value, _ = spectrum.sndr_db(record, 2039)
    assert value == pytest.approx(6.02 * 3 + 1.76, abs=0.4)
    assert value == pytest.approx(19.52, abs=0.02)


def test_ideal_three_bit_quantiser_short_record_matches_sine_fit():
    # The 64-point near-Nyquist record holds the same 64 phases as any other odd bin
    length, cycles = 64, 31
    record = [quantise(0.9 + 0.4 * math.sin(2 * math.pi * cycles * n / length + 0.1)) for n in range(length)]
    value, _ = spectrum.sndr_db(record, cycles)
    mean = sum(record) / length
    sine = [math.sin(2 * math.pi * cycles * n / length) for n in range(length)]
    cosine = [math.cos(2 * math.pi * cycles * n / length) for n in range(length)]
    a = 2 / length * sum((x - mean) * s for x, s in zip(record, sine))
    b = 2 / length * sum((x - mean) * c for x, c in zip(record, cosine))
    fitted = [a * s + b * c for s, c in zip(sine, cosine)]
    residual = sum((x - mean - f) ** 2 for x, f in zip(record, fitted)) / length
    assert value == pytest.approx(10 * math.log10((a * a + b * b) / 2 / residual), abs=1e-6)
    assert 19.0 < value < 20.0


def test_half_amplitude_loses_six_db():
    full = [quantise(0.9 + 0.4 * math.sin(2 * math.pi * 2039 * n / 4096 + 0.1)) for n in range(4096)]
    half = [quantise(0.9 + 0.2 * math.sin(2 * math.pi * 2039 * n / 4096 + 0.1)) for n in range(4096)]
    assert spectrum.sndr_db(full, 2039)[0] - spectrum.sndr_db(half, 2039)[0] == pytest.approx(6.0, abs=0.8)


def test_hann_window_keeps_the_ratio():
    record = [a + b for a, b in zip(tone(256, 31), tone(256, 90, amplitude=0.1, phase=1.1))]
    value, _ = spectrum.sndr_db(record, 31, "hann")
    assert value == pytest.approx(20.0, abs=1e-6)


def test_wrong_tone_bin_is_seen():
    record = [a + b for a, b in zip(tone(64, 31), tone(64, 5, amplitude=0.1))]
    value, _ = spectrum.sndr_db(record, 5)
    assert value == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("record, bin_", [
    (tone(63, 31), 31),
    (tone(64, 31)[:-1] + [float("nan")], 31),
    (tone(64, 31)[:-1] + ["x"], 31),
    ([], 1),
    (tone(64, 31), 0),
    (tone(64, 31), 32),
    ([1.0] * 64, 31),
    (tone(64, 31), 30),
])
def test_bad_records_fail(record, bin_):
    with pytest.raises(wf.MeasureError):
        spectrum.sndr_db(record, bin_)


def test_unknown_window_fails():
    with pytest.raises(wf.MeasureError):
        spectrum.window("flat", 64)
