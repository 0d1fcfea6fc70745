#!/usr/bin/env python3
"""Study bench of the output stage alone: leg split, predriver ratios, slews, delays and jitter."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import kit  # noqa: E402
import link_pattern  # noqa: E402
import linkmeas  # noqa: E402

RUNS = kit.ROOT / "build" / "sizing" / "output_stage"
SPICE = kit.ROOT / "spice"
LEAVES = ["predriver", "predriver_1v8", "level_shifter", "driver_leg", "vddio_power_good"]
BIT_NS = 5.0
START_NS = 60.0
SEGMENT = [1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0]
IDLE_BITS = 2
TARGET_VNS = 1.15
SLEW_WINDOW = (0.95, 1.35)
SLEW_LIMITS = (0.8, 1.6)
SKEW_PS = 50
WORKERS = 2

# name: kit corner, temperature, VDD, VDDIO scale
CORNERS = {
    "tt": ("tt", 27, 1.8, 1.0),
    "ss_hot_low": ("ss_hot_low", 85, 1.62, 0.9),
    "ff_cold_high": ("ff_cold_high", -40, 1.98, 1.1),
    "sf": ("sf", 27, 1.8, 1.0),
    "fs": ("fs", 27, 1.8, 1.0),
    "ss_vddio_high": ("ss_hot_low", 85, 1.62, 1.1),
    "ff_vddio_low": ("ff_cold_high", -40, 1.98, 0.9),
}

# codes (P, N, V, D) that the detectors read at each corner
CODES = {
    "tt": (1, 1, 1, 1),
    "ss_hot_low": (2, 2, 2, 2),
    "ff_cold_high": (0, 0, 0, 0),
    "sf": (2, 0, 1, 1),
    "fs": (0, 2, 1, 1),
    "ss_vddio_high": (2, 2, 0, 2),
    "ff_vddio_low": (0, 0, 2, 0),
}

# one misread bin of P or N: toward typical at the extremes, either way at tt
MISREADS = {
    "tt": [(0, 1, 1, 1), (2, 1, 1, 1), (1, 0, 1, 1), (1, 2, 1, 1)],
    "ss_hot_low": [(1, 2, 2, 2), (2, 1, 2, 2)],
    "ff_cold_high": [(1, 0, 0, 0), (0, 1, 0, 0)],
}

MAIN = ["tt", "ss_hot_low", "ff_cold_high", "sf", "fs"]
CROSSED = ["ss_vddio_high", "ff_vddio_low"]
PARTS = ["p0", "p1", "p2", "v0", "v1", "v2", "v2n"]
# the 1.8 V v2 and v2n parts have a faster GN pull-up than the others (spice/output_stage.sp)
V2_GN_SCALE = 1.3


def suffix(nominal):
    return "18" if nominal < 2.5 else "33"


def thermometer(code):
    return [1 if bit <= code else 0 for bit in range(3)]


# netlists

def committed_legs():
    """{part: (wp, wn)} and {part: {predriver parameter: value}} as spice/output_stage.sp has them."""
    text = (SPICE / "output_stage.sp").read_text()
    legs = {part: (float(wp), float(wn)) for part, wp, wn in
            re.findall(r"^XL(\w+) .* wp=(\S+) wn=(\S+)$", text, re.M)}
    drives = {part: {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", rest)}
              for part, rest in re.findall(r"^XPD(\w+) .*?((?:\w+=\S+ ?)+)$", text, re.M)}
    return legs, drives


def committed_ratios():
    """Predriver widths per um of leg and the gate-resistor constant, read from the p0 parts."""
    legs, drives = committed_legs()
    wp, wn = legs["p0_18"]
    ratios = {"18": (drives["p0_18"]["up"] / wp, drives["p0_18"]["dn"] / wn)}
    wp, wn = legs["p0_33"]
    ratios["33"] = (drives["p0_33"]["up"] / wp, drives["p0_33"]["dn"] / wn, drives["p0_33"]["rgp"] * wp)
    return ratios


def leg_sizes(legs, ratios):
    """Instance parameters for leg parts and their predrivers.

    legs: {part: (wp, wn)}, keyed "p0_18", "v2_33" and so on.
    ratios: {"18": (up, dn), "33": (up, dn, gate)}, predriver stage widths per um of leg, and
    for the 3.3 V parts the gate resistor's length times the leg width (um2), 0 for none.
    """
    sizes = {}
    for part, (wp, wn) in legs.items():
        up, dn, *gate = ratios[part[-2:]]
        if part in ("v2_18", "v2n_18"):
            dn *= V2_GN_SCALE
        sizes[f"XL{part}"] = {"wp": wp, "wn": wn}
        sizes[f"XPD{part}"] = {"up": up * wp, "dn": dn * wn}
        if gate:
            # a gate resistor of no length is a short of the kit's minimum, 0.5 um
            sizes[f"XPD{part}"].update({"rgp": max(0.5, gate[0] / wp), "rgn": max(0.5, gate[0] / wn)})
    return sizes


def stage_netlist(sizes=None):
    """spice/output_stage.sp with instance parameters set, {instance: {param: value}}."""
    text = (SPICE / "output_stage.sp").read_text()
    for instance, params in (sizes or {}).items():
        match = re.search(rf"^({re.escape(instance)} .*)$", text, re.M)
        if not match:
            raise KeyError(f"no instance {instance} in output_stage")
        line = match.group(1)
        for name, value in params.items():
            line, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.4g}", line)
            if not count:
                line += f" {name}={value:.4g}"
        text = text[:match.start()] + line + text[match.end():]
    return text


def leaves(replace=None):
    """Every leaf below output_stage, with replacement text for some of them."""
    replace = replace or {}
    return "\n".join(replace.get(name, (SPICE / f"{name}.sp").read_text()) for name in LEAVES)


# bench

def pwl(points):
    return "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def stimulus(segments, vdd, bits):
    """DOUT and code-bit PWL points, one code set per segment of bits."""
    span = (len(bits) + IDLE_BITS) * BIT_NS
    dout = [(0, 0)]
    level = 0
    codes = {f"{group}{bit}": [(0, 0)] for group in "pnvd" for bit in range(3)}
    for index, code in enumerate(segments):
        start = START_NS + index * span
        # codes move in the idle bits before a segment, while DOUT is low
        change = max(20.0, start - BIT_NS)
        for group, value in zip("pnvd", code):
            for bit, on in enumerate(thermometer(value)):
                points = codes[f"{group}{bit}"]
                points += [(change, points[-1][1]), (change + 0.1, vdd * on)]
        for position, bit in enumerate(bits + [0] * IDLE_BITS):
            if bit != level:
                edge = start + position * BIT_NS
                dout += [(edge, vdd * level), (edge + 0.1, vdd * bit)]
                level = bit
    return dout, codes, START_NS + len(segments) * span


def inputs(dout, codes, vdd_on, range_1v8):
    """PWL sources through kit buffers on the die VDD."""
    lines = [f"Vdout dout_src 0 {pwl(dout)}",
             "XBDOUT dout_src vss vss vdd vdd dout sky130_fd_sc_hd__buf_2",
             f"Vrange range_src 0 pwl(0 0 20n {range_1v8 * vdd_on})",
             "XBRANGE range_src vss vss vdd vdd range_1v8 sky130_fd_sc_hd__buf_1"]
    for name, points in codes.items():
        lines += [f"V{name} {name}_src 0 {pwl(points)}",
                  f"XB{name} {name}_src vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    return lines


def stage_line(index, pad):
    return (f"XS{index} dout p0 p1 p2 n0 n1 n2 v0 v1 v2 d0 d1 d2 range_1v8 {pad} pg_core{index} "
            f"pg_io{index} vdd vddio vss output_stage")


def deck(corner, nominal, segments, bits, stage=None, leaf_text=None, ripple=0.0, offset=0.0,
         stages=1, probes=()):
    """Output stages on shared VDD, VDDIO and VSS pins, each PAD through its pin into 5 pF."""
    process, temp, vdd, scale = CORNERS[corner]
    vio = nominal * scale
    dout, codes, stop = stimulus(segments, vdd, bits)
    saved = ["v(load0)", "v(dout)", "v(vio_board)", "v(vss)", "v(vddio)"] + [f"v({p})" for p in probes]
    lines = [f"output stage study, {corner}, {nominal} V range", kit.header(process, temp), ".options klu",
             f".include {kit.CELLS}", f".include {kit.ROOT / 'benches' / 'package.sp'}",
             leaf_text or leaves(), stage or stage_netlist(),
             f"Vvdd vdd_board 0 pwl(0 0 20n {vdd})",
             f"Vvio vio_src 0 pwl(0 0 20n {vio})",
             f"Vripple vio_board vio_src sin({offset:g} {ripple / 2:g} 10meg)",
             "XPINVDD vdd vdd_board package_supply",
             "XPINVIO vddio vio_board package_supply",
             "XPINVSS vss 0 package_supply"]
    lines += inputs(dout, codes, vdd, vdd if nominal < 2.5 else 0.0)
    for index in range(stages):
        lines += [stage_line(index, f"pad{index}"), f"XPINPAD{index} pad{index} load{index} 0 package_signal",
                  f"Cload{index} load{index} 0 5p"]
    lines += [".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:g}n", "wrdata wave.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, wave=True):
    """One ngspice run on one thread; returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / "deck.log").read_text()
    if status != 0 or re.search(r"^(Error|ERROR)\b", output, re.M) or (wave and not (folder / "wave.txt").exists()):
        raise RuntimeError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return usage.ru_utime + usage.ru_stime


