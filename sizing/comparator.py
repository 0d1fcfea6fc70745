#!/usr/bin/env python3
"""clocked_comparator sizing: input offset, decision delay, and the corner detectors' reset timing on their layouts."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "sizing" / "comparator"
NETLIST = (kit.ROOT / "spice" / "clocked_comparator.sp").read_text()
SEEDS = range(1, 31)

# offset staircase: 41 strobes, 2 mV apart, around the tap
STEPS = 41
SPAN = 0.08
COMMON = 0.75

# alternatives to the drawn sizes: pair (w, l, nf), tail (w, nf), latch (w, l), tap cap side (um)
VARIANTS = {
    "2/0.5 pair, 1 tail, 1/0.15 latch, 7 cap": ((2, 0.5, 2), (1, 1), (1, 0.15), 7),
    "4/0.5 pair, 1 tail, 2/0.3 latch, 7 cap": ((4, 0.5, 2), (1, 1), (2, 0.3), 7),
    "4/1 pair, 1 tail, 2/0.3 latch, 7 cap": ((4, 1, 2), (1, 1), (2, 0.3), 7),
    "8/1 pair, 1 tail, 2/0.3 latch, 7 cap": ((8, 1, 4), (1, 1), (2, 0.3), 7),
    "8/1 pair, 1 tail, 2/0.3 latch, 14 cap": ((8, 1, 4), (1, 1), (2, 0.3), 14),
    "8/0.5 pair, 4 tail, 2/0.3 latch, 7 cap": ((8, 0.5, 4), (4, 2), (2, 0.3), 7),
}
# the level detectors keep the defaults, the corner detectors pass the larger pair and tail
DRAWN = {"level detectors": "4/1 pair, 1 tail, 2/0.3 latch, 7 cap", "corner detectors": "8/0.5 pair, 4 tail, 2/0.3 latch, 7 cap"}
# input-side capacitance per comparator: V tap, P ramp and N ramp, each shared by two comparators
INPUT_CAPS = ["0.15p", "0.33p", "0.55p"]

DELAY_CORNERS = [("tt", 27, 1.8), ("ss_hot_low", 85, 1.62), ("ff_cold_high", -40, 1.98)]
DELAY_COMMON = [0.3, 0.5, 0.6, 0.75, 1.0, 1.25]
# 20 mV is inside the kick offset at most common modes, so those points read inf; 100 mV clears it
OVERDRIVES = [0.02, 0.1]
# latch node wiring as the corner detectors' extraction has it (F): to ground on OP and ON, and between them
LATCH_WIRING = (24e-15, 7e-15)

# reset timing of the drawn detectors at 40% CLK duty, the shortest window, with the extracted wiring
# and with extra capacitance on every node of the reset and strobe logic
RESET_CORNERS = [("tt", 27, 1.8), ("ss_hot_low", 85, 1.62), ("ss_hot_low", 85, 1.98), ("ff_cold_high", -40, 1.98),
                 ("ff_cold_high", -40, 1.62)]
RESET_DUTY = 0.4
RESET_LOADS = ["WINB", "WIN", "WIND", "DL", "DLB", "DLD", "RSTB", "RST", "RAMPB", "STROBEB", "STROBE", "G1", "T1",
               "S1", "S2", "RS"]
RESET_EXTRA = [0.0, 5e-15]
RESET_READING = 240e-9  # a decision whose reset window ends inside the run


def params(pair, tail):
    (width, length, fingers), (tail_width, tail_fingers) = pair, tail
    return f"wpair={width:g} lpair={length:g} nfpair={fingers} wtail={tail_width:g} nftail={tail_fingers}"


def device(model, width, length, fingers=1):
    return kit.mos("", "", "", "", "", model, width, length, fingers).split(" ", 5)[5]


def variant(latch, cap):
    text = NETLIST
    lines = {
        "XMLN1 OP ON DP VSS ": device("nfet_01v8", *latch),
        "XMLN2 ON OP DN VSS ": device("nfet_01v8", *latch),
        "XMLP1 OP ON VDD VDD ": device("pfet_01v8", *latch),
        "XMLP2 ON OP VDD VDD ": device("pfet_01v8", *latch),
    }
    for head, body in lines.items():
        text, count = re.subn(re.escape(head) + r"sky130_fd_pr__\S+ .*", lambda m: head + body, text)
        if count != 1:
            raise RuntimeError(f"no {head.strip()} in clocked_comparator.sp")
    text, count = re.subn(r"(XCTH THS VSS sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+", rf"\1 w={cap} l={cap}", text)
    if count != 1:
        raise RuntimeError("no XCTH in clocked_comparator.sp")
    return text


def fixture(vdd, common, source, sizes, input_cap="1p", wired=False):
    """Tap through the divider's source impedance, input on a ramp-sized cap, as in the detectors."""
    pair, tail, latch, cap = sizes
    wiring = (f"Cop x1.op 0 {LATCH_WIRING[0]}\nCon x1.on 0 {LATCH_WIRING[0]}\nCoo x1.op x1.on {LATCH_WIRING[1]}\n"
              if wired else "")
    return (variant(latch, cap) + f"Vdd vdd 0 {vdd}\nVtap tap0 0 {common}\nRtap tap0 tap 20k\nCtap tap 0 30f\n"
            f"Vin ins 0 {source}\nRin ins in 2k\nCin in 0 {input_cap}\n"
            f"X1 st in tap tap q qb vdd 0 clocked_comparator {params(pair, tail)}\n" + wiring)


