"""Known answers for the long-pattern model: linear driver, delay against VDDIO, table checks."""
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import detcodes  # noqa: E402
import linkmeas  # noqa: E402
from model import driver, spice, stage, tables  # noqa: E402

VDDIO = 1.8
VDD = 1.8
R_DRIVE = 30.0
PIN = driver.Package(inductance=2e-9, resistance=0.2, pad_capacitance=0.5e-12)
C_STAGE = 1.0e-12


def linear_condition(vddio, vdd, delay=0.0, follow=True, resistance=R_DRIVE):
    """A resistive driver to VSS or to VDDIO, switching as a step at tau = delay."""
    grid = np.linspace(-0.4, 3.0, 69)
    supply = vddio if follow else VDDIO
    tau = np.arange(-0.5e-9, 6e-9, 2e-12)
    step = (tau >= delay).astype(float)
    return tables.Condition(vddio=vddio, vdd=vdd, grid=grid, low=-grid / resistance,
                            high=(supply - grid) / resistance, capacitance=C_STAGE, tau=tau,
                            rise=step, fall=1.0 - step)


def linear_stage(slope=0.0, follow=True, resistance=R_DRIVE):
    """Five conditions as the characterisation makes them; the edges move by slope (s/V) with VDDIO."""
    points = [(VDDIO, VDD), (VDDIO - 0.1, VDD), (VDDIO + 0.1, VDD), (VDDIO, VDD - 0.1), (VDDIO, VDD + 0.1)]
    conditions = [linear_condition(io, dd, 0.2e-9 + slope * (io - VDDIO), follow, resistance)
                  for io, dd in points]
    return tables.StageTables(vddio=VDDIO, vdd=VDD, codes={"p": 1, "n": 1, "v": 1, "d": 1},
                              range_1v8=True, conditions=conditions)


def closed_form(times, start, resistance):
    """Exact response of the linear driver, switched high at start, into the package and load."""
    c_die = C_STAGE + PIN.pad_capacitance
    system = np.array([
        [-1 / (resistance * c_die), -1 / c_die, 0.0],
        [1 / PIN.inductance, -PIN.resistance / PIN.inductance, -1 / PIN.inductance],
        [0.0, 1 / driver.LOAD_F, 0.0],
    ])
    drive = np.array([VDDIO / (resistance * c_die), 0.0, 0.0])
    final = -np.linalg.solve(system, drive)
    load = []
    for t in times:
        state = final - expm(system * max(t - start, 0.0)) @ final if t > start else np.zeros(3)
        load.append(state[2])
    return np.array(load)


def flat(level=VDDIO):
    return driver.ripple(level, 0.0, 10e6, 0.0)


@pytest.mark.parametrize("resistance, rings", [(30.0, False), (8.0, True)])
def test_linear_driver_matches_its_closed_form_step_response(resistance, rings):
    model = driver.Stage(linear_stage(resistance=resistance))
    start = 5e-9
    wave = driver.solve(model, [1, 1], start, 5e-9, flat(), stop=start + 8e-9, pin=PIN)
    # the edge switches half way along its 2 ps table step, 0.201 ns after the DOUT crossing
    exact = closed_form(wave["time"], start + model.crossing["rise"], resistance)
    assert model.crossing["rise"] == pytest.approx(0.201e-9, abs=0.5e-12)
    assert np.max(np.abs(wave["v(load)"] - exact)) < 0.005 * VDDIO
    # below 40 ohm in all the response rings, so a wrong L or C moves its first peak
    assert (exact.max() > 1.05 * VDDIO) == rings


def test_edge_delay_moves_with_vddio_by_the_characterised_slope():
    slope = -1.0e-9  # -100 ps per 100 mV
    model = driver.Stage(linear_stage(slope, follow=False))
    assert model.vddio_slope["rise"] == pytest.approx(slope, rel=1e-3)
    assert model.vddio_slope["fall"] == pytest.approx(slope, rel=1e-3)
    assert model.vdd_slope["rise"] == pytest.approx(0.0, abs=1e-15)

    crossings = []
    for level in (VDDIO, VDDIO + 0.05):
        wave = driver.solve(model, [1, 1, 0, 0], 5e-9, 5e-9, flat(level), stop=25e-9, pin=PIN)
        times, directions = linkmeas.crossings(wave["time"], wave["v(load)"], VDDIO / 2)
        assert list(directions) == [1, -1]
        crossings.append(tuple(times))
    (rise0, fall0), (rise1, fall1) = crossings
    # 50 mV more VDDIO: both edges come 50 ps earlier
    assert rise1 - rise0 == pytest.approx(-50e-12, abs=2e-12)
    assert fall1 - fall0 == pytest.approx(-50e-12, abs=2e-12)


