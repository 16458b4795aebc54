"""Per-cycle model of the reference buffer and its DAC load."""

import argparse
import functools
import json
import math
import sys
from typing import NamedTuple

import numpy as np
from scipy.linalg import expm

from rovref import modulator


class ModelError(Exception):
    pass


def finite(name, value):
    try:
        array = np.asarray(value, dtype=complex)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is missing or not finite")
    return value


def entry(values, name):
    if name not in values:
        raise ModelError(f"parameter {name} is missing")
    return values[name]


def complex_list(values, name):
    pairs = np.asarray(finite(name, entry(values, name)), dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise ModelError(f"{name} must be pairs of real and imaginary parts")
    return pairs[:, 0] + 1j * pairs[:, 1]


# RATIONAL FIT

class Rational:
    """H(s) = sum of residue / (s - pole) over the poles, plus direct; complex poles in pairs."""

    def __init__(self, poles, residues, direct):
        self.poles = np.asarray(finite("poles", poles), dtype=complex)
        self.residues = np.asarray(finite("residues", residues), dtype=complex)
        self.direct = float(finite("direct term", direct))
        if self.poles.shape != self.residues.shape:
            raise ModelError("poles and residues differ in number")
        if np.any(self.poles.real >= 0):
            raise ModelError("a pole is not in the left half-plane")
        for index, pole in enumerate(self.poles):
            if pole.imag > 0:
                pair = index + 1 < len(self.poles) and self.poles[index + 1] == pole.conjugate() \
                    and self.residues[index + 1] == self.residues[index].conjugate()
                if not pair:
                    raise ModelError("a complex pole is not followed by its conjugate")

    @classmethod
    def from_dict(cls, values):
        return cls(complex_list(values, "poles"), complex_list(values, "residues"), entry(values, "direct"))

    def to_dict(self):
        return {
            "poles": [[p.real, p.imag] for p in self.poles],
            "residues": [[r.real, r.imag] for r in self.residues],
            "direct": self.direct,
        }

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return np.sum(self.residues / (s[..., None] - self.poles), axis=-1) + self.direct

    def state_space(self):
        """Real A, B, C, D: a 1 x 1 block for a real pole, a 2 x 2 block for a pair."""
        blocks = []
        for pole, residue in zip(self.poles, self.residues):
            if pole.imag < 0:
                continue
            if pole.imag == 0:
                blocks.append(([[pole.real]], [1.0], [residue.real]))
            else:
                blocks.append(([[pole.real, pole.imag], [-pole.imag, pole.real]],
                               [2.0, 0.0], [residue.real, residue.imag]))
        size = sum(len(b[1]) for b in blocks)
        a = np.zeros((size, size))
        b = np.zeros(size)
        c = np.zeros(size)
        row = 0
        for block_a, block_b, block_c in blocks:
            width = len(block_b)
            a[row:row + width, row:row + width] = block_a
            b[row:row + width] = block_b
            c[row:row + width] = block_c
            row += width
        return a, b, c, self.direct


def pole_basis(s, poles):
    """Columns of the partial fractions, real pole or pair, as in vector fitting."""
    columns = []
    for pole in poles:
        if pole.imag < 0:
            continue
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.column_stack(columns)


def relocation_matrix(poles):
    """A and b of the pole blocks, whose sigma function's zeros are the next poles."""
    size = sum(1 if p.imag == 0 else 2 for p in poles if p.imag >= 0)
    a = np.zeros((size, size))
    b = np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag < 0:
            continue
        if pole.imag == 0:
            a[row, row] = pole.real
            b[row] = 1
            row += 1
        else:
            a[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[row] = 2
            row += 2
    return a, b


def paired(values):
    """Eigenvalues as stable poles, each complex one with its conjugate."""
    poles = []
    for value in values:
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) < 1e-9 * abs(value):
            poles.append(complex(value.real, 0))
        elif value.imag > 0:
            poles += [value, value.conjugate()]
    return np.array(poles)


def residues_from(coefficients, poles):
    residues = []
    index = 0
    for pole in poles:
        if pole.imag < 0:
            residues.append(residues[-1].conjugate())
            continue
        if pole.imag == 0:
            residues.append(complex(coefficients[index], 0))
            index += 1
        else:
            residues.append(complex(coefficients[index], coefficients[index + 1]))
            index += 2
    return np.array(residues)


def weighted_solve(matrix, target, weight):
    rows = matrix * weight[:, None]
    values = target * weight
    stacked = np.vstack((rows.real, rows.imag))
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate((values.real, values.imag)), rcond=None)
    return solution


