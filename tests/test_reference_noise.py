import math

import numpy as np
import pytest

from rovref import modulator as md
from rovref.model import ModelError, Rational, ReferenceModel, ReferenceNoise, modulator_feedback
from tests.test_model import PERIOD, VREF, ideal_edges

POINTS = 2 ** 16
OSR = 100
CLOCK = 1 / PERIOD
FREQUENCY = np.geomspace(100, 1e9, 281)    # the bench's sweep, 40 points a decade


def tail(top):
    """Window-mean power above `top` of a unit white density, sin^2 taken at its mean of 1/2."""
    return 1 / (2 * math.pi ** 2 * PERIOD ** 2 * top)


def white(rms):
    """Flat density whose window mean has `rms` per cycle."""
    density = rms / math.sqrt(CLOCK / 2 - tail(FREQUENCY[-1]))
    return ReferenceNoise(FREQUENCY, np.full(len(FREQUENCY), density), PERIOD)


def single_pole(pole, low=1e-7):
    return ReferenceNoise(FREQUENCY, low / np.sqrt(1 + (FREQUENCY / pole) ** 2), PERIOD)


def single_pole_cycle_variance(pole, low=1e-7):
    """Window mean of a noise of density low^2 / (1 + (f / pole)^2), whose variance is
    low^2 pole pi / 2 and autocorrelation exp(-|t| / tau) with tau = 1 / (2 pi pole)."""
    variance = low ** 2 * pole * math.pi / 2
    ratio = PERIOD * 2 * math.pi * pole
    return variance * 2 / ratio ** 2 * (ratio - 1 + math.exp(-ratio))


def ideal_model():
    return ReferenceModel(Rational([complex(-1e9, 0)], [0j], 0.0), ideal_edges())


# KNOWN ANSWERS

def test_white_density_per_cycle_rms():
    density = 30e-9
    noise = ReferenceNoise(FREQUENCY, np.full(len(FREQUENCY), density), PERIOD)
    assert noise.cycle_rms(POINTS) == pytest.approx(density * math.sqrt(CLOCK / 2 - tail(1e9)), rel=1e-3)

    # Every image folded in, a white density stays white at its own level
    band = noise.cycle_density(POINTS)[1:-1]
    assert np.allclose(band, density ** 2, rtol=0.01)


@pytest.mark.parametrize("pole", [2e5, 2e6, 2e7])
def test_single_pole_per_cycle_rms(pole):
    assert single_pole(pole).cycle_rms(POINTS) == pytest.approx(math.sqrt(single_pole_cycle_variance(pole)),
                                                                rel=2e-3)


def test_slow_noise_keeps_its_density():
    pole, low = 2e4, 1e-7
    spacing = 1 / (POINTS * PERIOD)
    bins = np.arange(1, int(1e6 / spacing))
    frequency = bins * spacing
    expected = low ** 2 / (1 + (frequency / pole) ** 2) * np.sinc(frequency * PERIOD) ** 2
    assert np.allclose(single_pole(pole, low).cycle_density(POINTS)[bins], expected, rtol=5e-3)


def test_in_band_part():
    noise = white(100e-6)
    assert noise.cycle_rms(POINTS, 200e3) == pytest.approx(100e-6 * math.sqrt(200e3 / (CLOCK / 2)), rel=0.01)


def test_white_sequence():
    noise = white(100e-6)
    cycles = noise.cycles(POINTS, [1, 2, 3])
    assert cycles.shape == (POINTS, 3)
    assert np.std(cycles, axis=0) == pytest.approx([100e-6] * 3, rel=0.02)
    for column in cycles.T:
        assert abs(np.corrcoef(column[:-1], column[1:])[0, 1]) < 0.02
    assert np.array_equal(noise.cycles(POINTS, [2])[:, 0], cycles[:, 1])
    assert not np.allclose(cycles[:, 0], cycles[:, 1])


def test_slow_sequence_stays_correlated():
    pole = 2e4
    cycles = single_pole(pole).cycles(POINTS, [1])[:, 0]
    correlation = np.corrcoef(cycles[:-1], cycles[1:])[0, 1]
    assert correlation == pytest.approx(math.exp(-2 * math.pi * pole * PERIOD), abs=1e-3)


