"""Ideal second-order modulator, NTF (1 - z^-1)^2, and its SNDR in band."""

import math

import numpy as np

DITHER = 1e-3      # uniform, at the quantizer, against limit cycles
SIGNAL_BINS = 2    # each side of the tone's bin, for the Hann window's main lobe


class ModulatorError(Exception):
    pass


def quantize(value, levels):
    """Nearest of `levels` evenly spaced outputs from -1 to +1."""
    step = 2 / (levels - 1)
    return np.minimum(np.maximum(np.rint((value + 1) / step), 0), levels - 1) * step - 1


def modulate(inputs, feedback=None, levels=2, seed=1):
    """Output of the modulator for each input sample, one record."""
    return modulate_records(inputs, [seed], feedback, levels)[0]


def modulate_records(inputs, seeds, feedback=None, levels=2):
    """Outputs for the same inputs, one record (row) for each dither seed.

    x1 and x2 are the two integrators, v = Q(x2) the output and f the value fed back for it,
    v itself for an ideal DAC. Then V = z^-1 U + (1 - z^-1)^2 E. The records step together,
    and feedback takes and gives one value for each.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModulatorError("the input is missing or not finite")
    seeds = list(seeds)
    if not seeds:
        raise ModulatorError("no seeds, so no records")
    dither = np.column_stack([np.random.default_rng(seed).uniform(-DITHER, DITHER, len(inputs))
                              for seed in seeds])
    outputs = np.empty((len(inputs), len(seeds)))
    x1 = np.zeros(len(seeds))
    x2 = np.zeros(len(seeds))
    for index, sample in enumerate(inputs):
        v = quantize(x2 + dither[index], levels)
        f = v if feedback is None else feedback(v)
        x1 += sample - f
        x2 += x1 - f
        outputs[index] = v

    # A value that is not finite stays in the integrators to the end
    if not np.all(np.isfinite(x1)) or not np.all(np.isfinite(x2)) or not np.all(np.isfinite(outputs)):
        raise ModulatorError("the feedback was not finite")
    if np.max(np.abs(inputs)) < 1 and np.max(np.abs(x2)) > 100:
        raise ModulatorError("the modulator overloaded")
    return outputs.T


# TEST TONE

def is_prime(number):
    return number > 1 and all(number % k for k in range(2, int(math.isqrt(number)) + 1))


def tone_bin(points, osr):
    """A prime bin near a third of the band, so the tone is coherent and its harmonics fall apart."""
    candidate = points // (2 * osr) // 3
    while not is_prime(candidate):
        candidate -= 1
    return candidate


def sine(points, osr, dbfs):
    cycles = tone_bin(points, osr)
    amplitude = 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points), cycles


# SNDR

def spectrum(outputs):
    """Power of each bin up to half the rate, periodic Hann window."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(outputs)) / len(outputs))
    return np.abs(np.fft.rfft(outputs * window)) ** 2


def band_bins(points, osr, signal_bin):
    """The tone's bins, and the bins in band with DC and its window skirt left out."""
    band = points // (2 * osr)
    if not SIGNAL_BINS < signal_bin < band - SIGNAL_BINS:
        raise ModulatorError(f"tone bin {signal_bin} is outside the band of {band} bins")
    return slice(signal_bin - SIGNAL_BINS, signal_bin + SIGNAL_BINS + 1), slice(SIGNAL_BINS + 1, band + 1)


def band_powers(outputs, osr, signal_bin):
    """Tone power and the power of every other bin in band."""
    power = spectrum(outputs)
    tone, band = band_bins(len(outputs), osr, signal_bin)
    signal = np.sum(power[tone])
    noise = np.sum(power[band]) - signal
    if not signal > 0 or not noise > 0:
        raise ModulatorError("no tone or no noise in band")
    return signal, noise


def error_power(error, osr, signal_bin):
    """In-band power of an error on the feedback, in the bins that band_powers counts as noise."""
    error = np.asarray(error, dtype=float)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise ModulatorError("the feedback error is missing or not finite")
    power = spectrum(error - np.mean(error))
    tone, band = band_bins(len(error), osr, signal_bin)
    return np.sum(power[band]) - np.sum(power[tone])


def sndr_db(outputs, osr, signal_bin):
    signal, noise = band_powers(outputs, osr, signal_bin)
    return 10 * math.log10(signal / noise)


def mean_sndr_db(records, osr, signal_bin):
    """SNDR of several records as their mean tone power over their mean noise power, and each
    record's own SNDR."""
    powers = np.array([band_powers(record, osr, signal_bin) for record in records])
    if len(powers) == 0:
        raise ModulatorError("no records")
    signal, noise = powers[:, 0], powers[:, 1]
    return 10 * math.log10(np.mean(signal) / np.mean(noise)), 10 * np.log10(signal / noise)


def ideal_sndr_db(levels, osr, dbfs):
    """Linear-model SQNR: quantization noise of step^2 / 12, shaped by (1 - z^-1)^2."""
    step = 2 / (levels - 1)
    noise = step ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    signal = 10 ** (dbfs / 10) / 2
    return 10 * math.log10(signal / noise)
