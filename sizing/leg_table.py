#!/usr/bin/env python3
"""Leg table of the slew encoder: the codes that each set of detector readings turns into.

Inputs are the output stage's slews and delays at every code over the PVT cube
(sizing/cube_legs.py, build/sizing/cube_legs/cube) and the detector readings at the same
points (`make leg-table` runs the detector bench there). The table keeps every edge of a
range inside one window no wider than RATIO, and within it takes the codes with the least
rise against fall delay, the nearest to the readings where several come within SKEW_PS.
Readings of the five locked corners keep their own codes, as do readings met at no cube end.
In the 1.8 V range V keeps its reading, which costs nothing there, so that VSTAT shows the
VDDIO level read before and after a disable.
"""
import argparse
import itertools
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CUBE = ROOT / "build/sizing/cube_legs/cube"
OUTPUT = ROOT / "rtl/leg_table.svh"

RATIO = 1.55
LIMITS = (0.8, 1.6)
SKEW_PS = 60
# a P ramp this close to a tap pair may read the neighbouring code in the whole buffer
ALIAS_MV = 10
CORNERS = {"tt": "tt", "ss": "ss_hot_low", "ff": "ff_cold_high", "sf": "sf", "fs": "fs"}
# readings of the locked corners ss_hot_low and ff_cold_high; tt, sf and fs read V and D typical
LOCKED = {(2, 2, 2, 2), (0, 0, 0, 0)}


# inputs

def cube_points():
    """Slews (min, max) and DOUT delays by pull-up code (P, V) and pull-down code (N, D or V)."""
    points = []
    for folder in sorted(CUBE.iterdir()):
        match = re.fullmatch(r"(\w\w)_([+-]\d+)C_vdd([\d.]+)_vio([\d.]+)_([\d.]+)", folder.name)
        saved = folder / "figures.json"
        if not match or not saved.exists():
            continue
        rise, fall = {}, {}
        for figures in json.loads(saved.read_text())["figures"]:
            if "slew_rise_min_vns" not in figures or "slew_fall_min_vns" not in figures:
                continue
            strong, _, weak, _ = figures["code"]
            rise[strong, weak] = (figures["slew_rise_min_vns"], figures["slew_rise_max_vns"], figures["dout_rise_ns"])
            fall[strong, weak] = (figures["slew_fall_min_vns"], figures["slew_fall_max_vns"], figures["dout_fall_ns"])
        process, temp, vdd, scale, nominal = match.groups()
        points.append({"process": process, "temp": int(temp), "vdd": vdd, "scale": scale,
                       "nominal": nominal, "rise": rise, "fall": fall})
    if not points:
        raise SystemExit(f"leg_table: no cube runs under {CUBE}")
    return points


def read_levels(folder):
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", (folder / "run.log").read_text(), re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


def readings(runs, point):
    """Codes read, the P ramp's distance to its nearer tap pair (mV) and the code past that pair,
    or None where not run."""
    corner = CORNERS[point["process"]]
    name = (f"{corner}_temp_{float(point['temp'])}_vdd_{point['vdd']}_vddio_nom_{point['nominal']}"
            f"_vddio_scale_{point['scale']}")
    folder = runs / corner / "spec" / "detector" / name
    if not (folder / "post.log").exists():
        return None
    post = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "post.log").read_text(), re.M))
    codes = tuple(int(float(post[f"code_{group}"])) for group in "pnvd")
    levels = read_levels(folder)
    fast, slow = ((levels[f"{pair}_hi"] + levels[f"{pair}_lo"]) / 2 for pair in ("vph", "vpl"))
    ramp = levels["p_ramp"]
    # the two codes either side of the nearer pair; the comparator's hysteresis decides within it
    tap, sides = (fast, (0, 1)) if abs(ramp - fast) < abs(ramp - slow) else (slow, (1, 2))
    other = sum(sides) - codes[0] if codes[0] in sides else codes[0]
    return codes, abs(ramp - tap) * 1e3, other


# table

def codes_of(nominal):
    """Output codes (P, N, V, D); the 3.3 V range keeps D as read, since no leg uses it there."""
    for code in itertools.product(range(3), repeat=4):
        if nominal == "3.3" and code[3] != 0:
            continue
        yield code


def edges(point, code):
    """Slowest and fastest edge and rise against fall (ps) of a point at a code, or None."""
    p, n, v, d = code
    rise = point["rise"].get((p, v))
    fall = point["fall"].get((n, d if point["nominal"] == "1.8" else v))
    if rise is None or fall is None:
        return None
    return min(rise[0], fall[0]), max(rise[1], fall[1]), (rise[2] - fall[2]) * 1e3


