"""Long record of the per-cycle model through the ideal modulator, from model-bench run folders."""

import argparse
import glob
import json
import os
import sys

import numpy as np

from rovref import modulator
from rovref.model import OSR, SEEDS, ModelError, ReferenceModel, ReferenceNoise, sndr_of, sndr_records
from rovref.prbs import PERIOD


def corner_folders(run):
    """Corner folders of a model bench under RUN, each with the parameters the bench saved."""
    found = sorted(os.path.dirname(path) for path in glob.glob(os.path.join(run, "*", "model_parameters.json")))
    if not found:
        raise ModelError(f"no model_parameters.json below {run}")
    return found


def parameters(folder):
    with open(os.path.join(folder, "model_parameters.json")) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise ModelError(f"{folder}: {error}") from None


def load(folder):
    return ReferenceModel.from_dict(parameters(folder))


def load_noise(folder):
    """The reference noise that the bench saved, or None from a bench run without it."""
    values = parameters(folder).get("reference_noise")
    return ReferenceNoise.from_dict(values) if values is not None else None


def summary(name, records, tone_bin):
    """Mean tone power over mean noise power of the records, with the lowest and highest record."""
    sndr = sndr_of(records, tone_bin)
    return f"{name} = {sndr.mean:.2f} ({sndr.lowest:.2f} to {sndr.highest:.2f})", sndr.mean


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
        ideal, tone_bin = sndr_records(points=args.points)
        text, mean = summary("sndr_db", ideal, tone_bin)
        print(f"ideal: {text} over {len(SEEDS)} records")
        spectra = {f"ideal, {mean:.1f} dB": ideal[0]}
        for folder in folders:
            corner = os.path.basename(folder)
            model = load(folder)
            records, _ = sndr_records(model, points=args.points)
            text, mean = summary("sndr_db", records, tone_bin)
            noise = load_noise(folder)
            if noise is not None:
                text += ", " + summary("sndr_noise_db", sndr_records(model, noise, args.points)[0], tone_bin)[0]
            print(f"{corner}: {text}")
            spectra[f"{corner}, {mean:.1f} dB"] = records[0]
    except (ModelError, modulator.ModulatorError, OSError) as error:
        print(f"longrecord: {error}", file=sys.stderr)
        return 1
    if args.png:
        plot(args.png, args.points, spectra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
