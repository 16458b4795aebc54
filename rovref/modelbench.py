"""Model bench: the model's block runs, a transistor run of the whole circuit, and the model on its bits."""

import argparse
import json
import os
import re
import string
import subprocess
import sys
from time import process_time

import numpy as np

from rovref import measure, modulator
from rovref.measure import rms
from rovref.model import (OSR, POINTS, SEEDS, DacEdges, ModelError, ReferenceModel, ReferenceNoise, fit_error,
                          sndr_db, vector_fit)
from rovref.prbs import PERIOD, prbs9

WARMUP, CYCLES = 40, 200
DAC_WARMUP, DAC_CYCLES = 4, 96
VG = 0.6
IMPEDANCE_ORDER = 6
SUPPLY_ORDER = 10
SUPPLY_BAND = 1 / (2 * PERIOD)    # the supply is sampled once a cycle
FIT_LIMIT = 0.05
SIGNAL_BAND = 1 / (2 * OSR * PERIOD)
NGSPICE_TIMEOUT = 45 * 60


class BenchError(Exception):
    pass


# NGSPICE RUNS

def deck(path, **values):
    with open(path) as handle:
        return string.Template(handle.read()).substitute(values)


def simulate(folder, name, text):
    """Run one deck in batch; its log is NAME.log beside it."""
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    with open(log_path) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in output.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Transient op failed" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return output


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if match is None:
        raise BenchError(f"{name} was not printed")
    return float(match.group(1))


def response(path, real, imaginary):
    waves = measure.read_waveforms(path, ("frequency", real, imaginary))
    return waves["frequency"], waves[real] + 1j * waves[imaginary]


def without_cells(text, netlist):
    """Drop the deck's own copies of the cells that the netlist supplies, as signoff does."""
    with open(netlist) as handle:
        supplied = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    kept = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+\S*/cells/(\w+)\.spice\s*$", line.strip())
        if match and match.group(1) in supplied:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# PARAMETERS

def dac_tables(waves, warmup, cycles):
    """Mean charge into vg for each three-bit neighbourhood, and charge drawn from the
    reference for each pair of previous and present bit.

    The drawn charge is one period of the present bit's steady load plus what its bit change
    drew, each from a window centred on the switching instant, which holds the whole change.
    """
    cycle = measure.cycle_charges(waves, warmup, cycles)
    bits = cycle["bits"]
    charge = np.zeros((2, 2, 2))
    for p in (0, 1):
        for c in (0, 1):
            for n in (0, 1):
                triples = np.nonzero((bits[:-2] == p) & (bits[1:-1] == c) & (bits[2:] == n))[0] + 1
                if len(triples) == 0:
                    raise BenchError(f"the DAC run has no cycle {c} between {p} and {n}")
                charge[p, c, n] = np.mean(cycle["charge"][triples])
    centred = measure.centred_charges(waves["time"], waves["iref"], cycle["bounds"], bits)
    drawn = np.diag(centred)[None, :] + measure.edge_charges(centred)
    return charge, drawn, cycle


def loop_poles(rational):
    """Natural frequency and Q of the least damped pole pair of the fitted impedance."""
    pairs = [p for p in rational.poles if p.imag > 0]
    if not pairs:
        raise BenchError("the fitted impedance has no pole pair")
    worst = min(pairs, key=lambda p: -p.real / abs(p))
    return abs(worst) / (2 * np.pi), abs(worst) / (-2 * worst.real)


# BENCH

