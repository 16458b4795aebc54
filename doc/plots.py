"""Datasheet curves from the run folders of a sign-off run: python3 doc/plots.py build/signoff/rovref"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from rovref import measure, rawfile  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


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
    top.set_title("switching, typical, extracted core")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "switching_typical.png"), dpi=90)


def transient(run, bench, out, xlabel):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        vectors = rawfile.read(os.path.join(run, f"spec/{bench}/{corner}/{bench}.raw"))
        axis.plot(vectors["time"] * 1e6, rawfile.voltage(vectors, "vref"), label=corner)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("vref (V)")
    axis.set_title(f"{bench}, extracted core")
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(out, f"{bench}.png"), dpi=90)


def main():
    run = sys.argv[1]
    out = os.path.dirname(os.path.abspath(__file__))
    switching(run, out)
    transient(run, "startup", out, "time (us), en rises at 1 us, falls at 16 us, rises at 20 us")
    transient(run, "ramp", out, "time (us), vdd ramps from 0 in 100 us")


if __name__ == "__main__":
    main()
