"""Sizing of the VDDIO-domain detectors: power good, range divider and level strings."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

RUNS = kit.ROOT / "build" / "sizing" / "vddio_detectors"
POWER_GOOD = kit.ROOT / "spice" / "vddio_power_good.sp"

# corner, temperature, VDDIO scale
CORNERS = [("tt", 27, 1.0), ("ss_hot_low", 85, 0.9), ("ff_cold_high", -40, 1.1), ("sf", 27, 1.0), ("fs", 27, 1.0)]
TRIP_CORNERS = [("tt", 27), ("ss", -40), ("ff", 85), ("fs", -40), ("sf", 85)]
VDD_MIN = 1.62


def measures(output):
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}


# power good

def power_good_trip(corner, temp, vio, hold_length):
    """VDD rising and falling trips of PG_IO (slow triangle) and the VDDIO current with VDD up."""
    subckt = re.sub(r"(XMHOLD .* l=)\S+", rf"\g<1>{hold_length:g}", POWER_GOOD.read_text())
    deck = "power good trip\n" + kit.header(corner, temp) + subckt + f"""vio vio 0 pwl(0 0 20n {vio})
vdd vdd 0 pwl(0 0 100n 0 2100n 1.98 2600n 1.98 6600n 0)
xpg pgio pgcore vdd vio 0 vddio_power_good
cl pgio 0 200f
.control
tran 2n 8600n
meas tran rise find v(vdd) when v(pgio)={vio / 2} rise=1
meas tran fall find v(vdd) when v(pgio)={vio / 2} fall=1
meas tran idle avg i(vio) from=2400n to=2600n
.endc
.end
"""
    found = measures(kit.run(deck, RUNS / f"pg_{hold_length}_{corner}{temp}_{vio}"))
    return found.get("rise"), found.get("fall"), -found.get("idle", 0) * 1e9


def size_power_good():
    print("Power good: PG_IO trip against VDD (V) and VDDIO current with VDD up (nA)")
    chosen = None
    for hold_length in (4, 8, 12):
        worst = 0
        cells = []
        for corner, temp in TRIP_CORNERS:
            for vio in (1.62, 3.63):
                rise, fall, idle = power_good_trip(corner, temp, vio, hold_length)
                worst = max(worst, rise or 9)
                cells.append(f"{corner}{temp}/{vio}: {rise or 0:.2f} {fall or 0:.2f} {idle:.0f}")
        print(f"hold L = {hold_length:2d} um, worst rising trip {worst:.2f} V")
        for start in range(0, len(cells), 4):
            print("    " + " | ".join(cells[start:start + 4]))
        if chosen is None and worst <= VDD_MIN - 0.17:
            chosen = hold_length
    print(f"chosen: hold L = {chosen} um, the shortest with every rising trip 170 mV below VDD {VDD_MIN} V\n")


# range comparator

RANGE = kit.ROOT / "spice" / "vddio_range_detector.sp"
LEVEL_SHIFTER = kit.ROOT / "spice" / "level_shifter.sp"


def range_run(corner, temp, vdd, tail_length, slope_v_us, start=2.0, stop=3.2):
    """RANGE_3V3 against a VDDIO ramp: the VDDIO where it rises, and its supply currents at 3.63 V."""
    ramp_ns = (stop - start) / slope_v_us * 1e3
    subckts = RANGE.read_text().replace("l=4 nf=1", f"l={tail_length:g} nf=1") + LEVEL_SHIFTER.read_text()
    deck = "range comparator\n" + kit.header(corner, temp) + f".include {kit.CELLS}\n" + subckts + f"""
