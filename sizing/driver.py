"""Driver leg sizing: g5v0d10v5 current tables and slew at the load against width."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import output_stage  # noqa: E402

RUNS = kit.ROOT / "build" / "sizing" / "driver"
PACKAGE = kit.ROOT / "benches" / "package.sp"
CORNERS = [("tt", 27, 1.0), ("ss_hot_low", 85, 0.9), ("ff_cold_high", -40, 1.1),
           ("sf", 27, 1.0), ("fs", 27, 1.0)]
LENGTH = 0.5
TARGET_VNS = 1.13
LOAD_PF = 5.0


def current_table():
    """Drain current per um at VGS = VDDIO and VDS = VDDIO/2 (the middle of an edge)."""
    rows = []
    for corner, temp, scale in CORNERS:
        for nominal in (1.8, 3.3):
            vio = nominal * scale
            deck = kit.header(corner, temp)
            deck += kit.mos("n", "dn", "vio", "0", "0", "nfet_g5v0d10v5", 10, LENGTH) + "\n"
            deck += kit.mos("p", "dp", "0", "vio", "vio", "pfet_g5v0d10v5", 10, LENGTH) + "\n"
            deck += f"""vio vio 0 {vio}
vdn dn 0 {vio / 2}
vdp dp 0 {vio / 2}
.control
op
let n = -i(vdn)*1e5
let p = i(vdp)*1e5
echo "n_ua_um = $&n"
echo "p_ua_um = $&p"
.endc
.end
"""
            found = kit.values(kit.run(deck, RUNS / f"iv_{corner}_{nominal}"))
            rows.append((corner, nominal, vio, found["n_ua_um"], found["p_ua_um"]))
    return rows


def first_split(rows):
    """Leg widths per unit of the typical width, from the current table alone.

    A corner's code turns on legs 0..code of each group, and the edge rate goes with
    width times current, so each main corner gives one equation in the base width
    and the four steps of a side. In the 1.8 V range VDD equals VDDIO at these corners,
    so the nfet column also stands for the 1.8 V parts, whose GN swings to VDD.
    """
    current = {(corner, nominal): (n, p) for corner, nominal, vio, n, p in rows}
    found = {}
    for nominal in (1.8, 3.3):
        for side, column, groups in (("pull-up", 1, (0, 2)), ("pull-down", 0, (1, 2 if nominal > 2.5 else 3))):
            equations, wanted = [], []
            for corner in output_stage.MAIN:
                code = output_stage.CODES[corner]
                process, voltage = code[groups[0]], code[groups[1]]
                equations.append([1] + [1 if process >= k else 0 for k in (1, 2)]
                                 + [1 if voltage >= k else 0 for k in (1, 2)])
                wanted.append(current[("tt", nominal)][column] / current[(corner, nominal)][column])
            found[(nominal, side)] = np.linalg.solve(np.array(equations, float), wanted)
    return found


def edge_deck(corner, temp, vio, width, device, edge_ns=0.4):
    """One pull-down (or pull-up) of the given width through the package into the load."""
    if device == "n":
        mos = kit.mos("d", "pad", "g", "0", "0", "nfet_g5v0d10v5", width, LENGTH, nf=max(1, round(width / 10)))
        gate = f"vg g 0 pwl(0 0 1n 0 {1 + edge_ns}n {vio})"
        start = vio
        meas = f"""meas tran t80 when v(board)={0.8 * vio} fall=1
meas tran t20 when v(board)={0.2 * vio} fall=1"""
    else:
        mos = kit.mos("d", "pad", "g", "vio", "vio", "pfet_g5v0d10v5", width, LENGTH, nf=max(1, round(width / 10)))
        gate = f"vg g 0 pwl(0 {vio} 1n {vio} {1 + edge_ns}n 0)"
        start = 0
        meas = f"""meas tran t20 when v(board)={0.2 * vio} rise=1
meas tran t80 when v(board)={0.8 * vio} rise=1"""
    return kit.header(corner, temp) + f""".include {PACKAGE}
{mos}
vio vio 0 {vio}
{gate}
xpin pad board 0 package_signal
cload board 0 {LOAD_PF}p
.ic v(pad)={start} v(board)={start}
.control
tran 5p 40n uic
{meas}
let slew = {0.6 * vio}/abs(t80-t20)/1e9
echo "slew_vns = $&slew"
.endc
.end
"""


def slew_table(corner="tt", temp=27, scale=1.0):
    widths = {"n": [10, 20, 40, 80, 160], "p": [40, 80, 160, 320, 640]}
    table = {}
    for nominal in (1.8, 3.3):
        vio = nominal * scale
        for device, sweep in widths.items():
            points = []
            for width in sweep:
                found = kit.values(kit.run(edge_deck(corner, temp, vio, width, device),
                                           RUNS / f"edge_{corner}_{nominal}_{device}_{width}"))
                points.append((width, found["slew_vns"]))
            table[(nominal, device)] = points
    return table


def width_for(points, target):
    widths, slews = np.array(points).T
    return float(np.exp(np.interp(target, slews, np.log(widths))))


def main():
    print("g5v0d10v5, L = 0.5 um, VGS = VDDIO, VDS = VDDIO/2 (uA/um)")
    print(f"{'corner':14s}{'range':>6s}{'VDDIO':>7s}{'nfet':>9s}{'pfet':>9s}")
    rows = current_table()
    for corner, nominal, vio, n, p in rows:
        print(f"{corner:14s}{nominal:6.1f}{vio:7.2f}{n:9.1f}{p:9.1f}")

    print("\nFirst leg split, widths per unit of the typical width (base is group 0 of both groups)")
    print(f"{'range':>5s} {'side':10s}{'base':>7s}{'proc 1':>8s}{'proc 2':>8s}{'volt 1':>8s}{'volt 2':>8s}")
    for (nominal, side), steps in first_split(rows).items():
        print(f"{nominal:5.1f} {side:10s}" + "".join(f"{x:8.3f}" for x in steps))
    print("sizing/output_stage.py (split) then solves the same equations from simulated slews.")

    print(f"\nSlew at the load (V/ns), one device, 0.4 ns gate edge, {LOAD_PF} pF, tt 27 C")
    table = slew_table()
    for (nominal, device), points in table.items():
        cells = "  ".join(f"{w:g}um:{s:.3f}" for w, s in points)
        print(f"{nominal:.1f} V {device}fet  {cells}")

    print(f"\nWidth for {TARGET_VNS} V/ns at tt")
    for (nominal, device), points in table.items():
        print(f"{nominal:.1f} V {device}fet  {width_for(points, TARGET_VNS):.1f} um")


if __name__ == "__main__":
    main()
