"""Per-cycle reference error of the DAC charge, from the switching bench's waveforms."""

import argparse
import math
import os
import sys

import numpy as np

from rovref.prbs import prbs9

COLUMNS = ("time", "clk", "idac", "vref", "vbg", "idd", "idig")
IDEAL_CHARGE = 250e-15     # 10 uA for one 25 ns cycle
NOMINAL_SWING = 0.6        # vref less vg at the 1.2 V level
CHARGE_TOLERANCE = 0.20
LATENCIES = range(0, 4)


class MeasureError(Exception):
    pass


# INPUT

def read_waveforms(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    waves = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(waves[columns[0]]) <= 0):
        raise MeasureError(f"{path}: {columns[0]} does not increase")
    return waves


# EDGES AND CHARGE

def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level, rising (+1) or falling (-1)."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral_at(time, signal, points):
    """Running trapezoid integral of a piecewise-linear signal, exact at any point."""
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    step = points - time[index]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    value = signal[index] + slope * step
    return running[index] + step * (signal[index] + value) / 2


def matching_latency(bits, reference):
    fits = [latency for latency in LATENCIES
            if np.array_equal(bits, reference[latency:latency + len(bits)])]
    if len(fits) != 1:
        raise MeasureError(f"recovered bits fit the PRBS9 at {len(fits)} latencies (one expected)")
    return fits[0]


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# MEASURE

def cycle_charges(waves, warmup, cycles):
    """DAC charge of each cycle, from one switching instant to the next, and the cycles' timing.

    The windows start t0 after each rising clock edge, t0 being the mean delay to the DAC's
    switching instants, so a constant loop delay is not counted.
    """
    time = waves["time"]
    clk = waves["clk"]
    idac = waves["idac"]
    threshold = (clk.min() + clk.max()) / 2
    edges = crossings(time, clk, threshold, +1)
    if len(edges) < warmup + cycles + 1:
        raise MeasureError(f"{len(edges)} rising clock edges, {warmup + cycles + 1} needed")
    edges = edges[warmup:warmup + cycles + 1]

    rising = crossings(time, idac, 0.0, +1)
    falling = crossings(time, idac, 0.0, -1)
    rising = rising[(rising > edges[0]) & (rising < edges[-1])]
    falling = falling[(falling > edges[0]) & (falling < edges[-1])]

    def delay(instants):
        before = edges[np.searchsorted(edges, instants) - 1]
        return instants - before

    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("the DAC current never switches")
    rise_delay = delay(rising)
    fall_delay = delay(falling)
    t0 = float(np.mean(np.concatenate((rise_delay, fall_delay))))

    bounds = edges + t0
    if bounds[-1] > time[-1]:
        raise MeasureError("the last window runs past the end of the data")
    charge = np.diff(integral_at(time, idac, bounds))
    bits = (charge > 0).astype(int)

    reference = np.array(prbs9(warmup + cycles + max(LATENCIES) + 1))
    latency = matching_latency(bits, reference[warmup:])
    transitions = int(np.count_nonzero(np.diff(bits)))
    if len(rising) + len(falling) < transitions:
        raise MeasureError(f"{len(rising) + len(falling)} switching instants for {transitions} transitions")
    if bits.all() or not bits.any():
        raise MeasureError("one bit value never occurs")
    return {
        "edges": edges,
        "bounds": bounds,
        "charge": charge,
        "bits": bits,
        "t0": t0,
        "latency": latency,
        "rise_delay": float(np.mean(rise_delay)),
        "fall_delay": float(np.mean(fall_delay)),
    }


def bit_means(charge, bits, ideal=IDEAL_CHARGE):
    """Mean charge of a 1 and of a 0, each within its tolerance of the ideal."""
    ones = bits == 1
    mean_one = float(np.mean(charge[ones]))
    mean_zero = float(np.mean(charge[~ones]))
    for name, value in (("1", mean_one), ("0", -mean_zero)):
        if abs(value - ideal) > CHARGE_TOLERANCE * ideal:
            raise MeasureError(f"mean charge of a {name} is {value * 1e15:.1f} fC, ideal {ideal * 1e15:.1f} fC")
    return mean_one, mean_zero


def centred_charges(time, current, bounds, bits):
    """Mean charge over one period centred on each switching instant, by previous and present bit.

    Charge drawn between the clock edge and the switching instant lies in the same window as
    the change itself, and a window without a change holds one period of its bit value.
    """
    period = float(np.mean(np.diff(bounds)))
    centres = bounds[1:-1]
    if centres[0] - period / 2 < time[0] or centres[-1] + period / 2 > time[-1]:
        raise MeasureError("a transition window runs past the data")
    window = integral_at(time, current, centres + period / 2) - integral_at(time, current, centres - period / 2)
    previous, present = bits[:-1], bits[1:]
    mean = np.zeros((2, 2))
    for p in (0, 1):
        for c in (0, 1):
            chosen = (previous == p) & (present == c)
            if not chosen.any():
                raise MeasureError(f"no cycle {c} follows a {p}")
            mean[p, c] = np.mean(window[chosen])
    return mean


