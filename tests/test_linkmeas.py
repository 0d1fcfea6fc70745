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
    for name in ("v(pstat0)", "v(pstat1)", "v(nstat0)", "v(vstat0)", "v(vstat1)", "v(vstat2)",
                 "v(dstat0)", "v(dstat1)"):
        wave[name][time >= 10e-9] = 1.8
    wave["v(pstat1)"][time >= 200e-9] = 0.0
    wave["v(range_1v8)"][time >= 100e-9] = 1.8
    found = linkmeas.status_figures(wave, 1.8, 300)
    assert (found["pstat"], found["nstat"], found["vstat"], found["dstat"]) == (1, 1, 7, 3)
    assert found["range_1v8"] == 1
    assert found["code_changes_after_reset"] == 2
    assert found["code_changes_in_data"] == 0


@pytest.mark.parametrize("count", ["", "sixty-four", "0", "128"])
def test_post_script_fails_on_a_bad_bit_count(tmp_path, count):
    (tmp_path / "link_bits.txt").write_text(count + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "link_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bit count" in result.stderr or "no pattern" in result.stderr


def test_post_script_fails_without_waveform(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "link_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout


# time-interval error at a fixed level

JITTER_BITS = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0]


def transitions(bits, first_bit=0):
    previous = [first_bit] + bits[:-1]
    return [(index, bit) for index, (bit, before) in enumerate(zip(bits, previous)) if bit != before]


def ramps(bits, lag_ns, rise=1.0, fall=1.5, swing=1.8):
    """A load that crosses swing/2 exactly lag_ns(index, bit) after each bit boundary."""
    points = [(0.0, 0.0)]
    for index, bit in transitions(bits):
        crossing = START + index * UNIT + lag_ns(index, bit) * 1e-9
        duration = swing / ((rise if bit else fall) * 1e9)
        before, after = (0.0, swing) if bit else (swing, 0.0)
        points += [(crossing - duration / 2, before), (crossing + duration / 2, after)]
    time = np.arange(0, START + (len(bits) + 3) * UNIT, 2e-12)
    load = np.interp(time, *zip(*points))
    return {"time": time, "v(load)": load, "v(vio_board)": np.full_like(time, swing)}


def jitter(wave, **options):
    return linkmeas.jitter_figures(wave, JITTER_BITS, START * 1e9, UNIT * 1e9, **options)


def test_jitter_known_skew_and_spread():
    # rising edges 1.0 ns late, falling 1.1 ns, and the falling edge after bit 8 a further 40 ps
    found = jitter(ramps(JITTER_BITS, lambda index, bit: (1.0 if bit else 1.1) + (0.04 if index == 9 else 0)))
    # five falling edges, so the 40 ps moves their mean by 8 ps
    assert found["rise_fall_skew_ps"] == pytest.approx(108, abs=2)
    assert found["rise_jitter_pp_ps"] == pytest.approx(0, abs=2)
    assert found["fall_jitter_pp_ps"] == pytest.approx(40, abs=2)
    assert found["jitter_pp_ps"] == pytest.approx(140, abs=2)
    assert found["rise_delay_ns"] == pytest.approx(1.0, abs=0.002)
    assert found["fall_delay_ns"] == pytest.approx(1.108, abs=0.002)
    assert found["crossings"] == len(transitions(JITTER_BITS))
    assert found["slew_rise_min_vns"] == pytest.approx(1.0, rel=0.02)
    assert found["slew_fall_min_vns"] == pytest.approx(1.5, rel=0.02)


def test_interval_errors_per_crossing():
    # every crossing 1.0 ns late except the rising edge after bit 6, 60 ps later still
    wave = ramps(JITTER_BITS, lambda index, bit: 1.0 + (0.06 if index == 6 else 0))
    error, expected, lag, _, _ = linkmeas.interval_errors(wave, JITTER_BITS, START * 1e9, UNIT * 1e9)
    count = len(transitions(JITTER_BITS))
    assert error.size == count and abs(error.sum()) < 1e-15
    late = [position for position, (index, _) in enumerate(transitions(JITTER_BITS)) if index == 6][0]
    assert error[late] == pytest.approx(0.06e-9 * (count - 1) / count, abs=2e-12)
    assert expected[late] == 1
    assert np.all(np.abs(np.delete(error, late) + 0.06e-9 / count) < 2e-12)


def test_jitter_without_slews():
    found = jitter(ramps(JITTER_BITS, lambda index, bit: 1.0), slews=False)
    assert "slew_min_vns" not in found and found["jitter_pp_ps"] == pytest.approx(0, abs=2)


def test_jitter_worst_in_both_orders():
    late_rise = jitter(ramps(JITTER_BITS, lambda index, bit: 1.2 if bit else 1.0, rise=1.5, fall=1.0))
    late_fall = jitter(ramps(JITTER_BITS, lambda index, bit: 1.0 if bit else 1.2))
    for found in (late_rise, late_fall):
        assert found["rise_fall_skew_ps"] == pytest.approx(200, abs=2)
        assert found["jitter_pp_ps"] == pytest.approx(200, abs=2)
        assert found["slew_min_vns"] == pytest.approx(1.0, rel=0.02)
        assert found["slew_max_vns"] == pytest.approx(1.5, rel=0.02)
    assert late_rise["rise_delay_ns"] > late_rise["fall_delay_ns"]
    assert late_fall["rise_delay_ns"] < late_fall["fall_delay_ns"]


def test_jitter_ignores_a_common_delay():
    near = jitter(ramps(JITTER_BITS, lambda index, bit: 0.5 + 0.03 * (index % 3)))
    far = jitter(ramps(JITTER_BITS, lambda index, bit: 1.5 + 0.03 * (index % 3)))
    assert far["jitter_pp_ps"] == pytest.approx(near["jitter_pp_ps"], abs=1)
    assert near["jitter_pp_ps"] == pytest.approx(60, abs=2)
    assert far["rise_delay_ns"] - near["rise_delay_ns"] == pytest.approx(1.0, abs=0.002)


def test_jitter_at_a_fixed_level():
    # the same ramps read at 0.9 V of a 1.8 V swing and at 0.45 V: earlier by a quarter of the ramp
    wave = ramps(JITTER_BITS, lambda index, bit: 1.0, rise=1.0, fall=1.0)
    middle = jitter(wave)
    low = jitter(wave, level=0.45)
    assert middle["rise_delay_ns"] - low["rise_delay_ns"] == pytest.approx(0.45, abs=0.005)
    assert low["fall_delay_ns"] - middle["fall_delay_ns"] == pytest.approx(0.45, abs=0.005)
    assert low["rise_fall_skew_ps"] == pytest.approx(900, abs=5)


def test_jitter_flipped_bit_fails():
    wave = ramps(JITTER_BITS, lambda index, bit: 1.0)
    wrong = list(JITTER_BITS)
    wrong[4] = 1 - wrong[4]
    with pytest.raises(linkmeas.WaveError):
        linkmeas.jitter_figures(wave, wrong, START * 1e9, UNIT * 1e9)


def test_jitter_short_run_fails():
    wave = ramps(JITTER_BITS, lambda index, bit: 1.0)
    cut = wave["time"] < START + 10 * UNIT
    with pytest.raises(linkmeas.WaveError):
        jitter({name: values[cut] for name, values in wave.items()})


def test_jitter_missing_column_fails():
    wave = ramps(JITTER_BITS, lambda index, bit: 1.0)
    del wave["v(vio_board)"]
    with pytest.raises(linkmeas.WaveError):
        jitter(wave)


def test_jitter_glitch_fails():
    wave = ramps(JITTER_BITS, lambda index, bit: 1.0)
    spike = (wave["time"] > START + 8.3 * UNIT) & (wave["time"] < START + 8.35 * UNIT)
    wave["v(load)"][spike] = 0.0
    with pytest.raises(linkmeas.WaveError):
        jitter(wave)


def test_prbs7_patterns():
    sys.path.insert(0, str(ROOT / "benches"))
    import link_pattern

    full = link_pattern.pattern(127)
    assert sum(full) == 64
    windows = {tuple((full + full)[i:i + 7]) for i in range(127)}
    assert len(windows) == 127
    assert link_pattern.pattern(64) == full[:64] == link_pattern.BITS
    # the short start that the cube slew rows take: six lows, then both edges twice or more
    assert link_pattern.pattern(24) == full[:24]
    assert link_pattern.pattern(24)[:7] == [0, 0, 0, 0, 0, 0, 1]
    for count in (0, 128, -1):
        with pytest.raises(ValueError):
            link_pattern.pattern(count)


def restart_wave(before, after, on_ns=640.0, stray=None):
    """Stat bits that hold the codes before (until OE falls at 300 ns) and after (from on_ns), all
    legs off in between; stray, a (name, time in ns) pair, raises one bit while the legs are off."""
    time = np.arange(0, 755e-9, 0.1e-9)
    oe = np.where((time > 25e-9) & ((time < 300e-9) | (time > 465e-9)), 1.8, 0.0)
    wave = {"time": time, "v(oe)": oe}
    words = {0: (1, 0, 0), 1: (1, 1, 0), 2: (1, 1, 1), 3: (1, 0, 1)}
    for group in linkmeas.GROUPS:
        for bit in range(3):
            level = np.zeros_like(time)
            level[(time > 100e-9) & (time < 300e-9)] = 1.8 * words[before[group]][bit]
            level[time >= on_ns * 1e-9] = 1.8 * words[after[group]][bit]
            wave[f"v({group}stat{bit})"] = level
    wave["v(range_1v8)"] = np.zeros_like(time)
    if stray:
        name, at = stray
        wave[name][(time > at * 1e-9) & (time < (at + 5) * 1e-9)] = 1.8
    return wave


def restart(wave):
    return linkmeas.restart_figures(wave, 1.8, 300.0, 465.0, 20.0)


def test_restart_codes_and_legs_on():
    found = restart(restart_wave({"p": 2, "n": 1, "v": 0, "d": 1}, {"p": 2, "n": 1, "v": 2, "d": 0}))
    assert found["legs_on_cycles"] == pytest.approx(8.75, abs=0.01)
    assert found["bits_while_off"] == 0
    assert [found[f"code_{g}_before"] for g in "pnvd"] == [2, 1, 0, 1]
    assert [found[f"code_{g}"] for g in "pnvd"] == [2, 1, 2, 0]


def test_restart_later_legs_and_invalid_word():
    found = restart(restart_wave({"p": 0, "n": 0, "v": 0, "d": 0}, {"p": 3, "n": 1, "v": 1, "d": 1}, on_ns=685.0))
    assert found["legs_on_cycles"] == pytest.approx(11.0, abs=0.01)
    assert found["code_p"] == 3


def test_restart_leg_on_while_disabled_is_counted():
    codes = {"p": 1, "n": 1, "v": 1, "d": 1}
    found = restart(restart_wave(codes, codes, stray=("v(nstat2)", 400.0)))
    assert found["bits_while_off"] == 1


def test_restart_without_second_rise_fails():
    codes = {"p": 1, "n": 1, "v": 1, "d": 1}
    wave = restart_wave(codes, codes)
    wave["v(oe)"][wave["time"] > 300e-9] = 0.0
    with pytest.raises(linkmeas.WaveError):
        restart(wave)


def test_restart_legs_never_on_fails():
    codes = {"p": 1, "n": 1, "v": 1, "d": 1}
    with pytest.raises(linkmeas.WaveError):
        restart(restart_wave(codes, codes, on_ns=900.0))


def test_restart_post_fails_without_waveform(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/oe_restart_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "oe_restart_post" in result.stderr


def test_restart_pattern_follows_the_stated_cycles():
    sys.path.insert(0, str(ROOT / "benches"))
    import link_pattern

    assert link_pattern.RESTART_START_NS - link_pattern.OE_AGAIN_NS == 10 * link_pattern.CLK_NS
    assert link_pattern.OE_AGAIN_NS - link_pattern.OE_FALL_NS >= 8 * link_pattern.CLK_NS
    assert link_pattern.RESTART_BITS[0] == 0 and 0 < sum(link_pattern.RESTART_BITS) < 16
