"""The model's copy of the leg table: entries by range, pass-through, and tables it must refuse."""
import subprocess
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import legs  # noqa: E402

CASE = ROOT / "tests/cases/leg_table.svh"
COLD_TYPICAL = {"p": 2, "n": 1, "v": 0, "d": 2}


def test_entries_by_range():
    entries = legs.load(CASE)
    assert legs.codes(COLD_TYPICAL, True, entries) == {"p": 0, "n": 0, "v": 0, "d": 2}
    assert legs.codes(COLD_TYPICAL, False, entries) == {"p": 2, "n": 2, "v": 0, "d": 2}


def test_readings_without_entry_pass_through():
    readings = {"p": 1, "n": 2, "v": 0, "d": 1}
    assert legs.codes(readings, True, legs.load(CASE)) == readings


def test_committed_table_reads():
    entries = legs.load()
    assert entries
    assert all(max(codes) <= 2 for codes in entries.values())


@pytest.mark.parametrize("change", [
    ("9'b1_10_01_00_10: leg_codes = 8'b00_00_00_10;", "9'b1_10_01_00_10: leg_codes = 8'b00_00_00_1;"),
    ("9'b0_10_01_00_10: leg_codes = 8'b10_10_00_10;", "9'b0_10_01_00_10: leg_codes = 8'b11_10_00_10;"),
    ("9'b0_10_01_00_10: leg_codes = 8'b10_10_00_10;", "9'b1_10_01_00_10: leg_codes = 8'b10_10_00_10;"),
    ("    default: leg_codes = readings;\n", ""),
])
def test_garbled_table_fails(tmp_path, change):
    text = CASE.read_text()
    assert change[0] in text
    garbled = tmp_path / "leg_table.svh"
    garbled.write_text(text.replace(change[0], change[1]))
    with pytest.raises(legs.LegTableError):
        legs.load(garbled)


def test_missing_table_fails(tmp_path):
    with pytest.raises(legs.LegTableError):
        legs.load(tmp_path / "leg_table.svh")


def test_rtl_reads_the_same_table(tmp_path):
    """The RTL function and the model agree on every reading of both ranges."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    bench = tmp_path / "table.sv"
    bench.write_text("""module table_dump;
`include "leg_table.svh"
initial for (int key = 0; key < 512; key++) $display("%09b %08b", key[8:0], leg_codes(key[8], key[7:0]));
endmodule
""")
    image = tmp_path / "table.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), str(bench)], check=True)
    lines = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout.split()
    entries = legs.load()
    compared = 0
    for key, value in zip(lines[0::2], lines[1::2]):
        fields = [int(key[i:i + 2], 2) for i in (1, 3, 5, 7)]
        if max(fields) > 2:
            continue
        readings = dict(zip(legs.GROUPS, fields))
        expected = legs.codes(readings, key[0] == "1", entries)
        assert [int(value[i:i + 2], 2) for i in (0, 2, 4, 6)] == [expected[g] for g in legs.GROUPS], key
        compared += 1
    assert compared == 2 * 81
