"""Per-cycle model of the reference buffer and its DAC load."""

import math

import numpy as np
from scipy.linalg import expm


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
        """Mean output over the next window: a charge at its start, then a constant level."""
        self.state = self.state + self.b * charge
        integral = self.integral_state @ self.state + self.integral_input * level + self.d * charge
        self.state = self.state_step @ self.state + self.state_input * level
        return integral / self.period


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
    """The model driven one bit at a time, giving each cycle's feedback charge."""

    def __init__(self, model):
        self.model = model
        self.droop = WindowResponse(model.impedance, model.edges.period)
        self.previous = 0

    def step(self, bit):
        edges = self.model.edges
        sag = self.droop.step(edges.steady[bit], edges.edge_charge[self.previous, bit])
        charge = (edges.base[self.previous, bit] + edges.spill[self.previous, bit]
                  - bit * edges.conductance * edges.period * sag)
        self.previous = bit
        return charge


def modulator_feedback(model):
    """Value fed back for each modulator output: the model's charge scaled so a run of ones gives +1."""
    stepper = model.stepper()
    middle, half = model.edges.feedback_scale()

    def feedback(output):
        return (stepper.step(1 if output > 0 else 0) - middle) / half

    return feedback
