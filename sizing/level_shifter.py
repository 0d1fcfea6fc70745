"""Level shifter sizing: contention table, delay grid and the delays of spice/level_shifter.sp."""
import itertools
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

RUNS = kit.ROOT / "build" / "sizing" / "level_shifter"
SPICE = kit.ROOT / "spice" / "level_shifter.sp"

# corner, temperature, VDD, VDDIO
# The shifter times only the 3.3 V parts; at VDDIO 1.62 V it must still switch (enables).
SLOW = ("ss_hot_low", 85, 1.62, 2.97)
FAST = ("ff_cold_high", -40, 1.98, 3.63)
CONTENTION = [("fs", -40, 1.62, 3.63), ("fs", 85, 1.62, 3.63), ("ss_hot_low", 85, 1.62, 1.62)]
REPORT = [("tt", 27, 1.8, 3.3), ("ss_hot_low", 85, 1.62, 2.97), ("ff_cold_high", -40, 1.98, 3.63),
          ("ss_hot_low", 85, 1.62, 1.62)]
# The committed point is not the best of the standalone grid. In the output stage, with the
# predriver's own final stage and gate resistors, the standalone best (8, 1, 4, 8) left the
# 3.3 V rise 36 to 110 ps ahead of the fall over the five corners, and (8, 1.5, 4, 12) left
# it 2 to 34 ps behind (sizing/output_stage.py, corners).
COMMITTED = (8, 1.5, 4, 12)


def measures(output):
    """Measure lines (name = value, with or without trig/targ)."""
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}


def current_table():
    """uA/um of nfet_g5v0d10v5 at VGS = VDD and pfet_g5v0d10v5 at VSG = VDDIO, L = 0.5, VDS = 1 V."""
    rows = []
    for corner, temp in [("tt", 27), ("ss", 85), ("fs", -40), ("fs", 85), ("ff", -40)]:
        deck = "current table\n" + kit.header(corner, temp)
        deck += kit.mos("n", "dn", "gn", "0", "0", "nfet_g5v0d10v5", 1, 0.5) + "\n"
        deck += kit.mos("p", "dp", "0", "vio", "vio", "pfet_g5v0d10v5", 1, 0.5) + "\n"
        deck += "vdn dn 0 1\nvgn gn 0 1.62\nvio vio 0 3.63\nvdp dp 0 0\n.control\n"
        for vg in (1.62, 1.98):
            deck += f"alter vgn dc={vg}\nop\nlet i = -i(vdn)*1e6\necho \"n{int(vg * 100)} = $&i\"\n"
        for vio in (1.62, 3.63):
            deck += f"alter vio dc={vio}\nalter vdp dc={vio - 1}\nop\nlet i = i(vdp)*1e6\necho \"p{int(vio * 100)} = $&i\"\n"
        deck += ".endc\n.end\n"
        found = kit.values(kit.run(deck, RUNS / f"iv_{corner}_{temp}"))
        rows.append((corner, temp, found))
    return rows


def candidate(wn, wp, wpo, wno, winv=4.0):
    """The topology of spice/level_shifter.sp with free widths."""
    m = kit.mos
    lines = [".subckt level_shifter IN OUT OUTB VDD VDDIO VSS",
             m("IP", "INB", "IN", "VDD", "VDD", "pfet_01v8", winv, 0.15),
             m("IN", "INB", "IN", "VSS", "VSS", "nfet_01v8", winv / 2, 0.15),
             m("N1", "X", "IN", "VSS", "VSS", "nfet_g5v0d10v5", wn, 0.5),
             m("N2", "Y", "INB", "VSS", "VSS", "nfet_g5v0d10v5", wn, 0.5),
             m("P1", "X", "Y", "VDDIO", "VDDIO", "pfet_g5v0d10v5", wp, 0.5),
             m("P2", "Y", "X", "VDDIO", "VDDIO", "pfet_g5v0d10v5", wp, 0.5)]
    for out, node, core in (("OUT", "X", "INB"), ("OUTB", "Y", "IN")):
        lines += [m(f"P{out}", out, node, "VDDIO", "VDDIO", "pfet_g5v0d10v5", wpo, 0.5),
                  m(f"X{out}", out, core, "VSS", "VSS", "nfet_g5v0d10v5", wno, 0.5)]
    return "\n".join(lines) + "\n.ends\n"


def bench(corner, temp, vdd, vio, subckt):
    """IN through a kit buffer, 20 fF and a 6/3 um final stage on each output."""
    deck = "level shifter delay\n" + kit.header(corner, temp) + f".include {kit.CELLS}\n" + subckt
    load = ""
    for out in ("out", "outb"):
        load += f"c{out} {out} 0 20f\n"
        load += kit.mos(f"fp{out}", f"f{out}", out, "vio", "vio", "pfet_g5v0d10v5", 6, 0.5) + "\n"
        load += kit.mos(f"fn{out}", f"f{out}", out, "0", "0", "nfet_g5v0d10v5", 3, 0.5) + "\n"
        load += f"cf{out} f{out} 0 100f\n"
    half, halfio = vdd / 2, vio / 2
    deck += f"""vdd vdd 0 {vdd}
vio vio 0 {vio}
va a 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
xb a 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
xls in out outb vdd vio 0 level_shifter
{load}.control
tran 5p 12n
meas tran out_rise trig v(in) val={half} rise=1 targ v(out) val={halfio} rise=1
meas tran out_fall trig v(in) val={half} fall=1 targ v(out) val={halfio} fall=1
meas tran outb_fall trig v(in) val={half} rise=1 targ v(outb) val={halfio} fall=1
meas tran outb_rise trig v(in) val={half} fall=1 targ v(outb) val={halfio} rise=1
meas tran out_high find v(out) at=6.5n
meas tran out_low find v(out) at=11.5n
.endc
.end
"""
    return deck