def in_parallel(function, jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, jobs))


# measurement

def dout_delays(wave, vdd, level, start, stop):
    """Mean delay (ns) from DOUT at VDD/2 to the load at level, rising and falling."""
    time = wave["time"]
    window = (time >= start * 1e-9) & (time <= stop * 1e-9)
    t_in, d_in = linkmeas.crossings(time[window], wave["v(dout)"][window], vdd / 2)
    t_out, d_out = linkmeas.crossings(time[window], wave["v(load)"][window], level)
    found = {1: [], -1: []}
    for t, d in zip(t_in, d_in):
        later = t_out[(t_out > t) & (d_out == d)]
        if later.size and later[0] - t < 2 * BIT_NS * 1e-9:
            found[d].append(later[0] - t)
    if not found[1] or not found[-1]:
        raise linkmeas.WaveError("no delay of each direction")
    return float(np.mean(found[1])) * 1e9, float(np.mean(found[-1])) * 1e9


def run_case(corner, nominal, segments, bits, tag, **options):
    """One corner, one code set per segment; figures per segment, CPU seconds and peak VSS bounce."""
    folder = RUNS / tag / f"{corner}_{nominal}"
    if options.get("offset"):
        folder = folder.with_name(folder.name + f"_{options['offset']:+g}")
    if options.get("ripple"):
        folder = folder.with_name(folder.name + f"_ripple{options['ripple'] * 1000:g}")
    cpu = simulate(deck(corner, nominal, segments, bits, **options), folder)
    wave = linkmeas.read_wave(folder / "wave.txt", ("time", "v(load0)", "v(dout)", "v(vio_board)", "v(vss)"))
    wave["v(load)"] = wave["v(load0)"]
    vdd = CORNERS[corner][2]
    level = nominal * CORNERS[corner][3] / 2
    span = (len(bits) + IDLE_BITS) * BIT_NS
    results = []
    for index, code in enumerate(segments):
        start = START_NS + index * span
        figures = linkmeas.jitter_figures(wave, bits, start, BIT_NS, first_bit=0, level=level)
        figures["dout_rise_ns"], figures["dout_fall_ns"] = dout_delays(wave, vdd, level, start, start + span)
        figures["skew_ps"] = (figures["dout_rise_ns"] - figures["dout_fall_ns"]) * 1e3
        figures["code"] = code
        results.append(figures)
    after = wave["time"] > START_NS * 1e-9
    bounce = float(np.max(np.abs(wave["v(vss)"][after]))) * 1e3
    return results, cpu, bounce, wave


