#!/usr/bin/env python3
"""Datasheet plots from a signoff run: python3 doc/plots.py [build/signoff/culvert_outbuf] [doc]."""
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import link_pattern  # noqa: E402
import linkmeas  # noqa: E402
from model import run as model_run  # noqa: E402

CORNERS = ["tt", "ss_hot_low", "ff_cold_high", "sf", "fs"]
RANGES = ["1.8", "3.3"]
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9}


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def values(run):
    """Figures of the rows, keyed by (row, where)."""
    path = run / "spec/values.csv"
    with open(path) as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def folder(where):
    return where.replace(" ", "_").replace("=", "_")


def slew_plot(run, table, target):
    figure, axis = plt.subplots()
    for offset, vddio in ((-0.12, "1.8"), (0.12, "3.3")):
        suffix = "1v8" if vddio == "1.8" else "3v3"
        for index, corner in enumerate(CORNERS):
            where = f"{corner} vddio_nom={vddio}"
            low = table[(f"slew_min_{suffix}", where)]
            high = table[(f"slew_max_{suffix}", where)]
            axis.plot([index + offset] * 2, [low, high], lw=6, solid_capstyle="butt",
                      color="tab:blue" if vddio == "1.8" else "tab:orange",
                      label=f"{vddio} V range" if index == 0 else None)
    for limit in (0.8, 1.6):
        axis.axhline(limit, color="grey", ls="--", lw=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylim(0.6, 1.8)
    axis.set_ylabel("20-80% slew at the load (V/ns)")
    axis.set_title("Slowest to fastest edge of the 64-bit link run, each corner")
    axis.legend(loc="upper right")
    save(figure, target)


def eye_plot(run, table, target):
    worst = min((value, where) for (row, where), value in table.items() if row == "eye_height")
    where = worst[1]
    wave = linkmeas.read_wave(run / "spec/link" / folder(where) / "link_wave.txt")
    bits = link_pattern.pattern(link_pattern.COUNT)
    figures = linkmeas.link_figures(wave, bits, link_pattern.START_NS, link_pattern.BIT_NS)
    unit = link_pattern.BIT_NS * 1e-9
    start = link_pattern.START_NS * 1e-9 + figures["delay_ns"] * 1e-9 - 0.5 * unit
    time, load = wave["time"], wave["v(load)"]
    inside = (time >= start) & (time <= start + len(bits) * unit)
    phase = ((time[inside] - start) % (2 * unit)) * 1e9
    level = load[inside]
    figure, axis = plt.subplots()
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_time, piece_level in zip(np.split(phase, breaks), np.split(level, breaks)):
        axis.plot(piece_time, piece_level, color="tab:blue", lw=0.6, alpha=0.6)
    axis.set_xlabel("time in two unit intervals (ns)")
    axis.set_ylabel("load voltage (V)")
    axis.set_title(f"Eye at the load, {where}: {worst[0]:.1f}% of VDDIO open")
    save(figure, target)


def bounce_plot(run, target):
    figure, axis = plt.subplots()
    for name, label in (("ff_cold_high_vddio_nom_1.8", "data edges, 1.8 V"),
                        ("ff_cold_high_vddio_nom_3.3", "data edges, 3.3 V"),
                        ("ff_cold_high_oe_step_1_vddio_nom_3.3", "OE step, 3.3 V")):
        wave = linkmeas.read_wave(run / "spec/ground_bounce" / name / "bounce_wave.txt", ("time", "v(vss)"))
        shown = wave["time"] >= 290e-9
        axis.plot(wave["time"][shown] * 1e9, wave["v(vss)"][shown] * 1e3, lw=0.8, label=label)
    axis.axhline(150, color="grey", ls="--", lw=1)
    axis.axhline(-150, color="grey", ls="--", lw=1)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("die VSS against board ground (mV)")
    axis.set_title("VSSIO bounce, four buffers switching together, ff_cold_high")
    axis.legend(loc="lower right")
    save(figure, target)


def jitter_plot(run, table, target):
    bits = np.array(link_pattern.RIPPLE_BITS)
    figure, axes = plt.subplots(1, 2, sharey=True)
    for axis, vddio in zip(axes, RANGES):
        where = f"ss_hot_low vddio_nom={vddio}"
        data = np.loadtxt(run / "spec/model" / folder(where) / "model_wave.txt", skiprows=1)
        model = {"time": data[:, 0], "v(load)": data[:, 1], "v(vio_board)": data[:, 2]}
        error = linkmeas.interval_errors(model, bits, model_run.START_NS, link_pattern.BIT_NS)[0] * 1e12
        wave = linkmeas.read_wave(run / "spec/link_ripple" / folder(where) / "link_wave.txt")
        transistors = linkmeas.interval_errors(wave, bits, link_pattern.START_NS, link_pattern.BIT_NS)[0] * 1e12
        edges = np.arange(-150, 151, 10)
        axis.hist(error, bins=edges, alpha=0.7, label=f"model, {np.ptp(error):.0f} ps p-p")
        axis.hist(transistors, bins=edges, histtype="step", color="black",
                  label=f"transistors, {table[('link_ripple_jitter', where)]:.0f} ps p-p")
        axis.set_title(f"ss_hot_low, {vddio} V range")
        axis.set_xlabel("time-interval error (ps)")
        axis.legend(loc="upper left", fontsize=7)
    axes[0].set_ylabel("crossings")
    figure.suptitle("127-bit PRBS7, 100 mV p-p at 10 MHz on VDDIO")
    save(figure, target)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/culvert_outbuf")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    plt.rcParams.update(STYLE)
    table = values(run)
    slew_plot(run, table, target / "slew_corners.png")
    eye_plot(run, table, target / "eye_worst.png")
    bounce_plot(run, target / "ground_bounce.png")
    jitter_plot(run, table, target / "jitter_histogram.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
