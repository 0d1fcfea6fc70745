import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import linkmeas  # noqa: E402

UNIT = 5e-9
START = 300e-9
BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]


def synth(bits, rise, fall, swing=3.3, low=0.05, high=0.95, lag=1e-9, flip=None):
    """A load that slews at exactly rise and fall V/ns toward each bit's level."""
    step = 5e-12
    time = np.arange(0, START + (len(bits) + 2) * UNIT, step)
    dout = np.zeros_like(time)
    target = np.full_like(time, low * swing)
    for index, bit in enumerate(bits):
        span = (time >= START + index * UNIT) & (time < START + (index + 1) * UNIT)
        dout[span] = 1.8 * bit
        shown = bit ^ (flip == index)
        lagged = (time >= START + index * UNIT + lag) & (time < START + (index + 1) * UNIT + lag)
        target[lagged] = (high if shown else low) * swing
    load = np.empty_like(time)
    level = low * swing
    for k, goal in enumerate(target):
        rate = (rise if goal > level else fall) * 1e9 * step
        level = min(goal, level + rate) if goal > level else max(goal, level - rate)
        load[k] = level
    return {"time": time, "v(load)": load, "v(dout)": dout, "v(vio_board)": np.full_like(time, swing)}


def figures(wave):
    return linkmeas.link_figures(wave, BITS, START * 1e9, UNIT * 1e9)


def test_known_slews_and_eye():
    found = figures(synth(BITS, rise=1.0, fall=1.5))
    assert found["bit_errors"] == 0
    assert found["slew_rise_min_vns"] == pytest.approx(1.0, rel=0.02)
    assert found["slew_fall_min_vns"] == pytest.approx(1.5, rel=0.02)
    assert found["slew_min_vns"] == pytest.approx(1.0, rel=0.02)
    assert found["slew_max_vns"] == pytest.approx(1.5, rel=0.02)
    assert found["eye_height_pct"] == pytest.approx(90.0, abs=1.0)


def test_worst_edge_in_both_orders():
    found = figures(synth(BITS, rise=1.5, fall=1.0))
    assert found["slew_min_vns"] == pytest.approx(1.0, rel=0.02)
    assert found["slew_max_vns"] == pytest.approx(1.5, rel=0.02)
    assert found["slew_rise_min_vns"] == pytest.approx(1.5, rel=0.02)
    assert found["slew_fall_max_vns"] == pytest.approx(1.0, rel=0.02)


def test_low_swing_scales_slew():
    found = figures(synth(BITS, rise=0.9, fall=0.9, swing=1.8))
    assert found["slew_min_vns"] == pytest.approx(0.9, rel=0.02)
    assert found["eye_height_pct"] == pytest.approx(90.0, abs=1.0)


def test_flipped_bit_is_counted():
    found = figures(synth(BITS, rise=1.2, fall=1.2, flip=4))
    assert found["bit_errors"] == 1


def test_closed_eye_reads_zero():
    found = figures(synth(BITS, rise=0.3, fall=0.3))
    assert found["eye_height_pct"] < 40


def test_wrong_pattern_on_dout_fails():
    wave = synth(BITS, rise=1.0, fall=1.0)
    with pytest.raises(linkmeas.WaveError):
        linkmeas.link_figures(wave, [1 - b for b in BITS], START * 1e9, UNIT * 1e9)


def write(path, wave):
    names = list(wave)
    data = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def test_file_round_trip(tmp_path):
    wave = synth(BITS, rise=1.0, fall=1.5)
    write(tmp_path / "wave.txt", wave)
    read = linkmeas.read_wave(tmp_path / "wave.txt")
    assert figures(read)["slew_max_vns"] == pytest.approx(1.5, rel=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(linkmeas.WaveError):
        linkmeas.read_wave(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    wave = synth(BITS, rise=1.0, fall=1.5)
    write(tmp_path / "wave.txt", wave)
    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(linkmeas.WaveError):
        linkmeas.read_wave(tmp_path / "wave.txt")


def test_missing_column_fails(tmp_path):
    wave = synth(BITS, rise=1.0, fall=1.5)
    del wave["v(load)"]
    write(tmp_path / "wave.txt", wave)
    with pytest.raises(linkmeas.WaveError):
        linkmeas.read_wave(tmp_path / "wave.txt")


def test_status_codes_and_changes():
    time = np.linspace(0, 400e-9, 401)
    wave = {"time": time, "v(reset)": np.where(time < 40e-9, 1.8, 0.0)}
    for name in linkmeas.STATUS:
        wave[name] = np.zeros_like(time)
    for name in ("v(pstat0)", "v(pstat1)", "v(nstat0)", "v(vstat0)", "v(vstat1)", "v(vstat2)"):
        wave[name][time >= 10e-9] = 1.8
    wave["v(pstat1)"][time >= 200e-9] = 0.0
    wave["v(range_1v8)"][time >= 100e-9] = 1.8
    found = linkmeas.status_figures(wave, 1.8, 300)
    assert (found["pstat"], found["nstat"], found["vstat"]) == (1, 1, 7)
    assert found["range_1v8"] == 1
    assert found["code_changes_after_reset"] == 2
    assert found["code_changes_in_data"] == 0


def test_post_script_fails_without_waveform(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "link_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout
