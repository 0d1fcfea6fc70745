"""Characterisation tables of the output stage at one code, and their file form."""
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


@dataclass
class Condition:
    """The stage at one pair of supplies.

    low and high are the static currents out of the pad (A) on grid (V) with DOUT
    low and high, capacitance the stage's own pad capacitance (F), and rise and
    fall the switching state on tau (s from DOUT's mid crossing): 0 is DOUT low
    and 1 DOUT high, so rise goes from 0 to 1 and fall from 1 to 0.
    """
    vddio: float
    vdd: float
    grid: np.ndarray
    low: np.ndarray
    high: np.ndarray
    capacitance: float
    tau: np.ndarray
    rise: np.ndarray
    fall: np.ndarray

    def crossing(self, edge):
        """Time at which an edge's coefficient passes half way."""
        values = self.rise if edge == "rise" else 1.0 - self.fall
        above = np.nonzero(values >= 0.5)[0]
        if not above.size or above[0] == 0:
            raise TableError(f"the pad does not switch: the {edge} state never passes half way within "
                             f"{self.tau[-1] * 1e9:.1f} ns of DOUT (VDDIO {self.vddio:.3g} V, VDD {self.vdd:.3g} V)")
        i = above[0]
        return float(self.tau[i - 1] + (0.5 - values[i - 1]) * (self.tau[i] - self.tau[i - 1])
                     / (values[i] - values[i - 1]))


@dataclass
class StageTables:
    vddio: float
    vdd: float
    codes: dict
    range_1v8: bool
    conditions: list = field(default_factory=list)

    def save(self, path):
        data = asdict(self)
        data["conditions"] = [{key: (value.tolist() if isinstance(value, np.ndarray) else value)
                               for key, value in asdict(condition).items()}
                              for condition in self.conditions]
        Path(path).write_text(json.dumps(data))


ARRAYS = ("grid", "low", "high", "tau", "rise", "fall")
NUMBERS = ("vddio", "vdd", "capacitance")


def load(path):
    """Read and check a table file; any missing, short or non-finite entry is an error."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    try:
        conditions = []
        for entry in data["conditions"]:
            values = {}
            for key in NUMBERS:
                values[key] = float(entry[key])
                if not math.isfinite(values[key]):
                    raise TableError(f"{path}: {key} is not finite")
            for key in ARRAYS:
                values[key] = np.asarray(entry[key], dtype=float)
                if values[key].ndim != 1 or values[key].size < 10 or not np.all(np.isfinite(values[key])):
                    raise TableError(f"{path}: {key} is short or not finite")
            if not (values["grid"].size == values["low"].size == values["high"].size):
                raise TableError(f"{path}: current tables and grid differ in length")
            if not (values["tau"].size == values["rise"].size == values["fall"].size):
                raise TableError(f"{path}: switching tables and tau differ in length")
            if np.any(np.diff(values["grid"]) <= 0) or np.any(np.diff(values["tau"]) <= 0):
                raise TableError(f"{path}: grid or tau is not increasing")
            if values["capacitance"] <= 0:
                raise TableError(f"{path}: pad capacitance is not positive")
            conditions.append(Condition(**values))
        tables = StageTables(vddio=float(data["vddio"]), vdd=float(data["vdd"]), codes=dict(data["codes"]),
                             range_1v8=bool(data["range_1v8"]), conditions=conditions)
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, TableError):
            raise
        raise TableError(f"{path}: {error!r}") from error
    if len(conditions) != 5:
        raise TableError(f"{path}: {len(conditions)} conditions, not 5")
    return tables