def edge_charges(centred):
    """Charge of each bit change beyond the steady charge, half a period of each bit value."""
    steady = (centred[0, 0] + centred[1, 1]) / 2
    return np.array([[0.0, centred[0, 1] - steady], [centred[1, 0] - steady, 0.0]])


def ideal_charge(vref, vg):
    """Charge of one cycle at the level's swing, 250 fC at 0.6 V across the resistor."""
    return IDEAL_CHARGE * (vref - vg) / NOMINAL_SWING


def about_means(charge, bits, means, swing):
    mean_one, mean_zero = means
    return (charge - np.where(bits == 1, mean_one, mean_zero)) * swing / mean_one


def equivalent_error(charge, bits, vref, vg):
    """Each cycle's charge less the mean of its bit value, as a reference error in volts."""
    means = bit_means(charge, bits, ideal_charge(vref, vg))
    return about_means(charge, bits, means, vref - vg)


def measure(waves, warmup, cycles, vg):
    time = waves["time"]
    cycle = cycle_charges(waves, warmup, cycles)
    edges = cycle["edges"]
    charge = cycle["charge"]
    bits = cycle["bits"]
    vref = waves["vref"]
    span = (time >= edges[0]) & (time <= edges[-1])
    vref_mean = float(np.mean(vref[span]))

    mean_one, mean_zero = bit_means(charge, bits, ideal_charge(vref_mean, vg))
    scale = (vref_mean - vg) / mean_one
    means_only = about_means(charge, bits, (mean_one, mean_zero), vref_mean - vg)

    # Linear pulse spill, fitted on the 0 cycles where the reference is disconnected
    ones = bits == 1
    zeros = ~ones
    inner = np.arange(1, cycles - 1)
    neighbours = np.column_stack((bits[inner - 1], bits[inner + 1]))
    fit_rows = inner[zeros[inner]]
    design = np.column_stack((np.ones(len(fit_rows)), neighbours[zeros[inner]]))
    coefficients, *_ = np.linalg.lstsq(design, charge[fit_rows], rcond=None)
    spill = neighbours @ coefficients[1:]
    corrected = charge[inner] - spill
    corrected_means = np.where(ones[inner], np.mean(corrected[ones[inner]]), np.mean(corrected[zeros[inner]]))
    spill_removed = (corrected - corrected_means) * scale

    def mean_current(name):
        charge = integral_at(time, waves[name], edges[[0, -1]])
        return float(charge[1] - charge[0]) / (edges[-1] - edges[0])

    figures = {
        "ref_error_rms_mv": rms(means_only) * 1e3,
        "ref_error_spill_removed_mv": rms(spill_removed) * 1e3,
        "peak_dev_mv": float(np.max(np.abs(vref[span] - vref_mean))) * 1e3,
        "vref_error_mv": (vref_mean - float(np.mean(waves["vbg"][span]))) * 1e3,
        "idd_ua": mean_current("idd") * 1e6,
        "idig_ua": mean_current("idig") * 1e6,
        "measured_cycles": cycles,
        "clock_period_ns": float(np.mean(np.diff(edges))) * 1e9,
        "t0_ps": cycle["t0"] * 1e12,
        "rise_minus_fall_ps": (cycle["rise_delay"] - cycle["fall_delay"]) * 1e12,
        "bit_latency": cycle["latency"],
        "charge_one_fc": mean_one * 1e15,
        "charge_zero_fc": mean_zero * 1e15,
    }
    if "iref" in waves:
        extra = edge_charges(centred_charges(time, waves["iref"], cycle["bounds"], bits))
        figures.update({
            "edge_charge_rise_fc": extra[0, 1] * 1e15,
            "edge_charge_fall_fc": extra[1, 0] * 1e15,
            "edge_charge_fc": max(abs(extra[0, 1]), abs(extra[1, 0])) * 1e15,
        })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="switching.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR (default: switching.txt)")
    parser.add_argument("--warmup", type=int, default=40)
    parser.add_argument("--cycles", type=int, default=200)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--vg", type=float, default=0.6, help="virtual ground in volts")
    source.add_argument("--vg-column", action="store_true", help="virtual ground from the file's vg column")
    parser.add_argument("--iref-column", action="store_true",
                        help="also the charge that each bit change draws from the reference, from the iref column")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        columns = COLUMNS + ("vg",) * args.vg_column + ("iref",) * args.iref_column
        waves = read_waveforms(path, columns)
        vg = float(np.mean(waves["vg"])) if args.vg_column else args.vg
        figures = measure(waves, args.warmup, args.cycles, vg)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
