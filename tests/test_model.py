import math

import numpy as np
import pytest

from rovref import measure
from rovref.modulator import modulate, modulate_records
from rovref.model import (DacEdges, ModelError, Rational, ReferenceModel, WindowResponse, fit_error,
                          modulator_feedback, vector_fit)
from rovref.prbs import prbs9

PERIOD = 25e-9
VREF = 1.2
VG = 0.6
CONDUCTANCE = 1 / 60e3
ONE = CONDUCTANCE * (VREF - VG) * PERIOD
ZERO = -CONDUCTANCE * VG * PERIOD
LOAD = CONDUCTANCE * (VREF - VG)


def ideal_edges(rising_charge=0.0):
    charge = np.zeros((2, 2, 2))
    charge[:, 1, :] = ONE
    charge[:, 0, :] = ZERO
    drawn = np.array([[0.0, ONE + rising_charge], [0.0, ONE]])
    return DacEdges(charge, drawn, PERIOD, VREF)


def single_pole(resistance, tau):
    return Rational([complex(-1 / tau, 0)], [complex(resistance / tau, 0)], 0.0)


def analytic_single_pole(bits, resistance, tau, rising_charge=0.0):
    """Window mean of the droop of R / (1 + s tau) under the DAC load, cycle by cycle."""
    decay = math.exp(-PERIOD / tau)
    droop = 0.0
    means = []
    previous = bits[0]
    for bit in bits:
        if bit and not previous:
            droop += rising_charge * resistance / tau
        final = bit * LOAD * resistance
        means.append(final + (droop - final) * tau / PERIOD * (1 - decay))
        droop = final + (droop - final) * decay
        previous = bit
    return np.array(means)


BITS = np.array(prbs9(120))


# KNOWN ANSWERS

def test_zero_impedance_gives_zero_error():
    model = ReferenceModel(Rational([complex(-1e9, 0)], [0j], 0.0), ideal_edges())
    charges = model.window_charges(BITS)
    error = measure.equivalent_error(charges, BITS, VREF, VG)
    assert np.max(np.abs(error)) < 1e-12


@pytest.mark.parametrize("resistance,tau", [(50.0, 20e-9), (100.0, 5e-9)])
def test_single_pole_matches_analytic(resistance, tau):
    model = ReferenceModel(single_pole(resistance, tau), ideal_edges())
    charges = model.window_charges(BITS)
    droop = analytic_single_pole(BITS, resistance, tau)
    expected = np.where(BITS == 1, ONE - CONDUCTANCE * PERIOD * droop, ZERO)
    assert np.allclose(charges, expected, rtol=0, atol=1e-9 * ONE)
    assert np.max(droop) == pytest.approx(LOAD * resistance * (1 - math.exp(-6 * PERIOD / tau)), rel=0.2)


def test_rising_edge_charge_matches_analytic():
    resistance, tau, rising = 50.0, 20e-9, 20e-15
    model = ReferenceModel(single_pole(resistance, tau), ideal_edges(rising))
    charges = model.window_charges(BITS)
    droop = analytic_single_pole(BITS, resistance, tau, rising)
    expected = np.where(BITS == 1, ONE - CONDUCTANCE * PERIOD * droop, ZERO)
    assert np.allclose(charges, expected, rtol=0, atol=1e-9 * ONE)


def test_droop_lowers_a_one():
    resistance = 40.0
    model = ReferenceModel(single_pole(resistance, 1e-9), ideal_edges())
    charges = model.window_charges(np.ones(50, dtype=int))
    assert charges[-1] == pytest.approx(ONE - CONDUCTANCE * PERIOD * LOAD * resistance, rel=1e-9)
    assert charges[-1] < ONE


def test_error_scales_with_impedance():
    errors = []
    for resistance in (30.0, 60.0):
        model = ReferenceModel(single_pole(resistance, 15e-9), ideal_edges())
        error = measure.equivalent_error(model.window_charges(BITS), BITS, VREF, VG)
        errors.append(np.sqrt(np.mean(error ** 2)))
    assert errors[1] / errors[0] == pytest.approx(2.0, rel=0.01)


def test_window_response_direct_term():
    response = WindowResponse(Rational([complex(-1e9, 0)], [0j], 0.5), PERIOD)
    assert response.step(2.0) == pytest.approx(1.0)
    assert response.step(0.0, charge=PERIOD) == pytest.approx(0.5)


def test_supply_rejection_path():
    edges = ideal_edges()
    rejection = Rational([complex(-1e10, 0)], [complex(1e10 * 0.01, 0)], 0.0)
    model = ReferenceModel(Rational([complex(-1e9, 0)], [0j], 0.0), edges, rejection)
    supply = np.full(len(BITS), 0.1)
    charges = model.window_charges(BITS, supply=supply)
    # 1% of 100 mV raises the reference by 1 mV in every settled 1 cycle
    ones = np.nonzero(BITS[10:])[0] + 10
    assert np.allclose(charges[ones], ONE + CONDUCTANCE * PERIOD * 1e-3, rtol=1e-6)


