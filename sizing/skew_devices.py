#!/usr/bin/env python3
"""Sensing devices for the corner detectors: temperature slope at 1.2 V of drive, corner shift, and the ramp of each stack."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "sizing" / "skew_devices"
VREF = 1.2
SEEDS = range(1, 31)

# candidate sensing devices at 1.2 V of gate drive: model, kind, W, L
CANDIDATES = [
    ("nfet_01v8", "n", 1, 0.15), ("nfet_01v8", "n", 2.8, 0.15), ("nfet_01v8_lvt", "n", 1, 0.15),
    ("pfet_01v8", "p", 1, 0.15), ("pfet_01v8_hvt", "p", 1, 0.15),
    ("pfet_01v8_lvt", "p", 1, 0.35), ("pfet_01v8_lvt", "p", 3, 0.35), ("pfet_01v8_lvt", "p", 1, 1),
    ("nfet_g5v0d10v5", "n", 1, 0.5), ("pfet_g5v0d10v5", "p", 1, 0.5),
]
# |VDS| of the candidates: mid-ramp in saturation, and deep triode
CANDIDATE_VDS = [0.6, 0.1]

# driver devices at their own gate drive, VDS at half of VDDIO
DRIVERS = [("nfet_g5v0d10v5", "n", vddio) for vddio in (1.62, 1.8, 3.3)]
DRIVERS += [("pfet_g5v0d10v5", "p", vddio) for vddio in (1.62, 1.8, 3.3)]

TEMPS = [-40, 27, 85]
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

# stacks from VREF, source side first: each level is (model, W, L, parallel devices)
STACKS = {
    "P 2 x 1.5/0.35 lvt, shared well": ("p", [("pfet_01v8_lvt", 1.5, 0.35, 1)] * 2, False),
    "P 6 x 3/0.35 lvt, own wells": ("p", [("pfet_01v8_lvt", 3, 0.35, 1)] * 6, True),
    "P 6 x 3/0.35 lvt nf=3, own wells": ("p", [("pfet_01v8_lvt", 3, 0.35, 3)] * 6, True),
    "P 6 x (3 x 1/0.35) lvt, own wells": ("p", [("pfet_01v8_lvt", 1, 0.35, -3)] * 6, True),
    "N 4 x 0.7/0.15": ("n", [("nfet_01v8", 0.7, 0.15, 1)] * 4, False),
    "N 8 x 1.4/0.15": ("n", [("nfet_01v8", 1.4, 0.15, 1)] * 8, False),
    "N 16 x 2/0.15": ("n", [("nfet_01v8", 2, 0.15, 1)] * 16, False),
    "N 16 x 2.8/0.15": ("n", [("nfet_01v8", 2.8, 0.15, 1)] * 16, False),
}
# ramp at tt that sets each stack's capacitance: the P ramp rises from 0, the N ramp falls from VREF
TARGET = {"p": 0.75, "n": 0.45}
RAMP_TIME = 20e-9
# MIM of cap_mim_m3_1 against nominal, 22 um square, at the low and high corners
MIM_LOW, MIM_HIGH = 0.883, 1.125

# The drawn detectors at tt: the ramp at the bench's decision that each MIM is sized for, and the two
# range of MIM sides (um) that the sweep runs
BENCH_TARGET = {"PRAMP": 0.75, "NRAMP": 0.76}
PROBE_SIDES = {"PRAMP": (16.0, 19.0), "NRAMP": (21.0, 25.0)}
MIM_AREA = 2e-15    # F/um2, nominal cap_mim_m3_1
MIM_GROW = 0.15     # um added to each side


def biased(tag, kind, model, width, length, vgs, vds):
    """One device biased from its own sources; the current reads as i(v<tag>)."""
    gate, drain = (vgs, vds) if kind == "n" else (-vgs, -vds)
    return [f"Vg{tag} g{tag} 0 {gate}", f"V{tag} d{tag} 0 {drain}",
            kit.mos(tag, f"d{tag}", f"g{tag}", "0", "0", model, width, length)]


def point_deck(process, temp):
    lines = []
    probes = []
    for index, (model, kind, width, length) in enumerate(CANDIDATES):
        for step, vds in enumerate(CANDIDATE_VDS):
            lines += biased(f"c{index}v{step}", kind, model, width, length, VREF, vds)
            probes.append(f"c{index}v{step}")
    for index, (model, kind, vddio) in enumerate(DRIVERS):
        lines += biased(f"d{index}", kind, model, 1, 0.5, vddio, vddio / 2)
        probes.append(f"d{index}")
    prints = "\n".join(f"let {p} = abs(i(v{p}))*1e6\nprint {p}" for p in probes)
    return (f"skew devices {process} {temp}\n" + kit.header(process, temp) + "\n".join(lines)
            + f"\n.control\nop\n{prints}\n.endc\n.end\n")


def stack_lines(tag, kind, levels, own_wells):
    """A stack from VREF with its drain on the swept node d<tag>; a negative count is that many single devices."""
    lines = []
    top, bottom = ("vref", f"d{tag}") if kind == "p" else (f"d{tag}", "0")
    nodes = [top] + [f"m{tag}_{i}" for i in range(1, len(levels))] + [bottom]
    for level, (model, width, length, count) in enumerate(levels):
        upper, lower = nodes[level], nodes[level + 1]
        copies, fingers = (-count, 1) if count < 0 else (1, count)
        for copy in range(copies):
            name = f"{tag}_{level}_{copy}"
            if kind == "p":
                well = upper if own_wells else "vref"
                lines.append(kit.mos(name, lower, "0", upper, well, model, width, length, fingers))
            else:
                lines.append(kit.mos(name, upper, "vref", lower, "0", model, width, length, fingers))
    lines.append(f"V{tag} d{tag} sweep 0")
    return lines


def stack_deck(process, temp, seed=None):
    lines = [f"Vref vref 0 {VREF}", "Vsweep sweep 0 0"]
    for index, (kind, levels, own_wells) in enumerate(STACKS.values()):
        lines += stack_lines(f"s{index}", kind, levels, own_wells)
    saves = " ".join(f"i(vs{index})" for index in range(len(STACKS)))
    header = kit.header(process, temp, mismatch=seed is not None, seed=seed or 1)
    return (f"skew stacks {process} {temp}\n" + header + "\n".join(lines)
            + f"\n.control\ndc vsweep 0 {VREF} 0.01\nwrdata iv.txt {saves}\n.endc\n.end\n")


def run_point(point):
    process, temp = point
    return point, kit.values(kit.run(point_deck(process, temp), OUT / f"point_{process}_{temp}"))


def run_stacks(job):
    process, temp, seed = job
    folder = OUT / f"stack_{process}_{temp}_{seed or 0}"
    kit.run(stack_deck(process, temp, seed), folder)
    data = np.loadtxt(folder / "iv.txt")
    return job, (data[:, 0], np.abs(data[:, 1::2]))


def ramp(volts, current, kind, capacitance):
    """Ramp after RAMP_TIME: the P ramp charges from 0 V, the N ramp discharges from VREF; returns its swing."""
    if kind == "n":
        volts, current = volts[::-1], current[::-1]
    steps = capacitance * np.abs(np.diff(volts)) / (0.5 * (current[1:] + current[:-1]))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    level = np.interp(RAMP_TIME, times, volts)
    return level if kind == "p" else VREF - level


def main():
    points = [(p, t) for p in ("tt", "ss", "ff") for t in TEMPS] + [(p, 27) for p in ("sf", "fs")]
    jobs = [(p, t, None) for p, t in points] + [("tt", 27, seed) for seed in SEEDS]
    with ThreadPoolExecutor(2) as pool:
        currents = dict(pool.map(run_point, points))
        sweeps = dict(pool.map(run_stacks, jobs))

    print("Current at 85 C against -40 C (%), |VGS| = 1.2 V for the candidates, VDDIO for the drivers")
    print(f"{'device':48s}{'ss':>8s}{'tt':>8s}{'ff':>8s}{'I tt 27 C (uA)':>16s}")
    rows = []
    for index, (model, kind, width, length) in enumerate(CANDIDATES):
        for step, vds in enumerate(CANDIDATE_VDS):
            rows.append((f"{model} {width:g}/{length:g} |VDS|={vds:g}", f"c{index}v{step}"))
    rows += [(f"{model} 1/0.5 |VGS|={vddio:g} |VDS|={vddio / 2:g}", f"d{index}")
             for index, (model, kind, vddio) in enumerate(DRIVERS)]
    for label, key in rows:
        slopes = [100 * (currents[(p, 85)][key] / currents[(p, -40)][key] - 1) for p in ("ss", "tt", "ff")]
        print(f"{label:48s}" + "".join(f"{s:8.1f}" for s in slopes) + f"{currents[('tt', 27)][key]:16.2f}")

    print()
    print("Corner shift of the current against tt at 27 C (%)")
    print(f"{'device':48s}" + "".join(f"{p:>8s}" for p in PROCESSES[1:]))
    for label, key in rows:
        base = currents[("tt", 27)][key]
        print(f"{label:48s}" + "".join(f"{100 * (currents[(p, 27)][key] / base - 1):8.1f}" for p in PROCESSES[1:]))

    print()
    print(f"Ramps of each stack with its capacitance set for {TARGET['p']:g} V (P) or {TARGET['n']:g} V (N) of swing at tt,")
    print("ss at 85 C on low MIM and ff at -40 C on high MIM; reach is the swing from tt to that extreme (mV)")
    print(f"{'stack':36s}{'C (pF)':>8s}{'VREF uA':>9s}{'ss reach':>10s}{'ff reach':>10s}{'sf %':>7s}{'fs %':>7s}"
          f"{'ss 85/-40':>11s}{'ff 85/-40':>11s}{'sigma mV':>10s}")
    for index, (name, (kind, levels, own_wells)) in enumerate(STACKS.items()):
        volts, current = sweeps[("tt", 27, None)]
        low, high = 1e-16, 1e-9
        for _ in range(80):
            middle = np.sqrt(low * high)
            if ramp(volts, current[:, index], kind, middle) > TARGET[kind]:
                low = middle
            else:
                high = middle
        capacitance = middle

        def swing(process, temp, scale=1.0, seed=None):
            volts, current = sweeps[(process, temp, seed)]
            return ramp(volts, current[:, index], kind, capacitance * scale)

        typical = swing("tt", 27)
        reach_ss = typical - swing("ss", 85, MIM_LOW)
        reach_ff = swing("ff", -40, MIM_HIGH) - typical
        sigma = np.std([swing("tt", 27, seed=seed) for seed in SEEDS], ddof=1)
        # one ramp every two CLK periods of 20 ns
        vref_ua = capacitance * typical / 40e-9 * 1e6
        print(f"{name:36s}{capacitance * 1e12:8.2f}{vref_ua:9.1f}{1e3 * reach_ss:10.1f}{1e3 * reach_ff:10.1f}"
              f"{100 * (swing('sf', 27) / typical - 1):7.1f}{100 * (swing('fs', 27) / typical - 1):7.1f}"
              f"{100 * (swing('ss', 85) / swing('ss', -40) - 1):11.1f}{100 * (swing('ff', 85) / swing('ff', -40) - 1):11.1f}"
              f"{1e3 * sigma:10.2f}")


def mim(side):
    return MIM_AREA * (side + MIM_GROW) ** 2


def wiring(net):
    """Extracted wiring capacitance on one net of the drawn detectors (F)."""
    total = 0.0
    for cell in divider.CELLS:
        for line in (divider.LAYOUT / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].upper().startswith("C") and net.lower() in (words[1].lower(), words[2].lower()):
                total += float(words[3])
    return total


def node_deck(cell, net, side):
    """The drawn detector idle, with its ramp node brought out and charged by 10 uA.

    The capacitance is taken over 0.4 V of the ramp's own range, below the target for P, which rises,
    and above it for N.
    """
    low = round(BENCH_TARGET[net] - 0.4, 3) if net == "PRAMP" else BENCH_TARGET[net]
    text = divider.detectors({net: side})
    found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    found = re.sub(rf"^(\.subckt {cell} .*)$", rf"\1 {net}_OUT", found, count=1, flags=re.M | re.I)
    found = re.sub(rf"(?<=\s){net}(?=\s|$)", f"{net}_OUT", found, flags=re.M | re.I)
    found = found.replace(f".subckt {cell} ", f".subckt {cell}_node ", 1)
    return (f"ramp node {net}\n" + kit.header("tt", 27) + found + f"""
