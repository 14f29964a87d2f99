#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PLATEAU = re.compile(r"top_post: vtune ([0-9.]+) V: ([0-9.]+) GHz, ([0-9.]+) V")


class PlotError(Exception):
    pass


def corner_folder(run, bench, corner):
    matches = sorted(glob.glob(os.path.join(run, "**", "spec", bench, corner), recursive=True))
    if not matches:
        raise PlotError(f"no folder of {bench} at {corner} under {run}")
    return matches[0]


def read_plateaus(folder):
    points = []
    for path in glob.glob(os.path.join(folder, "*.log")):
        with open(path) as stream:
            points += [tuple(float(value) for value in match.groups()) for match in PLATEAU.finditer(stream.read())]
    if len(points) < 3:
        raise PlotError(f"{folder}: fewer than three vtune plateaus in the logs")
    return sorted(set(points))


def read_csv(path):
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise PlotError(f"{path} is empty")
    return rows


def style(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of signoff run signoff/bauvco.toml")
    parser.add_argument("label", help="name of the run, printed on each plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    # Plot frequency against vtune
    print("plots: frequency against vtune")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        points = read_plateaus(corner_folder(args.run, "top", corner))
        axes.plot([point[0] for point in points], [point[1] for point in points], "o-", label=corner)
    axes.axhspan(2.400, 2.4835, color="grey", alpha=0.15, label="band")
    style(axes, "vtune (V)", "frequency (GHz)", f"Calibrated macro, drawn blocks extracted\n({args.label})")
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "frequency-vtune.png"))

    # Plot amplitude against code, model and transistors
    print("plots: amplitude against code")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        rows = read_csv(os.path.join(corner_folder(args.run, "model_amp", corner), "amplitude.csv"))
        codes = [int(row["code"]) for row in rows]
        colour = f"C{index}"
        axes.plot(codes, [float(row["transistors_v"]) for row in rows], "o", color=colour, markersize=3,
                  label=f"{corner} extracted")
        axes.plot(codes, [float(row["model_v"]) for row in rows], "-", color=colour, label=f"{corner} model")
    style(axes, "code", "differential peak amplitude (V)", f"Core alone at vtune 0.6 V ({args.label})")
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "amplitude-code.png"))

    # Plot the phase-noise estimate against offset
    print("plots: phase-noise estimate against offset")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        rows = read_csv(os.path.join(corner_folder(args.run, "pn_est", corner), "pn_est.csv"))
        axes.semilogx([float(row["offset_hz"]) for row in rows], [float(row["pn_dbc_hz_estimate"]) for row in rows],
                      label=corner)
    axes.plot([1e6], [-112], "kx", label="limit at 1 MHz")
    style(axes, "offset (Hz)", "L (dBc/Hz), estimate", f"Leeson with Rael's F, drawn blocks extracted\n({args.label})")
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "phase-noise.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