HEADER = (f"{'corner':15s}{'range':>5s}  PNVD {'rise slew':>12s}{'fall slew':>12s}{'r/f':>7s}"
          f"{'t_rise':>8s}{'t_fall':>7s}{'r-f ps':>7s}{'pp ps':>6s}")


def table_row(label, nominal, f):
    ratio = f["slew_rise_min_vns"] / f["slew_fall_min_vns"]
    return (f"{label:15s}{nominal:5.1f}  {''.join(map(str, f['code']))} "
            f"{f['slew_rise_min_vns']:6.3f}{f['slew_rise_max_vns']:6.3f}{f['slew_fall_min_vns']:6.3f}"
            f"{f['slew_fall_max_vns']:6.3f}{ratio:7.3f}{f['dout_rise_ns']:8.3f}{f['dout_fall_ns']:7.3f}"
            f"{f['skew_ps']:7.0f}{f['jitter_pp_ps']:6.0f}")


def misses(rows):
    """Each figure outside its target, as text."""
    found = []
    for corner, nominal, index, f in rows:
        low, high = SLEW_WINDOW if index == 0 else SLEW_LIMITS
        name = f"{corner} {nominal} V {''.join(map(str, f['code']))}"
        if f["slew_min_vns"] < low or f["slew_max_vns"] > high:
            found.append(f"{name}: slew {f['slew_min_vns']:.3f} to {f['slew_max_vns']:.3f} V/ns")
        if index == 0:
            ratio = f["slew_rise_min_vns"] / f["slew_fall_min_vns"]
            if abs(ratio - 1) > 0.05:
                found.append(f"{name}: rise over fall slew {ratio:.3f}")
            if abs(f["skew_ps"]) > SKEW_PS:
                found.append(f"{name}: rise against fall delay {f['skew_ps']:.0f} ps")
    return found


