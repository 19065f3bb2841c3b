#!/usr/bin/env python3
"""Datasheet plots from a signoff run and the model records: python3 benches/plots.py [RUN_FOLDER [RECORDS_FOLDER]]"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/frovane/spec")
RECORDS = Path(sys.argv[2] if len(sys.argv) > 2 else "build/model_records")
OUT = Path("doc/img")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def save(figure, name, source, origin="extracted core"):
    figure.text(0.99, 0.01, f"{origin}, {source}", ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def corner_files(bench, name):
    """(corner, vectors, frequency) of each corner; a corner whose run left no file stops the plots."""
    for corner in CORNERS:
        path = RUN / bench / corner / name
        if not path.exists():
            sys.exit(f"plots: {path} is missing")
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
    for corner in CORNERS:
        paths = sorted((RUN / "trim").glob(f"{corner}_sample*/nf_by_code.txt"))
        if not paths:
            sys.exit(f"plots: no trim sample at {corner} left nf_by_code.txt in {RUN / 'trim'}")
        for number, path in enumerate(paths):
            codes, values = np.loadtxt(path, unpack=True)
            axes.plot(codes, values, marker=".", color=colors[corner], label=corner if number == 0 else None)
    axes.set_xlabel("code")
    axes.set_ylabel("NF at 2.4 GHz (dB)")
    axes.legend(fontsize=7)
    save(figure, "nf_code.png", "bench trim, five mismatch samples a corner")


def iip3_plot():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        path = RECORDS / f"iip3_{corner}.txt"
        if not path.exists():
            sys.exit(f"plots: {path} is missing; run make model-records")
        frequency, iip3 = np.loadtxt(path, skiprows=1, unpack=True, ndmin=2)
        axes.plot(frequency / 1e9, iip3, marker=".", label=corner)
    axes.axhline(-12, color="0.5", lw=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.legend(fontsize=7)
    save(figure, "iip3_model.png", "make model-records at the reset code", origin="model")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    sparam_plot()
    noise_plot()
    code_plot()
    iip3_plot()
