#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of a sign-off run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402
from measure.model import read_bits  # noqa: E402
from measure.record import MeasureError, read_record  # noqa: E402

FS = 256e3
SIZE = (6.0, 3.4)
DPI = 100


def table(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise MeasureError(f"missing {path}")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def worst(rows, name):
    """Corner folder and value of the lowest figure of a row."""
    values = [(float(row["value"]), row["where"]) for row in rows if row["row"] == name and row["value"]]
    if not values:
        raise MeasureError(f"no value of row {name} in the run")
    value, where = min(values)
    return where.split()[0], value


def read_table(path):
    """Columns of an ngspice wrdata file of an AC analysis, frequency first."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"missing file {path}") from None
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} is garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


# MODEL SPECTRUM
def plot_spectrum(run, rows, out):
    corner, sndr = worst(rows, "sndr")
    bits = read_bits(run / "spec" / "model" / corner / "model" / "bits.txt", spectrum.SETTLING + spectrum.POINTS)
    samples = 2.0 * bits[spectrum.SETTLING:] - 1.0
    power = spectrum.power_spectrum(samples)
    # a full-scale sine through the window gives (N / 4)^2 in its peak bin
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (spectrum.POINTS / 4) ** 2)
    frequency = np.arange(len(power)) * FS / spectrum.POINTS

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], dbfs[1:], linewidth=0.5, color="tab:blue")
    axes.axvspan(frequency[spectrum.NOISE_BINS[0]], frequency[spectrum.NOISE_BINS[1]], color="0.9", zorder=0)
    axes.set_xlim(frequency[1], FS / 2)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (Hann)")
    axes.set_title(f"Model, 250 Hz at -6 dBFS, {corner}: SNDR {sndr:.1f} dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=DPI)
    plt.close(figure)


# OTA1 LOOP GAIN
def plot_loop(run, corner, out):
    columns = read_table(run / "spec" / "ota1_loop" / corner / "ota1_loop_d0.dat")
    frequency, gain, phase = columns["frequency"], columns["tdb"], columns["tph"]

    figure, gain_axes = plt.subplots(figsize=SIZE)
    gain_axes.semilogx(frequency, gain, color="tab:blue")
    gain_axes.axhline(0, color="0.5", linewidth=0.5)
    gain_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_ylabel("Loop gain (dB)", color="tab:blue")
    phase_axes = gain_axes.twinx()
    phase_axes.semilogx(frequency, phase, color="tab:red")
    phase_axes.set_ylabel("Phase (deg)", color="tab:red")
    gain_axes.set_title(f"OTA1 loop gain in charge transfer (d = 0), extracted, {corner}", fontsize=10)
    gain_axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "ota1_loop_gain.png", dpi=DPI)
    plt.close(figure)


# FOLLOWER STEP
def plot_follower(run, out):
    folders = sorted((run / "spec" / "follower_step").glob("*/follower.dat"))
    if not folders:
        raise MeasureError("no follower_step record in the run")
    figure, axes = plt.subplots(figsize=SIZE)
    for path in folders:
        time, columns = read_record(path, ["v(vin_src)", "v(aout)"])
        axes.plot(time * 1e6, columns["v(aout)"], linewidth=0.8, label=path.parent.name)
    axes.plot(time * 1e6, columns["v(vin_src)"], color="0.5", linewidth=0.5, linestyle="--", label="vin")
    # test mode takes the pad from the first clk cycles, so the plot starts at the first step
    axes.set_xlim(35, 120)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("aout (V)")
    axes.set_title("Test-mode follower step at the pad, 10 pF, extracted", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "follower_step.png", dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff run of signoff/pamsd.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--loop-corner", default="ff_cold")
    arguments = parser.parse_args()
    try:
        rows = table(arguments.run)
        plot_spectrum(arguments.run, rows, arguments.out)
        plot_loop(arguments.run, arguments.loop_corner, arguments.out)
        plot_follower(arguments.run, arguments.out)
    except MeasureError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
