"""The output stage as a switched pair of static current curves, solved into the package and load.

    C_die dv/dt   = I_low(v, Vio) + s(t) (I_high(v, Vio) - I_low(v, Vio)) - i_L
    L di_L/dt     = v - v_load - R i_L
    C_load dv_load/dt = i_L

s(t) is the switching state of the last DOUT edge, taken from the characterised
edge and moved in time by the edge's delay sensitivity to VDDIO (and VDD), read
at the moment the edge switches.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from model.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
LOAD_F = 5e-12


@dataclass
class Package:
    inductance: float
    resistance: float
    pad_capacitance: float


def package(path=ROOT / "benches/package.sp"):
    """Signal pin of the package fixture, read from the benches' own subcircuit."""
    text = Path(path).read_text()
    block = re.search(r"^\.subckt package_signal\b(.*?)^\.ends", text, re.M | re.S)
    if not block:
        raise TableError(f"{path}: no package_signal")
    values = {}
    for name in ("Lpin", "Rpin", "Cpad"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", block.group(1), re.M)
        if not match:
            raise TableError(f"{path}: no {name}")
        values[name] = spice_number(match.group(1))
    return Package(values["Lpin"], values["Rpin"], values["Cpad"])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise TableError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def lagrange(x, points, values):
    """Quadratic through three (point, value) pairs, evaluated at x."""
    (x0, x1, x2), (y0, y1, y2) = points, values
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


class Stage:
    """The characterised stage: static curves against VDDIO, pad capacitance and edge timing."""

    def __init__(self, tables):
        nominal, io_low, io_high, dd_low, dd_high = tables.conditions
        self.levels = (io_low, nominal, io_high)
        self.supplies = [level.vddio for level in self.levels]
        self.vddio = nominal.vddio
        self.vdd = nominal.vdd
        self.capacitance = nominal.capacitance
        self.tau = nominal.tau
        self.shape = {"rise": nominal.rise, "fall": nominal.fall}

        # delay of each edge against VDDIO (least squares over three levels) and VDD
        self.vddio_slope = {}
        self.vdd_slope = {}
        for edge in ("rise", "fall"):
            supply = np.array(self.supplies)
            times = np.array([level.crossing(edge) for level in self.levels])
            self.vddio_slope[edge] = float(np.polyfit(supply, times, 1)[0])
            self.vdd_slope[edge] = (dd_high.crossing(edge) - dd_low.crossing(edge)) / (dd_high.vdd - dd_low.vdd)
        self.crossing = {edge: nominal.crossing(edge) for edge in ("rise", "fall")}

    def static(self, v, vddio):
        """Currents out of the pad with DOUT low and high at pad voltage v and supply vddio."""
        low = [np.interp(v, level.grid, level.low) for level in self.levels]
        high = [np.interp(v, level.grid, level.high) for level in self.levels]
        return lagrange(vddio, self.supplies, low), lagrange(vddio, self.supplies, high)

    def shift(self, edge, vddio, vdd):
        """Delay of an edge at other supplies, relative to the characterised one."""
        return self.vddio_slope[edge] * (vddio - self.vddio) + self.vdd_slope[edge] * (vdd - self.vdd)


def edge_times(bits, start, bit, first_bit=0):
    """DOUT edges as (time, 'rise' or 'fall') for a pattern that starts at first_bit's level."""
    previous = np.concatenate(([first_bit], bits[:-1]))
    changes = np.nonzero(np.asarray(bits) != previous)[0]
    return [(start + index * bit, "rise" if bits[index] else "fall") for index in changes]


def switching_state(stage, edges, supply, vdd, first_bit=0):
    """s(t) as a function, each edge moved by its delay at the supply of its own switching."""
    placed = []
    for time, edge in edges:
        at = time + stage.crossing[edge]
        placed.append((time + stage.shift(edge, supply(at), vdd), edge))
    starts = np.array([time + stage.tau[0] for time, _ in placed])
    tau, shape = stage.tau, stage.shape

    def state(t):
        index = np.searchsorted(starts, t, side="right") - 1
        if index < 0:
            return float(first_bit)
        time, edge = placed[index]
        values = shape[edge]
        final = 1.0 if edge == "rise" else 0.0
        return float(np.interp(t - time, tau, values, right=final))

    return state, placed


def solve(stage, bits, start, bit, supply, vdd=None, stop=None, step=10e-12, first_bit=0, pin=None, edges=None):
    """Pad and load voltages for a pattern, with VDDIO given as a function of time.

    edges, as (time, 'rise' or 'fall'), replaces the pattern's ideal DOUT edges.
    """
    pin = pin or package()
    vdd = stage.vdd if vdd is None else vdd
    bits = np.asarray(bits, dtype=int)
    stop = stop if stop is not None else start + (len(bits) + 2) * bit
    edges = edges if edges is not None else edge_times(bits, start, bit, first_bit)
    state, _ = switching_state(stage, edges, supply, vdd, first_bit)
    die = stage.capacitance + pin.pad_capacitance

    def derivative(t, y):
        v, current, v_load = y
        low, high = stage.static(v, supply(t))
        drive = low + state(t) * (high - low)
        return [(drive - current) / die,
                (v - v_load - pin.resistance * current) / pin.inductance,
                current / LOAD_F]

    # the pad starts where the static curve of its first state carries no current
    v0 = rest_level(stage, supply(0.0), first_bit)
    times = np.arange(0.0, stop, step)
    result = solve_ivp(derivative, (0.0, stop), [v0, 0.0, v0], t_eval=times, max_step=step,
                       rtol=1e-6, atol=[1e-6, 1e-7, 1e-6])
    if not result.success:
        raise TableError(f"the solver failed: {result.message}")
    return {"time": result.t, "v(pad)": result.y[0], "v(load)": result.y[2],
            "v(vio_board)": np.array([supply(t) for t in result.t])}


def rest_level(stage, vddio, high):
    """Pad voltage at which the static curve of one state carries no current."""
    grid = np.linspace(-0.4, vddio + 0.4, 2001)
    low, high_current = stage.static(grid, vddio)
    current = high_current if high else low
    change = np.nonzero(np.diff(np.sign(current)) != 0)[0]
    if not change.size:
        raise TableError("the static curve never crosses zero current")
    i = change[0]
    return float(grid[i] - current[i] * (grid[i + 1] - grid[i]) / (current[i + 1] - current[i]))


def ripple(vddio, amplitude, frequency, start):
    """VDDIO with a sine from start on, as in the link_ripple bench."""
    def supply(t):
        if t < start:
            return vddio
        return vddio + amplitude * np.sin(2 * np.pi * frequency * (t - start))
    return supply
