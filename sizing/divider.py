#!/usr/bin/env python3
"""Detector thresholds from the ramp corner sweep, and the threshold_divider string that makes them."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

OUT = kit.ROOT / "build" / "sizing" / "divider"
VREF = 1.2
TOTAL = 92e3          # ohm, about 13 uA from VREF
WIDTH = 1.0           # um of res_high_po
SHEET = 325.0         # ohm/sq, res_high_po body
HEAD = 345.8312 / (WIDTH - 0.001 + 0.1558)   # contact head of one segment
# The top segment is shortened to absorb the top switch and the 500 ohm VREF source, found by the tt check run.
TOP_TRIM = 7.1

# corner, temperature, VDD: the ramp at the decision sets every threshold
SWEEP = [("tt", 27, 1.8), ("ss_hot_low", 85, 1.62), ("ff_cold_high", -40, 1.98),
         ("sf", 27, 1.8), ("fs", 27, 1.8), ("ss", 27, 1.8), ("ff", 27, 1.8)]

# thresholds (V at VREF = 1.2 V) and hysteresis, chosen from the sweep below
THRESHOLDS = {"PH": (0.835, 0.022), "PL": (0.675, 0.018), "NH": (0.824, 0.022), "NL": (0.666, 0.018)}
VDDIO_TAPS = {"TVH0": 0.945, "TVH1": 0.933, "TVL0": 0.867, "TVL1": 0.855}
PORTS = ["TPH0", "TPH1", "TPL0", "TPL1", "TNH0", "TNH1", "TNL0", "TNL1", "TVH0", "TVH1", "TVL0", "TVL1"]


def ramp_deck(corner, temp, vdd):
    return (f"ramp sweep {corner}\n" + kit.header(corner, temp) + f"""
.include {kit.ROOT}/spice/clocked_comparator.sp
.include {kit.ROOT}/spice/p_corner_detector.sp
.include {kit.ROOT}/spice/n_corner_detector.sp
Vdd vdd 0 pwl(0 0 5n {vdd})
Vref vr 0 {VREF}
Rref vr vref 500
Cref vref 0 10p
Vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Vramp ramp 0 pulse(0 {vdd} 20.05n 0.1n 0.1n 19.9n 40n)
Voe oe 0 pwl(0 0 5n {vdd})
Vt th0 0 0.75
Rt th0 th 1k
XP clk ramp oe vref th th th th pf ps vdd 0 p_corner_detector
XN clk ramp oe vref th th th th nf ns vdd 0 n_corner_detector
.control
tran 20p 92n 0 50p
meas tran p_ramp find v(xp.pramp) at=90n
meas tran n_ramp find v(xn.nramp) at=90n
.endc
.end
""")


def ramp(point):
    corner, temp, vdd = point
    return point, kit.values(kit.run(ramp_deck(corner, temp, vdd), OUT / f"ramp_{corner}"))


def taps():
    found = dict(VDDIO_TAPS)
    for name, (center, hysteresis) in THRESHOLDS.items():
        found[f"T{name}0"] = center + hysteresis / 2
        found[f"T{name}1"] = center - hysteresis / 2
    return found


def segments(voltages):
    """Body lengths of the string from VREF down, one segment above each tap and one below the last."""
    order = sorted(voltages, key=voltages.get, reverse=True)
    levels = [VREF] + [voltages[name] for name in order] + [0.0]
    lengths = []
    for upper, lower in zip(levels, levels[1:]):
        resistance = TOTAL * (upper - lower) / VREF
        lengths.append((resistance - HEAD) * (WIDTH - 0.001) / SHEET - 0.247)
    lengths[0] -= TOP_TRIM
    return order, lengths


def check_deck(corner):
    return (f"divider check {corner}\n" + kit.header(corner, 27) + f"""
.include {kit.ROOT}/spice/threshold_divider.sp
Vref vr 0 {VREF}
Rref vr vref 500
Voe oe 0 1.8
X1 vref oe {' '.join(p.lower() for p in PORTS)} 0 threshold_divider
.control
op
{chr(10).join(f'let tap_{p.lower()} = v({p.lower()})' + chr(10) + f'print tap_{p.lower()}' for p in PORTS)}
let idiv = -i(vref)*1e6
print idiv
.endc
.end
""")


def main():
    with ThreadPoolExecutor(2) as pool:
        ramps = dict(pool.map(ramp, SWEEP))
    print("Ramp at the decision (V), second reading")
    print(f"{'corner':14s}{'P ramp':>9s}{'N ramp':>9s}")
    for point in SWEEP:
        print(f"{point[0]:14s}{ramps[point]['p_ramp']:9.3f}{ramps[point]['n_ramp']:9.3f}")

    print()
    print("Gaps and clearances (mV), extreme corners against the nearer tap")
    value = {p[0]: ramps[p] for p in SWEEP}
    for side, key in (("P", "p_ramp"), ("N", "n_ramp")):
        high, hh = THRESHOLDS[f"{side}H"]
        low, hl = THRESHOLDS[f"{side}L"]
        gap = high - low
        typical = value["tt"][key]
        print(f"{side}: gap {gap * 1e3:.0f}, tt {1e3 * (typical - (high + low) / 2):+.0f} from mid, "
              f"high tap {1e3 * (high + hh / 2):.0f}, low tap {1e3 * (low - hl / 2):.0f}")
        for corner in ("ss_hot_low", "ff_cold_high", "sf", "fs"):
            ramp_value = value[corner][key]
            if ramp_value > high:
                clear = ramp_value - (high + hh / 2)
            elif ramp_value < low:
                clear = (low - hl / 2) - ramp_value
            else:
                clear = float("nan")
            print(f"   {corner:14s} ramp {ramp_value:.3f}  clear {clear * 1e3:5.0f} mV = {100 * clear / gap:4.0f}% of gap")

    print()
    voltages = taps()
    order, lengths = segments(voltages)
    print(f"String, res_high_po w={WIDTH:g}, {TOTAL / 1e3:.0f} kohm total")
    for index, length in enumerate(lengths):
        below = order[index] if index < len(order) else "VSS"
        print(f"  segment {index:2d} to {below:5s} {voltages.get(below, 0.0):6.3f} V  l = {length:6.2f} um")

    values = kit.values(kit.run(check_deck("tt"), OUT / "check_tt"))
    print()
    print("Simulated taps at tt (mV, error against target)")
    for name in PORTS:
        simulated = values[f"tap_{name.lower()}"]
        print(f"  {name:5s} {simulated * 1e3:7.1f} {1e3 * (simulated - voltages[name]):+5.1f}")
    print(f"  current {values['idiv']:.2f} uA")


if __name__ == "__main__":
    main()
