import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import detcodes  # noqa: E402

HIGH = 1.8
LOW = 2e-5


def levels(**set_flags):
    found = {"vdd": 1.8}
    for name in detcodes.FLAGS:
        found[name] = HIGH if set_flags.get(name) else LOW
    return found


def write(path, found):
    path.write_text("".join(f"{name} = {value:g}\n" for name, value in found.items()))


def test_all_typical():
    result = detcodes.figures(levels())
    assert (result["code_p"], result["code_n"], result["code_v"]) == (1, 1, 1)
    assert result["typical_count"] == 3
    assert result["code_max"] == 1 and result["code_min"] == 1
    assert result["pn_distinct"] == 0


def test_fast_and_slow_codes():
    result = detcodes.figures(levels(p_fast=True, n_slow=True, v_low=True))
    assert (result["code_p"], result["code_n"], result["code_v"]) == (0, 2, 2)
    assert result["code_max"] == 2 and result["code_min"] == 0
    assert result["pn_distinct"] == 1
    assert result["typical_count"] == 0


def test_slow_everywhere():
    result = detcodes.figures(levels(p_slow=True, n_slow=True, v_low=True))
    assert result["code_min"] == 2 and result["code_max"] == 2


def test_flag_threshold_is_half_of_vdd():
    found = levels()
    found["vdd"] = 1.62
    found["p_slow"] = 0.82
    assert detcodes.figures(found)["code_p"] == 2
    found["p_slow"] = 0.80
    assert detcodes.figures(found)["code_p"] == 1


@pytest.mark.parametrize("first, second", [("p", "n"), ("n", "p")])
def test_invalid_reading_is_neither_slow_nor_distinct(first, second):
    found = levels(**{f"{first}_fast": True, f"{first}_slow": True, f"{second}_slow": True, "v_low": True})
    result = detcodes.figures(found)
    assert result[f"code_{first}"] == 3
    assert result[f"code_{second}"] == 2
    assert result["code_max"] == 3
    assert result["code_min"] == 0
    assert result["pn_distinct"] == 0
    assert result["typical_count"] == 0


def test_invalid_v_reading_counts_in_max_and_min():
    result = detcodes.figures(levels(p_slow=True, n_slow=True, v_high=True, v_low=True))
    assert result["code_v"] == 3
    assert result["code_max"] == 3 and result["code_min"] == 0


@pytest.mark.parametrize("set_flags, expected", [({}, 1), ({"d_high": True}, 0), ({"d_low": True}, 2),
                                                  ({"d_high": True, "d_low": True}, 3)])
def test_core_vdd_code(set_flags, expected):
    assert detcodes.figures(levels(**set_flags))["code_d"] == expected


@pytest.mark.parametrize("others, d_flag", [("slow", "d_high"), ("fast", "d_low")])
def test_core_vdd_code_stays_out_of_the_figures(others, d_flag):
    # P, N and V all at one end and D at the other, so a D code that leaked in would move every figure
    flags = ("p_slow", "n_slow", "v_low") if others == "slow" else ("p_fast", "n_fast", "v_high")
    result = detcodes.figures(levels(**{name: True for name in flags}, **{d_flag: True}))
    end = 2 if others == "slow" else 0
    assert result["code_d"] == 2 - end
    assert result["code_max"] == end and result["code_min"] == end
    assert result["typical_count"] == 0


def test_typical_count_ignores_core_vdd():
    result = detcodes.figures(levels(d_low=True))
    assert result["typical_count"] == 3
    assert result["code_d"] == 2
    result = detcodes.figures(levels(p_slow=True, d_high=True, d_low=True))
    assert result["typical_count"] == 2
    assert result["code_max"] == 2 and result["code_d"] == 3