# studies

def corners(tag="corners", nominals=(1.8, 3.3), misreads=True, crossed=True, **options):
    """Slews and delays at every corner, with the misread codes as further segments."""
    jobs = []
    for nominal in nominals:
        for corner in MAIN + (CROSSED if crossed and nominal < 2.5 else []):
            segments = [CODES[corner]] + (MISREADS.get(corner, []) if misreads else [])
            jobs.append((corner, nominal, segments))
    outcomes = in_parallel(lambda job: run_case(*job, SEGMENT, tag, **options), jobs)
    rows = []
    print(HEADER + "   cpu s")
    for (corner, nominal, segments), (results, cpu, bounce, wave) in zip(jobs, outcomes):
        for index, figures in enumerate(results):
            label = corner if index == 0 else "  misread"
            print(table_row(label, nominal, figures) + (f"{cpu:8.0f}" if index == 0 else ""))
            rows.append((corner, nominal, index, figures))
    return rows


def split(tag="split", nominals=(1.8, 3.3), beta=0.9):
    """Leg widths that put every main corner at TARGET_VNS, from the slews of the committed widths.

    A corner's code turns on legs 0..code of each group, so each corner gives one
    equation in the base width and the four steps of a side. The slew goes as the
    width to the power beta (0.9 from a 25% width step at tt).
    """
    legs, _ = committed_legs()
    outcomes = dict(zip([(c, n) for n in nominals for c in MAIN], in_parallel(
        lambda job: run_case(job[0], job[1], [CODES[job[0]]], SEGMENT, tag)[0][0],
        [(c, n) for n in nominals for c in MAIN])))
    for nominal in nominals:
        key = suffix(nominal)
        for side, slew, groups, width in (("pull-up", "slew_rise_min_vns", (0, 2), 0),
                                          ("pull-down", "slew_fall_min_vns", (1, 2 if key == "33" else 3), 1)):
            rows, wanted = [], []
            for corner in MAIN:
                code = CODES[corner]
                process, voltage = code[groups[0]], code[groups[1]]
                rows.append([1] + [1 if process >= k else 0 for k in (1, 2)]
                            + [1 if voltage >= k else 0 for k in (1, 2)])
                now = sum(legs[f"p{k}_{key}"][width] for k in range(process + 1))
                now += sum(legs[f"v{k}_{key}"][width] for k in range(voltage + 1))
                # v2n drives with v2 at every main corner, since V2 and D2 come only with N2 there
                if voltage == 2:
                    now += legs[f"v2n_{key}"][width]
                wanted.append(now * (TARGET_VNS / outcomes[(corner, nominal)][slew]) ** (1 / beta))
                print(f"{nominal:4.1f} V {side:9s} {corner:13s} code {process}{voltage}  "
                      f"{now:7.1f} um  {outcomes[(corner, nominal)][slew]:.3f} V/ns  needs {wanted[-1]:7.1f} um")
            base, process1, process2, voltage1, voltage2 = np.linalg.solve(np.array(rows, float), wanted)
            group = "N" if side == "pull-down" else "P"
            other = "V" if side == "pull-up" or key == "33" else "D"
            print(f"  solved: {group}0+{other}0 {base:.1f}, {group}1 {process1:.1f}, {group}2 {process2:.1f}, "
                  f"{other}1 {voltage1:.1f}, {other}2 {voltage2:.1f} um\n")