def vector_fit(frequency, response, order, iterations=30):
    """Rational fit of a sampled response by relaxed vector fitting, weighted for relative error."""
    frequency = np.asarray(finite("frequency", frequency), dtype=float)
    response = np.asarray(finite("response", response), dtype=complex)
    if len(frequency) < 2 * order + 2:
        raise ModelError(f"{len(frequency)} points for a fit of order {order}")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)

    # Starting poles: pairs spread over the band, lightly damped
    pairs = order // 2
    omega = 2 * np.pi * np.geomspace(frequency[0], frequency[-1], pairs + 2)[1:-1]
    poles = []
    for value in omega:
        poles += [complex(-value / 100, value), complex(-value / 100, -value)]
    if order % 2:
        poles.append(complex(-2 * np.pi * np.sqrt(frequency[0] * frequency[-1]), 0))
    poles = np.array(poles)

    # Pole relocation: sigma * H and sigma share the poles, and sigma's zeros are the next
    # poles. sigma's constant is free, held from zero by its mean real part over the band.
    for _ in range(iterations):
        basis = pole_basis(s, poles)
        width = basis.shape[1]
        matrix = np.column_stack((basis, np.ones_like(s), -response[:, None] * basis, -response))
        rows = matrix * weight[:, None]
        scale = np.linalg.norm(weight * response) / len(s)
        relaxation = np.concatenate((np.zeros(width + 1), np.sum(basis.real, axis=0), [len(s)]))
        system = np.vstack((rows.real, rows.imag, scale * relaxation))
        target = np.concatenate((np.zeros(2 * len(s)), [scale * len(s)]))
        solution, *_ = np.linalg.lstsq(system, target, rcond=None)
        sigma, constant = solution[width + 1:2 * width + 1], solution[-1]
        if abs(constant) < 1e-8:
            constant = math.copysign(1e-8, constant)
        a, b = relocation_matrix(poles)
        poles = paired(np.linalg.eigvals(a - np.outer(b, sigma) / constant))

    basis = pole_basis(s, poles)
    solution = weighted_solve(np.column_stack((basis, np.ones_like(s))), response, weight)
    return Rational(poles, residues_from(solution[:-1], poles), solution[-1])


def fit_error(rational, frequency, response, relative_to_peak=False):
    """Largest error of the fit over the sampled band, relative to each sample or to the largest."""
    difference = np.abs(rational(2j * np.pi * np.asarray(frequency)) - response)
    scale = np.max(np.abs(response)) if relative_to_peak else np.abs(response)
    return float(np.max(difference / scale))


# WINDOW RESPONSE

class WindowResponse:
    """Window mean of a linear response to an input constant over each window, after a charge.

    Exact for the rational response: the state and the integral of the output are carried
    from window to window by one matrix exponential.
    """

    def __init__(self, rational, period):
        a, b, c, d = rational.state_space()
        size = len(b)
        augmented = np.zeros((size + 2, size + 2))
        augmented[:size, :size] = a
        augmented[size, :size] = c
        augmented[:size, size + 1] = b
        augmented[size, size + 1] = d
        transition = expm(augmented * period)
        self.state_step = transition[:size, :size]
        self.state_input = transition[:size, size + 1]
        self.integral_state = transition[size, :size]
        self.integral_input = transition[size, size + 1]
        self.b = b
        self.c = c
        self.d = d
        self.period = period
        self.state = np.zeros(size)

    def step(self, level, charge=0.0):
        """Mean output over the next window: a charge at its start, then a constant level.

        An array of levels and charges steps that many records, each with a state of its own.
        """
        level = np.asarray(level, dtype=float)[..., None]
        charge = np.asarray(charge, dtype=float)[..., None]
        state = self.state + self.b * charge
        integral = state @ self.integral_state + (self.integral_input * level + self.d * charge)[..., 0]
        self.state = state @ self.state_step.T + self.state_input * level
        return integral / self.period

    def input_terms(self, level, charge):
        """What each of a few fixed inputs adds to the window integral and to the next state."""
        level = np.asarray(level, dtype=float)
        charge = np.asarray(charge, dtype=float)
        state = np.outer(charge, self.b)
        integral = state @ self.integral_state + self.integral_input * level + self.d * charge
        return integral, state @ self.state_step.T + np.outer(level, self.state_input)


