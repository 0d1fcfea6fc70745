"""Figures of the link and link_ripple benches from the load waveform in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import link_pattern  # noqa: E402
import linkmeas  # noqa: E402


def read_count(path):
    try:
        return int(float(path.read_text().split()[0]))
    except (OSError, IndexError, ValueError) as error:
        raise linkmeas.WaveError(f"cannot read the bit count from {path}: {error}") from error


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        count = read_count(folder / "link_bits.txt")
        try:
            bits = link_pattern.pattern(count)
        except ValueError as error:
            raise linkmeas.WaveError(str(error)) from error
        wave = linkmeas.read_wave(folder / "link_wave.txt", linkmeas.REQUIRED + linkmeas.STATUS
                                  + ("v(reset)",))
        figures = linkmeas.link_figures(wave, bits, link_pattern.START_NS, link_pattern.BIT_NS)
        # link_figures has taken the slews over the same window
        figures.update(linkmeas.jitter_figures(wave, bits, link_pattern.START_NS, link_pattern.BIT_NS,
                                               slews=False))
        figures.update(linkmeas.status_figures(wave, wave["v(dout)"].max(), link_pattern.START_NS))
    except linkmeas.WaveError as error:
        print(f"link_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