def test_switching_state_follows_the_edges_in_order():
    model = driver.Stage(linear_stage())
    state, placed = driver.switching_state(model, driver.edge_times(np.array([1, 0, 1]), 0.0, 5e-9),
                                           flat(), VDD)
    assert [edge for _, edge in placed] == ["rise", "fall", "rise"]
    assert state(0.1e-9) == 0.0 and state(1e-9) == 1.0
    assert state(5.1e-9) == 1.0 and state(6e-9) == 0.0
    assert state(11e-9) == 1.0


def test_static_extraction_recovers_current_and_capacitance():
    vddio, capacitance = 1.8, 2e-12
    low, high = -stage.SWEEP_BEYOND, vddio + stage.SWEEP_BEYOND
    sweep = (high - low) / stage.SWEEP_RATE
    windows = (10.0, 10.0 + 2 * sweep + 10, sweep)
    time = np.arange(0.0, windows[1] + 2 * sweep + 5, 0.01)
    pad = np.full_like(time, low)
    for start in windows[:2]:
        up = (time >= start) & (time < start + sweep)
        down = (time >= start + sweep) & (time < start + 2 * sweep)
        pad[up] = low + (time[up] - start) * stage.SWEEP_RATE
        pad[down] = high - (time[down] - start - sweep) * stage.SWEEP_RATE
    slope = np.gradient(pad, time * 1e-9)
    state_high = time >= windows[1] - 5
    static = np.where(state_high, (vddio - pad) / 20.0, -pad / 40.0)
    current = static - capacitance * slope
    grid, i_low, i_high, found = stage.static_tables({"time": time * 1e-9, "v(pad)": pad, "i(vpad)": current},
                                                     windows, vddio)
    assert found == pytest.approx(capacitance, rel=0.02)
    inner = (grid > 0) & (grid < vddio)
    assert np.allclose(i_low[inner], -grid[inner] / 40.0, atol=2e-5)
    assert np.allclose(i_high[inner], (vddio - grid[inner]) / 20.0, atol=2e-5)


def test_switching_extraction_recovers_a_known_ramp_and_its_direction():
    grid = np.linspace(-0.4, 2.2, 131)
    i_low, i_high = -grid / 40.0, (1.8 - grid) / 20.0
    c_fixture = 5e-12
    c_total = c_fixture + C_STAGE
    time = np.arange(0.0, 30e-9, 1e-12)
    rise_at, fall_at = 5e-9, 17e-9
    ramp = lambda t: np.clip((t - 0.3e-9) / 0.6e-9, 0.0, 1.0)  # noqa: E731
    known = np.where(time < fall_at, ramp(time - rise_at), 1.0 - ramp(time - fall_at))
    pad = np.zeros_like(time)
    for i in range(1, time.size):
        v = pad[i - 1]
        drive = np.interp(v, grid, i_low) + known[i - 1] * (np.interp(v, grid, i_high) - np.interp(v, grid, i_low))
        pad[i] = v + drive / c_total * 1e-12
    dout = np.where((time > rise_at) & (time < fall_at), VDD, 0.0)
    probe = c_fixture * np.gradient(pad, time)
    wave = {"time": time, "v(dout)": dout, "v(pad)": pad, "i(vprobe)": probe}
    tau, rise, fall = stage.switching(wave, VDD, grid, i_low, i_high, C_STAGE)
    inside = (tau > 0.35e-9) & (tau < 0.85e-9)
    assert np.allclose(rise[inside], ramp(tau[inside]), atol=0.03)
    assert np.allclose(fall[inside], 1.0 - ramp(tau[inside]), atol=0.03)
    assert rise[-1] > 0.9 and fall[-1] < 0.1


def test_codes_drive_thermometer_bits():
    nodes = stage.stat_nodes({"p": 0, "n": 2, "v": 1, "d": 0})
    assert nodes == ["vdd", "0", "0", "vdd", "vdd", "vdd", "vdd", "vdd", "0", "vdd", "0", "0"]


def test_package_is_read_from_the_bench_fixture():
    pin = driver.package()
    assert (pin.inductance, pin.resistance, pin.pad_capacitance) == pytest.approx((2e-9, 0.2, 0.5e-12))


def saved(tmp_path, change=None):
    path = tmp_path / "tables.json"
    linear_stage().save(path)
    if change:
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return path


def test_tables_round_trip(tmp_path):
    loaded = tables.load(saved(tmp_path))
    assert loaded.conditions[2].vddio == pytest.approx(VDDIO + 0.1)
    assert np.allclose(loaded.conditions[0].high, linear_stage().conditions[0].high)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.load(tmp_path / "absent.json")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text('{"vddio": 1.8, "conditions": [')
    with pytest.raises(tables.TableError):
        tables.load(path)


@pytest.mark.parametrize("change", [
    lambda data: data["conditions"][1]["low"].__setitem__(3, float("nan")),
    lambda data: data["conditions"][0].pop("rise"),
    lambda data: data["conditions"].pop(),
    lambda data: data["conditions"][0].__setitem__("grid", data["conditions"][0]["grid"][::-1]),
    lambda data: data["conditions"][0].__setitem__("fall", data["conditions"][0]["fall"][:20]),
    lambda data: data["conditions"][0].__setitem__("capacitance", -1e-12),
])
def test_damaged_table_fails(tmp_path, change):
    with pytest.raises(tables.TableError):
        tables.load(saved(tmp_path, change))


def test_wave_file_checks(tmp_path):
    path = tmp_path / "wave.txt"
    rows = "\n".join(f"{i * 1e-9} {i * 0.1} {i * 1e-3}" for i in range(20))
    path.write_text("time v(pad) i(vprobe)\n" + rows + "\n")
    wave = spice.read_columns(path, ("v(pad)", "i(vprobe)"))
    assert wave["v(pad)"][3] == pytest.approx(0.3)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, ("v(pad)", "v(dout)"))
    path.write_text("time v(pad) i(vprobe)\n" + rows + "\n1e-8 nan 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, ("v(pad)",))
    path.write_text("v(pad) i(vprobe)\n" + rows + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, ("v(pad)",))
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "absent.txt", ("v(pad)",))


def test_figure_file_checks(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("range_3v3 = 1.79\n\n")
    assert spice.read_figures(path) == {"range_3v3": pytest.approx(1.79)}
    path.write_text("range_3v3 = \n")
    with pytest.raises(spice.SimulationError):
        spice.read_figures(path)


@pytest.mark.parametrize("text", ["range_3v3 = nan\n", "range_3v3 = inf\n", "range_3v3: 1.79\n", "vdd = 1.8\n"])
def test_figure_file_fails_on_a_bad_or_absent_figure(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_figures(path, ("range_3v3",))


def test_figure_file_must_exist(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_figures(tmp_path / "absent.txt")


def test_deck_body_drops_the_title_and_end():
    deck = "title line\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n\n"
    assert stage.deck_body(deck) == "R1 a 0 1k\n.control\ntran 1n 10n\n.endc"
    with pytest.raises(spice.SimulationError):
        stage.deck_body("title line\nR1 a 0 1k\n.endc\n")


def test_detector_deck_writes_what_the_model_reads():
    deck = (ROOT / "benches/detector.sp").read_text()
    written = re.findall(r'(?m)^echo "(\w+) = \$&\w+" >>? detector_flags\.txt$', deck)
    assert {"vdd", "range_3v3", *detcodes.FLAGS} <= set(written)


def test_model_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "/nonexistent")
    for name, value in (("SIGNOFF_VDD", "1.8"), ("SIGNOFF_VDDIO_NOM", "1.8"), ("SIGNOFF_VDDIO_SCALE", "1")):
        monkeypatch.setenv(name, value)
    with pytest.raises(spice.SimulationError, match="SPICE_USERINIT_DIR"):
        spice.environment()
