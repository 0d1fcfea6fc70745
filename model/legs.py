"""The encoder's leg table, read from rtl/leg_table.svh so that the model and the RTL share it."""
import re
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rtl/leg_table.svh"
GROUPS = ("p", "n", "v", "d")
ENTRY = re.compile(r"^\s*9'b([01])_([01]{2})_([01]{2})_([01]{2})_([01]{2}): "
                   r"leg_codes = 8'b([01]{2})_([01]{2})_([01]{2})_([01]{2});$")
FRAME = re.compile(r"^\s*(//.*|function .*|case .*|default: leg_codes = readings;|endcase|endfunction|)$")


class LegTableError(Exception):
    pass


def load(path=TABLE):
    """Entries {(range_1v8, readings): codes}; any line that is neither an entry nor the frame fails."""
    if not path.is_file():
        raise LegTableError(f"missing {path}")
    entries = {}
    text = path.read_text()
    if text.count("default: leg_codes = readings;") != 1:
        raise LegTableError(f"{path.name}: readings without an entry must pass through once")
    for number, line in enumerate(text.splitlines(), 1):
        found = ENTRY.match(line)
        if found:
            bits = [int(field, 2) for field in found.groups()]
            key = (bool(bits[0]), tuple(bits[1:5]))
            if key in entries or max(bits[1:]) > 2:
                raise LegTableError(f"{path.name}:{number}: repeated or invalid entry")
            entries[key] = tuple(bits[5:])
        elif not FRAME.match(line):
            raise LegTableError(f"{path.name}:{number}: unread line: {line.strip()}")
    if not entries:
        raise LegTableError(f"{path.name}: no entries")
    return entries


def codes(readings, range_1v8, entries=None):
    """Leg codes {group: 0..2} for readings {group: 0..2}; readings not in the table pass through."""
    entries = load() if entries is None else entries
    key = (bool(range_1v8), tuple(readings[group] for group in GROUPS))
    return dict(zip(GROUPS, entries.get(key, key[1])))
