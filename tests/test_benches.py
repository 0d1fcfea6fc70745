import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ("vdd", "vrefs", "rref", "vclk", "vramp", "voe", "varm", "xbclk", "xbramp", "xboe", "xbarm",
            "vstep", "rstep")


def cards(text):
    """Cards of a deck after its title, with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def stimulus(path):
    found = {}
    for card in cards((ROOT / path).read_text()):
        name = card.split()[0].lower()
        if name in STIMULUS or card.startswith(".param") or card.startswith("tran "):
            found[name if name in STIMULUS else card] = " ".join(card.split())
    return found


def mismatched(reference, copy):
    return [key for key, card in copy.items() if reference.get(key) != card]


def test_card_joining():
    assert cards("title\n* note\nV1 a 0 pwl(0 0\n+ 1n 1)\n\nR1 a 0 1k\n") == ["V1 a 0 pwl(0 0 1n 1)", "R1 a 0 1k"]


def test_drawn_bench_has_the_detector_stimulus():
    drawn = stimulus("benches/corner_detectors.sp")
    assert set(STIMULUS) <= set(drawn)
    assert mismatched(stimulus("benches/detector.sp"), drawn) == []


def test_a_moved_step_grid_is_caught(tmp_path):
    text = (ROOT / "benches/corner_detectors.sp").read_text().replace("td=160n", "td=120n")
    (tmp_path / "moved.sp").write_text(text)
    assert mismatched(stimulus("benches/detector.sp"), stimulus(tmp_path / "moved.sp")) == ["vstep"]
