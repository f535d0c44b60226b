#!/usr/bin/env python3
"""Plots for the datasheet, from the run folders that signoff sim or signoff run leave in build/."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_bands(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    table = {}
    for band, fine, current, vring, freq in rows:
        table.setdefault(int(band), {})[int(fine)] = (float(current), float(vring), float(freq))
    return table


def read_wave(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    return columns


def tuning(runs, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, folder in runs:
        table = read_bands(folder / "bands.txt")
        bands = sorted(table)
        axis.fill_between(bands, [table[b][0][2] / 1e6 for b in bands],
                          [table[b][1023][2] / 1e6 for b in bands], alpha=0.4, label=corner)
    axis.axhspan(840, 980, color="grey", alpha=0.15, label="840 to 980 MHz")
    axis.set_xlabel("coarse band")
    axis.set_ylabel("ring frequency, fine 0 to 1023 (MHz)")
    axis.set_title("Tuning range, ring bench, extracted yt_osc at the chosen trim")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def settling(folder, target_mhz, out):
    wave = read_wave(folder / "settling" / "settling.wave")
    time_us = [t * 1e6 for t in wave["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(time_us, [f - target_mhz for f in wave["v(xana.xosc.fmon)"]], linewidth=0.8)
    top.set_ylabel("f - target (MHz)")
    top.set_ylim(-4, 4)
    top.grid(alpha=0.3)
    top.set_title("Settling run at tt: behavioural ring, bias and DAC on transistors")
    bottom.plot(time_us, wave["v(plocked)"], linewidth=0.8)
    bottom.set_ylabel("lock flag (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def read_columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return [list(map(float, column)) for column in zip(*rows)]


def phase_noise(corner, folder, out):
    offset, white, flicker, supply, total = read_columns(folder / "pn_parts.txt")
    phase, isf = read_columns(folder / "isf.txt")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    offset_mhz = [f / 1e6 for f in offset]
    left.semilogx(offset_mhz, total, color="black", label="total")
    left.semilogx(offset_mhz, white, label="ring, white")
    left.semilogx(offset_mhz, flicker, label="ring, flicker")
    left.semilogx(offset_mhz, supply, label="DAC and bias")
    left.axhline(-85, color="grey", linestyle="--", linewidth=0.8)
    left.axvline(10, color="grey", linestyle=":", linewidth=0.8)
    left.set_ylim(min(total) - 40, max(total) + 5)
    left.set_xlabel("offset (MHz)")
    left.set_ylabel("L(f) (dBc/Hz)")
    left.set_title(f"Phase noise by source, {corner}, estimate")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.plot(phase, [value * 1e-15 for value in isf], "o-", markersize=3)
    right.axhline(0, color="grey", linewidth=0.8)
    right.set_xlabel("phase of n1 (cycles)")
    right.set_ylabel("phase shift per charge (rad/fC)")
    right.set_title("ISF of n1 from kicks")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", nargs=2, action="append", metavar=("CORNER", "FOLDER"), default=[])
    parser.add_argument("--loop", metavar="FOLDER")
    parser.add_argument("--pn", nargs=2, metavar=("CORNER", "FOLDER"))
    parser.add_argument("--target-mhz", type=float, default=920.0)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    if args.ring:
        tuning([(corner, pathlib.Path(folder)) for corner, folder in args.ring], out / "tuning.png")
    if args.loop:
        settling(pathlib.Path(args.loop), args.target_mhz, out / "settling.png")
    if args.pn:
        phase_noise(args.pn[0], pathlib.Path(args.pn[1]), out / "phase_noise.png")
    if not args.ring and not args.loop and not args.pn:
        sys.exit("nothing to plot: give --ring, --loop or --pn")


if __name__ == "__main__":
    main()
