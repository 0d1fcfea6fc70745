#!/usr/bin/env python3
"""Leg codes over the PVT cube: slews of the output stage alone at every code, and the best
table of codes over the sensor bins (process, temperature, VDDIO and VDD).

Each run is one cube point, with one PRBS segment per code pair. A segment with P = N = a
and V = D = b gives the rise of pull-up code (a, b) and the fall of pull-down code (a, b),
since the pull-up is set by P and V alone and the pull-down by N and D (1.8 V parts) or N
and V (3.3 V parts); the check study tests that once per range. Nine segments per point
then cover every code of each edge.
"""
import argparse
import itertools
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import output_stage  # noqa: E402

RUNS = kit.ROOT / "build" / "sizing" / "cube_legs"
WORKERS = 3
LIMITS = (0.8, 1.6)
RATIO = 1.6
SKEW_PS = 50

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 85]
VDDS = [1.62, 1.98]
SCALES = [0.9, 1.1]
NOMINALS = [1.8, 3.3]
# res and cap as the locked corners pair them, and the harmful pairing of the MIM corner
RESCAP = {"tt": "tt", "ss": "ss_hot_low", "ff": "ff_cold_high", "sf": "sf", "fs": "fs"}
HARMFUL = {"ss": ("ss_mim_high", ("ss", "high", "high")), "ff": ("ff_mim_low", ("ff", "low", "low"))}
# bins a three-level sensor reads, 0 fast or high, 1 typical, 2 slow or low
PROCESS_BINS = {"tt": (1, 1), "ss": (2, 2), "ff": (0, 0), "sf": (2, 0), "fs": (0, 2)}
TEMP_BINS = {-40: 0, 27: 1, 85: 2}
# a short PRBS piece per code: edges after a long low, an isolated one, an isolated zero and
# a run of two, 40 ns with the idle bits (output_stage.SEGMENT takes 90 ns)
BITS = [1, 0, 1, 1, 0, 0]
CODE_PAIRS = [(a, b) for a in range(3) for b in range(3)]
# segments with P != N and V != D, for the check of the split into pull-up and pull-down codes
CHECK_SEGMENTS = [(0, 2, 0, 2), (2, 0, 2, 0), (1, 2, 0, 1), (2, 1, 1, 0)]
CHECK_POINT = ("tt", -40, 1.62, 1.1)
# readings that the present mapping takes, where the detectors were not simulated: P reads
# one bin slow at -40 C and one bin fast at 85 C, N one bin slow at 85 C at ff (the quoted
# whole-buffer readings: P2 N1 at tt, -40 C; P0 N1 at ff, 85 C)
P_DRIFT = {-40: 1, 27: 0, 85: -1}


# the harmful MIM pairings as kit corners, and run folders under build/sizing/cube_legs
for _name, _models in HARMFUL.values():
    kit.CORNERS[_name] = _models
output_stage.RUNS = RUNS


def point_name(process, temp, vdd, scale, harmful=False):
    return f"{process}{'_mim' if harmful else ''}_{temp:+d}C_vdd{vdd:g}_vio{scale:g}"


def register(process, temp, vdd, scale, harmful=False):
    """The point as a corner of output_stage's deck builder; returns its name."""
    name = point_name(process, temp, vdd, scale, harmful)
    corner = HARMFUL[process][0] if harmful else RESCAP[process]
    output_stage.CORNERS[name] = (corner, temp, vdd, scale)
    return name


# runs

KEPT = ["slew_rise_min_vns", "slew_rise_max_vns", "slew_fall_min_vns", "slew_fall_max_vns",
        "dout_rise_ns", "dout_fall_ns", "skew_ps", "jitter_pp_ps", "rise_jitter_pp_ps", "fall_jitter_pp_ps"]


def measure(wave, corner, nominal, segments):
    """Figures per segment as output_stage.run_case takes them, None for a segment it cannot read."""
    vdd, scale = output_stage.CORNERS[corner][2:]
    level = nominal * scale / 2
    bits = BITS
    span = (len(bits) + output_stage.IDLE_BITS) * output_stage.BIT_NS
    found = []
    for index, code in enumerate(segments):
        start = output_stage.START_NS + index * span
        try:
            figures = output_stage.linkmeas.jitter_figures(wave, bits, start, output_stage.BIT_NS,
                                                           first_bit=0, level=level)
            rise, fall = output_stage.dout_delays(wave, vdd, level, start, start + span)
        except output_stage.linkmeas.WaveError as error:
            found.append({"code": list(code), "error": str(error)})
            continue
        figures.update(dout_rise_ns=rise, dout_fall_ns=fall, skew_ps=(rise - fall) * 1e3)
        found.append({"code": list(code), **{name: figures[name] for name in KEPT}})
    return found


