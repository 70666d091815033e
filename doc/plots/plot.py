#!/usr/bin/env python3
"""Plots of a sign-off run: the line's tuning curves and the loop's lock transient.

usage: python3 doc/plots/plot.py RUN_FOLDER [CORNER]
RUN_FOLDER is build/signoff/yanvel (a whole run) or build/signoff/yanvel.sim.BENCH (one bench);
the PNG files are written beside this script.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = pathlib.Path(__file__).resolve().parent
run = pathlib.Path(sys.argv[1])
corner = sys.argv[2] if len(sys.argv) > 2 else "tt_25C_1v80"


def bench_folder(bench):
    for folder in sorted(run.glob(f"**/spec/{bench}/{corner}")):
        return folder
    return None


def read_rows(path):
    rows = []
    for line in path.read_text().splitlines():
        if line and not line.startswith(("#", "cycle")):
            rows.append([float(field) for field in line.split()])
    return rows


line = bench_folder("line")
if line is not None and (line / "points.txt").exists():
    points = read_rows(line / "points.txt")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        ends = [row for row in points if int(row[0]) == band]
        if len(ends) == 2:
            axes.plot([row[1] for row in ends], [1e7 / row[2] for row in ends], "o--", label=f"band {band}")
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("fout = 10 / (20 d + r) (MHz)")
    axes.set_title(f"band ends of the line, {corner}, extracted line")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(here / f"tuning_{corner}.png")

loop = bench_folder("loop")
if loop is not None and (loop / "cycles.txt").exists():
    cycles = read_rows(loop / "cycles.txt")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([row[1] for row in cycles], [row[2] for row in cycles], ".-")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("detector phase error b - a (ps)")
    axes.set_title(f"lock at 800 MHz, {corner}, schematic")
    figure.tight_layout()
    figure.savefig(here / f"lock_{corner}.png")