def delays(corner, temp, vdd, vio, subckt, tag):
    try:
        found = measures(kit.run(bench(corner, temp, vdd, vio, subckt), RUNS / tag))
    except RuntimeError:
        return None
    if found.get("out_high", 0) < 0.9 * vio or found.get("out_low", vio) > 0.1 * vio:
        return None
    return {k: found[k] * 1e12 for k in ("out_rise", "out_fall", "outb_rise", "outb_fall")}


def main():
    print("g5v0d10v5 current, L = 0.5 um (uA/um): nfet at VGS = VDD, pfet at VSG = VDDIO")
    print(f"{'corner':8s}{'temp':>6s}{'n 1.62':>9s}{'n 1.98':>9s}{'p 1.62':>9s}{'p 3.63':>9s}{'p3.63/n1.62':>13s}")
    worst = 0
    for corner, temp, found in current_table():
        ratio = found["p363"] / found["n162"]
        worst = max(worst, ratio)
        print(f"{corner:8s}{temp:6d}{found['n162']:9.1f}{found['n198']:9.1f}{found['p162']:9.1f}"
              f"{found['p363']:9.1f}{ratio:13.2f}")
    print(f"latch pull-down over load at least {worst:.1f} so it flips at VDDIO 3.63 V, VDD 1.62 V\n")

    # The predriver turns the pull-up on with OUTB rising and the pull-down on with OUT
    # falling, so those two edges must be fast and equal at both 3.3 V extremes.
    print("Turn-on edges (ps): OUTB rising and OUT falling at ss_hot_low 2.97 V and ff_cold_high 3.63 V; "
          "'-' fails to switch at a contention corner")
    print(f"{'wn':>4s}{'wp':>5s}{'wpo':>5s}{'wno':>5s}{'ss rise':>9s}{'ss fall':>9s}{'ff rise':>9s}{'ff fall':>9s}"
          f"{'worst':>7s}{'mismatch':>10s}")
    rows = []
    for index, (wn, wp, wpo, wno) in enumerate(itertools.product([6, 8], [1.0, 1.5], [2, 4, 8], [8, 12])):
        subckt = candidate(wn, wp, wpo, wno)
        ok = all(delays(c, t, vd, vi, subckt, f"grid_c{index}_{c}{t}_{vi}") for c, t, vd, vi in CONTENTION)
        slow = delays(*SLOW, subckt, f"grid_s{index}")
        fast = delays(*FAST, subckt, f"grid_f{index}")
        mark = "  committed" if (wn, wp, wpo, wno) == COMMITTED else ""
        if not ok or slow is None or fast is None:
            print(f"{wn:4g}{wp:5g}{wpo:5g}{wno:5g}{'-':>9s}{mark}")
            continue
        worst = max(slow["outb_rise"], slow["out_fall"])
        mismatch = max(abs(slow["outb_rise"] - slow["out_fall"]), abs(fast["outb_rise"] - fast["out_fall"]))
        rows.append((worst + mismatch, worst, mismatch, (wn, wp, wpo, wno)))
        print(f"{wn:4g}{wp:5g}{wpo:5g}{wno:5g}{slow['outb_rise']:9.0f}{slow['out_fall']:9.0f}"
              f"{fast['outb_rise']:9.0f}{fast['out_fall']:9.0f}{worst:7.0f}{mismatch:10.0f}{mark}")
    best = min(rows)
    print(f"\nstandalone best, worst plus mismatch: latch pull-down {best[3][0]} um, load {best[3][1]} um, output PMOS "
          f"{best[3][2]} um, core pull-down {best[3][3]} um ({best[1]:.0f} ps, mismatch {best[2]:.0f} ps)\n")

    print(f"spice/level_shifter.sp, load 20 fF and a 6/3 um final stage (ps)")
    print(f"{'corner':12s}{'VDD':>6s}{'VDDIO':>7s}{'out_rise':>10s}{'out_fall':>10s}{'outb_rise':>11s}{'outb_fall':>11s}{'delay':>8s}")
    subckt = SPICE.read_text()
    for corner, temp, vdd, vio in REPORT:
        found = delays(corner, temp, vdd, vio, subckt, f"final_{corner}_{vio}")
        if found is None:
            print(f"{corner:12s}{vdd:6.2f}{vio:7.2f}  fails to switch")
            continue
        mean = sum(found.values()) / 4
        print(f"{corner:12s}{vdd:6.2f}{vio:7.2f}{found['out_rise']:10.0f}{found['out_fall']:10.0f}"
              f"{found['outb_rise']:11.0f}{found['outb_fall']:11.0f}{mean:8.0f}")


if __name__ == "__main__":
    main()
