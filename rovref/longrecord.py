"""Long record of the per-cycle model through the ideal modulator, from model-bench run folders."""

import argparse
import glob
import json
import os
import sys

import numpy as np

from rovref import modulator
from rovref.model import ModelError, ReferenceModel, modulator_feedback
from rovref.prbs import PERIOD

OSR = 100
TONE_DBFS = -6


def corner_folders(run):
    """Corner folders of a model bench under RUN, each with the parameters the bench saved."""
    found = sorted(os.path.dirname(path) for path in glob.glob(os.path.join(run, "*", "model_parameters.json")))
    if not found:
        raise ModelError(f"no model_parameters.json below {run}")
    return found


def load(folder):
    with open(os.path.join(folder, "model_parameters.json")) as handle:
        try:
            return ReferenceModel.from_dict(json.load(handle))
        except json.JSONDecodeError as error:
            raise ModelError(f"{folder}: {error}") from None


def dbfs(outputs):
    """Spectrum in dB below a full-scale sine, periodic Hann window."""
    return 10 * np.log10(modulator.spectrum(outputs) / (len(outputs) / 4) ** 2 + 1e-30)


def plot(path, points, spectra):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.arange(points // 2 + 1) / (points * PERIOD)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for label, outputs in spectra.items():
        axis.semilogx(frequency[1:], dbfs(outputs)[1:], linewidth=0.6, label=label)
    axis.axvline(1 / (2 * OSR * PERIOD), color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(1e3, frequency[-1])
    axis.set_ylim(-180, 0)
    axis.set_xlabel("frequency (Hz), band edge 200 kHz dashed")
    axis.set_ylabel("dBFS")
    axis.set_title(f"-6 dBFS tone, {points} cycles, model with reference error")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the model bench, holding one folder per corner")
    parser.add_argument("--points", type=int, default=2 ** 18)
    parser.add_argument("--png", help="spectrum plot")
    args = parser.parse_args(argv)
    try:
        folders = corner_folders(args.run)
        tone, tone_bin = modulator.sine(args.points, OSR, TONE_DBFS)
        ideal = modulator.modulate(tone)
        spectra = {f"ideal, {modulator.sndr_db(ideal, OSR, tone_bin):.1f} dB": ideal}
        print(f"ideal: sndr_db = {modulator.sndr_db(ideal, OSR, tone_bin):.2f}")
        for folder in folders:
            corner = os.path.basename(folder)
            outputs = modulator.modulate(tone, feedback=modulator_feedback(load(folder)))
            sndr = modulator.sndr_db(outputs, OSR, tone_bin)
            print(f"{corner}: sndr_db = {sndr:.2f}")
            spectra[f"{corner}, {sndr:.1f} dB"] = outputs
    except (ModelError, modulator.ModulatorError, OSError) as error:
        print(f"longrecord: {error}", file=sys.stderr)
        return 1
    if args.png:
        plot(args.png, args.points, spectra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