def ratios(tag="ratios", nominal=1.8, points=()):
    """Rise against fall delay at the main corners for predriver stage widths per um of leg."""
    legs, _ = committed_legs()
    key = suffix(nominal)
    committed = committed_ratios()
    jobs = []
    for point in points:
        stage = stage_netlist(leg_sizes(legs, dict(committed, **{key: point})))
        jobs += [(point, corner, stage) for corner in MAIN]
    outcomes = in_parallel(lambda job: run_case(job[1], nominal, [CODES[job[1]]], SEGMENT,
                                                f"{tag}_{key}_{'_'.join(f'{x:g}' for x in job[0])}",
                                                stage=job[2])[0][0], jobs)
    found = {(point, corner): f for (point, corner, _), f in zip(jobs, outcomes)}
    print(f"{nominal} V range, rise against fall delay (ps); up/wp, dn/wn" + (", gate" if key == "33" else ""))
    print(f"{'point':>18s}" + "".join(f"{c:>14s}" for c in MAIN) + f"{'spread':>8s}{'worst':>7s}")
    for point in points:
        skews = [found[(point, corner)]["skew_ps"] for corner in MAIN]
        print(f"{' '.join(f'{x:g}' for x in point):>18s}" + "".join(f"{s:14.0f}" for s in skews)
              + f"{max(skews) - min(skews):8.0f}{max(map(abs, skews)):7.0f}")


def gn_device(tag="gn_device", scales=(3.0,)):
    """The GN stage of predriver_1v8 in 1.8 V devices against g5v0d10v5 devices of scale times the width."""
    original = (SPICE / "predriver_1v8.sp").read_text()
    variants = {"pfet_01v8/nfet_01v8": original}
    for scale in scales:
        text = re.sub(r"^XMGNP .*$", f"XMGNP GN PD_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={{{scale}*dn}} l=0.5 "
                      f"ad={{0.29*{scale}*dn}} as={{0.29*{scale}*dn}} pd={{{scale}*dn+0.58}} ps={{{scale}*dn+0.58}}",
                      original, flags=re.M)
        text = re.sub(r"^XMGNN .*$", f"XMGNN GN PD_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={{{scale}*wgnn}} "
                      f"l=0.5 ad={{0.29*{scale}*wgnn}} as={{0.29*{scale}*wgnn}} pd={{{scale}*wgnn+0.58}} "
                      f"ps={{{scale}*wgnn+0.58}}", text, flags=re.M)
        variants[f"g5v0d10v5 x{scale:g}"] = text
    names = MAIN + CROSSED
    jobs = [(name, corner) for name in variants for corner in names]
    outcomes = in_parallel(lambda job: run_case(job[1], 1.8, [CODES[job[1]]], SEGMENT,
                                                f"{tag}_{list(variants).index(job[0])}",
                                                leaf_text=leaves({"predriver_1v8": variants[job[0]]}))[0][0], jobs)
    found = dict(zip(jobs, outcomes))
    print("1.8 V range, rise against fall delay (ps) with the GN stage in")
    print(f"{'':22s}" + "".join(f"{c:>14s}" for c in names) + f"{'spread':>8s}")
    for name in variants:
        skews = [found[(name, corner)]["skew_ps"] for corner in names]
        print(f"{name:22s}" + "".join(f"{s:14.0f}" for s in skews) + f"{max(skews) - min(skews):8.0f}")


