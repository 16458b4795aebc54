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
    code = min(max(round((value + 1) / step), 0), levels - 1)
    return code * step - 1


def modulate(inputs, feedback=None, levels=2, seed=1):
    """Output of the modulator for each input sample.

    x1 and x2 are the two integrators, v = Q(x2) the output and f the value fed back for it,
    v itself for an ideal DAC. Then V = z^-1 U + (1 - z^-1)^2 E.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModulatorError("the input is missing or not finite")
    dither = np.random.default_rng(seed).uniform(-DITHER, DITHER, len(inputs))
    outputs = np.empty(len(inputs))
    x1 = x2 = 0.0
    for index, sample in enumerate(inputs):
        v = quantize(x2 + dither[index], levels)
        f = v if feedback is None else feedback(v)
        if not math.isfinite(f):
            raise ModulatorError(f"feedback of sample {index} is not finite")
        x1 = x1 + sample - f
        x2 = x2 + x1 - f
        outputs[index] = v
    if np.max(np.abs(inputs)) < 1 and abs(x2) > 100:
        raise ModulatorError("the modulator overloaded")
    return outputs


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


def sndr_db(outputs, osr, signal_bin):
    """Tone power over every other power in band, DC and its window skirt left out."""
    power = spectrum(outputs)
    band = len(outputs) // (2 * osr)
    if not SIGNAL_BINS < signal_bin < band - SIGNAL_BINS:
        raise ModulatorError(f"tone bin {signal_bin} is outside the band of {band} bins")
    tone = slice(signal_bin - SIGNAL_BINS, signal_bin + SIGNAL_BINS + 1)
    signal = np.sum(power[tone])
    noise = np.sum(power[SIGNAL_BINS + 1:band + 1]) - signal
    if not signal > 0 or not noise > 0:
        raise ModulatorError("no tone or no noise in band")
    return 10 * math.log10(signal / noise)


def ideal_sndr_db(levels, osr, dbfs):
    """Linear-model SQNR: quantization noise of step^2 / 12, shaped by (1 - z^-1)^2."""
    step = 2 / (levels - 1)
    noise = step ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    signal = 10 ** (dbfs / 10) / 2
    return 10 * math.log10(signal / noise)
