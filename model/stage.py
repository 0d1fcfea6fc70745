"""Short block simulations of output_stage at one code: the detector reading, the static pad
current and capacitance, and the switching of each edge."""
import sys
from pathlib import Path

import numpy as np

from model import spice
from model.tables import Condition, StageTables, TableError

sys.path.insert(0, str(spice.ROOT / "tools"))
import detcodes  # noqa: E402
import linkmeas  # noqa: E402

# characterisation steps
VDDIO_STEP = 0.1  # V either side of the corner's VDDIO, twice the ripple's amplitude
VDD_STEP = 0.1
SWEEP_BEYOND = 0.4  # V past each rail, where the junctions clamp the ringing
SWEEP_RATE = 0.25  # V/ns
LOAD_PF = 5.0
SETTLE_NS = 60.0
EDGE_GAP_NS = 10.0
WINDOW_NS = (-0.5, 6.0)
STEP_PS = 2.0
EDGE_STEP_NS = 0.05


def deck_body(text):
    """The cards of a deck between its title line and .end, for spice.run to wrap."""
    cards = text.splitlines()[1:]
    while cards and not cards[-1].strip():
        cards.pop()
    if not cards or cards[-1].strip().lower() != ".end":
        raise spice.SimulationError("the deck does not end with .end")
    return "\n".join(cards[:-1])


def read_codes(env):
    """Run the detector bench's deck on the corner and return its codes and the range read."""
    body = deck_body((spice.ROOT / "benches/detector.sp").read_text())
    folder = spice.run("model_detector", body, env)
    levels = spice.read_figures(folder / "detector_flags.txt", ("vdd", "range_3v3") + detcodes.FLAGS)
    codes = detcodes.figures(levels)
    found = {group: codes[f"code_{group}"] for group in ("p", "n", "v", "d")}
    invalid = [group for group, value in found.items() if value == detcodes.INVALID]
    if invalid:
        raise spice.SimulationError(f"both flags set in {', '.join(invalid)}")
    return found, levels["range_3v3"] > levels["vdd"] / 2


def stat_nodes(codes):
    """Thermometer bits of each group as the encoder drives them: code 0 one leg, 2 all three."""
    nodes = []
    for group in "pnvd":
        level = codes[group]
        nodes += ["vdd", "vdd" if level >= 1 else "0", "vdd" if level >= 2 else "0"]
    return nodes


def instance(codes, range_1v8, pad):
    pins = ["dout"] + stat_nodes(codes) + ["vdd" if range_1v8 else "0", pad, "pg_core", "pg_io",
                                           "vdd", "vddio", "0"]
    return "XDUT " + " ".join(pins) + " output_stage"


def supplies(vddio, vdd):
    return "\n".join([
        f"Vvdd vdd 0 pwl(0 0 20n {vdd:.6g})",
        f"Vvio vddio 0 pwl(0 0 20n {vddio:.6g})",
    ])


def dout_source(times_ns):
    """DOUT from a core buffer, toggling at the given times (ns), low first."""
    points = ["0 0"]
    level = 0
    for time in times_ns:
        new = 1 - level
        points += [f"{time:.4f}n {{vdd_level*{level}}}", f"{time + 0.1:.4f}n {{vdd_level*{new}}}"]
        level = new
    return ("Vdsrc dsrc 0 pwl(" + " ".join(points) + ")\n"
            "XBD dsrc 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2")


def control(saves, stop_ns, step_ns, table, print_ns=0.01):
    """A transient to stop_ns at step_ns at most, writing the saved vectors to table."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"tran {print_ns}n {stop_ns:.4f}n 0 {step_ns}n",
        f"wrdata {table} {saves}",
        ".endc",
    ])


def package_load(pad, load_node="load"):
    """The benches' package fixture from pad to the 5 pF load."""
    return "\n".join([(spice.ROOT / "benches/package.sp").read_text(),
                      f"XPIN {pad} {load_node} 0 package_signal", f"Cload {load_node} 0 {LOAD_PF}p"])


def static_deck(codes, range_1v8, vddio, vdd):
    """Pad held by a source that sweeps up and down past both rails, DOUT low and then high."""
    low, high = -SWEEP_BEYOND, vddio + SWEEP_BEYOND
    sweep = (high - low) / SWEEP_RATE
    points = [(0.0, 0.0), (SETTLE_NS - 2, 0.0), (SETTLE_NS, low)]
    start_low = SETTLE_NS
    points += [(start_low + sweep, high), (start_low + 2 * sweep, low)]
    toggle = start_low + 2 * sweep + 2
    start_high = toggle + 8
    points += [(start_high, low), (start_high + sweep, high), (start_high + 2 * sweep, low)]
    stop = start_high + 2 * sweep
    pwl = " ".join(f"{time:.4f}n {value:.5g}" for time, value in points)
    windows = (start_low, start_high, sweep)
    body = "\n".join([
        f".param vdd_level={vdd:.6g}",
        supplies(vddio, vdd),
        dout_source([toggle]),
        f"Vpad pad 0 pwl({pwl})",
        instance(codes, range_1v8, "pad"),
        control("v(pad) i(vpad)", stop, 0.05, "static.txt", print_ns=0.05),
    ])
    return body, windows