def offset_deck(sizes, seed, input_cap="1p"):
    points = []
    for step in range(STEPS):
        level = COMMON - SPAN / 2 + SPAN * step / (STEPS - 1)
        points += [f"{step * 10 + 0.5 if step else 0}n {level}", f"{step * 10 + 9.5}n {level}"]
    measures = "\n".join(f"meas tran q{step} find v(q) at={step * 10 + 9.8}n" for step in range(STEPS))
    return (f"comparator offset\n{kit.header('tt', 27, mismatch=True, seed=seed)}"
            + fixture(1.8, COMMON, f"pwl({' '.join(points)})", sizes, input_cap)
            + f"Vst st 0 pulse(0 1.8 4n 0.1n 0.1n 5n 10n)\n"
            f".control\ntran 50p {STEPS * 10}n\n{measures}\n.endc\n.end\n")


def offset(job):
    name, input_cap, seed = job
    folder = OUT / f"offset_{list(VARIANTS).index(name)}_{input_cap}_{seed}"
    values = kit.values(kit.run(offset_deck(VARIANTS[name], seed, input_cap), folder))
    high = np.array([values[f"q{step}"] > 0.9 for step in range(STEPS)])
    if high.all() or not high.any() or not high[np.argmax(high):].all():
        return job, np.nan
    first = np.argmax(high)
    return job, SPAN * (first - 0.5) / (STEPS - 1) - SPAN / 2


def delay_deck(corner, temp, vdd, common, overdrive, sizes):
    # IN below the tap, above it, then below again, one strobe each
    low, high = common - overdrive, common + overdrive
    return (f"comparator delay\n{kit.header(corner, temp)}"
            + fixture(vdd, common, f"pwl(0 {low} 15n {low} 15.1n {high} 25n {high} 25.1n {low})", sizes, wired=True)
            + f"Vst st 0 pulse(0 {vdd} 10n 0.05n 0.05n 5n 10n)\n"
            f".control\ntran 10p 40n\nwrdata q.txt v(q)\n.endc\n.end\n")


def delay(point):
    """Worse of the rising and falling decision, or inf when Q misses either within the strobe."""
    name, corner, temp, vdd, common, overdrive = point
    folder = OUT / f"delay_{list(VARIANTS).index(name)}_{corner}_{common}_{overdrive}"
    kit.run(delay_deck(corner, temp, vdd, common, overdrive, VARIANTS[name]), folder)
    time, level = np.loadtxt(folder / "q.txt", unpack=True)
    worst = 0.0
    for start, rising in ((20.025e-9, True), (30.025e-9, False)):
        window = (time >= start) & (time <= start + 5e-9)
        crossed = (level[window] > vdd / 2) == rising
        if not crossed.any():
            return point, np.inf
        worst = max(worst, time[window][np.argmax(crossed)] - start)
    return point, worst * 1e9


# reset timing of the drawn detectors

RESET_NODES = ["clk", "vref"] + [f"{side}.{net}" for side in ("xp", "xn") for net in
                                 ("win", "strobe", "xfast_s", "xfast_r", "xslow_s", "xslow_r")]
RESET_NODES += ["xp.rst", "xn.rstb", "xp.pramp", "xn.nramp"]


def crossing(time, level, threshold, rising, after):
    """First time after `after` at which level crosses threshold in the given direction, or nan."""
    passed = (level > threshold) if rising else (level < threshold)
    found = (time > after) & passed
    return time[np.argmax(found)] if found.any() else np.nan


def reset_timing(waves, vdd, reading):
    """Decision, reset start and precharge figures of one reading, times in ns after CLK rises.

    waves maps each of RESET_NODES to (time, level). The decision is the last of the four latches to
    resolve; the reset starts when RST rises (P) or RSTB falls (N).
    """
    time = waves["clk"][0]
    rise = crossing(time, waves["clk"][1], vdd / 2, True, reading - 1e-9)
    fall = crossing(time, waves["clk"][1], vdd / 2, False, rise)
    found = {}
    for side, net, rising in (("xp", "rst", True), ("xn", "rstb", False)):
        latches = [crossing(time, waves[f"{side}.{name}"][1], vdd / 2, True, rise)
                   for name in ("xfast_s", "xfast_r", "xslow_s", "xslow_r")]
        resolved = [value for value in latches if np.isfinite(value)]
        if len(resolved) != 2:
            raise ValueError(f"{side}: {len(resolved)} of the four latch outputs rose, not one per comparator")
        found[f"{side}_decided"] = (max(resolved) - rise) * 1e9
        found[f"{side}_reset"] = (crossing(time, waves[f"{side}.{net}"][1], vdd / 2, rising, rise) - rise) * 1e9
    end = np.argmin(np.abs(time - fall))
    found["window"] = (fall - rise) * 1e9
    found["n_short_mv"] = (waves["vref"][1][end] - waves["xn.nramp"][1][end]) * 1e3
    found["p_left_mv"] = waves["xp.pramp"][1][end] * 1e3
    return found


