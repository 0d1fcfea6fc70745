#!/usr/bin/env python3
"""model bench: the detector code at this corner, the output stage characterised at that code,
and the 127-bit PRBS7 with VDDIO ripple solved from the tables."""
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import link_pattern  # noqa: E402
import linkmeas  # noqa: E402
from model import driver, legs, spice, stage, tables  # noqa: E402

START_NS = 10.0
RIPPLE_V = 0.05
RIPPLE_HZ = 10e6
REFERENCE_BITS = 32


def slew_error(model_wave, reference_wave, swing, start, stop):
    """Largest relative difference of the slowest and fastest rise and fall, in %."""
    found = []
    for wave in (model_wave, reference_wave):
        window = (wave["time"] >= start) & (wave["time"] <= stop)
        figures = linkmeas.slew_figures(linkmeas.edges(wave["time"][window], wave["v(load)"][window], swing))
        if not figures:
            raise tables.TableError("no complete edge of each direction to compare")
        found.append(figures)
    model, reference = found
    keys = ("slew_rise_min_vns", "slew_rise_max_vns", "slew_fall_min_vns", "slew_fall_max_vns")
    return max(abs(model[key] - reference[key]) / reference[key] for key in keys) * 100, model, reference


def reference_run(env, stage_model, codes, range_1v8):
    """The same stage as transistors into the package and load, for the slew comparison."""
    bits = np.array(link_pattern.RIPPLE_BITS[:REFERENCE_BITS])
    start = 60e-9
    unit = link_pattern.BIT_NS * 1e-9
    edges = driver.edge_times(bits, start, unit)
    stop = start + (len(bits) + 2) * unit
    body = stage.reference_deck(codes, range_1v8, stage_model.vddio, stage_model.vdd,
                                [time * 1e9 for time, _ in edges], stop * 1e9)
    folder = spice.run("model_reference", body, env)
    wave = spice.read_columns(folder / "reference.txt", ("v(load)", "v(dout)"))

    # the model's edges are DOUT's mid crossings in the transistor run
    dout_times, directions = linkmeas.crossings(wave["time"], wave["v(dout)"], stage_model.vdd / 2)
    if [1 if edge == "rise" else -1 for _, edge in edges] != list(directions):
        raise tables.TableError(f"DOUT crossed {dout_times.size} times for {len(edges)} edges")
    placed = [(time, edge) for time, (_, edge) in zip(dout_times, edges)]
    flat = driver.ripple(stage_model.vddio, 0.0, RIPPLE_HZ, start)
    model_wave = driver.solve(stage_model, bits, start, unit, flat, stop=stop, edges=placed)
    return slew_error(model_wave, wave, stage_model.vddio, start, stop)


def main():
    try:
        env = spice.environment()
        readings, range_3v3 = stage.read_codes(env)
        codes = legs.codes(readings, not range_3v3)
        characterised = stage.characterise(env, codes, range_3v3)
        path = env["folder"] / "model_tables.json"
        characterised.save(path)
        stage_model = driver.Stage(tables.load(path))

        bits = np.array(link_pattern.RIPPLE_BITS)
        start = START_NS * 1e-9
        unit = link_pattern.BIT_NS * 1e-9
        supply = driver.ripple(stage_model.vddio, RIPPLE_V, RIPPLE_HZ, start)
        wave = driver.solve(stage_model, bits, start, unit, supply)
        figures = linkmeas.jitter_figures(wave, bits, START_NS, link_pattern.BIT_NS)
        np.savetxt(env["folder"] / "model_wave.txt",
                   np.column_stack([wave["time"], wave["v(load)"], wave["v(vio_board)"]]),
                   header="time v(load) v(vio_board)", comments="")

        if env["corner"] == "tt":
            error, model_slews, reference_slews = reference_run(env, stage_model, codes, not range_3v3)
            figures["slew_error_pct"] = error
            figures.update({f"reference_{key}": value for key, value in reference_slews.items()})
            figures.update({f"unrippled_{key}": value for key, value in model_slews.items()})
    except (spice.SimulationError, tables.TableError, linkmeas.WaveError, legs.LegTableError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures.update({f"reading_{group}": value for group, value in readings.items()})
    figures.update({f"code_{group}": value for group, value in codes.items()})
    figures["range_3v3"] = int(range_3v3)
    for edge in ("rise", "fall"):
        figures[f"{edge}_ps_per_100mv_vddio"] = abs(stage_model.vddio_slope[edge]) * 1e11
        figures[f"{edge}_ps_per_100mv_vdd"] = abs(stage_model.vdd_slope[edge]) * 1e11
    figures["pad_capacitance_pf"] = stage_model.capacitance * 1e12
    figures["model_cpu_s"] = sum(getattr(resource.getrusage(who), field)
                                 for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                                 for field in ("ru_utime", "ru_stime"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