vdd vdd 0 pwl(0 0 20n {vdd})
vio vio 0 pwl(0 0 20n {start} 200n {start} {200 + ramp_ns}n {stop} {300 + ramp_ns}n {stop} {320 + ramp_ns}n 3.63)
vref vrefs 0 pwl(0 0 20n 1.2)
rref vrefs vref 500
voe oes 0 pwl(0 0 30n 0 30.1n {vdd})
vclk clks 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vramp ramps 0 pulse(0 {vdd} 50.3n 0.1n 0.1n 19.9n 40n)
xboe oes 0 0 vdd vdd oe sky130_fd_sc_hd__buf_2
xbclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbramp ramps 0 0 vdd vdd ramp sky130_fd_sc_hd__buf_2
xdut clk ramp oe vref vio range vdd vio 0 vddio_range_detector
.control
tran 0.5n {500 + ramp_ns}n
meas tran trip find v(vio) when v(range)={vdd / 2} rise=1 from=150n
meas tran tap_max max v(xdut.tap) from={400 + ramp_ns}n to={500 + ramp_ns}n
meas tran i_vio avg i(vio) from={400 + ramp_ns}n to={500 + ramp_ns}n
meas tran i_vdd avg i(vdd) from={400 + ramp_ns}n to={500 + ramp_ns}n
.endc
.end
"""
    found = measures(kit.run(deck, RUNS / f"range_{corner}{temp}_{vdd}_{tail_length}_{slope_v_us}"))
    return found.get("trip"), found.get("tap_max"), -found.get("i_vio", 0) * 1e6, -found.get("i_vdd", 0) * 1e6


def size_range_comparator():
    print("Range comparator: trip on a 0.05 V/us VDDIO ramp and on a 2 V/us ramp (V), "
          "tap at 3.63 V, VDDIO and VDD current at 3.63 V (uA)")
    points = [("tt", 27, 1.8), ("ss", 85, 1.62), ("ss", -40, 1.62), ("ff", -40, 1.98), ("ff", 85, 1.98),
              ("sf", 27, 1.8), ("fs", 27, 1.8)]
    for tail_length in (4, 8):
        print(f"tail and load 0.42/{tail_length} um")
        for corner, temp, vdd in points:
            slow, tap, i_vio, i_vdd = range_run(corner, temp, vdd, tail_length, 0.05)
            fast = range_run(corner, temp, vdd, tail_length, 2.0)[0]
            delay = (fast - slow) / 2.0 * 1e3 if fast and slow else float("nan")
            print(f"    {corner}{temp:+d} VDD {vdd}: trip {slow:.3f} V, {fast:.3f} V at 2 V/us "
                  f"({delay:.1f} ns late), tap {tap:.3f} V, {i_vio:.2f} uA VDDIO, {i_vdd:.2f} uA VDD")
    print()


# level detector strings

SHEET = 325.0                          # ohm/sq, res_high_po body, w = 1 um
HEAD = 345.8312 / (1 - 0.001 + 0.1558)  # contact head of one segment
# range: nominal VDDIO, segments above and below the tap, string resistance (ohm), tap ratio
# The ratios put the V set trips at 0.965 and 1.035 of nominal against the divider's V taps,
# with the comparators' kick included (detector bench at tt).
STRINGS = {"3.3 V": (3.3, 6, 3, 264e3, 0.27461), "1.8 V": (1.8, 3, 3, 180e3, 0.505)}


def segment_length(resistance):
    return (resistance - HEAD) * (1 - 0.001) / SHEET - 0.247


def string_lengths(above, below, total, ratio):
    return segment_length(total * (1 - ratio) / above), segment_length(total * ratio / below)


def string_lines(above, below, total, ratio):
    upper, lower = string_lengths(above, below, total, ratio)
    nodes = ["top"] + [f"n{i}" for i in range(1, above + below)] + ["0"]
    nodes[above] = "tap"
    return "\n".join(f"XR{i} {nodes[i]} {nodes[i + 1]} 0 sky130_fd_pr__res_high_po w=1 l={upper if i < above else lower:.2f}"
                     for i in range(above + below))


def string_run(corner, temp, vio, above, below, total, ratio, switch, tap_cap_ff):
    """String current and tap error at 28 ns after its switch closes, against the settled tap."""
    deck = "resistor string\n" + kit.header(corner, temp) + string_lines(above, below, total, ratio) + "\n"
    deck += kit.mos("sw", "top", "g", "vio", "vio", "pfet_g5v0d10v5", switch, 0.5, max(1, switch // 10)) + "\n"
    deck += f"""vio vio 0 {vio}