# DAC EDGES

class DacEdges:
    """The DAC slice's charges with the reference held, per cycle and by neighbouring bits.

    charge[p, c, n] is the charge into vg of a cycle holding c between p and n; drawn[p, c] is
    the charge that a cycle holding c after p draws from the reference.
    """

    def __init__(self, charge, drawn, period, vref):
        self.charge = np.asarray(finite("edge charges", charge), dtype=float)
        self.drawn = np.asarray(finite("reference charges", drawn), dtype=float)
        if self.charge.shape != (2, 2, 2) or self.drawn.shape != (2, 2):
            raise ModelError("edge tables must be 2 x 2 x 2 and 2 x 2")
        self.period = float(finite("period", period))
        self.vref = float(finite("reference", vref))

        # A run of ones less a run of zeros is the full swing of the reference
        self.conductance = (self.charge[1, 1, 1] - self.charge[0, 0, 0]) / (self.period * self.vref)
        if not self.conductance > 0:
            raise ModelError("the DAC's charge does not grow with the reference")

        # Each edge's spill into the window before it, taken as independent of that window's start
        self.base = np.array([[self.charge[p, c, c] for c in (0, 1)] for p in (0, 1)])
        self.spill = np.array([[np.mean(self.charge[:, c, n] - self.charge[:, c, c]) for n in (0, 1)]
                               for c in (0, 1)])

        # Reference load: a steady current for each bit value, and a charge at each edge
        self.steady = np.array([self.drawn[0, 0], self.drawn[1, 1]]) / self.period
        self.edge_charge = self.drawn - np.array([[self.drawn[0, 0], self.drawn[1, 1]]] * 2)

    @classmethod
    def from_dict(cls, values):
        return cls(entry(values, "charge"), entry(values, "drawn"), entry(values, "period"), entry(values, "vref"))

    def to_dict(self):
        return {"charge": self.charge.tolist(), "drawn": self.drawn.tolist(),
                "period": self.period, "vref": self.vref}

    def feedback_scale(self):
        """Mid-point and half-swing of the charge of a run of ones and a run of zeros."""
        one, zero = self.base[1, 1], self.base[0, 0]
        return (one + zero) / 2, (one - zero) / 2

    def step_current(self):
        """Current into vg of a 1 less that of a 0."""
        return self.conductance * self.vref

    def change_skew(self):
        """Rise-fall skew that the tables' charge on a change of bit amounts to.

        Counted as the stepper counts it, each edge's spill in the cycle the edge starts. A
        symmetric edge then adds nothing, and a skew t_s takes step current x t_s / 2 from
        every cycle in which the bit changes, whichever way.
        """
        stepped = self.base + self.spill
        change = (stepped[0, 1] - stepped[1, 1] + stepped[1, 0] - stepped[0, 0]) / 2
        return -2 * change / self.step_current()

    def with_skew(self, skew):
        """The same slice with its rising edges skew / 2 later and its falling edges skew / 2
        earlier (seconds), about the mean delay at which the windows start.

        A positive skew takes step current x skew / 2 from a 1 at each neighbouring 0, and a
        negative one adds as much to a 0 at each neighbouring 1. The charge drawn from the
        reference is kept, since a few ps move it by a small part of its edge charges.
        """
        skew = float(finite("skew", skew))
        moved = self.step_current() * abs(skew) / 2
        charge = self.charge.copy()
        for p in (0, 1):
            for n in (0, 1):
                if skew > 0:
                    charge[p, 1, n] -= moved * ((p == 0) + (n == 0))
                else:
                    charge[p, 0, n] += moved * ((p == 1) + (n == 1))
        return DacEdges(charge, self.drawn, self.period, self.vref)

    def without_edges(self):
        """The same slice with ideal edges: every cycle charges and loads as in a run of its bit."""
        charge = np.empty((2, 2, 2))
        charge[:, 0, :] = self.charge[0, 0, 0]
        charge[:, 1, :] = self.charge[1, 1, 1]
        drawn = np.array([[self.drawn[0, 0], self.drawn[1, 1]]] * 2)
        return DacEdges(charge, drawn, self.period, self.vref)


