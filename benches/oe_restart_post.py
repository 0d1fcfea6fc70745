"""Figures of the oe_restart bench from the waveform in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import link_pattern as stimulus  # noqa: E402
import linkmeas  # noqa: E402


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = linkmeas.read_wave(folder / "restart_wave.txt", linkmeas.REQUIRED + linkmeas.STATUS + ("v(oe)",))
        level = float(wave["v(dout)"].max())
        figures = linkmeas.restart_figures(wave, level, stimulus.OE_FALL_NS, stimulus.OE_AGAIN_NS, stimulus.CLK_NS)
        figures.update(linkmeas.link_figures(wave, stimulus.RESTART_BITS, stimulus.RESTART_START_NS,
                                             stimulus.BIT_NS))
    except linkmeas.WaveError as error:
        print(f"oe_restart_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