def sensitivity(tag="sensitivity", nominals=(1.8, 3.3), corner="ss_hot_low", step=0.05):
    """Delay change per 100 mV of VDDIO, from static steps of plus and minus step volts."""
    jobs = [(nominal, sign * step) for nominal in nominals for sign in (-1, 1)]
    outcomes = in_parallel(lambda job: run_case(corner, job[0], [CODES[corner]], SEGMENT, tag,
                                                offset=job[1])[0][0], jobs)
    found = dict(zip(jobs, outcomes))
    for nominal in nominals:
        low, high = found[(nominal, -step)], found[(nominal, step)]
        scale = 0.1 / (2 * step) * 1e3
        rise = (high["rise_delay_ns"] - low["rise_delay_ns"]) * scale
        fall = (high["fall_delay_ns"] - low["fall_delay_ns"]) * scale
        print(f"{corner:13s}{nominal:5.1f} V  rise {rise:5.0f} ps, fall {fall:5.0f} ps per 100 mV of VDDIO")


def jitter(tag="jitter", nominals=(1.8, 3.3), corner="ss_hot_low", ripple=0.1):
    """127-bit PRBS7 with and without 100 mV p-p at 10 MHz in series with the board VDDIO."""
    bits = link_pattern.prbs7(127)
    jobs = [(nominal, r) for nominal in nominals for r in (0.0, ripple)]
    outcomes = in_parallel(lambda job: run_case(corner, job[0], [CODES[corner]], bits, tag, ripple=job[1]), jobs)
    print(f"{'corner':13s}{'range':>6s}{'ripple':>8s}{'pp ps':>7s}{'rise pp':>8s}{'fall pp':>8s}{'skew':>6s}"
          f"{'slew min':>9s}{'slew max':>9s}{'eye %':>7s}{'cpu s':>7s}")
    for (nominal, r), (results, cpu, bounce, wave) in zip(jobs, outcomes):
        f = results[0]
        eye = linkmeas.link_figures(wave, bits, START_NS, BIT_NS)
        print(f"{corner:13s}{nominal:6.1f}{r * 1000:6.0f}mV{f['jitter_pp_ps']:7.0f}{f['rise_jitter_pp_ps']:8.0f}"
              f"{f['fall_jitter_pp_ps']:8.0f}{f['rise_fall_skew_ps']:6.0f}{f['slew_min_vns']:9.3f}"
              f"{f['slew_max_vns']:9.3f}{eye['eye_height_pct']:7.1f}{cpu:7.0f}")


def edge_time(wave, name, low, high, after):
    """Longest 20-80% transition (ns) of a node after a time, either direction."""
    time, value = wave["time"], wave[name]
    keep = time > after
    found = []
    for level_a, level_b in ((low, high), (high, low)):
        t_a, d_a = linkmeas.crossings(time[keep], value[keep], level_a)
        t_b, d_b = linkmeas.crossings(time[keep], value[keep], level_b)
        for t, d in zip(t_a, d_a):
            later = t_b[(t_b > t) & (d_b == d)]
            if later.size and later[0] - t < 2e-9:
                found.append(later[0] - t)
    if not found:
        raise linkmeas.WaveError(f"no edge on {name}")
    return min(found) * 1e9


