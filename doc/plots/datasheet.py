# Datasheet curves
#
# This script generates every PNG in doc/plots from the runs of `make datasheet` in build/datasheet, and writes its
# own name and the commit of the runs into each PNG's metadata.

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
STYLE = {"typical": "k-", "slow_cold": "b--", "slow_hot": "r-.", "fast_cold": "g:"}
FIGURE = r"^(\w+?)_(\d+)mhz_db\s*=\s*([-+0-9.eE]+)\s*$"


class DatasheetError(Exception):
    pass


def commits(folders):
    """The commits that the runs in these folders were made from."""
    found = set()
    for folder in folders:
        path = Path(folder) / "commit"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing, so the run's commit is unknown")
        found.add(path.read_text().strip())
    return ", ".join(sorted(found))


def save(figure, name, source, folders):
    path = ROOT / "doc/plots" / name
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "doc/plots/datasheet.py",
                                           "Description": f"generated from {source} of commit {commits(folders)}"})
    plt.close(figure)
    print(f"datasheet: wrote {path.relative_to(ROOT)}", flush=True)


def lo_figures(text):
    """{figure: {lo_mhz: [values]}} from a noise estimate's log; gains come once for each receiver."""
    found = {}
    for name, lo, value in re.findall(FIGURE, text, re.M):
        found.setdefault(name, {}).setdefault(int(lo), []).append(float(value))
    for name in ("gain_estimate", "nf_single", "nf_corr"):
        if name not in found:
            raise DatasheetError(f"the noise log holds no {name} figures")
    return found


def read_columns(path, count):
    """Rows of numbers from an ngspice wrdata file with vector names, each with exactly count columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().split("\n")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}: unparsed line {line[:60]!r}") from None
        if len(row) != count:
            raise DatasheetError(f"{path}: {len(row)} columns where {count} were expected")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no data")
    return np.array(rows)


def plot_lo(runs):
    figure, (gain, noise) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        found = lo_figures((runs / f"lo_{corner}" / "lo_sweep.log").read_text())
        los = sorted(found["gain_estimate"])
        gain.plot(los, [min(found["gain_estimate"][lo]) for lo in los], STYLE[corner], label=corner)
        noise.plot(los, [found["nf_single"][lo][0] for lo in los], STYLE[corner], label=f"single, {corner}")
        noise.plot(los, [found["nf_corr"][lo][0] for lo in los], STYLE[corner], alpha=0.5)
    gain.set(xlabel="LO frequency (MHz)", ylabel="conversion gain (dB)", title="Gain, held-phase estimate")
    noise.set(xlabel="LO frequency (MHz)", ylabel="NF (dB)", title="NF estimates: single (dark), correlated (light)")
    gain.grid(True, alpha=0.3)
    noise.grid(True, alpha=0.3)
    gain.legend(fontsize=7)
    save(figure, "gain_nf_lo.png", "the noise estimate's LO sweeps", [runs / f"lo_{corner}" for corner in CORNERS])


def plot_s11(runs):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        data = read_columns(runs / f"s11_{corner}" / "s11_sweep.dat", 2)
        axes.plot(data[:, 0] / 1e6, data[:, 1], STYLE[corner], label=corner)
    axes.axhline(-8, color="grey", linewidth=0.8)
    axes.axvspan(100, 1000, color="grey", alpha=0.08)
    axes.set(xlabel="frequency (MHz)", ylabel="S11 (dB)", title="S11, extracted core, P0 held")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "s11.png", "the S11 sweeps", [runs / f"s11_{corner}" for corner in CORNERS])


def plot_twotone(runs, settle=150e-9):
    data = read_columns(runs / "twotone" / "twotone.dat", 5)
    keep = data[:, 0] >= settle
    time = data[keep, 0]
    step = np.median(np.diff(time))
    grid = np.arange(time[0], time[-1], step)
    output = np.interp(grid, time, data[keep, 1]) + 1j * np.interp(grid, time, data[keep, 2])
    window = np.hanning(len(grid))
    spectrum = np.fft.fftshift(np.fft.fft(output * window)) / window.sum()
    frequency = np.fft.fftshift(np.fft.fftfreq(len(grid), step))
    band = np.abs(frequency) <= 80e6
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(frequency[band] / 1e6, 20 * np.log10(np.abs(spectrum[band]) + 1e-12), "k.-", linewidth=0.6, markersize=3)
    axes.set(xlabel="output frequency (MHz)", ylabel="OUT1 I + jQ (dBV)",
             title="Two-tone output, -40 dBm at LO + 20 and + 30 MHz, typical", ylim=(-160, -10))
    axes.grid(True, alpha=0.3)
    save(figure, "twotone.png", "the two-tone transient", [runs / "twotone"])


def plot_averages(runs):
    path = runs / "model" / "model_spectrum.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "frequency_mhz" not in rows[0]:
        raise DatasheetError(f"{path} has no frequency_mhz column")
    columns = [name for name in rows[0] if name != "frequency_mhz"]
    if not columns:
        raise DatasheetError(f"{path} has no spectrum")
    order = np.argsort([float(row["frequency_mhz"]) for row in rows])
    frequency = np.array([float(rows[index]["frequency_mhz"]) for index in order])
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name in columns:
        count = name.split("_")[1]
        axes.plot(frequency, [float(rows[index][name]) for index in order], linewidth=0.7, label=f"{count} average" if count == "1" else f"{count} averages")
    axes.set(xlabel="output frequency (MHz)", ylabel="input-referred power in 1 MHz (dBm)",
             title="Crosscorrelated spectrum of the model, typical")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "xcorr_averages.png", "the model bench", [runs / "model"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build/datasheet"))
    parser.add_argument("plots", nargs="*", default=["lo", "s11", "twotone", "averages"])
    options = parser.parse_args()
    makers = {"lo": plot_lo, "s11": plot_s11, "twotone": plot_twotone, "averages": plot_averages}
    failed = []
    for name in options.plots:
        try:
            makers[name](Path(options.runs))
        except (DatasheetError, OSError, KeyError, ValueError) as error:
            print(f"datasheet: {name} failed: {error}", flush=True)
            failed.append(name)
    if failed:
        sys.exit(f"datasheet: no plot for {', '.join(failed)}")


if __name__ == "__main__":
    main()
