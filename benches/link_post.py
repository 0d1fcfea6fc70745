"""Figures of the link bench from the load waveform in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import link_pattern  # noqa: E402
import linkmeas  # noqa: E402


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = linkmeas.read_wave(folder / "link_wave.txt", linkmeas.REQUIRED + linkmeas.STATUS
                                  + ("v(reset)",))
        figures = linkmeas.link_figures(wave, link_pattern.BITS, link_pattern.START_NS,
                                        link_pattern.BIT_NS)
        figures.update(linkmeas.status_figures(wave, wave["v(dout)"].max(), link_pattern.START_NS))
    except linkmeas.WaveError as error:
        print(f"link_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "slew_min_vns" not in figures:
        print("link_post: no complete rising and falling edge at the load", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