def edge_deck(codes, range_1v8, vddio, vdd):
    """A rising and a falling edge into the package and the 5 pF load, with the pad current probed."""
    rise, fall = SETTLE_NS, SETTLE_NS + EDGE_GAP_NS
    stop = fall + EDGE_GAP_NS
    return "\n".join([
        f".param vdd_level={vdd:.6g}",
        supplies(vddio, vdd),
        dout_source([rise, fall]),
        instance(codes, range_1v8, "pad"),
        "Vprobe pad pin 0",
        package_load("pin"),
        control("v(pad) v(dout) i(vprobe)", stop, EDGE_STEP_NS, "edges.txt"),
    ])


def static_tables(wave, windows, vddio):
    """Static current out of the pad in each DOUT state, and the pad capacitance."""
    time = wave["time"] * 1e9
    pad = wave["v(pad)"]
    current = wave["i(vpad)"]
    grid = np.linspace(-SWEEP_BEYOND, vddio + SWEEP_BEYOND, 121)
    curves = []
    capacitance = []
    for start in windows[:2]:
        sweep = windows[2]
        up = (time > start + 0.2) & (time < start + sweep - 0.2)
        down = (time > start + sweep + 0.2) & (time < start + 2 * sweep - 0.2)
        rising = np.interp(grid, pad[up], current[up])
        order = np.argsort(pad[down])
        falling = np.interp(grid, pad[down][order], current[down][order])
        curves.append(0.5 * (rising + falling))
        # the pad source charges the stage's capacitance going up and discharges it going down
        inner = (grid > 0.2) & (grid < vddio - 0.2)
        capacitance.append(np.median((falling - rising)[inner]) / (2 * SWEEP_RATE * 1e9))
    return grid, curves[0], curves[1], float(np.mean(capacitance))


def switching(wave, vdd, grid, low, high, capacitance):
    """Switching state of each edge against time from DOUT's mid crossing.

    The load's current and the stage's own capacitance take what the static
    curves deliver, so K = (i + C dv/dt - I_low(v)) / (I_high(v) - I_low(v)),
    0 with DOUT low and 1 with DOUT high.
    """
    time = wave["time"]
    crossings, directions = linkmeas.crossings(time, wave["v(dout)"], vdd / 2)
    if list(directions) != [1, -1]:
        raise TableError(f"DOUT crosses mid-supply {crossings.size} times, not once up and once down")
    tau = np.arange(WINDOW_NS[0], WINDOW_NS[1], STEP_PS * 1e-3) * 1e-9
    coefficients = []
    for mid in crossings:
        pad = np.interp(mid + tau, time, wave["v(pad)"])
        load = np.interp(mid + tau, time, wave["i(vprobe)"])
        total = load + capacitance * np.gradient(pad, tau)
        i_low = np.interp(pad, grid, low)
        i_high = np.interp(pad, grid, high)
        coefficients.append((total - i_low) / (i_high - i_low))
    rise, fall = coefficients
    return tau, rise, fall


def characterise(env, codes, range_3v3):
    """Tables of the stage at the corner's supplies and one step either side of each."""
    vddio = env["vddio_nom"] * env["vddio_scale"]
    vdd = env["vdd"]
    range_1v8 = not range_3v3
    points = [(vddio, vdd), (vddio - VDDIO_STEP, vdd), (vddio + VDDIO_STEP, vdd),
              (vddio, vdd - VDD_STEP), (vddio, vdd + VDD_STEP)]
    conditions = []
    for number, (level_io, level_dd) in enumerate(points):
        body, windows = static_deck(codes, range_1v8, level_io, level_dd)
        folder = spice.run(f"model_static_{number}", body, env)
        static = spice.read_columns(folder / "static.txt", ("v(pad)", "i(vpad)"))
        (folder / "static.txt").rename(folder / f"model_static_{number}.txt")
        grid, low, high, capacitance = static_tables(static, windows, level_io)

        folder = spice.run(f"model_edges_{number}", edge_deck(codes, range_1v8, level_io, level_dd), env)
        edges = spice.read_columns(folder / "edges.txt", ("v(pad)", "v(dout)", "i(vprobe)"))
        (folder / "edges.txt").rename(folder / f"model_edges_{number}.txt")
        tau, rise, fall = switching(edges, level_dd, grid, low, high, capacitance)
        conditions.append(Condition(vddio=level_io, vdd=level_dd, grid=grid, low=low, high=high,
                                    capacitance=capacitance, tau=tau, rise=rise, fall=fall))
    return StageTables(vddio=vddio, vdd=vdd, codes=codes, range_1v8=range_1v8, conditions=conditions)


def reference_deck(codes, range_1v8, vddio, vdd, edges_ns, stop_ns):
    """The stage into the package and the 5 pF load, DOUT toggling at edges_ns."""
    return "\n".join([
        f".param vdd_level={vdd:.6g}",
        supplies(vddio, vdd),
        dout_source(edges_ns),
        instance(codes, range_1v8, "pad"),
        package_load("pad"),
        control("v(load) v(dout)", stop_ns, 0.05, "reference.txt"),
    ])