def test_spill_goes_to_the_edge_that_made_it():
    charge = np.zeros((2, 2, 2))
    charge[:, 1, :] = ONE
    charge[:, 0, :] = ZERO
    charge[:, 0, 1] += 0.2e-15      # a rising edge spills into the 0 before it
    edges = DacEdges(charge, [[0.0, ONE], [0.0, ONE]], PERIOD, VREF)
    model = ReferenceModel(Rational([complex(-1e9, 0)], [0j], 0.0), edges)
    bits = np.array([0, 0, 1, 1, 0])
    assert model.window_charges(bits)[1] == pytest.approx(ZERO + 0.2e-15)
    stepper = model.stepper()
    stepped = [stepper.step(bit) for bit in bits]
    assert stepped[2] == pytest.approx(ONE + 0.2e-15)
    assert sum(stepped) == pytest.approx(sum(model.window_charges(bits)))


def test_feedback_of_an_ideal_dac_is_the_output():
    model = ReferenceModel(Rational([complex(-1e9, 0)], [0j], 0.0), ideal_edges())
    feedback = modulator_feedback(model)
    assert [feedback(v) for v in (1.0, -1.0, -1.0, 1.0)] == pytest.approx([1.0, -1.0, -1.0, 1.0])


def test_records_step_apart_through_the_model():
    charge = np.zeros((2, 2, 2))
    charge[:, 1, :] = ONE
    charge[:, 0, :] = ZERO
    charge[1, 0, :] += 0.5e-15
    model = ReferenceModel(single_pole(80.0, 30e-9), DacEdges(charge, [[0.0, ONE + 5e-15], [0.0, ONE]], PERIOD, VREF))
    samples = 0.5 * np.sin(2 * np.pi * 7 * np.arange(4096) / 4096)
    records = modulate_records(samples, [1, 2], feedback=modulator_feedback(model))
    for row, seed in enumerate([1, 2]):
        assert np.array_equal(records[row], modulate(samples, feedback=modulator_feedback(model), seed=seed))


# RATIONAL FIT

def known_rational():
    poles = [complex(-2e5, 0), complex(-3e7, 1e8), complex(-3e7, -1e8), complex(-1e6, 2e7), complex(-1e6, -2e7)]
    residues = [complex(1e3, 0), complex(5e6, 2e6), complex(5e6, -2e6), complex(1e5, -3e5), complex(1e5, 3e5)]
    return Rational(poles, residues, 0.01)


def test_vector_fit_recovers_poles():
    true = known_rational()
    frequency = np.geomspace(1e3, 1e10, 281)
    fitted = vector_fit(frequency, true(2j * np.pi * frequency), 5)
    assert fit_error(fitted, frequency, true(2j * np.pi * frequency)) < 1e-6
    assert np.allclose(np.sort_complex(fitted.poles), np.sort_complex(true.poles), rtol=1e-6)


def test_state_space_matches_rational():
    rational = known_rational()
    a, b, c, d = rational.state_space()
    for frequency in (1e4, 3e6, 1e8):
        s = 2j * np.pi * frequency
        value = c @ np.linalg.solve(s * np.eye(len(b)) - a, b) + d
        assert value == pytest.approx(rational(s), rel=1e-9)


# MUST FAIL

def test_missing_parameter():
    values = ReferenceModel(known_rational(), ideal_edges()).to_dict()
    assert ReferenceModel.from_dict(values).edges.conductance == pytest.approx(CONDUCTANCE)
    del values["impedance"]
    with pytest.raises(ModelError):
        ReferenceModel.from_dict(values)
    values = ReferenceModel(known_rational(), ideal_edges()).to_dict()
    del values["edges"]["drawn"]
    with pytest.raises(ModelError):
        ReferenceModel.from_dict(values)


def test_not_a_number():
    values = ReferenceModel(known_rational(), ideal_edges()).to_dict()
    values["impedance"]["residues"][1][0] = float("nan")
    with pytest.raises(ModelError):
        ReferenceModel.from_dict(values)
    charge = np.zeros((2, 2, 2))
    charge[1, 1, 1] = float("nan")
    with pytest.raises(ModelError):
        DacEdges(charge, np.zeros((2, 2)), PERIOD, VREF)


def test_unpaired_complex_pole():
    with pytest.raises(ModelError):
        Rational([complex(-1e6, 1e7)], [1j], 0.0)
    with pytest.raises(ModelError):
        Rational([complex(-1e6, 1e7), complex(-1e6, -1e7)], [1j, 1j], 0.0)


def test_unstable_pole():
    with pytest.raises(ModelError):
        Rational([complex(1e6, 0)], [1j], 0.0)
