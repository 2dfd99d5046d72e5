import math

import numpy as np

import sfdr
from waveforms import MeasurementError

# 300 mVpp differential at the pins, so 0.15 V peak
FULL_SCALE_V = 0.15
MINIMUM_SAMPLES = 64
HIGHEST_HARMONIC = 9
HIGHEST_PRODUCT_ORDER = 9


def record(held):
    try:
        values = np.asarray(held, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("held values are not numbers") from None
    if values.ndim != 1:
        raise MeasurementError(f"held values form an array of shape {values.shape}, one record expected")
    if len(values) < MINIMUM_SAMPLES:
        raise MeasurementError(f"{len(values)} held samples, at least {MINIMUM_SAMPLES} needed")
    finite = np.isfinite(values)
    if not np.all(finite):
        index = int(np.flatnonzero(~finite)[0])
        raise MeasurementError(f"held sample {index} is {values[index]}")
    return values


def folded_bin(cycles, count):
    """FFT bin in the first Nyquist zone of a tone making `cycles` cycles (of either sign) in the record."""
    remainder = cycles % count
    return min(remainder, count - remainder)


def tone_cycles(frequency, rate, count):
    """Whole cycles of a coherent tone in the record, coprime with the sample count."""
    cycles = frequency / rate * count
    if not math.isfinite(cycles) or frequency <= 0:
        raise MeasurementError(f"tone frequency {frequency} Hz is not a positive number")
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise MeasurementError(f"{frequency:.9g} Hz is not coherent with {count} samples at {rate:.6g} Hz "
                               f"({cycles:.6f} cycles)")
    if math.gcd(whole, count) != 1:
        raise MeasurementError(f"{frequency:.9g} Hz makes {whole} cycles in {count} samples, "
                               f"which share a factor with the sample count")
    return whole


def coherent_frequency(target, rate, count):
    """The frequency nearest `target` whose cycle count is coprime with the record, the lower one on a tie."""
    centre = target / rate * count
    nearby = range(max(1, math.floor(centre) - 64), math.ceil(centre) + 65)
    candidates = [cycles for cycles in nearby if math.gcd(cycles, count) == 1]
    if not candidates:
        raise MeasurementError(f"no cycle count near {centre:.1f} is coprime with {count} samples")
    cycles = min(candidates, key=lambda c: (abs(c - centre), c))
    return cycles * rate / count


def largest_spur(power, tones):
    others = power.copy()
    others[[0, *tones]] = -np.inf
    spur = int(np.argmax(others))
    if not power[spur] > 0:
        raise MeasurementError("spectrum has no spur above zero")
    return spur


def amplitude(power, tone, count):
    # a sine of peak A puts A^2 N^2 / 2 into its one-sided bin
    return math.sqrt(2 * power[tone]) / count


def decibels(ratio):
    return 10 * math.log10(ratio)


def product_name(first, second):
    """Name of the product first * f1 + second * f2, positive terms first: 2f1-f2, f1+f2, 3f2."""
    terms = sorted(((c, name) for c, name in ((first, "f1"), (second, "f2")) if c), key=lambda t: t[0] < 0)
    text = ""
    for coefficient, name in terms:
        sign = "-" if coefficient < 0 else ("+" if text else "")
        text += sign + (str(abs(coefficient)) if abs(coefficient) > 1 else "") + name
    return text


def products(cycles, count):
    """Bins of the products m f1 + n f2 of order 2 to 9, each bin named by its lowest-order product."""
    first, second = cycles
    names = {}
    for order in range(2, HIGHEST_PRODUCT_ORDER + 1):
        for m in range(order, -order - 1, -1):
            for n in sorted({order - abs(m), abs(m) - order}, reverse=True):
                value = m * first + n * second
                if value <= 0:
                    continue
                names.setdefault(folded_bin(value, count), product_name(m, n))
    return names


def single_tone(held, frequency, rate, full_scale=FULL_SCALE_V):
    values = record(held)
    count = len(values)
    cycles = tone_cycles(frequency, rate, count)
    tone = folded_bin(cycles, count)

    # the sign-off sfdr row's definitions, at the folded frequency
    figures = sfdr.spectrum_figures(values, tone * rate / count, rate)

    power = sfdr.one_sided_power(values)
    spur = largest_spur(power, [tone])
    harmonics = {folded_bin(order * cycles, count): order for order in range(2, HIGHEST_HARMONIC + 1)}
    peak = amplitude(power, tone, count)
    return {
        "tone_bin": tone,
        "amplitude_v": peak,
        "level_dbfs": 20 * math.log10(peak / full_scale),
        "sfdr_dbc": figures["sfdr_dbc"],
        "sndr_db": figures["sndr_db"],
        "spur_bin": spur,
        "spur_hz": spur * rate / count,
        "spur_dbc": decibels(power[spur] / power[tone]),
        "spur_harmonic": harmonics.get(spur),
    }


def two_tone(held, frequencies, rate, full_scale=FULL_SCALE_V):
    """Figures of two coherent tones; SFDR, the spur and the third-order products are against the smaller tone."""
    values = record(held)
    count = len(values)
    if len(frequencies) != 2:
        raise MeasurementError(f"{len(frequencies)} tone frequencies given, two expected")
    cycles = [tone_cycles(frequency, rate, count) for frequency in frequencies]
    tones = [folded_bin(c, count) for c in cycles]
    if tones[0] == tones[1]:
        raise MeasurementError(f"{frequencies[0]:.9g} Hz and {frequencies[1]:.9g} Hz both fall in bin {tones[0]}")

    power = sfdr.one_sided_power(values)
    tone_power = [power[tone] for tone in tones]
    reference = min(tone_power)
    others = np.delete(power, [0, *tones])
    if reference <= 0 or np.sum(others) <= 0:
        raise MeasurementError("spectrum has no signal or no distortion bin above zero")

    # third-order products
    third = {}
    for name, (m, n) in (("2f1-f2", (2, -1)), ("2f2-f1", (-1, 2))):
        product = folded_bin(m * cycles[0] + n * cycles[1], count)
        if product in (0, *tones):
            raise MeasurementError(f"the product {name} falls on bin {product}, a tone or DC")
        third[name] = decibels(power[product] / reference) if power[product] > 0 else -math.inf

    spur = largest_spur(power, tones)
    peaks = [amplitude(power, tone, count) for tone in tones]
    return {
        "tone_bins": tuple(tones),
        "amplitudes_v": tuple(peaks),
        "levels_dbfs": tuple(20 * math.log10(peak / full_scale) for peak in peaks),
        "sfdr_dbc": decibels(reference / np.max(others)),
        "sndr_db": decibels(sum(tone_power) / np.sum(others)),
        "im3_2f1_f2_dbc": third["2f1-f2"],
        "im3_2f2_f1_dbc": third["2f2-f1"],
        "spur_bin": spur,
        "spur_hz": spur * rate / count,
        "spur_dbc": decibels(power[spur] / reference),
        "spur_product": products(cycles, count).get(spur),
    }