def reset_run(job):
    corner, temp, vdd, extra = job
    folder = OUT / f"reset_{corner}_{vdd}_{extra * 1e15:g}"
    probe = "wrdata reset.txt " + " ".join(f"v({node})" for node in RESET_NODES)
    kit.run(divider.detector_deck(corner, temp, vdd, duty=RESET_DUTY, probe=probe, loads=RESET_LOADS, extra=extra),
            folder)
    data = np.loadtxt(folder / "reset.txt")
    waves = {node: (data[:, 2 * index], data[:, 2 * index + 1]) for index, node in enumerate(RESET_NODES)}
    return job, reset_timing(waves, vdd, RESET_READING)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", type=Path, default=kit.ROOT / "build" / "signoff" / "corner_detectors" / "netlists",
                        help="extracted detector netlists, from signoff's pex check on signoff/corner_detectors.toml")
    parser.add_argument("--reset-only", action="store_true", help="only the reset timing of the extracted detectors")
    args = parser.parse_args()
    if not args.reset_only:
        comparator_tables()
    reset_tables(args.layout)


def comparator_tables():
    jobs = [(name, cap, seed) for name in VARIANTS for cap in INPUT_CAPS for seed in SEEDS]
    points = [(name, c, t, v, common, od) for name in DRAWN.values() for c, t, v in DELAY_CORNERS
              for common in DELAY_COMMON for od in OVERDRIVES]
    with ThreadPoolExecutor(2) as pool:
        offsets = dict(pool.map(offset, jobs))
        delays = dict(pool.map(delay, points))

    print(f"Input offset at {COMMON} V, tt, {len(SEEDS)} mismatch samples (mV), tap through 20 kohm;")
    print(f"mean and sigma for each capacitance on the input, and samples outside +-{1e3 * SPAN / 2:g} mV")
    print(f"{'variant':42s}" + "".join(f"{cap:>16s}" for cap in INPUT_CAPS))
    for name in VARIANTS:
        cells = []
        for cap in INPUT_CAPS:
            found = np.array([offsets[(name, cap, seed)] for seed in SEEDS]) * 1e3
            inside = found[np.isfinite(found)]
            outside = len(found) - len(inside)
            cells.append(f"{inside.mean():6.1f} {inside.std(ddof=1):5.1f} {outside:2d}" if len(inside) > 1
                         else "all outside")
        print(f"{name:42s}" + "".join(f"{cell:>16s}" for cell in cells))

    print()
    print("Decision delay from STROBE to Q at VDD/2 (ns), worse of the two edges, inf for none within 5 ns,")
    print(f"with {LATCH_WIRING[0] * 1e15:g} fF on each latch node and {LATCH_WIRING[1] * 1e15:g} fF between them")
    for use, name in DRAWN.items():
        print(f"{use}: {name}")
        print(f"  {'corner':14s}{'common mode':>12s}" + "".join(f"{1e3 * od:>10.0f} mV" for od in OVERDRIVES))
        for c, t, v in DELAY_CORNERS:
            for common in DELAY_COMMON:
                print(f"  {c:14s}{common:12.2f}" + "".join(f"{delays[(name, c, t, v, common, od)]:13.2f}" for od in OVERDRIVES))



def reset_tables(layout):
    divider.LAYOUT = layout
    if not all((layout / f"{cell}.spice").is_file() for cell in divider.CELLS):
        print(f"\n{layout}: no extracted detectors, so the reset timing is not run")
        return
    jobs = [(c, t, v, extra) for c, t, v in RESET_CORNERS for extra in RESET_EXTRA]
    with ThreadPoolExecutor(2) as pool:
        timing = dict(pool.map(reset_run, jobs))
    print()
    print(f"Reset timing of the extracted detectors at {100 * RESET_DUTY:.0f}% CLK duty, ns after CLK rises;")
    print("the last latch decision, the reset start, the CLK high time, and at CLK falling the N ramp's")
    print("shortfall against VREF and the P ramp left above 0 V (mV); 'extra' is added on every reset and strobe node")
    print(f"{'corner':14s}{'VDD':>6s}{'extra fF':>9s}{'P decided':>10s}{'P reset':>9s}{'N decided':>10s}{'N reset':>9s}"
          f"{'window':>8s}{'N short':>9s}{'P left':>8s}")
    for job, found in timing.items():
        corner, temp, vdd, extra = job
        print(f"{corner:14s}{vdd:6.2f}{extra * 1e15:9.0f}{found['xp_decided']:10.2f}{found['xp_reset']:9.2f}"
              f"{found['xn_decided']:10.2f}{found['xn_reset']:9.2f}{found['window']:8.2f}{found['n_short_mv']:9.1f}"
              f"{found['p_left_mv']:8.1f}")


if __name__ == "__main__":
    main()