def run_point(point, nominal, segments, tag):
    """One cube point, one segment per code; figures per segment and CPU seconds, kept in the run folder."""
    corner = register(*point)
    folder = RUNS / tag / f"{corner}_{nominal}"
    saved = folder / "figures.json"
    if saved.exists():
        kept = json.loads(saved.read_text())
        if kept["segments"] == [list(code) for code in segments]:
            return kept
    cpu = output_stage.simulate(output_stage.deck(corner, nominal, segments, BITS), folder)
    return collect(folder, corner, nominal, segments, cpu)


def collect(folder, corner, nominal, segments, cpu):
    """Figures of a finished run, saved beside its deck; the wave file is dropped."""
    wave = output_stage.linkmeas.read_wave(folder / "wave.txt", ("time", "v(load0)", "v(dout)", "v(vio_board)"))
    wave["v(load)"] = wave["v(load0)"]
    kept = {"segments": [list(code) for code in segments], "cpu_s": cpu,
            "figures": measure(wave, corner, nominal, segments)}
    (folder / "figures.json").write_text(json.dumps(kept, indent=1))
    (folder / "wave.txt").unlink()
    print(f"  {corner} {nominal} V: {cpu:.0f} s", flush=True)
    return kept


def in_parallel(function, jobs):
    """At most WORKERS ngspice runs at once, each on one thread (kit's .spiceinit)."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, jobs))


def cube_points(subset=False):
    """Cube points as (process, temp, vdd, vddio scale, harmful MIM), most telling first.

    The subset keeps every temperature end against every supply end for tt, ss and ff, and
    sf and fs at the temperature ends, at 85 C with VDD and VDDIO low and at -40 C with both
    high: 28 of the 60 points of a range.
    """
    supplies = list(itertools.product(VDDS, SCALES))
    points = [(process, temp, vdd, scale, False) for temp in (85, -40) for process in ("ss", "ff", "tt")
              for vdd, scale in supplies]
    ends = [(85, 1.62, 0.9), (-40, 1.98, 1.1)]
    points += [(process, temp, vdd, scale, False) for process in ("sf", "fs") for temp, vdd, scale in ends]
    if not subset:
        points += [(process, temp, vdd, scale, False) for process in ("sf", "fs") for temp in (85, -40)
                   for vdd, scale in supplies if (temp, vdd, scale) not in ends]
        points += [(process, 27, vdd, scale, False) for process in PROCESSES for vdd, scale in supplies]
    return points


def sweep(points, nominals):
    """Every code pair at every point and range, and the check run of each range, in one pool.

    A run that ngspice stops is made once more with the segments in reverse order (tag
    retry); a point failing both is left out and listed.
    """
    jobs = [(point, nominal) for point in points for nominal in nominals]
    jobs += [("check", nominal) for nominal in nominals]

    def one(job):
        point, nominal = job
        if point == "check":
            try:
                return check(nominal)
            except RuntimeError as error:
                print(f"  check {nominal} V failed: {str(error).splitlines()[0]}", flush=True)
                return None
        kept = cube_run(point, nominal)
        if kept:
            return kept
        log = RUNS / "cube" / f"{point_name(*point)}_{nominal}" / "deck.log"
        stopped = log.exists() and "Timestep too small" in log.read_text()
        try:
            if not stopped:
                return run_point(point, nominal, cube_segments(), "cube")
        except RuntimeError:
            pass
        try:
            return run_point(point, nominal, cube_segments()[::-1], "retry")
        except RuntimeError as error:
            print(f"  {point_name(*point)} {nominal} V failed twice: {str(error).splitlines()[0]}", flush=True)
            return None
    return dict(zip(jobs, in_parallel(one, jobs)))


def cube_segments():
    return [(a, a, b, b) for a, b in CODE_PAIRS]


def cube_run(point, nominal):
    """The kept figures of a point, from the cube run or its retry, or None.

    A cube run that ngspice stopped keeps the segments its wave file covers, the others
    unread (its CPU time is not known and counts as 0).
    """
    for tag, segments in (("cube", cube_segments()), ("retry", cube_segments()[::-1])):
        folder = RUNS / tag / f"{point_name(*point)}_{nominal}"
        if (folder / "figures.json").exists():
            kept = json.loads((folder / "figures.json").read_text())
            if kept["segments"] == [list(code) for code in segments]:
                return kept
        log = folder / "deck.log"
        stopped = log.exists() and "Timestep too small" in log.read_text()
        if tag == "cube" and stopped and (folder / "wave.txt").exists():
            return collect(folder, register(*point), nominal, segments, 0.0)
    return None


def check(nominal):
    """Segments with P != N and V != D at one point, against the cube run there."""
    point = CHECK_POINT + (False,)
    return run_point(point, nominal, CHECK_SEGMENTS, "check")


# tables

class Point:
    """Slews and delays of one cube point and range, per rise code and per fall code.

    rise[(P, V)] and fall[(N, X)], X being D (1.8 V) or V (3.3 V), each as
    (slowest V/ns, fastest V/ns, DOUT delay ns, jitter pp ps), None for an unread segment.
    """

    def __init__(self, point, nominal, kept):
        self.point, self.nominal = point, nominal
        self.process, self.temp, self.vdd, self.scale, self.harmful = point
        self.rise, self.fall = {}, {}
        for f in kept["figures"]:
            p, n, v, d = f["code"]
            if "error" in f:
                self.rise.setdefault((p, v), None)
                self.fall.setdefault((n, d if nominal < 2.5 else v), None)
                continue
            self.rise[(p, v)] = (f["slew_rise_min_vns"], f["slew_rise_max_vns"], f["dout_rise_ns"],
                                 f["rise_jitter_pp_ps"])
            self.fall[(n, d if nominal < 2.5 else v)] = (f["slew_fall_min_vns"], f["slew_fall_max_vns"],
                                                         f["dout_fall_ns"], f["fall_jitter_pp_ps"])
        self.cpu = kept["cpu_s"]

    def bins(self):
        """(P bin, N bin, T bin, V bin, D bin) a sensor reads here, 0 fast or high, 2 slow or low."""
        pb, nb = PROCESS_BINS[self.process]
        return pb, nb, TEMP_BINS[self.temp], 2 if self.scale < 1 else 0, 2 if self.vdd < 1.8 else 0

    def label(self):
        return (f"{self.process}{'*' if self.harmful else ' '} {self.temp:+4d}C VDD {self.vdd:4.2f} "
                f"VDDIO {self.nominal * self.scale:4.2f}")

    def edges(self, code):
        """Rise and fall figures at a full code (P, N, V, D); None where a segment was not read."""
        p, n, v, d = code
        return self.rise.get((p, v)), self.fall.get((n, d if self.nominal < 2.5 else v))


BAD = (0.0, 99.0, 0.0, 0.0)


def figures(point, code):
    """Slowest and fastest slew, rise against fall (ps) and worst edge jitter at a code."""
    rise, fall = point.edges(code)
    rise, fall = rise or BAD, fall or BAD
    return min(rise[0], fall[0]), max(rise[1], fall[1]), (rise[2] - fall[2]) * 1e3, max(rise[3], fall[3])


def code_sets(nominal):
    """Every full code (P, N, V, D) of a range; D is not used by the 3.3 V parts and set to V there."""
    if nominal < 2.5:
        return list(itertools.product(range(3), repeat=4))
    return [(p, n, v, v) for p, n, v in itertools.product(range(3), repeat=3)]


# A table maps the sensor bins to a code. The separable form gives the pull-up codes from
# the P bin, the pull-down codes from the N bin, and the voltage code of the 3.3 V parts
# (which drives both sides) from neither, each also from T, V and D. The full form gives
# every code from every bin, which at the cube points is one free code per point.

def variables(points, nominal, form):
    """Table entries a group of points uses, with the options of each and each point's code."""
    names, options = [], []

    def entry(name, choices):
        if name not in names:
            names.append(name)
            options.append(choices)
        return names.index(name)

    pairs = CODE_PAIRS
    uses = []
    for index, point in enumerate(points):
        pb, nb, *_ = point.bins()
        key_p = f"{index}" if form == "full" else f"P{pb}"
        key_n = f"{index}" if form == "full" else f"N{nb}"
        if nominal < 2.5:
            uses.append(("pairs", entry("up" + key_p, pairs), entry("down" + key_n, pairs)))
        else:
            uses.append(("codes", entry("p" + key_p, [0, 1, 2]), entry("n" + key_n, [0, 1, 2]),
                         entry("v" + (f"{index}" if form == "full" else ""), [0, 1, 2])))
    return names, options, uses