def bounce(tag="bounce", nominals=(1.8, 3.3), corner="ff_cold_high"):
    """Four output stages on one VSSIO, VDDIO and VDD pin, switching together.

    The committed stage is shown against one with the fast predrivers of the first
    sizing (1.8 V parts 0.25 and 0.18 um per um of leg, 3.3 V parts without gate resistors).
    """
    legs, _ = committed_legs()
    fast = stage_netlist(leg_sizes(legs, {"18": (0.25, 0.18), "33": (0.3, 0.45, 0)}))
    bits = [1, 0, 1, 0, 1, 1, 0, 0]
    jobs = [(name, nominal, stage) for name, stage in (("committed", None), ("fast predriver", fast))
            for nominal in nominals]
    outcomes = in_parallel(lambda job: run_case(corner, job[1], [CODES[corner]], bits,
                                                f"{tag}_{job[0].split()[0]}", stage=job[2], stages=4,
                                                probes=[f"xs0.gp_v0_{suffix(job[1])}",
                                                        f"xs0.gn_v0_{suffix(job[1])}"]), jobs)
    print(f"{'stage':16s}{'corner':13s}{'range':>6s}{'bounce mV':>10s}{'GP edge ns':>11s}{'GN edge ns':>11s}"
          f"{'cpu s':>7s}")
    for (name, nominal, _), (results, cpu, peak, wave) in zip(jobs, outcomes):
        key = suffix(nominal)
        vdd, vio = CORNERS[corner][2], nominal * CORNERS[corner][3]
        swing_gn = vdd if nominal < 2.5 else vio
        after = START_NS * 1e-9
        gp = edge_time(wave, f"v(xs0.gp_v0_{key})", 0.2 * vio, 0.8 * vio, after)
        gn = edge_time(wave, f"v(xs0.gn_v0_{key})", 0.2 * swing_gn, 0.8 * swing_gn, after)
        print(f"{name:16s}{corner:13s}{nominal:6.1f}{peak:10.1f}{gp:11.2f}{gn:11.2f}{cpu:7.0f}")


def unpowered(tag="unpowered", nominals=(1.8, 3.3), names=("tt", "ss_hot_low", "ff_cold_high"), hold_ns=1000):
    """VDD held at 0 V and VDDIO up: currents into PAD (tied to VDDIO/2 through 50 ohm), VDDIO and VDD."""
    def one(job):
        corner, nominal = job
        process, temp, vdd, scale = CORNERS[corner]
        vio = nominal * scale
        dout, codes, _ = stimulus([(0, 0, 0, 0)], 0.0, [0])
        lines = [f"output stage with VDD at 0 V, {corner}, {nominal} V range", kit.header(process, temp),
                 ".options klu", f".include {kit.CELLS}", leaves(), stage_netlist(),
                 "Vvdd vdd 0 0", f"Vvio vddio 0 pwl(0 0 20n {vio})", "Vvss vss 0 0",
                 f"Vhalf half 0 pwl(0 0 20n {vio / 2})", "Rterm pad half 50"]
        lines += inputs(dout, codes, 0.0, 0.0)
        lines += [stage_line(0, "pad"), ".control", f"tran 1n {hold_ns}n",
                  f"meas tran ipad avg i(Vhalf) from={hold_ns - 200}n to={hold_ns}n",
                  f"meas tran ivio avg i(Vvio) from={hold_ns - 200}n to={hold_ns}n",
                  f"meas tran ivdd avg i(Vvdd) from={hold_ns - 200}n to={hold_ns}n",
                  "let pad_ua = abs(ipad)*1e6", "let vddio_ua = abs(ivio)*1e6", "let vdd_ua = abs(ivdd)*1e6",
                  'echo "pad_ua = $&pad_ua"', 'echo "vddio_ua = $&vddio_ua"', 'echo "vdd_ua = $&vdd_ua"',
                  ".endc", ".end"]
        folder = RUNS / tag / f"{corner}_{nominal}"
        cpu = simulate("\n".join(lines) + "\n", folder, wave=False)
        return kit.values((folder / "deck.log").read_text()), cpu

    jobs = [(corner, nominal) for nominal in nominals for corner in names]
    outcomes = in_parallel(one, jobs)
    print(f"{'corner':13s}{'range':>6s}{'PAD uA':>9s}{'VDDIO uA':>10s}{'VDD uA':>9s}{'cpu s':>7s}")
    for (corner, nominal), (found, cpu) in zip(jobs, outcomes):
        print(f"{corner:13s}{nominal:6.1f}{found['pad_ua']:9.4f}{found['vddio_ua']:10.4f}"
              f"{found['vdd_ua']:9.4f}{cpu:7.0f}")


