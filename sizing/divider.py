#!/usr/bin/env python3
"""Detector thresholds from the ramp corner sweep, and the threshold_divider string that makes them."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "sizing" / "divider"
VREF = 1.2
TOTAL = 92e3          # ohm, about 13 uA from VREF
WIDTH = 1.0           # um of res_high_po
SHEET = 325.0         # ohm/sq, res_high_po body
HEAD = 345.8312 / (WIDTH - 0.001 + 0.1558)   # contact head of one segment
# The top segment is shortened to absorb the top switch and the 500 ohm VREF source, found by the tt check run.
TOP_TRIM = 7.1

# corner, temperature, VDD: the first five set the thresholds, the rest show the temperature slope
SWEEP = [("tt", 27, 1.8), ("ss_hot_low", 85, 1.62), ("ff_cold_high", -40, 1.98),
         ("sf", 27, 1.8), ("fs", 27, 1.8), ("ss", -40, 1.8), ("ss", 85, 1.8), ("ff", -40, 1.8), ("ff", 85, 1.8)]
EXTREMES = {"slow": "ss_hot_low", "fast": "ff_cold_high"}

# hysteresis of each pair (V); P and N read ramps from VREF, so it only has to cover noise and kick
HYSTERESIS = {"P": 0.008, "N": 0.008}
CLEARANCE = 0.2       # extreme corners clear of the gap by this share of it
# N has margin to spare, so its fast threshold moves up to leave a res_high_po segment above TPL0
NUDGE = {"NL": 0.010}
VDDIO_TAPS = {"TVH0": 0.9572, "TVH1": 0.9492, "TVL0": 0.9025, "TVL1": 0.8945}
PORTS = ["TPH0", "TPH1", "TPL0", "TPL1", "TNH0", "TNH1", "TNL0", "TNL1", "TVH0", "TVH1", "TVL0", "TVL1"]
# the bench's last decision
DECISION = 280e-9
CELLS = ["p_corner_detector", "n_corner_detector"]
# folder of the extracted detector netlists, or None for the schematics
LAYOUT = None


def buffer_cell():
    match = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", kit.CELLS.read_text(), re.M | re.S)
    return match.group(0)


def detectors(mims=None, loads=None, extra=0.0):
    """Both detector netlists, extracted from the layout when LAYOUT names their folder.

    mims maps a ramp net (PRAMP, NRAMP) to the side of its MIM in um, for the ramp capacitor sweep,
    and extra (F) is added on each of the nets in loads, for the wiring margin of the reset timing.
    """
    text = "".join((LAYOUT / f"{cell}.spice").read_text() if LAYOUT else (kit.ROOT / "spice" / f"{cell}.sp").read_text()
                   for cell in CELLS)
    for net, side in (mims or {}).items():
        text, count = re.subn(rf"^(X\S+ {net} VSS sky130_fd_pr__cap_mim_m3_1) .*$", rf"\1 w={side:g} l={side:g}",
                              text, flags=re.M | re.I)
        if count != 1:
            raise RuntimeError(f"no MIM on {net} in the detector netlists")
    if loads and extra:
        cells = re.split(r"(?im)^(?=\.ends)", text)
        for index, body in enumerate(cells[:-1]):
            present = {word.lower() for word in body.split()}
            added = "".join(f"Cload_{net} {net} VSS {extra:g}\n" for net in loads if net.lower() in present)
            cells[index] = body + added
        text = "".join(cells)
    return text


def detector_deck(corner, temp, vdd, shifts=None, mims=None, duty=0.5, probe="", loads=None, extra=0.0):
    """Both detectors on the drawn divider, timed as in the detector bench.

    Each comparator's two taps are tied together and moved by a series source, so there is no
    hysteresis and the drawn divider takes every kick as it will in the bench. probe is control
    text that runs after the transient.
    """
    shift = {name: (shifts or {}).get(name, 0.0) for name in ("PH", "PL", "NH", "NL")}
    high = duty * 20
    return (f"detectors {corner}\n" + kit.header(corner, temp) + buffer_cell() + detectors(mims, loads, extra) + f"""