def point_code(use, choice, options):
    if use[0] == "pairs":
        (p, v), (n, d) = options[use[1]][choice[use[1]]], options[use[2]][choice[use[2]]]
        return p, n, v, d
    p, n, v = (options[k][choice[k]] for k in use[1:])
    return p, n, v, v


def group_combos(points, nominal, form):
    """Every table assignment of one group, with its slowest and fastest slew and worst skew."""
    names, options, uses = variables(points, nominal, form)
    grids = np.indices([len(o) for o in options]).reshape(len(options), -1).T.astype(np.int16)
    low = np.full(len(grids), np.inf)
    high = np.zeros(len(grids))
    skew = np.zeros(len(grids))
    jitter = np.zeros(len(grids))
    # per point, a lookup over its own entries only
    for point, use in zip(points, uses):
        own = [k for k in use[1:]]
        own = list(dict.fromkeys(own))
        shape = [len(options[k]) for k in own]
        table = np.zeros(shape + [4])
        for local in itertools.product(*[range(n) for n in shape]):
            choice = dict(zip(own, local))
            lo, hi, sk, jit = figures(point, point_code(use, choice, options))
            table[local] = (lo, hi, abs(sk), jit)
        found = table[tuple(grids[:, k] for k in own)]
        low = np.minimum(low, found[:, 0])
        high = np.maximum(high, found[:, 1])
        skew = np.maximum(skew, found[:, 2])
        jitter = np.maximum(jitter, found[:, 3])
    return {"names": names, "options": options, "uses": uses, "grids": grids,
            "low": low, "high": high, "skew": skew, "jitter": jitter}


