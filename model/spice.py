"""ngspice runs of the model: decks from signoff's header and netlist, and their results."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import detcodes  # noqa: E402
import linkmeas  # noqa: E402


class SimulationError(RuntimeError):
    pass


def kit_cell(name):
    """One subcircuit of the kit's sky130_fd_sc_hd SPICE library, as text."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the standard cells: {error}") from error
    match = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{name} is not in {library}")
    return match.group(0)


def environment():
    """Paths and corner settings that signoff passes to a command bench."""
    # SPICE_USERINIT_DIR holds signoff's ngspice start-up file (ngbehavior, model checks, threads),
    # without which the kit's models read differently
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDIO_NOM",
              "SIGNOFF_VDDIO_SCALE", "SPICE_USERINIT_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddio_nom": float(os.environ["SIGNOFF_VDDIO_NOM"]),
        "vddio_scale": float(os.environ["SIGNOFF_VDDIO_SCALE"]),
    }


def run(name, body, env, cells=("sky130_fd_sc_hd__buf_2",)):
    """Write NAME.sp from the header, the netlist, kit cells and BODY; run it in the run folder."""
    folder = Path(env["folder"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = env["header"].read_text()
        netlist = env["netlist"].read_text()
    except OSError as error:
        raise SimulationError(f"cannot read signoff's deck parts: {error}") from error
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"{name}: output_stage model characterisation", header, netlist]
                              + [kit_cell(cell) for cell in cells] + [body, ".end", ""]))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    text = log.read_text() if log.is_file() else ""
    failed = re.search(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|timestep too small|aborted|interrupted",
                       text, re.M | re.I)
    if result.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-20:]) or result.stderr[-2000:]
        raise SimulationError(f"{name}: ngspice failed\n{tail}")
    return folder


def read_columns(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return linkmeas.read_wave(path, ("time",) + tuple(required))
    except linkmeas.WaveError as error:
        raise SimulationError(str(error)) from error


def read_figures(path, names=()):
    """name = number lines that a deck echoed to a file, which must give every one of names."""
    try:
        return detcodes.read_values(path, names)
    except detcodes.FlagError as error:
        raise SimulationError(str(error)) from None