def fits(members, code, low, high):
    found = [edges(point, code) for point in members]
    return None not in found and min(e[0] for e in found) >= low - 1e-9 and max(e[1] for e in found) <= high + 1e-9


def worst_skew(members, code):
    return max(abs(edges(point, code)[2]) for point in members)


def distance(code, reading):
    return sum(abs(a - b) for a, b in zip(code, reading))


def choose(groups, nominal, low):
    """Codes per reading inside [low, low * RATIO], or None if a reading has none."""
    high = min(LIMITS[1], low * RATIO)
    table = {}
    for reading, members in groups.items():
        allowed = [reading[:3] + ((reading[3],) if nominal == "1.8" else (0,))] if reading in LOCKED \
            else list(codes_of(nominal))
        options = [code for code in allowed if fits(members, code, low, high)
                   and (nominal != "1.8" or code[2] == reading[2])]
        if not options:
            return None
        least = min(worst_skew(members, code) for code in options)
        near = [code for code in options if worst_skew(members, code) <= max(least, SKEW_PS)]
        table[reading] = min(near, key=lambda code: (distance(code, reading), worst_skew(members, code)))
    return table


def build(points, nominal):
    groups = defaultdict(list)
    for point in points:
        codes, margin, other = point["read"]
        groups[codes].append(point)
        if margin < ALIAS_MV and other != codes[0]:
            groups[(other,) + codes[1:]].append(point)
    lows = sorted({e[0] for point in points for code in codes_of(nominal)
                   for e in [edges(point, code)] if e and e[0] >= LIMITS[0]})
    best = None
    for low in lows:
        table = choose(groups, nominal, low)
        if table is None:
            continue
        skew = max(worst_skew(groups[reading], code) for reading, code in table.items())
        if best is None or skew < best[0]:
            best = (skew, table)
    if best is None:
        raise SystemExit(f"leg_table: no table keeps the {nominal} V range within {RATIO}")
    return best[1], groups


# output

def report(table, groups, nominal):
    every = [edges(point, table[reading]) for reading, members in groups.items() for point in members]
    low, high = min(e[0] for e in every), max(e[1] for e in every)
    print(f"{nominal} V range: {len(groups)} readings, edges {low:.3f} to {high:.3f} V/ns, "
          f"max/min {high / low:.3f}, worst rise against fall {max(abs(e[2]) for e in every):.0f} ps")
    for reading in sorted(groups):
        members = "; ".join(f"{p['process']} {p['temp']:+d} C VDD {p['vdd']} VDDIO x{p['scale']} "
                            "%.2f-%.2f %+.0f ps" % edges(p, table[reading]) for p in groups[reading])
        print(f"  read {reading} -> {table[reading]}  {members}")


def svh(tables):
    lines = ["// Generated by sizing/leg_table.py from the cube runs of sizing/cube_legs.py; do not edit.",
             "// {range_1v8, readings P, N, V, D} to the codes P, N, V, D, two bits each",
             "function automatic logic [7:0] leg_codes(input logic range_1v8, input logic [7:0] readings);",
             "  case ({range_1v8, readings})"]
    for nominal, table in tables:
        for reading in sorted(table):
            code = table[reading]
            if nominal == "3.3":
                code = code[:3] + reading[3:]
            if code == reading:
                continue
            key = "_".join(f"{value:02b}" for value in reading)
            value = "_".join(f"{c:02b}" for c in code)
            lines.append(f"    9'b{int(nominal == '1.8')}_{key}: leg_codes = 8'b{value};")
    lines += ["    default: leg_codes = readings;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", type=Path, help="signoff sim --out folders of the detector bench, one a corner")
    parser.add_argument("--write", action="store_true", help=f"write {OUTPUT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    points = cube_points()
    for point in points:
        point["read"] = readings(args.readings, point)
    missing = [f"{p['process']} {p['temp']:+d} C VDD {p['vdd']} VDDIO x{p['scale']} {p['nominal']} V"
               for p in points if p["read"] is None]
    if missing:
        raise SystemExit("leg_table: no detector run at " + "; ".join(missing))
    tables = []
    for nominal in ("1.8", "3.3"):
        table, groups = build([p for p in points if p["nominal"] == nominal], nominal)
        report(table, groups, nominal)
        tables.append((nominal, table))
    if args.write:
        OUTPUT.write_text(svh(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