def test_post_script_prints_codes(tmp_path):
    write(tmp_path / "detector_flags.txt", levels(p_fast=True, n_slow=True, d_low=True))
    run = subprocess.run([sys.executable, str(ROOT / "benches/detector_post.py")], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert "code_p = 0" in run.stdout and "code_n = 2" in run.stdout and "pn_distinct = 1" in run.stdout
    assert "code_d = 2" in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/detector_post.py")], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert run.stdout == ""


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "detector_flags.txt"
    write(path, levels())
    path.write_text(path.read_text().replace("n_fast = ", "n_fast: "))
    with pytest.raises(detcodes.FlagError):
        detcodes.read_flags(path)


@pytest.mark.parametrize("missing", ["v_low", "d_high", "d_low"])
def test_missing_flag_fails(tmp_path, missing):
    path = tmp_path / "detector_flags.txt"
    found = levels()
    del found[missing]
    write(path, found)
    with pytest.raises(detcodes.FlagError):
        detcodes.read_flags(path)


@pytest.mark.parametrize("garbled", ["1.2.3", "nan", "inf"])
def test_garbled_number_fails(tmp_path, garbled):
    path = tmp_path / "detector_flags.txt"
    write(path, levels())
    path.write_text(path.read_text().replace("p_slow = 2e-05", f"p_slow = {garbled}"))
    with pytest.raises(detcodes.FlagError):
        detcodes.read_flags(path)


def test_values_are_read_by_name(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("range_3v3 = 1.79\n\n vdd=1.62 \np_fast = -2e-05\n")
    assert detcodes.read_values(path, ("vdd", "range_3v3")) == {"range_3v3": 1.79, "vdd": 1.62, "p_fast": -2e-05}
    with pytest.raises(detcodes.FlagError):
        detcodes.read_values(path, ("vdd", "v_low"))


def test_zero_vdd_fails(tmp_path):
    path = tmp_path / "detector_flags.txt"
    found = levels()
    found["vdd"] = 0
    write(path, found)
    with pytest.raises(detcodes.FlagError):
        detcodes.read_flags(path)


# P and N flags alone, for the corner_detectors bench

def pn_levels(**set_flags):
    return {"vdd": 1.8, **{name: HIGH if set_flags.get(name) else LOW for name in detcodes.PN_FLAGS}}


def run_pn_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/corner_detectors_post.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_pn_codes():
    assert detcodes.pn_figures(pn_levels(p_slow=True, n_fast=True)) == {"code_p": 2, "code_n": 0, "pn_distinct": 1}
    assert detcodes.pn_figures(pn_levels()) == {"code_p": 1, "code_n": 1, "pn_distinct": 0}


def test_pn_codes_agree_with_all_flags():
    for bits in range(16):
        set_flags = {name: bool(bits >> index & 1) for index, name in enumerate(detcodes.PN_FLAGS)}
        everything = detcodes.figures(levels(**set_flags))
        assert detcodes.pn_figures(pn_levels(**set_flags)) == {
            name: everything[name] for name in ("code_p", "code_n", "pn_distinct")}


def test_pn_post_prints_codes(tmp_path):
    write(tmp_path / "corner_flags.txt", pn_levels(p_fast=True, n_slow=True))
    run = run_pn_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[:3] == ["code_p = 0", "code_n = 2", "pn_distinct = 1"]


def test_pn_post_fails_without_file(tmp_path):
    run = run_pn_post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("missing", ["vdd", "p_fast", "n_slow"])
def test_pn_missing_flag_fails(tmp_path, missing):
    found = pn_levels()
    del found[missing]
    write(tmp_path / "corner_flags.txt", found)
    assert run_pn_post(tmp_path).returncode != 0
    with pytest.raises(detcodes.FlagError):
        detcodes.read_levels(tmp_path / "corner_flags.txt", detcodes.PN_FLAGS)


@pytest.mark.parametrize("garbled", ["n_fast: 2e-05", "n_fast = 1.2.3", "n_fast = nan"])
def test_pn_garbled_flag_fails(tmp_path, garbled):
    path = tmp_path / "corner_flags.txt"
    write(path, pn_levels())
    path.write_text(path.read_text().replace("n_fast = 2e-05", garbled))
    assert run_pn_post(tmp_path).returncode != 0
    with pytest.raises(detcodes.FlagError):
        detcodes.read_levels(path, detcodes.PN_FLAGS)
