"""Measurements on the link bench's load waveform: bit errors, eye height and 20-80% slew."""
import numpy as np

REQUIRED = ("time", "v(load)", "v(dout)", "v(vio_board)")
STATUS = ("v(pstat0)", "v(pstat1)", "v(pstat2)", "v(nstat0)", "v(nstat1)", "v(nstat2)",
          "v(vstat0)", "v(vstat1)", "v(vstat2)", "v(dstat0)", "v(dstat1)", "v(dstat2)", "v(range_1v8)")


class WaveError(ValueError):
    pass


def read_wave(path, required=REQUIRED):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not names or names[0] != "time":
        raise WaveError(f"{path}: no header of vector names")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveError(f"{path}: missing columns {missing}")
    if len(rows) < 10:
        raise WaveError(f"{path}: only {len(rows)} rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: non-finite values or time running backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level):
    """Times where value crosses level, with +1 for rising and -1 for falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, np.where(above[index + 1], 1, -1)


def edges(time, value, swing):
    """Every full 20-80% edge as (direction, slew in V/ns).

    A rising edge is a rising 20% crossing followed by a rising 80% crossing
    with no crossing back in between; a falling edge the other way round.
    """
    low, high = 0.2 * swing, 0.8 * swing
    events = []
    for level, name in ((low, "low"), (high, "high")):
        times, directions = crossings(time, value, level)
        events += [(t, name, d) for t, d in zip(times, directions)]
    events.sort()
    found = []
    for (t_a, name_a, dir_a), (t_b, name_b, dir_b) in zip(events, events[1:]):
        if dir_a != dir_b or name_a == name_b or t_b <= t_a:
            continue
        if dir_a > 0 and name_a == "low":
            found.append(("rise", 0.6 * swing / ((t_b - t_a) * 1e9)))
        elif dir_a < 0 and name_a == "high":
            found.append(("fall", 0.6 * swing / ((t_b - t_a) * 1e9)))
    return found


def sample(time, value, at):
    return np.interp(at, time, value)


def link_figures(wave, bits, start_ns, bit_ns):
    """Figures of one link run against the bits that were sent."""
    time = wave["time"]
    load = wave["v(load)"]
    bits = np.asarray(bits, dtype=int)
    unit = bit_ns * 1e-9
    start = start_ns * 1e-9
    stop = start + len(bits) * unit
    window = (time >= start) & (time <= stop + unit)
    if window.sum() < 10:
        raise WaveError("the run ends before the data pattern")
    swing = float(np.median(wave["v(vio_board)"][window]))
    if swing <= 0:
        raise WaveError("VDDIO is not up during the data pattern")

    # bits as sent, read back from DOUT
    dout = wave["v(dout)"]
    sent = sample(time, dout, start + (np.arange(len(bits)) + 0.5) * unit) > 0.5 * dout.max()
    if not np.array_equal(sent.astype(int), bits):
        raise WaveError("DOUT does not carry the expected pattern")

    # delay from DOUT to the load, median over the edges
    dout_times, dout_dirs = crossings(time[window], dout[window], 0.5 * dout.max())
    load_times, load_dirs = crossings(time[window], load[window], 0.5 * swing)
    delays = []
    for t, d in zip(dout_times, dout_dirs):
        later = load_times[(load_times > t) & (load_dirs == d)]
        if later.size and later[0] - t < 2 * unit:
            delays.append(later[0] - t)
    delay = float(np.median(delays)) if delays else 0.0

    # eye and errors at the best phase
    best = None
    for phase in np.linspace(0.1, 0.9, 41):
        at = start + delay + (np.arange(len(bits)) + phase) * unit
        level = sample(time, load, at)
        ones, zeros = level[bits == 1], level[bits == 0]
        height = (ones.min() if ones.size else swing) - (zeros.max() if zeros.size else 0.0)
        errors = int(np.sum((level > 0.5 * swing) != (bits == 1)))
        if best is None or (errors, -height) < (best[0], -best[1]):
            best = (errors, height)
    errors, height = best

    found = edges(time[window], load[window], swing)
    figures = {
        "bit_errors": errors,
        "eye_height_pct": max(0.0, 100.0 * height / swing),
        "delay_ns": delay * 1e9,
        "edges": len(found),
    }
    figures.update(slew_figures(found))
    return figures


def slew_figures(found):
    """Slowest and fastest 20-80% edges, together and per direction; empty without both directions."""
    rise = [slew for kind, slew in found if kind == "rise"]
    fall = [slew for kind, slew in found if kind == "fall"]
    if not rise or not fall:
        return {}
    return {
        "slew_min_vns": min(rise + fall),
        "slew_max_vns": max(rise + fall),
        "slew_rise_min_vns": min(rise),
        "slew_rise_max_vns": max(rise),
        "slew_fall_min_vns": min(fall),
        "slew_fall_max_vns": max(fall),
    }


def status_figures(wave, reset_level, start_ns):
    """Codes at the end of the run and how often they changed after RESET fell."""
    time = wave["time"]
    words = np.zeros(time.size, dtype=int)
    for bit, name in enumerate(STATUS):
        words |= (wave[name] > 0.5 * reset_level).astype(int) << bit
    reset = wave["v(reset)"]
    falling = np.nonzero((reset[:-1] > 0.5 * reset_level) & (reset[1:] <= 0.5 * reset_level))[0]
    if not falling.size:
        raise WaveError("RESET never falls")
    after = words[falling[-1] + 1:]
    data = words[time >= start_ns * 1e-9]
    last = int(words[-1])
    return {
        "pstat": last & 7,
        "nstat": (last >> 3) & 7,
        "vstat": (last >> 6) & 7,
        "dstat": (last >> 9) & 7,
        "range_1v8": (last >> 12) & 1,
        "code_changes_after_reset": int(np.count_nonzero(np.diff(after))),
        "code_changes_in_data": int(np.count_nonzero(np.diff(data))),
    }


def jitter_figures(wave, bits, start_ns, bit_ns, first_bit=0, level=None, column="v(load)", slews=True):
    """Peak-to-peak time-interval error, rise against fall, and (unless slews is False) the slews."""
    error, expected, lag, window, swing = interval_errors(wave, bits, start_ns, bit_ns, first_bit, level, column)
    rising = error[expected > 0]
    falling = error[expected < 0]
    figures = {
        "jitter_pp_ps": float(error.max() - error.min()) * 1e12,
        "rise_fall_skew_ps": abs(float(rising.mean() - falling.mean())) * 1e12,
        "rise_jitter_pp_ps": float(rising.max() - rising.min()) * 1e12,
        "fall_jitter_pp_ps": float(falling.max() - falling.min()) * 1e12,
        "rise_delay_ns": float(lag[expected > 0].mean()) * 1e9,
        "fall_delay_ns": float(lag[expected < 0].mean()) * 1e9,
        "crossings": int(error.size),
    }
    if not slews:
        return figures

    found = slew_figures(edges(wave["time"][window], wave[column][window], swing))
    if not found:
        raise WaveError("no complete 20-80% edge of each direction")
    figures.update(found)
    return figures


def interval_errors(wave, bits, start_ns, bit_ns, first_bit=0, level=None, column="v(load)"):
    """Time-interval error of every crossing of a fixed level over a sent pattern.

    Every change of the sent bits (including one from first_bit, the level
    before the pattern) must show as exactly one crossing of the fixed level,
    in order, in the same direction and within half a bit of the others' lag.
    One more crossing is allowed after the pattern, for the return to idle. A crossing's lag is its time less its
    bit boundary on the ideal grid, and its error is the lag less the mean lag. The level
    defaults to half the median of v(vio_board) over the pattern.
    """
    missing = [name for name in ("time", column, "v(vio_board)") if name not in wave]
    if missing:
        raise WaveError(f"missing columns {missing}")
    time = wave["time"]
    load = wave[column]
    bits = np.asarray(bits, dtype=int)
    unit = bit_ns * 1e-9
    start = start_ns * 1e-9
    stop = start + (len(bits) + 1) * unit
    if time[-1] < stop:
        raise WaveError("the run ends before the pattern has settled")
    window = (time >= start) & (time <= stop)
    swing = float(np.median(wave["v(vio_board)"][window]))
    if swing <= 0:
        raise WaveError("VDDIO is not up during the pattern")
    if level is None:
        level = 0.5 * swing

    # bit boundaries where the sent level changes
    previous = np.concatenate(([first_bit], bits[:-1]))
    boundaries = np.nonzero(bits != previous)[0]
    expected = np.where(bits[boundaries] == 1, 1, -1)
    if boundaries.size < 2:
        raise WaveError("the pattern has fewer than two transitions")

    times, directions = crossings(time[window], load[window], level)
    if not boundaries.size <= times.size <= boundaries.size + 1:
        raise WaveError(f"{times.size} crossings of {level:.3f} V for {boundaries.size} transitions")
    times, directions = times[:boundaries.size], directions[:boundaries.size]
    if not np.array_equal(directions, expected):
        raise WaveError("the crossings do not follow the sent transitions")

    # a crossing half a bit away from the others belongs to another boundary
    lag = times - (start + boundaries * unit)
    if np.any(np.abs(lag - np.median(lag)) >= 0.5 * unit):
        raise WaveError("a crossing lies half a bit or more off its boundary")
    if not np.any(expected > 0) or not np.any(expected < 0):
        raise WaveError("the pattern needs rising and falling transitions")
    return lag - lag.mean(), expected, lag, window, swing


GROUPS = ("p", "n", "v", "d")
GROUP_CODES = {(1, 0, 0): 0, (1, 1, 0): 1, (1, 1, 1): 2, (0, 0, 0): -1}


def group_codes(wave, at, level):
    """Each group's code at time at from its enable bits [0, 1, 2]: 0 fast or high, 1 typical,
    2 slow or low, -1 for all legs off, 3 for any other word."""
    codes = {}
    for group in GROUPS:
        bits = tuple(int(sample(wave["time"], wave[f"v({group}stat{bit})"], at) > 0.5 * level) for bit in range(3))
        codes[group] = GROUP_CODES.get(bits, 3)
    return codes


def restart_figures(wave, level, fall_ns, again_ns, clk_ns):
    """Codes before a disable and after the re-enable, and the CLK cycles from OE rising again
    until the legs come on. No leg may be on from OE falling until then."""
    missing = [name for name in ("time", "v(oe)") + STATUS if name not in wave]
    if missing:
        raise WaveError(f"missing columns {missing}")
    time = wave["time"]
    times, directions = crossings(time, wave["v(oe)"], 0.5 * level)
    falls = times[(directions < 0) & (times > (fall_ns - clk_ns) * 1e-9)]
    rises = times[(directions > 0) & (times > (again_ns - clk_ns) * 1e-9)]
    if not falls.size or not rises.size or rises[0] < falls[0]:
        raise WaveError("OE does not fall and rise again where the bench sets it")
    oe_off, oe_on = falls[0], rises[0]

    # legs on: the first bit 0 of any group after OE rises again
    on = np.zeros(time.size, dtype=bool)
    words = np.zeros(time.size, dtype=int)
    for name in STATUS[:-1]:
        high = wave[name] > 0.5 * level
        words += high
        if name.endswith("stat0)"):
            on |= high
    later = np.nonzero(on & (time > oe_on))[0]
    if not later.size:
        raise WaveError("the legs never come on after OE rises again")
    legs_on = time[later[0]]
    off = (time > oe_off + 2e-9) & (time < legs_on)

    figures = {
        "legs_on_cycles": float((legs_on - oe_on) / (clk_ns * 1e-9)),
        "bits_while_off": int(words[off].max()) if off.any() else 0,
    }
    for group, code in group_codes(wave, oe_off - 5e-9, level).items():
        figures[f"code_{group}_before"] = code
    for group, code in group_codes(wave, time[-1], level).items():
        figures[f"code_{group}"] = code
    return figures
