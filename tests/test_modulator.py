import numpy as np
import pytest

from rovref import modulator as md

POINTS = 2 ** 16
OSR = 100


def tone(dbfs=-6):
    return md.sine(POINTS, OSR, dbfs)


# KNOWN ANSWERS

@pytest.mark.parametrize("levels", [17, 65])
def test_multibit_matches_linear_theory(levels):
    samples, signal_bin = tone()
    sndr = md.sndr_db(md.modulate(samples, levels=levels), OSR, signal_bin)
    assert sndr == pytest.approx(md.ideal_sndr_db(levels, OSR, -6), abs=1.0)


def test_six_db_less_input_gives_six_db_less():
    results = []
    for dbfs in (-6, -12):
        samples, signal_bin = tone(dbfs)
        results.append(md.sndr_db(md.modulate(samples, levels=65), OSR, signal_bin))
    assert results[0] - results[1] == pytest.approx(6.0, abs=1.0)


def test_one_bit_baseline():
    samples, signal_bin = tone()
    assert md.sndr_db(md.modulate(samples), OSR, signal_bin) == pytest.approx(78.5, abs=1.0)


def test_gain_error_costs_nothing():
    samples, signal_bin = tone()
    ideal = md.sndr_db(md.modulate(samples), OSR, signal_bin)
    scaled = md.sndr_db(md.modulate(samples, feedback=lambda v: 1.01 * v), OSR, signal_bin)
    assert scaled == pytest.approx(ideal, abs=1.0)


@pytest.mark.parametrize("error", [1e-3, 2e-3])
def test_white_feedback_error(error):
    """A white error on the feedback appears unshaped: power error^2 / OSR in band."""
    samples, signal_bin = tone()
    noise = iter(np.random.default_rng(7).normal(0, error, POINTS))
    sndr = md.sndr_db(md.modulate(samples, feedback=lambda v: v + next(noise), levels=257), OSR, signal_bin)
    expected = 10 * np.log10((0.5 ** 2 / 2) / (error ** 2 / OSR))
    assert sndr == pytest.approx(expected, abs=1.0)


def test_records_mean_noise_power_not_db():
    """Two records of noise powers a^2 and 9 a^2 average to 5 a^2: 6.99 dB below the quieter
    record, where a mean of dB would give 4.77 dB."""
    points = 2 ** 14
    samples, signal_bin = md.sine(points, OSR, -6)
    index = np.arange(points)
    records = [samples + amplitude * np.sin(2 * np.pi * 50 * index / points) for amplitude in (1e-4, 3e-4)]
    mean, single = md.mean_sndr_db(records, OSR, signal_bin)
    amplitude = 10 ** (-6 / 20)
    assert single == pytest.approx([20 * np.log10(amplitude / 1e-4), 20 * np.log10(amplitude / 3e-4)], abs=1e-6)
    assert mean == pytest.approx(10 * np.log10(amplitude ** 2 / 5e-8), abs=1e-6)
    assert single[0] - mean == pytest.approx(6.99, abs=0.01)


def test_records_step_apart():
    samples, _ = md.sine(4096, OSR, -6)
    records = md.modulate_records(samples, [1, 2, 3])
    for row, seed in enumerate([1, 2, 3]):
        assert np.array_equal(records[row], md.modulate(samples, seed=seed))
    assert not np.array_equal(records[0], records[1])


def test_tone_bin_is_prime_and_in_band():
    signal_bin = md.tone_bin(POINTS, OSR)
    assert md.is_prime(signal_bin)
    assert 0.25 < signal_bin / (POINTS // (2 * OSR)) < 0.34


# MUST FAIL

def test_not_a_number_input():
    samples, _ = tone()
    samples[5] = np.nan
    with pytest.raises(md.ModulatorError):
        md.modulate(samples)


def test_not_a_number_feedback():
    samples, _ = tone()
    with pytest.raises(md.ModulatorError):
        md.modulate(samples[:100], feedback=lambda v: float("nan"))


def test_no_records():
    samples, signal_bin = tone()
    with pytest.raises(md.ModulatorError):
        md.modulate_records(samples, [])
    with pytest.raises(md.ModulatorError):
        md.mean_sndr_db([], OSR, signal_bin)


def test_tone_outside_band():
    samples, _ = tone()
    with pytest.raises(md.ModulatorError):
        md.sndr_db(md.modulate(samples[:4096]), OSR, 500)


def test_feedback_error_not_finite():
    _, signal_bin = tone()
    error = np.zeros(POINTS)
    error[7] = np.inf
    with pytest.raises(md.ModulatorError):
        md.error_power(error, OSR, signal_bin)
    with pytest.raises(md.ModulatorError):
        md.error_power([], OSR, signal_bin)
