import math
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic  # noqa: E402,F401
import spectrum  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

RATE = 4e9
COUNT = 512


def frequency(cycles, count=COUNT):
    return cycles * RATE / count


def held(components, count=COUNT, offset=0.004):
    """Sum of (cycles, peak, phase) cosines with a constant offset."""
    k = np.arange(count)
    values = np.full(count, offset)
    for cycles, peak, phase in components:
        values = values + peak * np.cos(2 * np.pi * cycles / count * k + phase)
    return values


def test_third_harmonic_below_quarter_rate():
    figures = spectrum.single_tone(held([(41, 0.12, 0.3), (123, 1.2e-3, 1.1)]), frequency(41), RATE)
    assert figures["sfdr_dbc"] == pytest.approx(40.0, abs=0.1)
    assert figures["spur_bin"] == 123
    assert figures["spur_harmonic"] == 3
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["amplitude_v"] == pytest.approx(0.12, rel=1e-9)
    assert figures["level_dbfs"] == pytest.approx(20 * math.log10(0.12 / 0.15), abs=1e-9)


def test_third_harmonic_folds_above_quarter_rate():
    # 157 cycles: the third harmonic at 471 folds to 512 - 471 = 41
    figures = spectrum.single_tone(held([(157, 0.15, 0.0), (41, 0.15e-3, 0.7)]), frequency(157), RATE)
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.1)
    assert figures["spur_bin"] == 41
    assert figures["spur_hz"] == pytest.approx(frequency(41), rel=1e-12)
    assert figures["spur_harmonic"] == 3


def test_tone_above_nyquist_folds():
    # 5 GHz band: 669 cycles alias to bin 157; its second harmonic 1338 folds to 198
    figures = spectrum.single_tone(held([(157, 0.1, 0.0), (198, 1e-3, 0.2)]), frequency(669), RATE)
    assert figures["tone_bin"] == 157
    assert figures["spur_bin"] == 198
    assert figures["spur_harmonic"] == 2
    assert figures["sfdr_dbc"] == pytest.approx(40.0, abs=0.1)


def test_spur_that_is_no_harmonic():
    figures = spectrum.single_tone(held([(41, 0.1, 0.0), (100, 1e-3, 0.0)]), frequency(41), RATE)
    assert figures["spur_bin"] == 100
    assert figures["spur_harmonic"] is None


@pytest.mark.parametrize("second, fifth", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_largest_of_two_spurs_in_both_orders(second, fifth):
    # 41 cycles: second harmonic in bin 82, fifth in bin 205
    figures = spectrum.single_tone(held([(41, 0.1, 0.0), (82, second, 0.4), (205, fifth, 1.3)]),
                                   frequency(41), RATE)
    largest = max(second, fifth)
    assert figures["sfdr_dbc"] == pytest.approx(20 * math.log10(0.1 / largest), abs=1e-6)
    assert figures["spur_harmonic"] == (2 if second > fifth else 5)
    total = math.hypot(second, fifth)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.1 / total), abs=1e-6)


def test_noise_floor_gives_sndr():
    # white noise with its DC and tone bins removed and scaled to an exact rms of 0.15 mV
    noise = np.random.default_rng(5).standard_normal(COUNT)
    transform = np.fft.rfft(noise)
    transform[[0, 41]] = 0
    noise = np.fft.irfft(transform, COUNT)
    noise *= 0.15e-3 / np.sqrt(np.mean(noise ** 2))
    figures = spectrum.single_tone(held([(41, 0.15, 0.0)], offset=0.0) + noise, frequency(41), RATE)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.15 / math.sqrt(2) / 0.15e-3), abs=0.01)
    assert figures["sfdr_dbc"] > figures["sndr_db"] + 10


@pytest.mark.parametrize("lower, upper", [(1e-3, 0.25e-3), (0.25e-3, 1e-3)])
def test_third_order_products(lower, upper):
    # tones at 121 and 127 cycles: 2f1-f2 in bin 115, 2f2-f1 in bin 133
    components = [(121, 0.075, 0.0), (127, 0.06, 0.5), (115, lower, 0.1), (133, upper, 0.9)]
    figures = spectrum.two_tone(held(components), (frequency(121), frequency(127)), RATE)
    assert figures["amplitudes_v"] == pytest.approx((0.075, 0.06), rel=1e-9)
    assert figures["levels_dbfs"][1] == pytest.approx(20 * math.log10(0.06 / 0.15), abs=1e-9)
    assert figures["im3_2f1_f2_dbc"] == pytest.approx(20 * math.log10(lower / 0.06), abs=1e-6)
    assert figures["im3_2f2_f1_dbc"] == pytest.approx(20 * math.log10(upper / 0.06), abs=1e-6)
    assert figures["sfdr_dbc"] == pytest.approx(20 * math.log10(0.06 / 1e-3), abs=1e-6)
    assert figures["spur_product"] == ("2f1-f2" if lower > upper else "2f2-f1")
    assert figures["spur_bin"] == (115 if lower > upper else 133)
    signal = 0.075 ** 2 + 0.06 ** 2
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(signal / (lower ** 2 + upper ** 2)), abs=1e-6)


