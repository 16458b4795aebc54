"""Datasheet curves from the run folders of a sign-off run: python3 doc/plots.py build/signoff/rovref"""

import csv
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from rovref import measure, rawfile  # noqa: E402
from rovref.model import Rational  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SOURCE = "extracted core and DAC, bias and decap as schematics"


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=90)
    plt.close(figure)


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


# NORMAL OPERATION

def switching(run, out):
    waves = measure.read_waveforms(os.path.join(run, "spec/switching/typical/switching.txt"))
    time = waves["time"]
    window = (time > 2.0e-6) & (time < 2.25e-6)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(time[window] * 1e9, (waves["vref"][window] - 1.2) * 1e3)
    top.set_ylabel("vref - 1.2 V (mV)")
    bottom.plot(time[window] * 1e9, waves["idac"][window] * 1e6)
    bottom.set_ylabel("DAC current (uA)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"switching, typical, {SOURCE}", fontsize=9)
    save(figure, out, "switching_typical.png")


def loop(run, out):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for load in (0, 1):
        data = columns(os.path.join(run, f"spec/loop/typical_load_{load}/loop_gain.txt"))
        for name, style in (("bfvf", "-"), ("ea", "--")):
            label = f"{'BFVF' if name == 'bfvf' else 'error amplifier'}, load = {load}"
            gain.semilogx(data["frequency"], data[f"mag_{name}"], style, label=label)
            phase.semilogx(data["frequency"], data[f"phase_{name}"], style, label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-135, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(f"loop, typical, {SOURCE}", fontsize=9)
    gain.legend(fontsize=7)
    save(figure, out, "loop.png")


def psrr(run, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        data = columns(os.path.join(run, f"spec/psrr/{corner}/psrr.txt"))
        axis.semilogx(data["frequency"], data["rejection"], label=corner)
    axis.axvline(200e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vdd to vref rejection (dB)")
    axis.set_title(f"psrr, DAC at full load, {SOURCE}", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out, "psrr.png")


def impedance(run, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        folder = os.path.join(run, f"spec/model/{corner}")
        loads = [columns(os.path.join(folder, f"model_impedance_{load}.txt")) for load in (0, 1)]
        frequency = loads[0]["frequency"]
        measured = np.mean([data["zre"] + 1j * data["zim"] for data in loads], axis=0)
        with open(os.path.join(folder, "model_parameters.json")) as handle:
            fitted = Rational.from_dict(json.load(handle)["impedance"])
        line, = axis.loglog(frequency, np.abs(measured), label=f"{corner}, ngspice")
        axis.loglog(frequency, np.abs(fitted(2j * np.pi * frequency)), ":", color=line.get_color(),
                    label=f"{corner}, model fit")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z| at vref (ohm)")
    axis.set_title("closed-loop output impedance, decap included, mean of both DAC loads", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out, "impedance.png")


def histogram(run, out):
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(7, 2.8))
    for axis, corner in zip(axes, CORNERS):
        with open(os.path.join(run, f"spec/model/{corner}/model_cycles.csv")) as handle:
            rows = list(csv.DictReader(handle))
        transistors = np.array([float(row["transistors_mv"]) for row in rows])
        model = np.array([float(row["model_mv"]) for row in rows])
        edges = np.linspace(min(transistors.min(), model.min()), max(transistors.max(), model.max()), 25)
        axis.hist(transistors, bins=edges, alpha=0.6, label="transistors")
        axis.hist(model, bins=edges, histtype="step", linewidth=1.2, label="model")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("per-cycle error (mV)")
    axes[0].set_ylabel("cycles of 200")
    axes[0].legend(fontsize=7)
    save(figure, out, "model_histogram.png")


# START-UP AND SUPPLY RAMPS

def startup(run, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        vectors = rawfile.read(os.path.join(run, f"spec/startup/{corner}/startup.raw"))
        axis.plot(vectors["time"] * 1e6, rawfile.voltage(vectors, "vref"), label=corner)
    axis.set_xlabel("time (us), en rises at 1 us, falls at 16 us, rises at 20 us")
    axis.set_ylabel("vref (V)")
    axis.set_title(f"startup, {SOURCE}", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out, "startup.png")


def ramp(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for axis, ramp_us in zip(axes, (1, 100)):
        for corner in CORNERS:
            vectors = rawfile.read(os.path.join(run, f"spec/ramp/{corner}_ramp_us_{ramp_us}/ramp.raw"))
            axis.plot(vectors["time"] * 1e6, rawfile.voltage(vectors, "vref"), label=corner)
        axis.set_xlabel(f"time (us), vdd from 0 in {ramp_us} us")
        axis.set_title(f"ramp_us = {ramp_us}", fontsize=9)
    axes[0].set_ylabel("vref (V)")
    axes[0].legend(fontsize=7)
    save(figure, out, "ramp.png")


def main():
    run = sys.argv[1]
    out = os.path.dirname(os.path.abspath(__file__))
    switching(run, out)
    loop(run, out)
    psrr(run, out)
    impedance(run, out)
    histogram(run, out)
    startup(run, out)
    ramp(run, out)


if __name__ == "__main__":
    main()