vg g 0 pwl(0 {vio} 10n {vio} 10.2n 0)
ct tap 0 {tap_cap_ff}f
.control
tran 0.05n 300n
meas tran early find v(tap) at=38n
meas tran final find v(tap) at=299n
meas tran current avg i(vio) from=200n to=300n
.endc
.end
"""
    found = measures(kit.run(deck, RUNS / f"string_{above + below}_{corner}{temp}"))
    return -found["current"] * 1e6, (found["early"] / found["final"] - 1) * 100, (found["final"] / (vio * ratio) - 1) * 100


def size_strings():
    print("Level strings: res_high_po, w = 1 um, tap load 100 fF (MIM, comparators, wire)")
    print("current (uA) / tap error 28 ns after enable (%) / settled tap against the drawn ratio (%)")
    for name, (nominal, above, below, total, ratio) in STRINGS.items():
        switch = 20 if nominal > 2.5 else 40
        upper, lower = string_lengths(above, below, total, ratio)
        cells = []
        for corner, temp, scale in CORNERS:
            current, early, final = string_run(corner, temp, nominal * scale, above, below, total, ratio, switch, 100)
            cells.append(f"{corner}: {current:.1f} / {early:+.2f} / {final:+.2f}")
        print(f"{name}: {above} x {upper:.2f} um above the tap, {below} x {lower:.2f} um below, switch {switch}/0.5 um")
        for start in range(0, len(cells), 3):
            print("    " + " | ".join(cells[start:start + 3]))
    print()


# tap select: candidate (nfet, pfet) pairs as model, W, L, and the corners where the tap is
# highest (1.0 V at the top of either range) against the core supply that gates the pair
TAP_GATES = {
    "standard 1/0.15 um": (("nfet_01v8", 1, 0.15), ("pfet_01v8", 1, 0.15)),
    "lvt 2/0.15 um and 2/0.35 um": (("nfet_01v8_lvt", 2, 0.15), ("pfet_01v8_lvt", 2, 0.35)),
}
TAP_CORNERS = [("tt", 27, 1.8), ("tt", -40, 1.62), ("ss", -40, 1.62), ("ss", -40, 1.98),
               ("ss", 85, 1.62), ("sf", -40, 1.62), ("ff", -40, 1.98), ("tt", 85, 1.98)]
TAP_V = 1.0


def tap_gate_resistance(corner, temp, vdd, gates):
    """Resistance of one transmission gate passing TAP_V, from 5 mV across it."""
    (nmodel, nw, nl), (pmodel, pw, pl) = gates
    deck = "tap select gate\n" + kit.header(corner, temp) + f"""vdd vdd 0 {vdd}
va a 0 {TAP_V}
vb b 0 {TAP_V - 0.005}
{kit.mos("n", "a", "vdd", "b", "0", nmodel, nw, nl)}
{kit.mos("p", "a", "0", "b", "vdd", pmodel, pw, pl)}
.control
op
let r_gate = 0.005 / i(vb)
print r_gate
.endc
.end
"""
    found = measures(kit.run(deck, RUNS / f"tapgate_{nmodel}_{corner}{temp}_{vdd}"))
    return found["r_gate"]


def size_tap_select():
    print(f"Tap select of the level detector, resistance passing {TAP_V} V (kohm)")
    for name, gates in TAP_GATES.items():
        cells = [f"{corner} {temp:+d} C VDD {vdd}: {tap_gate_resistance(corner, temp, vdd, gates) / 1e3:.1f}"
                 for corner, temp, vdd in TAP_CORNERS]
        print(f"  {name}")
        for start in range(0, len(cells), 4):
            print("    " + " | ".join(cells[start:start + 4]))
    print()


def main():
    size_power_good()
    size_range_comparator()
    size_strings()
    size_tap_select()


if __name__ == "__main__":
    main()