Vdd vdd 0 1.8
Vref vref 0 {VREF}
Vtap tap 0 0.75
X1 0 0 0 vref tap tap tap tap f s vdd 0 node {cell}_node
Iin 0 node 10u
.ic v(node)=0
.control
tran 0.1n 200n
meas tran t1 when v(node)={low} rise=1
meas tran t2 when v(node)={low + 0.4} rise=1
let c_node = 10e-6 * (t2 - t1) / 0.4
print c_node
.endc
.end
""")


def ramp_nodes():
    """MIM sides for the bench targets on the extracted layout, and what else loads each ramp node.

    The ramp at the decision is interpolated between three MIM sides, then the node's capacitance is
    measured at the chosen side by charging it with 10 uA while the detector idles.
    """
    steps = 3
    runs = []
    for step in range(steps):
        sides = {net: low + (high - low) * step / (steps - 1) for net, (low, high) in PROBE_SIDES.items()}
        values = kit.values(kit.run(divider.detector_deck("tt", 27, 1.8, mims=sides), OUT / f"ramp_node_{step}"))
        runs.append((sides, {"PRAMP": values["p_ramp"], "NRAMP": values["n_ramp"]}))
    chosen = {}
    for net in PROBE_SIDES:
        sides = np.array([found[0][net] for found in runs])
        levels = np.array([found[1][net] for found in runs])
        order = np.argsort(levels)
        chosen[net] = round(float(np.interp(BENCH_TARGET[net], levels[order], sides[order])), 2)
    values = kit.values(kit.run(divider.detector_deck("tt", 27, 1.8, mims=chosen), OUT / "ramp_node_check"))
    reached = {"PRAMP": values["p_ramp"], "NRAMP": values["n_ramp"]}
    print()
    print("Ramp nodes of the extracted detectors at tt: MIM side for the ramp at the decision, and the node's load")
    print(f"{'net':8s}{'target V':>10s}{'side um':>9s}{'ramp V':>8s}{'node fF':>9s}{'MIM fF':>8s}{'wiring fF':>11s}"
          f"{'devices fF':>12s}")
    for cell, net in zip(divider.CELLS, PROBE_SIDES):
        node = kit.values(kit.run(node_deck(cell, net, chosen[net]), OUT / f"node_{net.lower()}"))["c_node"]
        wire = wiring(net)
        plate = mim(chosen[net])
        print(f"{net:8s}{BENCH_TARGET[net]:10.3f}{chosen[net]:9.2f}{reached[net]:8.4f}{node * 1e15:9.1f}"
              f"{plate * 1e15:8.1f}{wire * 1e15:11.1f}{(node - plate - wire) * 1e15:12.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", type=Path, default=kit.ROOT / "build" / "signoff" / "corner_detectors" / "netlists",
                        help="extracted detector netlists, from signoff's pex check on signoff/corner_detectors.toml")
    parser.add_argument("--ramp-nodes", action="store_true", help="only size the MIMs on the extracted ramp nodes")
    args = parser.parse_args()
    divider.LAYOUT = args.layout
    if not args.ramp_nodes:
        main()
    if all((args.layout / f"{cell}.spice").is_file() for cell in divider.CELLS):
        ramp_nodes()
    else:
        print(f"\n{args.layout}: no extracted detectors, so the MIMs are not sized on the layout")