def run(folder, header, netlist, root):
    figures = {}
    common = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": root}

    # Output impedance and supply rejection at each parked DAC state, averaged, since the
    # bitstream spends half its cycles in each
    impedances, supplies, settled, offsets = [], [], [], []
    for load in (0, 1):
        output = simulate(folder, f"model_impedance_{load}",
                          deck(os.path.join(root, "benches/model_impedance.sp"), LOAD=load, **common))
        settled.append(printed(output, "vref_end"))
        offsets.append(printed(output, "offset_mv"))
        frequency, impedance = response(os.path.join(folder, f"model_impedance_{load}.txt"), "zre", "zim")
        supply_frequency, supply = response(os.path.join(folder, f"model_supply_{load}.txt"), "sre", "sim")
        impedances.append(impedance)
        supplies.append(supply)
    impedance = np.mean(impedances, axis=0)
    supply = np.mean(supplies, axis=0)
    vref = float(np.mean(settled))

    fitted = vector_fit(frequency, impedance, IMPEDANCE_ORDER)
    impedance_error = fit_error(fitted, frequency, impedance)
    if impedance_error > FIT_LIMIT:
        raise BenchError(f"impedance fit is {impedance_error:.1%} off at worst, {FIT_LIMIT:.0%} allowed")
    band = supply_frequency <= SUPPLY_BAND
    rejection = vector_fit(supply_frequency[band], supply[band], SUPPLY_ORDER)
    peak = int(np.argmax(np.abs(impedance)))
    pole_hz, pole_q = loop_poles(fitted)
    figures.update({
        "offset_mv": float(np.mean(offsets)),
        "zout_peak_ohm": float(np.abs(impedance[peak])),
        "zout_peak_mhz": float(frequency[peak]) / 1e6,
        "impedance_fit_error_pct": impedance_error * 100,
        "loop_pole_mhz": pole_hz / 1e6,
        "loop_pole_q": pole_q,
        "psrr_dc_db": -20 * np.log10(abs(rejection(0j))),
        "psrr_200k_db": -20 * np.log10(abs(rejection(2j * np.pi * 200e3))),
        "supply_fit_error_pct": fit_error(rejection, supply_frequency[band], supply[band], True) * 100,
    })

    # Reference noise at each parked DAC state, powers averaged
    densities = []
    for load in (0, 1):
        simulate(folder, f"model_noise_{load}",
                 deck(os.path.join(root, "benches/model_noise.sp"), LOAD=load, **common))
        waves = measure.read_waveforms(os.path.join(folder, f"model_noise_{load}.txt"), ("frequency", "density"))
        if densities and not np.array_equal(waves["frequency"], noise_frequency):
            raise BenchError("the two noise runs differ in frequency")
        noise_frequency = waves["frequency"]
        densities.append(waves["density"])
    noise = ReferenceNoise(noise_frequency, np.sqrt(np.mean(np.square(densities), axis=0)), PERIOD)
    figures.update({
        "noise_cycle_uv": noise.cycle_rms(POINTS) * 1e6,
        "noise_band_uv": noise.cycle_rms(POINTS, SIGNAL_BAND) * 1e6,
    })

    # DAC slice with the reference held at the settled value
    stop = (DAC_WARMUP + DAC_CYCLES + 2) * PERIOD
    simulate(folder, "model_dac", deck(os.path.join(root, "benches/model_dac.sp"),
                                       VREF=f"{vref:.6f}", STOP=f"{stop * 1e9:.1f}n", **common))
    dac_waves = measure.read_waveforms(os.path.join(folder, "model_dac.txt"), ("time", "clk", "idac", "iref"))
    charge, drawn, dac_cycle = dac_tables(dac_waves, DAC_WARMUP, DAC_CYCLES)
    edges = DacEdges(charge, drawn, PERIOD, vref)
    model = ReferenceModel(fitted, edges, rejection)
    figures.update({
        "dac_conductance_us": edges.conductance * 1e6,
        "dac_t0_ps": dac_cycle["t0"] * 1e12,
        "dac_rise_minus_fall_ps": (dac_cycle["rise_delay"] - dac_cycle["fall_delay"]) * 1e12,
        "rising_edge_charge_fc": edges.edge_charge[0, 1] * 1e15,
        "falling_edge_charge_fc": edges.edge_charge[1, 0] * 1e15,
    })

    # Transistors: the switching bench's deck, with the cells of this corner
    with open(os.path.join(root, "benches/switching.sp")) as handle:
        text = string.Template(handle.read()).substitute(ROOT=root)
    title, body = text.split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n" + without_cells(body, netlist)
    simulate(folder, "model_switching", text)
    waves = measure.read_waveforms(os.path.join(folder, "switching.txt"))
    transistor_cycle = measure.cycle_charges(waves, WARMUP, CYCLES)
    time = waves["time"]
    span = (time >= transistor_cycle["edges"][0]) & (time <= transistor_cycle["edges"][-1])
    transistor_error = measure.equivalent_error(transistor_cycle["charge"], transistor_cycle["bits"],
                                                float(np.mean(waves["vref"][span])), VG)

    # Model on the same bits, at the DAC's own latency
    bits = np.array(prbs9(WARMUP + CYCLES + 1 + dac_cycle["latency"]))[dac_cycle["latency"]:]
    model_charge = model.window_charges(bits)[WARMUP:WARMUP + CYCLES]
    model_bits = bits[WARMUP:WARMUP + CYCLES]
    if not np.array_equal(model_bits, transistor_cycle["bits"]):
        raise BenchError("the model's bits differ from those of the transistor run")
    model_error = measure.equivalent_error(model_charge, model_bits, vref, VG)
    model_rms = rms(model_error)
    transistor_rms = rms(transistor_error)
    figures.update({
        "agreement_pct": 100 * abs(model_rms - transistor_rms) / transistor_rms,
        "ref_error_model_mv": model_rms * 1e3,
        "ref_error_transistors_mv": transistor_rms * 1e3,
        "cycle_difference_pct": 100 * rms(model_error - transistor_error) / transistor_rms,
    })

    # Error budget: the model's charges fed back in an ideal modulator, term by term. Each
    # figure is the mean tone power over the mean noise power of the seeded records, and its
    # linear twin the ideal records with the in-band power of the model's feedback error added.
    started = process_time()
    terms = {
        "sndr": sndr_db(model),
        "sndr_ideal": sndr_db(),
        "sndr_droop": sndr_db(model.with_edges(edges.without_edges())),
        "sndr_noise": sndr_db(model, noise),
    }
    for name, sndr in terms.items():
        figures.update({f"{name}_db": sndr.mean, f"{name}_lowest_db": sndr.lowest,
                        f"{name}_highest_db": sndr.highest, f"{name}_linear_db": sndr.linear})
    figures.update({
        "sndr_records": len(SEEDS),
        "sndr_cpu_s": process_time() - started,
        "model_skew_ps": edges.change_skew() * 1e12,
    })

    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump({"offset_mv": figures["offset_mv"], "dac_rise_minus_fall_ps": figures["dac_rise_minus_fall_ps"],
                   **model.to_dict(), "reference_noise": noise.to_dict()}, handle, indent=1)
    with open(os.path.join(folder, "model_cycles.csv"), "w") as handle:
        handle.write("cycle,bit,transistors_mv,model_mv\n")
        for index in range(CYCLES):
            handle.write(f"{WARMUP + index},{model_bits[index]},{transistor_error[index] * 1e3:.6f},"
                         f"{model_error[index] * 1e3:.6f}\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"modelbench: {missing} is not set", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header, netlist, os.getcwd())
    except (BenchError, ModelError, measure.MeasureError, modulator.ModulatorError,
            subprocess.TimeoutExpired, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"modelbench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