def best_table(groups, skew_limit=None):
    """The assignment per group with the smallest max over min slew inside the limits.

    For each candidate slowest slew L, each group takes the assignment whose slowest edge is
    at least L with the smallest fastest edge; the ratio is the largest of those over L. Ties
    go to the smallest edge jitter, then the smallest skew. Returns (ratio, low, high,
    choice index per group) or None.
    """
    masks = []
    for g in groups:
        ok = (g["low"] >= LIMITS[0]) & (g["high"] <= LIMITS[1])
        if skew_limit is not None:
            ok &= g["skew"] <= skew_limit
        masks.append(ok)
    if not all(m.any() for m in masks):
        return None
    # per group, the smallest fastest edge among assignments whose slowest edge is at least L
    candidates = np.unique(np.concatenate([g["low"][m] for g, m in zip(groups, masks)]))
    tops = np.zeros(len(candidates))
    for g, m in zip(groups, masks):
        order = np.argsort(g["low"][m])
        lows = g["low"][m][order]
        # suffix minimum of the fastest edge over assignments sorted by slowest edge
        suffix = np.minimum.accumulate(g["high"][m][order][::-1])[::-1]
        first = np.searchsorted(lows, candidates, side="left")
        top = np.full(len(candidates), np.inf)
        inside = first < len(lows)
        top[inside] = suffix[first[inside]]
        tops = np.maximum(tops, top)
    ratios = tops / candidates
    index = int(np.argmin(ratios))
    if not np.isfinite(ratios[index]):
        return None
    best = (float(ratios[index]), float(candidates[index]), float(tops[index]))
    ratio, floor, top = best
    picks = []
    for g, m in zip(groups, masks):
        usable = np.nonzero(m & (g["low"] >= floor) & (g["high"] <= top))[0]
        order = np.lexsort((g["skew"][usable], np.round(g["jitter"][usable])))
        picks.append(int(usable[order[0]]))
    return ratio, floor, top, picks


def group_key(point):
    _, _, t, v, d = point.bins()
    return t, v, d


def solve(points, nominal, form, skew_limit=None):
    """Best table of a form over the points of one range: (ratio, low, high, {point: code}, table)."""
    if form == "full":
        keyed = {(index,): [point] for index, point in enumerate(points)}
    else:
        keyed = {}
        for point in points:
            keyed.setdefault(group_key(point), []).append(point)
    keys = list(keyed)
    groups = [group_combos(keyed[key], nominal, form) for key in keys]
    found = best_table(groups, skew_limit)
    if found is None:
        return None
    ratio, low, high, picks = found
    codes, table = {}, {}
    for key, g, pick in zip(keys, groups, picks):
        choice = g["grids"][pick]
        for point, use in zip(keyed[key], g["uses"]):
            codes[point] = point_code(use, choice, g["options"])
        table[key] = {name: g["options"][k][choice[k]] for k, name in enumerate(g["names"])}
    return ratio, low, high, codes, table


def least_skew(points, nominal, form):
    """The smallest rise against fall limit (whole ps) under which a table keeps max/min within RATIO."""
    low, high = 0, 2000
    if solve(points, nominal, form, high) is None or solve(points, nominal, form, high)[0] > RATIO:
        return None
    while low < high:
        middle = (low + high) // 2
        found = solve(points, nominal, form, middle)
        if found is not None and found[0] <= RATIO:
            high = middle
        else:
            low = middle + 1
    return low, solve(points, nominal, form, low)


def lookup(table, nominal, bins):
    """Code of the separable table at sensor bins, None where the table has no such group."""
    pb, nb, t, v, d = bins
    entries = table.get((t, v, d))
    if entries is None:
        return None
    if nominal < 2.5:
        up, down = entries.get(f"upP{pb}"), entries.get(f"downN{nb}")
        if up is None or down is None:
            return None
        return up[0], down[0], up[1], down[1]
    p, n = entries.get(f"pP{pb}"), entries.get(f"nN{nb}")
    if p is None or n is None:
        return None
    return p, n, entries["v"], entries["v"]


