#!/usr/bin/env python3
"""Run the encoder testbench on the RTL and on the mapped netlist."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "tests/encoder/tb_slew_encoder.sv"
RTL = ROOT / "rtl/slew_encoder.sv"
GATES = ROOT / "build/encoder/slew_encoder.v"
FIGURES = ("failures", "reset_unknowns")


def kit_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]


def simulate(name, sources, defines, work):
    for source in sources:
        if not source.is_file():
            raise RuntimeError(f"{name}: missing {source}")
    image = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image)]
    compile_command += [f"-D{define}" for define in defines] + [str(s) for s in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: compile failed\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{name}: no {figure} in the simulation output\n{log[-2000:]}")
        figures[figure] = int(found[0])
    print(f"{name}: " + ", ".join(f"{k} {v}" for k, v in figures.items()), file=sys.stderr)
    return figures


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"run.py: {tool} not found", file=sys.stderr)
            return 2
    passes = [
        ("rtl", [RTL, TESTBENCH], []),
        ("gates", kit_models() + [GATES, TESTBENCH], ["GATES", "FUNCTIONAL", "UNIT_DELAY=#1"]),
    ]
    totals = dict.fromkeys(FIGURES, 0)
    with tempfile.TemporaryDirectory(prefix="encoder_bench_") as work:
        try:
            for name, sources, defines in passes:
                for figure, value in simulate(name, sources, defines, Path(work)).items():
                    totals[figure] += value
        except (RuntimeError, subprocess.TimeoutExpired, OSError) as error:
            print(f"run.py: {error}", file=sys.stderr)
            return 2
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