def turn_on(tag="turn_on", corner="ss_hot_low"):
    """VDDIO-side delay of the 1.8 V pull-up turn-on: PU at VDD/2 to GP at VDDIO/2, and the GP fall."""
    probes = [f"xs0.xpd{part}_18.pu" for part in PARTS] + [f"xs0.gp_{part}_18" for part in PARTS]
    results, cpu, _, wave = run_case(corner, 1.8, [CODES[corner]], SEGMENT, tag, probes=probes)
    vdd, vio = CORNERS[corner][2], 1.8 * CORNERS[corner][3]
    time = wave["time"]
    after = time > START_NS * 1e-9
    print(f"{corner}, 1.8 V range, first rising edge after the start (ps)")
    print(f"{'leg':5s}{'PU to GP':>10s}{'GP 80-20':>10s}")
    for part in PARTS:
        pu, _ = linkmeas.crossings(time[after], wave[f"v(xs0.xpd{part}_18.pu)"][after], vdd / 2)
        gp, gp_dir = linkmeas.crossings(time[after], wave[f"v(xs0.gp_{part}_18)"][after], vio / 2)
        falling = gp[gp_dir < 0]
        if not pu.size or not falling.size:
            print(f"{part:5s}  no edge (leg off at this code)")
            continue
        delay = falling[falling > pu[0]][0] - pu[0]
        fall = edge_time({"time": time, "gp": np.where(after, wave[f"v(xs0.gp_{part}_18)"], vio)},
                         "gp", 0.2 * vio, 0.8 * vio, START_NS * 1e-9)
        print(f"{part:5s}{delay * 1e12:10.0f}{fall * 1e3:10.0f}")
    print(f"cpu {cpu:.0f} s")


STUDIES = ["split", "ratios", "gn_device", "corners", "turn_on", "sensitivity", "jitter", "bounce", "unpowered"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("studies", nargs="*", choices=STUDIES + ["all"], default=["all"])
    parser.add_argument("--range", type=float, action="append", dest="nominals", choices=[1.8, 3.3])
    args = parser.parse_args(argv)
    nominals = tuple(args.nominals or (1.8, 3.3))
    chosen = STUDIES if "all" in args.studies else args.studies
    for study in chosen:
        print(f"\n== {study}")
        if study == "corners":
            for line in misses(corners(nominals=nominals)):
                print("miss:", line)
        elif study == "ratios":
            if 1.8 in nominals:
                ratios(nominal=1.8, points=((0.25, 0.18), (0.05, 0.045), (0.06, 0.04), (0.06, 0.045),
                                            (0.06, 0.05), (0.08, 0.045)))
            if 3.3 in nominals:
                ratios(nominal=3.3, points=((0.3, 0.45, 0), (0.12, 0.18, 0), (0.2, 0.45, 49), (0.3, 0.35, 49),
                                            (0.3, 0.45, 49), (0.3, 0.55, 49)))
        elif study in ("gn_device", "turn_on"):
            globals()[study]()
        else:
            globals()[study](nominals=nominals)


if __name__ == "__main__":
    main()