def fill_neighbours(table, points, nominal):
    """Groups a one-bin misread reaches but no cube point reads (V or D nominal, T room when not run).

    Each is chosen as the assignment that keeps the points of its neighbour groups, read as
    this group, furthest inside 0.8-1.6 V/ns.
    """
    filled = dict(table)
    wanted = set()
    for point in points:
        bins = point.bins()
        for axis in (2, 3, 4):
            for step in (-1, 1):
                moved = list(bins)
                moved[axis] += step
                if 0 <= moved[axis] <= 2 and tuple(moved[2:]) not in table:
                    wanted.add(tuple(moved[2:]))
    for key in sorted(wanted):
        near = [p for p in points if sum(a != b for a, b in zip(p.bins()[2:], key)) == 1
                and all(abs(a - b) <= 1 for a, b in zip(p.bins()[2:], key))]
        g = group_combos(near, nominal, "separable")
        slack = np.minimum(g["low"] - LIMITS[0], LIMITS[1] - g["high"])
        pick = int(np.argmax(slack - 1e-4 * g["skew"]))
        filled[key] = {name: g["options"][k][g["grids"][pick][k]] for k, name in enumerate(g["names"])}
    return filled


def misreads(table, points, nominal):
    """Figures at every point with one sensor read one bin off: {sensor: [(point, bins, code, figures)]}."""
    found = {}
    for point in points:
        bins = point.bins()
        for axis, sensor in enumerate("PNTVD"):
            for step in (-1, 1):
                moved = list(bins)
                moved[axis] += step
                if not 0 <= moved[axis] <= 2:
                    continue
                code = lookup(table, nominal, tuple(moved))
                if code is None:
                    continue
                found.setdefault(sensor, []).append((point, tuple(moved), code, figures(point, code)))
    return found


def readings(point, drift):
    """Codes the present mapping takes (codes = readings), with or without the P and N temperature drift."""
    pb, nb, _, v, d = point.bins()
    if drift:
        pb = min(2, max(0, pb + P_DRIFT[point.temp]))
        if point.temp == 85 and point.process == "ff":
            nb = 1
    return pb, nb, v, d if point.nominal < 2.5 else v


# report

def code_text(code, nominal):
    p, n, v, d = code
    return f"P{p} N{n} V{v}" + (f" D{d}" if nominal < 2.5 else "")


def slew_tables(points, nominal):
    """Slowest-fastest slew per point at each code pair, rise then fall."""
    other = "D" if nominal < 2.5 else "V"
    lines = [f"{nominal} V range, 20-80% slew at the load (V/ns, slowest-fastest edge of the segment)",
             f"rise by pull-up code (P, V); fall by pull-down code (N, {other}); -- not read",
             f"{'point':34s}{'edge':5s}" + "".join(f"{a}{b:<9d}" for a, b in CODE_PAIRS)]
    for point in points:
        for name, found in (("rise", point.rise), ("fall", point.fall)):
            cells = []
            for pair in CODE_PAIRS:
                f = found.get(pair)
                cells.append(f"{f[0]:4.2f}-{f[1]:4.2f} " if f else "   --     ")
            lines.append(f"{point.label() if name == 'rise' else '':34s}{name:5s}" + "".join(cells))
    return lines


def delay_tables(points, nominal):
    other = "D" if nominal < 2.5 else "V"
    lines = [f"{nominal} V range, DOUT to load delay (ns), rise by (P, V) and fall by (N, {other})",
             f"{'point':34s}{'edge':5s}" + "".join(f"{a}{b:<6d}" for a, b in CODE_PAIRS)]
    for point in points:
        for name, found in (("rise", point.rise), ("fall", point.fall)):
            cells = [f"{found[p][2]:6.3f} " if found.get(p) else "   --  " for p in CODE_PAIRS]
            lines.append(f"{point.label() if name == 'rise' else '':34s}{name:5s}" + "".join(cells))
    return lines


