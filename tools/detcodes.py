"""Detector codes from the flag levels that the detector bench writes."""
import math
import re
from pathlib import Path

FLAGS = ("p_fast", "p_slow", "n_fast", "n_slow", "v_high", "v_low", "d_high", "d_low")
INVALID = 3


class FlagError(ValueError):
    pass


def read_flags(path):
    return read_levels(path, FLAGS)


def code(fast, slow):
    """0 fast or high, 1 typical, 2 slow or low, 3 for both flags set."""
    if fast and slow:
        return INVALID
    return 1 - int(fast) + int(slow)


def figures(levels):
    half = levels["vdd"] / 2
    flag = {name: levels[name] > half for name in FLAGS}
    codes = {
        "code_p": code(flag["p_fast"], flag["p_slow"]),
        "code_n": code(flag["n_fast"], flag["n_slow"]),
        "code_v": code(flag["v_high"], flag["v_low"]),
    }
    values = list(codes.values())
    # an invalid reading is neither slow nor distinct
    result = dict(codes)
    result["code_max"] = max(values)
    result["code_min"] = min(0 if value == INVALID else value for value in values)
    result["typical_count"] = sum(value == 1 for value in values)
    valid = codes["code_p"] != INVALID and codes["code_n"] != INVALID
    result["pn_distinct"] = int(valid and codes["code_p"] != codes["code_n"])
    # Core VDD sets only the pull-down of the 1.8 V voltage legs, so it stays out of the figures above.
    result["code_d"] = code(flag["d_high"], flag["d_low"])
    return result


PN_FLAGS = ("p_fast", "p_slow", "n_fast", "n_slow")


def read_values(path, names=()):
    """Numbers from a file of 'name = value' lines, which must give every one of names."""
    path = Path(path)
    if not path.is_file():
        raise FlagError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise FlagError(f"{path}: cannot read {line!r}")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FlagError(f"{path}: no {', '.join(missing)}")
    return values


def read_levels(path, names):
    """Levels of the named flags, and VDD."""
    levels = read_values(path, ("vdd",) + tuple(names))
    if levels["vdd"] <= 0:
        raise FlagError(f"{path}: VDD is {levels['vdd']}")
    return levels


def pn_figures(levels):
    """code_p, code_n and pn_distinct from the P and N flags alone, by the rules of figures()."""
    half = levels["vdd"] / 2
    flag = {name: levels[name] > half for name in PN_FLAGS}
    result = {"code_p": code(flag["p_fast"], flag["p_slow"]), "code_n": code(flag["n_fast"], flag["n_slow"])}
    valid = INVALID not in result.values()
    result["pn_distinct"] = int(valid and result["code_p"] != result["code_n"])
    return result
