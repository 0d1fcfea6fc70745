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

def string_lines(count, tap, width, length=0.35):
    nodes = ["top"] + [f"n{i}" for i in range(1, count)] + ["0"]
    nodes[count - tap] = "tap"
    fingers = max(1, round(width / 10))
    return "\n".join(kit.mos(f"d{i}", nodes[i + 1], nodes[i + 1], nodes[i], nodes[i], "pfet_01v8_lvt",
                             width, length, fingers) for i in range(count))


def string_run(corner, temp, vio, count, tap, width, switch, tap_cap_ff=310):
    """String current and tap error at 28 ns after its switch closes, against the settled tap."""
    deck = "diode string\n" + kit.header(corner, temp) + string_lines(count, tap, width) + "\n"
    deck += kit.mos("sw", "top", "g", "vio", "vio", "pfet_g5v0d10v5", switch, 0.5, max(1, switch // 10)) + "\n"
    deck += f"""vio vio 0 {vio}
vg g 0 pwl(0 {vio} 10n {vio} 10.2n 0)
ct tap 0 {tap_cap_ff}f
.control
tran 0.05n 600n
meas tran early find v(tap) at=38n
meas tran final find v(tap) at=599n
meas tran current avg i(vio) from=500n to=600n
.endc
.end
"""
    found = measures(kit.run(deck, RUNS / f"string_{count}_{width}_{corner}"))
    ideal = vio * tap / count
    return -found["current"] * 1e6, (found["early"] / found["final"] - 1) * 100, (found["final"] / ideal - 1) * 100


def size_strings():
    print("Level strings: pfet_01v8_lvt diodes, L = 0.35 um, tap load 310 fF (MIM, comparators, wire)")
    print("current (uA) / tap error 28 ns after enable (%) / settled tap against the ideal ratio (%)")
    for count, tap, nominal, switch, widths in ((11, 3, 3.3, 20, (20, 40, 70)), (4, 2, 1.8, 40, (1, 2, 5))):
        chosen = None
        for width in widths:
            cells = []
            ok = True
            for corner, temp, scale in CORNERS:
                current, early, final = string_run(corner, temp, nominal * scale, count, tap, width, switch)
                cells.append(f"{corner}: {current:.1f} / {early:+.2f} / {final:+.2f}")
                if corner == "tt":
                    ok &= current <= 15 and abs(early) <= 1
                if corner == "ff_cold_high":
                    ok &= current >= 1 and abs(early) <= 1
            print(f"{count} x {width:g}/0.35 um, switch {switch}/0.5 um: " + " | ".join(cells))
            if ok and chosen is None:
                chosen = width
        print(f"chosen for the {nominal} V range: {chosen} um, the narrowest settled within 1% at tt "
              f"and ff_cold_high with at least 1 uA and at most 15 uA\n")


def main():
    size_power_good()
    size_range_comparator()
    size_strings()


if __name__ == "__main__":
    main()