def summary(points, codes, nominal, title):
    """Ratio, slowest and fastest points, and worst skew of one code per point."""
    rows = [(point, codes[point], figures(point, codes[point])) for point in points if codes.get(point)]
    low = min(rows, key=lambda r: r[2][0])
    high = max(rows, key=lambda r: r[2][1])
    skew = max(rows, key=lambda r: abs(r[2][2]))
    jitter = max(rows, key=lambda r: r[2][3])
    outside = [r for r in rows if r[2][0] < LIMITS[0] or r[2][1] > LIMITS[1]]
    return [f"{title}: max/min {high[2][1] / low[2][0]:.3f}, slews {low[2][0]:.3f} to {high[2][1]:.3f} V/ns, "
            f"{len(outside)} of {len(rows)} points outside {LIMITS[0]}-{LIMITS[1]}",
            f"  slowest {low[2][0]:.3f} at {low[0].label()} ({code_text(low[1], nominal)})",
            f"  fastest {high[2][1]:.3f} at {high[0].label()} ({code_text(high[1], nominal)})",
            f"  worst rise against fall {skew[2][2]:+.0f} ps at {skew[0].label()} ({code_text(skew[1], nominal)})",
            f"  worst edge jitter (one segment) {jitter[2][3]:.0f} ps at {jitter[0].label()}"]


def point_rows(points, codes, nominal):
    lines = [f"{'point':34s}{'code':16s}{'slowest':>8s}{'fastest':>8s}{'r-f ps':>7s}{'jit ps':>7s}"]
    for point in points:
        if codes.get(point):
            lo, hi, sk, jit = figures(point, codes[point])
            lines.append(f"{point.label():34s}{code_text(codes[point], nominal):16s}{lo:8.3f}{hi:8.3f}"
                         f"{sk:7.0f}{jit:7.0f}")
    return lines


def table_text(table, nominal):
    """The separable table, one row per (T, V, D) group."""
    names = {0: "cold", 1: "room", 2: "hot"}
    supply = {0: "high", 1: "nom", 2: "low"}
    lines = []
    if nominal < 2.5:
        lines.append(f"{'T':5s}{'VDDIO':6s}{'VDD':5s}  pull-up (P, V) by P bin fast/typ/slow   "
                     f"pull-down (N, D) by N bin fast/typ/slow")
    else:
        lines.append(f"{'T':5s}{'VDDIO':6s}{'VDD':5s}  P by P bin fast/typ/slow  N by N bin fast/typ/slow  V")
    for (t, v, d), entries in sorted(table.items()):
        head = f"{names[t]:5s}{supply[v]:6s}{supply[d]:5s}  "
        if nominal < 2.5:
            up = " ".join(f"{entries[f'upP{b}'][0]}{entries[f'upP{b}'][1]}" if f"upP{b}" in entries else "--"
                          for b in range(3))
            down = " ".join(f"{entries[f'downN{b}'][0]}{entries[f'downN{b}'][1]}" if f"downN{b}" in entries
                            else "--" for b in range(3))
            lines.append(head + f"{up:38s}{down}")
        else:
            p = " ".join(str(entries.get(f"pP{b}", "-")) for b in range(3))
            n = " ".join(str(entries.get(f"nN{b}", "-")) for b in range(3))
            lines.append(head + f"{p:26s}{n:27s}{entries['v']}")
    return lines


def misread_text(found, low, high):
    """Worst figures per misread sensor, with the slack they leave against 0.8-1.6 V/ns and the ratio."""
    lines = []
    for sensor, rows in found.items():
        slow = min(rows, key=lambda r: r[3][0])
        fast = max(rows, key=lambda r: r[3][1])
        skew = max(rows, key=lambda r: abs(r[3][2]))
        ratio = max(high, fast[3][1]) / min(low, slow[3][0])
        lines.append(f"  {sensor} one bin off ({len(rows)} cases): slowest {slow[3][0]:.3f} at {slow[0].label()}, "
                     f"fastest {fast[3][1]:.3f} at {fast[0].label()}; slack {slow[3][0] - LIMITS[0]:+.3f} / "
                     f"{LIMITS[1] - fast[3][1]:+.3f} V/ns; ratio with it {ratio:.3f}; "
                     f"worst r-f {skew[3][2]:+.0f} ps")
    return lines


def check_text(nominal, cube):
    """The split assumption: rise at (P, V) and fall at (N, D or V) with P != N and V != D, against P = N, V = D."""
    point = CHECK_POINT + (False,)
    folder = RUNS / "check" / f"{point_name(*point)}_{nominal}" / "figures.json"
    if not folder.exists() or (point, nominal) not in cube:
        return [f"check of the split into pull-up and pull-down codes: not run ({nominal} V)"]
    checked = Point(point, nominal, json.loads(folder.read_text()))
    base = cube[(point, nominal)]
    lines = [f"check at {base.label()}, {nominal} V range: segments with P != N and V != D against the cube run",
             f"{'code':16s}{'rise V/ns':>10s}{'cube':>7s}{'fall V/ns':>10s}{'cube':>7s}{'rise ns':>9s}{'cube':>7s}"
             f"{'fall ns':>9s}{'cube':>7s}"]
    worst = [0.0, 0.0]
    for code in CHECK_SEGMENTS:
        rise, fall = checked.edges(code)
        rise0, fall0 = base.edges(code)
        if not (rise and fall and rise0 and fall0):
            continue
        worst[0] = max(worst[0], abs(rise[0] / rise0[0] - 1), abs(fall[0] / fall0[0] - 1))
        worst[1] = max(worst[1], abs(rise[2] - rise0[2]) * 1e3, abs(fall[2] - fall0[2]) * 1e3)
        lines.append(f"{code_text(code, nominal):16s}{rise[0]:10.3f}{rise0[0]:7.3f}{fall[0]:10.3f}{fall0[0]:7.3f}"
                     f"{rise[2]:9.3f}{rise0[2]:7.3f}{fall[2]:9.3f}{fall0[2]:7.3f}")
    lines.append(f"  largest slew difference {worst[0] * 100:.1f}%, largest delay difference {worst[1]:.0f} ps")
    return lines


