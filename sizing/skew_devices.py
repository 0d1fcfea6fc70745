#!/usr/bin/env python3
"""Sensing-device sweeps for the corner detectors: temperature slope at 1.2 V gate drive and corner shift of short-device stacks."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

OUT = kit.ROOT / "build" / "sizing" / "skew_devices"
VREF = 1.2
W = 1.0

# candidate sensing devices at 1.2 V of gate drive, half the ramp swing across them
CANDIDATES = [
    ("nfet_01v8", "n", 0.15), ("nfet_01v8_lvt", "n", 0.15),
    ("pfet_01v8", "p", 0.15), ("pfet_01v8_lvt", "p", 0.35), ("pfet_01v8_hvt", "p", 0.15),
    ("nfet_g5v0d10v5", "n", 0.5), ("pfet_g5v0d10v5", "p", 0.5),
]

# driver devices at their own gate drive, VDS at half of VDDIO
DRIVERS = [("nfet_g5v0d10v5", "n", 1.8), ("pfet_g5v0d10v5", "p", 1.8),
           ("nfet_g5v0d10v5", "n", 3.3), ("pfet_g5v0d10v5", "p", 3.3)]

TEMPS = [-40, 27, 85]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
# stacks of short devices, so each carries the corner shift of the L = 0.5 um driver
CHOSEN = {"n": ("nfet_01v8", 0.15, [1, 2, 4, 6]), "p": ("pfet_01v8_lvt", 0.35, [1, 2, 3]),
          "q": ("pfet_01v8", 0.15, [1, 2, 4])}


def device(tag, kind, model, length, vgs, vds, count=1):
    """A stack of count devices in series, biased from its own sources; the current reads as i(v<tag>)."""
    gate, drain = (vgs, vds) if kind == "n" else (-vgs, -vds)
    lines = [f"Vg{tag} g{tag} 0 {gate}", f"V{tag} d{tag} 0 {drain}"]
    nodes = [f"d{tag}"] + [f"m{tag}_{i}" for i in range(1, count)] + ["0"]
    for i in range(count):
        lines.append(kit.mos(f"{tag}_{i}", nodes[i], f"g{tag}", nodes[i + 1], "0", model, W, length))
    return lines


def deck(corner, temp):
    lines = []
    for index, (model, kind, length) in enumerate(CANDIDATES):
        lines += device(f"c{index}", kind, model, length, VREF, VREF / 2)
    for index, (model, kind, vddio) in enumerate(DRIVERS):
        lines += device(f"d{index}", kind, model, 0.5, vddio, vddio / 2)
    for key, (model, length, stacks) in CHOSEN.items():
        for count in stacks:
            lines += device(f"s{key}{count}", model[0], model, length, VREF, VREF / 2, count)
    probes = [f"c{i}" for i in range(len(CANDIDATES))] + [f"d{i}" for i in range(len(DRIVERS))]
    probes += [f"s{k}{c}" for k, (m, l, stacks) in CHOSEN.items() for c in stacks]
    prints = "\n".join(f"let {p} = abs(i(v{p}))*1e6\nprint {p}" for p in probes)
    return (f"skew device sweep {corner} {temp}\n" + kit.header(corner, temp) + "\n".join(lines)
            + f"\n.control\nop\n{prints}\n.endc\n.end\n")


def run(point):
    corner, temp = point
    return point, kit.values(kit.run(deck(corner, temp), OUT / f"{corner}_{temp}"))


def main():
    points = [("tt", t) for t in TEMPS] + [(c, 27) for c in CORNERS if c != "tt"]
    with ThreadPoolExecutor(2) as pool:
        results = dict(pool.map(run, points))

    print("Drain current (uA, W = 1 um) against temperature")
    print(f"{'device':42s}" + "".join(f"{t:>9d} C" for t in TEMPS) + "   85/-40")
    rows = [(f"{m} L={l} |VGS|=1.2 |VDS|=0.6", f"c{i}") for i, (m, k, l) in enumerate(CANDIDATES)]
    rows += [(f"{m} L=0.5 |VGS|={v} |VDS|={v / 2:g}", f"d{i}") for i, (m, k, v) in enumerate(DRIVERS)]
    for key, (model, length, stacks) in CHOSEN.items():
        rows += [(f"{count} x {model} L={length} stack", f"s{key}{count}") for count in stacks]
    for label, key in rows:
        currents = [results[("tt", t)][key] for t in TEMPS]
        print(f"{label:42s}" + "".join(f"{c:11.2f}" for c in currents) + f"{currents[2] / currents[0]:9.3f}")

    print()
    print("Corner shift of the current against tt, 27 C (%)")
    print(f"{'device':42s}" + "".join(f"{c:>8s}" for c in CORNERS[1:]))
    for label, key in rows:
        base = results[("tt", 27)][key]
        shifts = [100 * (results[(c, 27)][key] / base - 1) for c in CORNERS[1:]]
        print(f"{label:42s}" + "".join(f"{s:8.1f}" for s in shifts))


if __name__ == "__main__":
    main()