.include {kit.ROOT}/spice/clocked_comparator.sp
.include {kit.ROOT}/spice/threshold_divider.sp
Vdd vdd 0 pwl(0 0 20n {vdd})
Vr vr 0 pwl(0 0 20n {VREF})
Rref vr vref 500
Voes oes 0 pwl(0 0 25n 0 25.1n {vdd})
Vclks clks 0 pulse(0 {vdd} 40n 0.1n 0.1n {high - 0.1:g}n 20n)
Vramps ramps 0 pulse(0 {vdd} {40 + high + 0.3:g}n 0.1n 0.1n 19.9n 40n)
Varms arms 0 pwl(0 0 {120 + high + 0.3:g}n 0 {120 + high + 0.4:g}n {vdd})
Xbclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbramp ramps 0 0 vdd vdd ramp sky130_fd_sc_hd__buf_2
Xboe oes 0 0 vdd vdd oe sky130_fd_sc_hd__buf_2
Xbarm arms 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
Xdiv vref oe tph0 tph1 tpl0 tpl1 tnh0 tnh1 tnl0 tnl1 tvh0 tvh1 tvl0 tvl1 0 threshold_divider
* the level detectors' comparators on the V taps
XCV1 tvh0 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCV2 tvh1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCV3 tvl0 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCV4 tvl1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Vsph sph tph0 {shift["PH"]}
Vspl spl tpl0 {shift["PL"]}
Vsnh snh tnh0 {shift["NH"]}
Vsnl snl tnl0 {shift["NL"]}
XP clk ramp arm vref sph sph spl spl pf ps vdd 0 p_corner_detector
XN clk ramp arm vref snh snh snl snl nf ns vdd 0 n_corner_detector
.control
tran {"20p" if probe else "100p"} {DECISION * 1e9 + 6:g}n 0 {"0.05n" if probe else "1n"}
{probe}
meas tran p_ramp find v(xp.pramp) at={DECISION}
meas tran n_ramp find v(xn.nramp) at={DECISION}
meas tran p_start find v(xp.pramp) at={DECISION - 30e-9}
meas tran n_start find v(xn.nramp) at={DECISION - 30e-9}
meas tran vref_current avg i(vr) from={DECISION - 40e-9} to={DECISION}
let vref_ua = -vref_current * 1e6
print vref_ua
{chr(10).join(f"meas tran tap_{p} find v({p}) at={DECISION}" for p in ("tph0", "tph1", "tpl0", "tpl1", "tnh0", "tnh1", "tnl0", "tnl1"))}
meas tran flag_ph find v(pf) at={DECISION + 5e-9}
meas tran flag_pl find v(ps) at={DECISION + 5e-9}
meas tran flag_nh find v(ns) at={DECISION + 5e-9}
meas tran flag_nl find v(nf) at={DECISION + 5e-9}
.endc
.end
""")


def ramp(point):
    corner, temp, vdd = point
    return point, kit.values(kit.run(detector_deck(corner, temp, vdd), OUT / f"ramp_{corner}_{temp}"))


def trip_offsets(corner, temp, vdd, steps=9, span=0.096):
    """Tap minus ramp at which each comparator's reading changes, by bisection on all four at once.

    Each comparator's taps are moved by a series source, so the drawn divider and both detectors
    kick each other as they will in the bench. A comparator reads its ramp against its tap minus this.
    """
    low = {name: -span for name in ("PH", "PL", "NH", "NL")}
    high = {name: span for name in low}
    # flag set when the ramp reads above the tap: P fast, N slow; below: P slow, N fast
    above = {"PH": True, "PL": False, "NH": True, "NL": False}
    ramp_key = {"PH": "p_ramp", "PL": "p_ramp", "NH": "n_ramp", "NL": "n_ramp"}
    # unshifted tap that each comparator reads in this deck
    tap_key = {"PH": "tap_tph0", "PL": "tap_tpl0", "NH": "tap_tnh0", "NL": "tap_tnl0"}
    base = ramp((corner, temp, vdd))[1]
    start = {name: base[tap_key[name]] - base[ramp_key[name]] for name in low}
    for step in range(steps):
        middle = {name: (low[name] + high[name]) / 2 for name in low}
        shifts = {name: middle[name] - start[name] for name in low}
        values = kit.values(kit.run(detector_deck(corner, temp, vdd, shifts), OUT / f"trip_{corner}_{step}"))
        for name in low:
            if (values[f"flag_{name.lower()}"] > vdd / 2) == above[name]:
                low[name] = middle[name]
            else:
                high[name] = middle[name]
    return {name: (low[name] + high[name]) / 2 for name in low}


def place(typical, slow, fast, hysteresis):
    """Centres of the fast and slow thresholds for a ramp that rises with speed.

    Typical sits midway between the two entering taps, as far from each as the clearance rule
    at the nearer extreme allows.
    """
    reach = min(typical - slow, fast - typical)
    if reach <= 0:
        raise ValueError(f"extremes {slow:.3f} and {fast:.3f} do not straddle typical {typical:.3f}")
    half = (reach + CLEARANCE * hysteresis) / (1 + 2 * CLEARANCE)
    return typical + half - hysteresis / 2, typical - half + hysteresis / 2


def thresholds(ramps):
    """Tap centres and hysteresis: P reads fast above PH, N reads fast below NL."""
    value = {point[0]: ramps[point] for point in SWEEP[:5]}
    found = {}
    p_fast, p_slow = place(value["tt"]["p_ramp"], value[EXTREMES["slow"]]["p_ramp"],
                           value[EXTREMES["fast"]]["p_ramp"], HYSTERESIS["P"])
    found["PH"], found["PL"] = p_fast, p_slow
    # the N ramp falls further for a faster part, so place it mirrored
    n_fast, n_slow = place(-value["tt"]["n_ramp"], -value[EXTREMES["slow"]]["n_ramp"],
                           -value[EXTREMES["fast"]]["n_ramp"], HYSTERESIS["N"])
    found["NL"], found["NH"] = -n_fast, -n_slow
    for name, shift in NUDGE.items():
        found[name] += shift
    return found


def taps(centres):
    found = dict(VDDIO_TAPS)
    for name, centre in centres.items():
        hysteresis = HYSTERESIS[name[0]]
        found[f"T{name}0"] = round(centre + hysteresis / 2, 4)
        found[f"T{name}1"] = round(centre - hysteresis / 2, 4)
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
    short = [order[i] for i, length in enumerate(lengths[:-1]) if length < 0.5]
    if short:
        raise ValueError(f"taps too close for a res_high_po segment above {', '.join(short)}")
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
    global LAYOUT
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", type=Path, default=kit.ROOT / "build" / "signoff" / "corner_detectors" / "netlists",
                        help="extracted detector netlists, from signoff's pex check on signoff/corner_detectors.toml")
    parser.add_argument("--schematic", action="store_true", help="use the drawn schematics instead")
    args = parser.parse_args()
    LAYOUT = None if args.schematic else args.layout
    if LAYOUT and not all((LAYOUT / f"{cell}.spice").is_file() for cell in CELLS):
        raise SystemExit(f"{LAYOUT}: no extracted detectors; run signoff/corner_detectors.toml --only drc,lvs,pex first")
    print(f"Detectors from {LAYOUT or 'the schematics'}")

    with ThreadPoolExecutor(2) as pool:
        ramps = dict(pool.map(ramp, SWEEP))
    print(f"Ramp at the decision (V) and VREF current over a reading (uA)")
    print(f"{'corner':14s}{'temp':>6s}{'P ramp':>9s}{'N ramp':>9s}{'P start':>9s}{'N start':>9s}{'VREF uA':>9s}")
    for point in SWEEP:
        found = ramps[point]
        print(f"{point[0]:14s}{point[1]:6d}{found['p_ramp']:9.3f}{found['n_ramp']:9.3f}"
              f"{found['p_start']:9.3f}{found['n_start']:9.3f}{found['vref_ua']:9.1f}")

    centres = thresholds(ramps)
    with ThreadPoolExecutor(2) as pool:
        offsets = dict(zip(SWEEP[:3], pool.map(lambda point: trip_offsets(*point), SWEEP[:3])))
    print()
    print("Comparator trip offset in place, tap minus ramp at the change of reading (mV)")
    print(f"{'corner':14s}" + "".join(f"{name:>8s}" for name in ("PH", "PL", "NH", "NL")))
    for point, found in offsets.items():
        print(f"{point[0]:14s}" + "".join(f"{1e3 * found[name]:8.1f}" for name in ("PH", "PL", "NH", "NL")))
    # the taps sit above the wanted thresholds by the tt trip offset
    shifted = {name: centre + offsets[SWEEP[0]][name] for name, centre in centres.items()}
    voltages = taps(shifted)
    value = {p[0]: ramps[p] for p in SWEEP[:5]}
    trip = {point[0]: offsets[point] for point in offsets}
    print()
    print("Margins (mV): tt against its entering taps, the others against the tap in use;")
    print("'tap' is ramp against tap as the bench prints it, 'read' takes off the comparator's trip offset")
    for side, key, fast_name, slow_name, rising in (("P", "p_ramp", "PH", "PL", True), ("N", "n_ramp", "NL", "NH", False)):
        sign = 1 if rising else -1
        h = HYSTERESIS[side]
        gap = abs(centres[fast_name] - centres[slow_name])
        print(f"{side}: thresholds {1e3 * centres[fast_name]:.1f} (fast) and {1e3 * centres[slow_name]:.1f} (slow) as read, "
              f"gap {1e3 * gap:.1f}, hysteresis {1e3 * h:.0f}")
        for corner in ("tt", "ss_hot_low", "ff_cold_high", "sf", "fs"):
            level = value[corner][key]
            offset = trip.get(corner, trip["tt"])
            fast_tap = voltages[f"T{fast_name}0"] if rising else voltages[f"T{fast_name}1"]
            slow_tap = voltages[f"T{slow_name}1"] if rising else voltages[f"T{slow_name}0"]
            # a reading is good with the ramp above its tap for P fast and N slow, and below it otherwise
            if corner == "tt":
                rows = [("fast", sign * (fast_tap - level), offset[fast_name], not rising),
                        ("slow", sign * (level - slow_tap), offset[slow_name], rising)]
            elif sign * (level - value["tt"][key]) < 0:
                held = voltages[f"T{slow_name}0"] if rising else voltages[f"T{slow_name}1"]
                rows = [("slow", sign * (held - level), offset[slow_name], not rising)]
            else:
                held = voltages[f"T{fast_name}1"] if rising else voltages[f"T{fast_name}0"]
                rows = [("fast", sign * (level - held), offset[fast_name], rising)]
            for reads, tap_margin, trip_offset, good_above in rows:
                read = tap_margin + trip_offset if good_above else tap_margin - trip_offset
                print(f"   {corner:14s} ramp {level:.4f} {reads:4s} tap {1e3 * tap_margin:6.1f}  read {1e3 * read:6.1f}"
                      f"  = {100 * read / gap:4.0f}% of gap")

    order, lengths = segments(voltages)
    print()
    print(f"String, res_high_po w={WIDTH:g}, {TOTAL / 1e3:.0f} kohm total")
    for index, length in enumerate(lengths):
        below = order[index] if index < len(order) else "VSS"
        print(f"  segment {index:2d} to {below:5s} {voltages.get(below, 0.0):7.4f} V  l = {length:6.2f} um")

    values = kit.values(kit.run(check_deck("tt"), OUT / "check_tt"))
    print()
    print("Simulated taps at tt (mV, error against target)")
    for name in PORTS:
        simulated = values[f"tap_{name.lower()}"]
        print(f"  {name:5s} {simulated * 1e3:7.1f} {1e3 * (simulated - voltages[name]):+5.1f}")
    print(f"  current {values['idiv']:.2f} uA")


if __name__ == "__main__":
    main()