# REFERENCE AND DAC

class ReferenceModel:
    """vref as its settled value less the closed-loop impedance's response to the DAC load,
    plus the supply's deviation through the rejection path; charge per cycle from vref."""

    def __init__(self, impedance, edges, supply=None):
        self.impedance = impedance
        self.supply = supply
        self.edges = edges

    @classmethod
    def from_dict(cls, values):
        supply = values.get("supply")
        return cls(Rational.from_dict(entry(values, "impedance")), DacEdges.from_dict(entry(values, "edges")),
                   Rational.from_dict(supply) if supply is not None else None)

    def to_dict(self):
        values = {"impedance": self.impedance.to_dict(), "edges": self.edges.to_dict()}
        if self.supply is not None:
            values["supply"] = self.supply.to_dict()
        return values

    def with_edges(self, edges):
        return ReferenceModel(self.impedance, edges, self.supply)

    def window_charges(self, bits, supply=None):
        """Charge of each window, the spill of the edge that ends it included."""
        bits = np.asarray(bits, dtype=int)
        edges = self.edges
        droop = WindowResponse(self.impedance, edges.period)
        rejection = WindowResponse(self.supply, edges.period) if self.supply is not None else None
        if supply is not None and rejection is None:
            raise ModelError("a supply deviation needs the supply rejection")

        charges = np.zeros(len(bits))
        previous = bits[0]
        for index, bit in enumerate(bits):
            sag = droop.step(edges.steady[bit], edges.edge_charge[previous, bit])
            deviation = -sag
            if supply is not None:
                deviation += rejection.step(supply[index])
            following = bits[index + 1] if index + 1 < len(bits) else bit
            charges[index] = (edges.base[previous, bit] + edges.spill[bit, following]
                              + bit * edges.conductance * edges.period * deviation)
            previous = bit
        return charges

    def stepper(self):
        """Stepped cycle by cycle for a loop: each edge's spill is counted in its own cycle."""
        return CycleStepper(self)


class CycleStepper:
    """The model driven one bit at a time, giving each cycle's feedback charge.

    An array of bits steps one record each.
    """

    def __init__(self, model):
        edges = model.edges
        droop = WindowResponse(model.impedance, edges.period)

        # One table row for each previous and present bit (index 2 p + c), since this loop
        # is the bench's slowest step. A row holds the cycle's fixed charge, the charge of a
        # volt on vref, what its inputs add to the mean droop, and what they add to the state.
        previous, bit = np.divmod(np.arange(4), 2)
        integral, kick = droop.input_terms(edges.steady[bit], edges.edge_charge[previous, bit])
        self.table = np.column_stack((edges.base[previous, bit] + edges.spill[previous, bit],
                                      bit * edges.conductance * edges.period,
                                      integral / edges.period, kick))
        self.carry = np.column_stack((droop.integral_state / edges.period, droop.state_step.T))
        self.state = np.zeros(len(droop.b))
        self.previous = 0    # twice the previous bit

    def step(self, bit, deviation=0.0):
        """Charge of the next cycle, with `deviation` (volts) added to vref in its window."""
        row = self.table.take(self.previous + bit, axis=0)
        carried = np.dot(self.state, self.carry)
        self.state = carried[..., 1:] + row[..., 3:]
        self.previous = 2 * bit
        sag = carried[..., 0] + row[..., 2]
        return row[..., 0] + row[..., 1] * (deviation - sag)


def modulator_feedback(model, noise=None, errors=None):
    """Value fed back for each modulator output: the model's charge scaled so a run of ones gives +1.

    `noise` holds a deviation of vref for each cycle (rows) and record (columns), which the
    DAC sees in its 1 cycles only, as it does the droop. A list in `errors` collects the
    feedback less the output, one array of records a cycle.
    """
    stepper = model.stepper()
    middle, half = model.edges.feedback_scale()
    cycle = 0

    def feedback(outputs):
        nonlocal cycle
        bits = (np.asarray(outputs) > 0).astype(int)
        deviation = 0.0
        if noise is not None:
            if cycle >= len(noise):
                raise ModelError(f"the reference noise ends after {len(noise)} cycles")
            deviation = noise[cycle]
        cycle += 1
        value = (stepper.step(bits, deviation) - middle) / half
        if errors is not None:
            errors.append(value - outputs)
        return value

    return feedback


