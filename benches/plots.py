#!/usr/bin/env python3
"""Datasheet plots from the files a signoff run leaves: python3 benches/plots.py [RUN_FOLDER]"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/frovane/spec")
OUT = Path("doc/img")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def save(figure, name, source):
    figure.text(0.99, 0.01, f"extracted core, {source}", ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def corner_files(bench, name):
    """(corner, vectors, frequency) of each corner whose run left the file; a corner without it is skipped in the plot."""
    for corner in CORNERS:
        path = RUN / bench / corner / name
        if path.exists():
            vectors = measure.read_wrdata(path)
            yield corner, vectors, measure.scale(vectors, "frequency")


def sparam_plot():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, vectors, frequency in corner_files("sparam", "sparam.txt"):
        band = (frequency >= 0.5e9) & (frequency <= 6e9)
        s21 = measure.vector(vectors, "s_2_1", complex_valued=True)
        s11 = measure.vector(vectors, "s_1_1", complex_valued=True)
        line, = axes.plot(frequency[band] / 1e9, 20 * np.log10(np.abs(s21[band])), label=f"S21 {corner}")
        axes.plot(frequency[band] / 1e9, 20 * np.log10(np.abs(s11[band])), "--", color=line.get_color(), label=f"S11 {corner}")
    axes.axhline(10, color="0.5", lw=0.8)
    axes.axhline(-7, color="0.5", lw=0.8)
    axes.axvspan(1, 5, color="0.9", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.legend(fontsize=6, ncol=2)
    save(figure, "sparam.png", "bench sparam at the reset code")


def noise_plot():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, vectors, frequency in corner_files("func", "noise.txt"):
        inoise = measure.vector(vectors, "inoise_spectrum", complex_valued=False)
        axes.plot(frequency / 1e9, measure.noise_figure_db(inoise), label=corner)
    axes.axhline(5, color="0.5", lw=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=7)
    save(figure, "nf.png", "bench func at the latched code")


def code_plot():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    colors = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for folder in sorted((RUN / "trim").glob("*")):
        path = folder / "nf_by_code.txt"
        corner = folder.name.partition("_sample")[0]
        if path.exists() and corner in colors:
            codes, values = np.loadtxt(path, unpack=True)
            first = folder.name.endswith("_sample_1")
            axes.plot(codes, values, marker=".", color=colors[corner], label=corner if first else None)
    axes.set_xlabel("code")
    axes.set_ylabel("NF at 2.4 GHz (dB)")
    axes.legend(fontsize=7)
    save(figure, "nf_code.png", "bench trim, five mismatch samples a corner")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    sparam_plot()
    noise_plot()
    code_plot()
