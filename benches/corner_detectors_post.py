"""P and N codes of the corner_detectors bench, from the flag levels that the deck wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import detcodes  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels = detcodes.read_levels(folder / "corner_flags.txt", detcodes.PN_FLAGS)
    except detcodes.FlagError as error:
        print(f"corner_detectors_post: {error}", file=sys.stderr)
        return 1
    for name, value in detcodes.pn_figures(levels).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
