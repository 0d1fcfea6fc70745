"""ngspice runs on the SKY130 models for the sizing sweeps."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
ROOT = Path(__file__).resolve().parent.parent

# corner name -> (fet, res, cap)
CORNERS = {
    "tt": ("tt", "nom", "nom"),
    "ss": ("ss", "nom", "nom"),
    "ff": ("ff", "nom", "nom"),
    "sf": ("sf", "nom", "nom"),
    "fs": ("fs", "nom", "nom"),
    "ss_hot_low": ("ss", "low", "low"),
    "ff_cold_high": ("ff", "high", "high"),
}

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(corner="tt", temp=27, mismatch=False, seed=1):
    """Model includes for one corner, as the combined library's .lib sections have them."""
    fet, res, cap = CORNERS[corner]
    lines = [
        f"* {corner} {temp} C",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{fet}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [
        f".include {COMBINED}/corners/{fet}.spice",
        f".include {COMBINED}/corners/{fet}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, workdir=None, timeout=600):
    """Run one deck in batch mode on one thread and return its output.

    Raises RuntimeError when ngspice fails or reports an error, so a sweep
    never carries on with a missing point.
    """
    workdir = Path(workdir or tempfile.mkdtemp(prefix="sizing_"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = workdir / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (workdir / "deck.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(Error|ERROR)\b", output, re.M):
        raise RuntimeError(f"ngspice failed in {workdir}:\n{output[-3000:]}")
    return output


def values(output):
    """The 'name = number' lines of a run, as a dict of floats."""
    found = {}
    for name, number in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def mos(name, d, g, s, b, model, w, l, nf=1):
    """A kit MOS line with its junction areas and perimeters.

    Each of the nf + 1 diffusion strips is 0.29 um long, and drain and source
    share them evenly.
    """
    finger = w / nf
    strips = (nf + 1) / 2
    area = strips * finger * 0.29
    perim = strips * (finger + 2 * 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} nf={nf} "
            f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")