# REFERENCE NOISE

NOISE_TOP = 5    # clock rates; above, a white density keeps 2% of its window-mean power


class ReferenceNoise:
    """Noise density of vref (V/sqrt(Hz)) and its mean over each DAC cycle's window.

    The window mean passes sinc^2(f T) of the power, and being taken once a cycle it folds
    every band onto 0 to half the clock. Nothing is counted above the sampled density.
    """

    def __init__(self, frequency, density, period):
        self.frequency = np.asarray(finite("noise frequency", frequency), dtype=float)
        self.density = np.asarray(finite("noise density", density), dtype=float)
        self.period = float(finite("period", period))
        if self.frequency.ndim != 1 or self.frequency.shape != self.density.shape or len(self.frequency) < 2:
            raise ModelError("noise frequencies and densities must be two lists of one length")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("noise frequencies must rise from above zero")
        if np.any(self.density <= 0):
            raise ModelError("a noise density is not positive")
        if self.frequency[-1] < NOISE_TOP / self.period * (1 - 1e-6):
            raise ModelError(f"the noise density stops at {self.frequency[-1] / 1e6:.4g} MHz, "
                             f"below {NOISE_TOP / self.period / 1e6:.4g} MHz")

    @classmethod
    def from_dict(cls, values):
        return cls(entry(values, "frequency"), entry(values, "density"), entry(values, "period"))

    def to_dict(self):
        return {"frequency": self.frequency.tolist(), "density": self.density.tolist(), "period": self.period}

    def power(self, frequency):
        """One-sided power density, straight in log-log between samples and zero above them."""
        frequency = np.asarray(frequency, dtype=float)
        held = np.clip(frequency, self.frequency[0], self.frequency[-1])
        logs = np.interp(np.log(held), np.log(self.frequency), 2 * np.log(self.density))
        return np.where(frequency <= self.frequency[-1], np.exp(logs), 0.0)

    def window_power(self, frequency):
        return self.power(frequency) * np.sinc(frequency * self.period) ** 2

    def cycle_density(self, points):
        """One-sided density of the per-cycle window mean at the bins of a record of `points`
        cycles, every image folded in; DC and half the clock left out."""
        spacing = 1 / (points * self.period)
        if spacing < self.frequency[0]:
            raise ModelError(f"the noise density starts at {self.frequency[0]:.4g} Hz, above the "
                             f"record's first bin at {spacing:.4g} Hz")
        clock = 1 / self.period
        bins = np.arange(points // 2 + 1) * spacing
        images = np.arange(int(np.ceil(self.frequency[-1] / clock)) + 1)[:, None] * clock
        density = (np.sum(self.window_power(images + bins), axis=0)
                   + np.sum(self.window_power(images[1:] - bins), axis=0))
        density[0] = density[-1] = 0.0
        return density

    def cycle_rms(self, points, band=None):
        """rms of the per-cycle sequence, or of its part up to `band` Hz."""
        density = self.cycle_density(points)
        spacing = 1 / (points * self.period)
        if band is not None:
            density = density[:int(band / spacing) + 1]
        return math.sqrt(np.sum(density) * spacing)

    def cycles(self, points, seeds):
        """One seeded per-cycle sequence for each seed, as columns.

        Each bin gets a Gaussian amplitude and phase, so slow noise stays correlated from
        cycle to cycle and the folded part comes out white.
        """
        density = self.cycle_density(points)
        amplitude = points / 2 * np.sqrt(density / (points * self.period))
        columns = []
        for seed in seeds:
            gauss = np.random.default_rng(seed).standard_normal((2, len(density)))
            columns.append(np.fft.irfft(amplitude * (gauss[0] + 1j * gauss[1]), n=points))
        return np.column_stack(columns)


# SNDR

OSR = 100
TONE_DBFS = -6
POINTS = 2 ** 16
SEEDS = tuple(range(1, 9))             # dither, one record each
NOISE_SEEDS = tuple(range(101, 109))   # reference noise, one for each dither seed


class Sndr(NamedTuple):
    mean: float       # mean tone power over mean noise power of the records
    lowest: float     # single records, for information
    highest: float
    linear: float     # ideal records with the in-band power of the model's feedback error added


def sndr_records(model=None, noise=None, points=POINTS, seeds=SEEDS, noise_seeds=NOISE_SEEDS, errors=None):
    """Modulator outputs for the test tone, one record (row) for each dither seed, and the tone's bin.

    Without a model the feedback is ideal. With reference noise, each record takes the noise
    of the noise seed in its place. A list in `errors` collects the model's feedback errors.
    """
    seeds = tuple(seeds)
    samples, signal_bin = modulator.sine(points, OSR, TONE_DBFS)
    if model is None:
        if noise is not None:
            raise ModelError("reference noise needs a model to act on")
        return modulator.modulate_records(samples, seeds), signal_bin
    deviation = None
    if noise is not None:
        if len(noise_seeds) != len(seeds):
            raise ModelError(f"{len(noise_seeds)} noise seeds for {len(seeds)} records")
        deviation = noise.cycles(points, noise_seeds)
    feedback = modulator_feedback(model, deviation, errors)
    return modulator.modulate_records(samples, seeds, feedback=feedback), signal_bin


def sndr_of(records, signal_bin, added=0.0):
    """SNDR of the records, the linear one with `added` noise power on the mean of theirs."""
    mean, single = modulator.mean_sndr_db(records, OSR, signal_bin)
    powers = np.array([modulator.band_powers(record, OSR, signal_bin) for record in records])
    linear = 10 * math.log10(np.mean(powers[:, 0]) / (np.mean(powers[:, 1]) + added))
    return Sndr(mean, float(np.min(single)), float(np.max(single)), linear)


@functools.lru_cache(maxsize=4)
def ideal_records(points, seeds):
    return sndr_records(points=points, seeds=seeds)


def sndr_db(model=None, noise=None, points=POINTS, seeds=SEEDS, noise_seeds=NOISE_SEEDS):
    """SNDR of the tone through the model's feedback, averaged over the seeded records.

    The 1-bit loop's own noise moves by up to about 0.8 dB with any change of its feedback,
    even one that adds nothing in band, so the figure also comes as the ideal records' SNDR
    with the in-band power of the model's feedback error added.
    """
    ideal, signal_bin = ideal_records(points, tuple(seeds))
    if model is None:
        return sndr_of(ideal, signal_bin)
    errors = []
    records, _ = sndr_records(model, noise, points, seeds, noise_seeds, errors)
    added = np.mean([modulator.error_power(error, OSR, signal_bin) for error in np.array(errors).T])
    return Sndr(*sndr_of(records, signal_bin)[:3], sndr_of(ideal, signal_bin, added).linear)


# SKEW COMMAND

def picoseconds(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    if not values or not np.all(np.isfinite(values)):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of finite numbers")
    return values


def load_parameters(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path} holds no parameters")
    noise = values.get("reference_noise")
    return ReferenceModel.from_dict(values), ReferenceNoise.from_dict(noise) if noise is not None else None


def line(name, sndr):
    return f"{name} = {sndr.mean:.2f} ({sndr.lowest:.2f} to {sndr.highest:.2f}), linear {sndr.linear:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="SNDR of a model-bench run's saved parameters, term by term and at added DAC skews")
    parser.add_argument("parameters", help="model_parameters.json of a model-bench run")
    parser.add_argument("--skew-ps", type=picoseconds, default=[],
                        help="rise-fall skews added to the DAC's own, comma-separated, rising late positive "
                             "(--skew-ps=-9,9 for a list that starts negative)")
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)
    try:
        model, noise = load_parameters(args.parameters)
        edges = model.edges
        print(f"records = {len(SEEDS)} of {args.points} cycles, mean noise power (lowest to highest record), "
              f"and the ideal records with the feedback error's in-band power")
        print(f"model_skew_ps = {edges.change_skew() * 1e12:.3f}")
        print(line("sndr_ideal_db", sndr_db(points=args.points)))
        print(line("sndr_droop_db", sndr_db(model.with_edges(edges.without_edges()), points=args.points)))
        print(line("sndr_db", sndr_db(model, points=args.points)))
        if noise is not None:
            print(line("sndr_noise_db", sndr_db(model, noise, points=args.points)))
        for skew in args.skew_ps:
            skewed = model.with_edges(edges.with_skew(skew * 1e-12))
            print(line(f"sndr_db at {skew:+g} ps", sndr_db(skewed, points=args.points)))
    except (ModelError, modulator.ModulatorError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