def test_noise_acts_on_ones_only():
    deviation = 1e-3
    feedback = modulator_feedback(ideal_model(), np.full((3, 2), deviation))
    assert feedback(np.array([1.0, -1.0])) == pytest.approx([1 + 2 * deviation / VREF, -1.0], abs=1e-12)
    assert feedback(np.array([-1.0, 1.0])) == pytest.approx([-1.0, 1 + 2 * deviation / VREF], abs=1e-12)


@pytest.mark.parametrize("rms", [
    1e-3,
    2e-3,
    4e-3,
    pytest.param(0.25e-3, marks=pytest.mark.xfail(
        strict=True, reason="the loop's own quantization noise, twice this share, moves from record to "
                            "record once noise enters the feedback. These eight records give 0.74 of "
                            "the share, and six sets of eight gave 0.74 to 1.11")),
])
def test_white_term_costs_its_in_band_share(rms):
    """A white term on the 1 cycles, half of all, is fed back unshaped: 0.5 (2 rms / vref)^2
    over the record's half rate in every counted bin of the band."""
    seeds = tuple(range(1, 9))
    samples, signal_bin = md.sine(POINTS, OSR, -6)
    deviation = np.hstack((np.zeros((POINTS, len(seeds))), white(rms).cycles(POINTS, range(101, 109))))
    records = md.modulate_records(samples, seeds + seeds, feedback=modulator_feedback(ideal_model(), deviation))
    plain = np.array([md.band_powers(record, OSR, signal_bin) for record in records[:len(seeds)]])
    noisy = np.array([md.band_powers(record, OSR, signal_bin) for record in records[len(seeds):]])
    excess = (np.mean(noisy[:, 1]) - np.mean(plain[:, 1])) / np.mean(plain[:, 0])

    counted = POINTS // (2 * OSR) - md.SIGNAL_BINS - (2 * md.SIGNAL_BINS + 1)
    share = 0.5 * (2 * rms / VREF) ** 2 * counted / (POINTS / 2)
    assert excess / (share / (10 ** (-6 / 10) / 2)) == pytest.approx(1.0, abs=0.1)


def test_saved_noise_loads():
    noise = single_pole(2e6)
    again = ReferenceNoise.from_dict(noise.to_dict())
    assert again.cycle_rms(POINTS) == pytest.approx(noise.cycle_rms(POINTS), rel=1e-12)


# MUST FAIL

def test_missing_density():
    with pytest.raises(ModelError):
        ReferenceNoise([], [], PERIOD)
    values = single_pole(2e6).to_dict()
    del values["density"]
    with pytest.raises(ModelError):
        ReferenceNoise.from_dict(values)


def test_density_not_finite():
    density = np.full(len(FREQUENCY), 1e-8)
    density[100] = np.nan
    with pytest.raises(ModelError):
        ReferenceNoise(FREQUENCY, density, PERIOD)
    density[100] = np.inf
    with pytest.raises(ModelError):
        ReferenceNoise(FREQUENCY, density, PERIOD)
    with pytest.raises(ModelError):
        ReferenceNoise(FREQUENCY, ["garbled"] * len(FREQUENCY), PERIOD)


def test_density_not_positive():
    density = np.full(len(FREQUENCY), 1e-8)
    density[10] = 0.0
    with pytest.raises(ModelError):
        ReferenceNoise(FREQUENCY, density, PERIOD)


def test_density_lengths_differ():
    with pytest.raises(ModelError):
        ReferenceNoise(FREQUENCY, np.full(len(FREQUENCY) - 1, 1e-8), PERIOD)


def test_frequency_not_rising():
    with pytest.raises(ModelError):
        ReferenceNoise(FREQUENCY[::-1], np.full(len(FREQUENCY), 1e-8), PERIOD)


def test_sweep_stops_below_five_clock_rates():
    frequency = np.geomspace(100, 150e6, 200)
    with pytest.raises(ModelError):
        ReferenceNoise(frequency, np.full(len(frequency), 1e-8), PERIOD)


def test_sweep_starts_above_the_first_bin():
    with pytest.raises(ModelError):
        white(100e-6).cycle_density(2 ** 20)


def test_noise_shorter_than_the_record():
    samples, _ = md.sine(4096, OSR, -6)
    with pytest.raises(ModelError):
        md.modulate_records(samples, [1], feedback=modulator_feedback(ideal_model(), np.zeros((100, 1))))