def test_third_order_product_folds():
    # tones at 249 and 253 cycles: 2f2-f1 at 257 folds to 255, 2f1-f2 stays at 245
    components = [(249, 0.075, 0.0), (253, 0.075, 0.0), (245, 0.3e-3, 0.0), (255, 0.6e-3, 0.0),
                  (3, 0.1e-3, 0.0)]
    figures = spectrum.two_tone(held(components), (frequency(249), frequency(253)), RATE)
    assert figures["im3_2f1_f2_dbc"] == pytest.approx(20 * math.log10(0.3e-3 / 0.075), abs=1e-6)
    assert figures["im3_2f2_f1_dbc"] == pytest.approx(20 * math.log10(0.6e-3 / 0.075), abs=1e-6)
    assert figures["spur_bin"] == 255
    assert figures["spur_product"] == "2f2-f1"


def test_two_tone_harmonic_named():
    components = [(121, 0.075, 0.0), (127, 0.075, 0.0), (3 * 121 - COUNT, 1e-3, 0.0), (115, 1e-4, 0.0)]
    figures = spectrum.two_tone(held(components), (frequency(121), frequency(127)), RATE)
    assert figures["spur_bin"] == COUNT - 3 * 121
    assert figures["spur_product"] == "3f1"


def test_product_names():
    assert spectrum.product_name(2, -1) == "2f1-f2"
    assert spectrum.product_name(-1, 2) == "2f2-f1"
    assert spectrum.product_name(1, 1) == "f1+f2"
    assert spectrum.product_name(0, 3) == "3f2"


def test_coherent_frequency():
    # 1.9375 GHz is 3968 cycles in 8192 samples; its odd neighbours tie and the lower one is taken
    assert spectrum.coherent_frequency(1.9375e9, RATE, 8192) == 3967 * RATE / 8192
    assert spectrum.coherent_frequency(5e9, RATE, 8192) == 10239 * RATE / 8192
    assert spectrum.coherent_frequency(5.0004e9, RATE, 8192) == 10241 * RATE / 8192
    assert spectrum.coherent_frequency(0.1e9, RATE, 8192) == 205 * RATE / 8192
    assert spectrum.coherent_frequency(0.1e9, RATE, 100) == 3 * RATE / 100


def test_incoherent_tone_fails():
    with pytest.raises(MeasurementError, match="not coherent"):
        spectrum.single_tone(held([(41, 0.1, 0.0)]), 1.9e9, RATE)


def test_tone_sharing_a_factor_with_the_record_fails():
    with pytest.raises(MeasurementError, match="share a factor"):
        spectrum.single_tone(held([(42, 0.1, 0.0), (7, 1e-3, 0.0)]), frequency(42), RATE)


@pytest.mark.parametrize("second", [41, COUNT - 41, COUNT + 41])
def test_two_tones_in_one_bin_fail(second):
    with pytest.raises(MeasurementError, match="both fall in bin 41"):
        spectrum.two_tone(held([(41, 0.1, 0.0), (43, 1e-3, 0.0)]), (frequency(41), frequency(second)), RATE)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="63 held samples"):
        spectrum.single_tone(held([(31, 0.1, 0.0)], count=63)[:63], frequency(31, 63), RATE)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sample_fails(bad):
    values = held([(41, 0.1, 0.0), (7, 1e-3, 0.0)])
    values[17] = bad
    with pytest.raises(MeasurementError, match="held sample 17"):
        spectrum.single_tone(values, frequency(41), RATE)
    with pytest.raises(MeasurementError, match="held sample 17"):
        spectrum.two_tone(values, (frequency(41), frequency(43)), RATE)


@pytest.mark.parametrize("garbled", [["0.1", "x"] * 40, np.zeros((2, 64)), None])
def test_garbled_record_fails(garbled):
    with pytest.raises(MeasurementError):
        spectrum.single_tone(garbled, frequency(41), RATE)


def test_pure_tone_without_spur_fails():
    with pytest.raises(MeasurementError, match="no distortion"):
        spectrum.single_tone(np.zeros(COUNT), frequency(41), RATE)