def mim_points(points, codes, count):
    """ss points with the slowest and ff points with the fastest edges under a table, count of each."""
    ss = sorted((p for p in points if p.process == "ss"), key=lambda p: figures(p, codes[p])[0])
    ff = sorted((p for p in points if p.process == "ff"), key=lambda p: -figures(p, codes[p])[1])
    return ss[:count] + ff[:count]


def analyse(points, nominal, cube, mim):
    """Text for one range: tables, the best tables of each form, misreads, harmful MIM, present mapping."""
    lines = [f"==== {nominal} V range, {len(points)} points", ""]
    lines += slew_tables(points, nominal) + [""] + delay_tables(points, nominal) + [""]
    # codes that keep both edges inside the limits, per point
    other = "D" if nominal < 2.5 else "V"
    lines.append(f"codes inside {LIMITS[0]}-{LIMITS[1]} V/ns per point: rise pairs (P, V), fall pairs (N, {other}), "
                 f"and full codes inside (of {len(code_sets(nominal))}) and also within {SKEW_PS} ps")
    for point in points:
        inside = [c for c in code_sets(nominal)
                  if LIMITS[0] <= figures(point, c)[0] and figures(point, c)[1] <= LIMITS[1]]
        good = [c for c in inside if abs(figures(point, c)[2]) <= SKEW_PS]
        rise, fall = (" ".join(f"{a}{b}" for (a, b), f in found.items()
                               if f and LIMITS[0] <= f[0] and f[1] <= LIMITS[1]) or "-"
                      for found in (point.rise, point.fall))
        lines.append(f"  {point.label():34s}rise {rise:27s}fall {fall:27s}{len(inside):3d}{len(good):4d}")
    lines.append("")
    solved = {}
    for form in ("full", "separable"):
        for limit in (None, SKEW_PS):
            found = solve(points, nominal, form, limit)
            name = f"{form} table" + (f", rise against fall within {limit} ps" if limit else "")
            solved[(form, limit)] = found
            if found is None:
                lines.append(f"{name}: none keeps every point inside {LIMITS[0]}-{LIMITS[1]} V/ns")
                continue
            lines += summary(points, found[3], nominal, f"{name}, best max/min {found[0]:.3f}")
        least = least_skew(points, nominal, form)
        solved[(form, "least")] = least
        if least is None:
            lines.append(f"{form} table: none keeps max/min within {RATIO} at any rise against fall")
            continue
        limit, found = least
        lines += summary(points, found[3], nominal, f"{form} table with the least rise against fall that keeps "
                         f"max/min within {RATIO} ({limit} ps), best max/min {found[0]:.3f}")
    lines.append("")
    # the chosen table: rise against fall within SKEW_PS if a table allows it, else as little as keeps RATIO
    chosen = solved[("separable", SKEW_PS)]
    if (chosen is None or chosen[0] > RATIO) and solved[("separable", "least")]:
        chosen = solved[("separable", "least")][1]
    if chosen is None:
        chosen = solved[("separable", None)]
    if chosen is None:
        lines.append("no separable table keeps every point inside the limits; misread and MIM not studied")
        return lines, None
    ratio, low, high, codes, table = chosen
    lines += ["chosen table (separable; codes 0 fast or high, 1 typical, 2 slow or low; bins likewise)"]
    lines += table_text(table, nominal) + [""]
    lines += point_rows(points, codes, nominal) + [""]
    filled = fill_neighbours(table, points, nominal)
    extra = {k: v for k, v in filled.items() if k not in table}
    if extra:
        lines += ["groups only a misread reaches (chosen for the neighbour points read as them)"]
        lines += table_text(extra, nominal)[1:] + [""]
    lines.append(f"one bin misread, chosen table (window {low:.3f} to {high:.3f} V/ns without misread)")
    lines += misread_text(misreads(filled, points, nominal), low, high) + [""]
    # harmful MIM pairing: ss with res/cap high, ff with res/cap low, at the chosen codes
    picked = mim_points(points, codes, mim)
    jobs = [((p.process, p.temp, p.vdd, p.scale, True), [codes[p]]) for p in picked]
    kept = in_parallel(lambda job: run_point(job[0], nominal, job[1], "mim"), jobs) if jobs else []
    lines.append("harmful MIM pairing (ss with res/cap high, ff with res/cap low) at the chosen codes")
    lines.append(f"{'point':34s}{'code':16s}{'slowest':>8s}{'fastest':>8s}{'r-f ps':>7s}  locked pairing")
    worst = [low, high]
    for (point_key, segments), base, k in zip(jobs, picked, kept):
        harmful = Point(point_key, nominal, k)
        lo, hi, sk, _ = figures(harmful, segments[0])
        lo0, hi0, sk0, _ = figures(base, segments[0])
        worst = [min(worst[0], lo), max(worst[1], hi)]
        lines.append(f"{harmful.label():34s}{code_text(segments[0], nominal):16s}{lo:8.3f}{hi:8.3f}{sk:7.0f}"
                     f"  {lo0:.3f} {hi0:.3f} {sk0:+.0f}")
    lines.append(f"  with them: slews {worst[0]:.3f} to {worst[1]:.3f} V/ns, slack {worst[0] - LIMITS[0]:+.3f} / "
                 f"{LIMITS[1] - worst[1]:+.3f} V/ns, max/min {worst[1] / worst[0]:.3f}")
    lines.append("")
    # present mapping, codes = readings, no T bin
    for drift, title in ((False, "present mapping, ideal readings (codes = bins)"),
                         (True, "present mapping, readings with the quoted P drift (P +1 bin at -40 C, -1 at 85 C; "
                                "N +1 at ff 85 C)")):
        present = {}
        for point in points:
            pb, nb, v, d = readings(point, drift)
            present[point] = (pb, nb, v, d)
        lines += summary(points, present, nominal, title)
    measured = {1.8: "fastest 1.543 V/ns (tt, -40 C, VDD 1.62, VDDIO 1.98, P2 N1 V0 D2), slowest 0.890 "
                     "(tt, 85 C, VDD 1.98, VDDIO 1.62): max/min 1.734",
                3.3: "fastest 1.567 V/ns (tt, -40 C, VDD 1.62, VDDIO 2.97), slowest 0.893 (ff, 85 C, VDD 1.62, "
                     "VDDIO 3.63, codes 0, 1, 0, 0): max/min 1.755"}
    lines.append(f"present mapping on the whole buffer (quoted, detectors acting): {measured[nominal]}")
    lines.append("")
    return lines, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--subset", action="store_true",
                        help="tt, ss and ff at the temperature ends against every supply end, sf and fs at the "
                             "temperature ends (56 runs instead of 120)")
    parser.add_argument("--range", type=float, action="append", dest="nominals", choices=NOMINALS)
    parser.add_argument("--mim", type=int, default=2, help="ss and ff points per range for the harmful MIM runs")
    parser.add_argument("--cached", action="store_true",
                        help="no new cube or check runs, tables from those already made (the harmful MIM runs "
                             "are still made; --mim 0 for none)")
    args = parser.parse_args(argv)
    nominals = args.nominals or NOMINALS
    wanted = cube_points(args.subset)
    if not args.cached:
        sweep(wanted, nominals)
    text = [f"culvert_outbuf, leg codes over the PVT cube (sizing/cube_legs.py), output stage alone",
            f"each point: {len(CODE_PAIRS)} segments of {BITS} at 5 ns with P = N and V = D; slews at the 5 pF "
            f"load; limits {LIMITS[0]}-{LIMITS[1]} V/ns, max/min {RATIO}, rise against fall {SKEW_PS} ps", ""]
    cpu, runs = 0.0, 0
    for nominal in nominals:
        cube = {}
        for point in wanted:
            kept = cube_run(point, nominal)
            if kept:
                cube[(point, nominal)] = Point(point, nominal, kept)
        points = [cube[(p, nominal)] for p in wanted if (p, nominal) in cube]
        missing = [point_name(*p) for p in wanted if (p, nominal) not in cube]
        if missing:
            text.append(f"{nominal} V range, not run: " + ", ".join(missing))
        if not points:
            continue
        text += check_text(nominal, cube) + [""]
        lines, _ = analyse(points, nominal, cube, args.mim)
        text += lines
    for path in RUNS.glob("*/*/figures.json"):
        cpu += json.loads(path.read_text())["cpu_s"]
        runs += 1
    text.append(f"runs kept under {RUNS.relative_to(kit.ROOT)}: {runs}, ngspice CPU {cpu / 60:.0f} min")
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "result.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
