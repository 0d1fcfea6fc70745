# culvert_outbuf

culvert_outbuf is a single-bit SKY130 output buffer for the pixel-data bus of imaging chips. It drives a 5 pF board load through the package at 200 Mb/s from a 1.8 V or a 3.3 V VDDIO, and holds the 20-80% slew rate at the load between 0.8 and 1.6 V/ns at every corner. Instead of sizing the driver for the worst corner, we measure the devices on the die. A P-skew and an N-skew stack each move a MIM ramp for one clock period, clocked comparators read each ramp against two thresholds taken from VREF, one PMOS diode string bins VDDIO within its range and a second bins core VDD. The encoder turns the readings into thermometer codes that switch legs of a segmented g5v0d10v5 driver, so a slow or hot part gets more legs and a fast or cold one fewer.

In the 3.3 V range each leg is driven through a level shifter and a VDDIO final stage. In the 1.8 V range only the 1.8 V leg parts drive, from predriver_1v8, which has no level shifter: the pull-up gate is pulled down by one g5v0d10v5 NMOS from core logic, and the pull-down gate swings to core VDD, so the only VDDIO-powered device ahead of a leg is the PMOS that turns its pull-up off. Because that pull-down no longer follows VDDIO, its legs follow the core VDD code (DSTAT) in the 1.8 V range.

```
 VREF ─ threshold_divider ─┬─ VPH,VPL ─ p_corner_detector ─ p_fast,p_slow ──┐
  (10 pF MIM on die)       ├─ VNH,VNL ─ n_corner_detector ─ n_fast,n_slow ──┤
                           └─ VVH,VVL ─┬ vddio_level_detector (VDDIO) ─ v_* ┤
                                       └ vddio_level_detector (VDD) ─ d_* ──┤
 CLK ──────────────────────────────── (all four detectors) ─────────────────┤
 OE, EN, RESET ─────────────────────────────────────────────── slew_encoder ┘
 DOUT ── output_stage ◄── PSTAT, NSTAT, VSTAT, DSTAT, RANGE_1V8
          ├─ 3.3 V parts: predriver (VDD gating, level_shifter, VDDIO final stage)
          └─ 1.8 V parts: predriver_1v8 (VDD gating, one g5v0d10v5 NMOS to GP, GN on VDD)
                 └─ driver_leg x 12 (segmented g5v0d10v5) ─ 0.5 ohm pad bus ─ PAD
 VDDIO ─ vddio_range_detector (unclocked), vddio_power_good
```

## Results

The figures below come from the `signoff run` inside `.ci/run` on a clean clone of commit 85779f1 (2026-12-23, 36 minutes of wall time and 275 CPU minutes on 8 cores). The two corner detectors are simulated from their extracted layouts (C-only extraction by signoff); every other block is simulated from its schematic with estimated wire loads. The final verdicts were SIGNOFF OPEN for both configurations, with every miss listed in signoff/pending.

The link bench sends the first 64 bits of PRBS7 at 200 Mb/s through the package into 5 pF, starting 16 CLK cycles after RESET. Codes are the final PSTAT, NSTAT, VSTAT and DSTAT group bits; rise against fall is the difference of the mean DOUT-to-load delays of rising and falling edges at VDDIO/2.

| Corner | VDDIO range | Bit errors | Eye height (% of VDDIO) | Slew, slowest to fastest edge (V/ns) | Rise against fall delay (ps) | PSTAT, NSTAT, VSTAT, DSTAT |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 0 | 100.0 | 1.12 to 1.16 | 12 | 011, 011, 011, 011 |
| tt | 3.3 V | 0 | 98.7 | 1.14 to 1.16 | 14 | 011, 011, 011, 011 |
| ss_hot_low | 1.8 V | 0 | 100.0 | 1.10 to 1.12 | 33 | 111, 111, 111, 111 |
| ss_hot_low | 3.3 V | 0 | 99.1 | 1.13 to 1.15 | 8 | 111, 111, 111, 111 |
| ff_cold_high | 1.8 V | 0 | 100.0 | 1.13 to 1.17 | 23 | 001, 001, 001, 001 |
| ff_cold_high | 3.3 V | 0 | 97.8 | 1.13 to 1.14 | 17 | 001, 001, 001, 001 |
| sf | 1.8 V | 0 | 100.0 | 1.14 to 1.18 | 10 | 111, 001, 011, 011 |
| sf | 3.3 V | 0 | 98.7 | 1.14 to 1.15 | 39 | 111, 001, 011, 011 |
| fs | 1.8 V | 0 | 100.0 | 1.12 to 1.16 | 19 | 001, 111, 011, 011 |
| fs | 3.3 V | 0 | 98.7 | 1.15 to 1.16 | 23 | 001, 111, 011, 011 |

| Specification row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Slew, 1.8 V range | 0.8 to 1.6 V/ns | 1.10 to 1.18 V/ns | five corners | met |
| Slew, 3.3 V range | 0.8 to 1.6 V/ns | 1.13 to 1.16 V/ns | five corners | met |
| Slew ratio across corners | at most 1.6 (stretch 1.4) | 1.07 (1.8 V), 1.03 (3.3 V) | | met, stretch met |
| Eye height | at least 70% of VDDIO | 97.8 to 100.0 % | ten runs | met |
| Detector codes, fast and slow | 0 and 2 | 0 at ff_cold_high, 2 at ss_hot_low | both ranges | met |
| Distinct P and N codes | at least 1 | 1 | sf, fs | met (culvert_outbuf); open in the analog configuration, see below |
| Typical codes in 30 mismatch samples | 3 | 3 in all 60 runs | tt, both ranges | met |
| Ground bounce, four buffers | at most 150 mV | 82.4 mV (1.8 V), 94.7 mV (3.3 V) | ff_cold_high | met |
| Detector and bias current | at most 200 uA | 167.4 uA (1.8 V), 174.6 uA (3.3 V) | tt | met |
| Disabled leakage (stretch) | at most 1 uA | 7.90 and 8.22 uA | ff, 85 C | missed (stretch) |
| Encoder testbench and reset test | 0 failures, 0 unknowns | 0, 0 | RTL and gates | met |
| Model jitter and agreement | 250 ps, 10% | not measured | | the model is not built yet, pending |
| Encoder flow slack and routing | 0 | not measured | | the flow is not built yet, pending |

Rows of our own, from the design reviews:

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| link_ripple_jitter, 127-bit PRBS7, 100 mV p-p at 10 MHz on VDDIO | at most 250 ps | 146.2 ps (1.8 V), 106.7 ps (3.3 V) | ss_hot_low | met |
| rise_fall_skew | at most 50 ps | 8 to 39 ps | five corners, both ranges | met |
| ripple_code_changes | 0 | 1 at vddio_scale 0.95, 0 at 1.05 | tt, 1.8 V | missed, pending |
| oe_step_bounce | at most 150 mV | 97.0 mV | ff_cold_high, 3.3 V | met |
| power_up PAD, VDDIO, VDD-rail and VREF currents, VDD at 0 V | at most 1 uA each | 0.23, 0.71, 0.16 and 0.042 uA at most | five corners, both ranges | met |
| vddio_ramp: RANGE_1V8 qualifies, falls by 2.7 V, parked leg current | 1, at most 2.7 V, at most 50 uA | 1, 2.60 V, 28.6 uA | ss_hot_low | met |
| range_tap_max | at most 1.8 V | 1.70 V | ff_cold_high, 3.3 V | met |
| crossed supplies, VDD 1.62 against VDDIO 1.98 and the reverse | codes, 0 bit errors, slews | ss_hot_low at VDD 1.62 V, VDDIO 1.98 V reads P, N and D slow and V high; ff_cold_high at VDD 1.98 V, VDDIO 1.62 V reads P, N and D fast and V low; 0 bit errors; slews 1.20 to 1.23 and 1.10 to 1.14 V/ns | ss_hot_low, ff_cold_high, 1.8 V | met |
| code_slow_core_high, code_fast_core_low, code_d_* , code_typical_duty | codes | all as specified | | met |
| code_typical_vddio_path | 3 | 3 in all 120 runs | tt, 30 samples | met |

The corner detectors (signoff/corner_detectors.toml, kind analog) pass DRC, LVS and extraction: p_corner_detector 6698.5 um2, n_corner_detector 6075.3 um2, with 605 and 558 fF of extracted wiring. Their code_distinct row stays open there, because that configuration also simulates the divider and the VDDIO detectors, which are not drawn yet (signoff/pending). The layout:

![corner detectors](doc/corner_detectors.png)

Both planted faults are caught in that run: the shifted via (LVS) and the exchanged comparator taps (code_typical_mismatch).

`make crossings`, run once outside CI on the same commit, met every figure at the helpful MIM pairings and with VDD against VDDIO both ways (link_ripple 123 and 169 ps), but found two failures at the temperature crossings with low supplies: at ss and -40 C the 3.3 V range reads VDDIO high at 2.97 V and its slowest edge is 0.76 V/ns, and at ff and 85 C rise against fall reaches 185 ps. Both are listed in signoff/pending, with every figure in doc/design_notes.md.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| DOUT | in | VDD | Data to send |
| OE | in | VDD | High drives PAD. Low sets PAD to high impedance, stops the detectors, cuts every bias path and loads the typical codes |
| CLK | in | VDD | Detection clock, 50 MHz, 40 to 60% duty |
| EN | in | VDD | Override, high turns every leg on |
| RESET | in | VDD | Override, high forces the typical code and clears the code filter. EN wins over RESET |
| VREF | in | analog | 1.2 V from the chip's buffered reference, at most 500 ohm source impedance |
| PAD | out | VDDIO | To the package signal pin |
| PSTAT[2:0], NSTAT[2:0], VSTAT[2:0], DSTAT[2:0] | out | VDD | Codes (P corner, N corner, VDDIO level, core VDD level), for test and for further output stages |
| RANGE_1V8 | out | VDD | Qualified 1.8 V range, for further output stages |
| VDD, VDDIO, VSS | supply | | VSS is the die ground shared by the core and the IO |

Core VDD is 1.62 to 1.98 V and VDDIO is 1.62 to 1.98 V or 2.97 to 3.63 V, each independent of the other, from -40 to 85 C. Codes are valid within 16 CLK cycles after RESET falls or OE rises: every strobe waits for the first two readings, while the threshold taps settle, and a code then needs four agreeing readings. Every bench starts data after 16 cycles. RANGE_1V8 falls, without waiting for CLK, within 10 ns of VDDIO rising through the range trip (2.58 to 2.60 V).

A further output stage (spice/output_stage.sp) takes the twelve code bits and RANGE_1V8 from a culvert_outbuf and needs no detector of its own.

## Codes

| Reading | Group bits [2:0] |
|---|---|
| EN high | 111 |
| RESET high, EN low | 011 |
| fast, or VDDIO or VDD high | 001 |
| typical, or VDDIO or VDD nominal | 011 |
| slow, or VDDIO or VDD low | 111 |
| both flags set (invalid) | 011 |
| OE low, or VDDIO power-good low | 000, at once |

A reading comes every two CLK cycles. A code moves one step only after four successive readings agree, so VDDIO ripple cannot move it during data.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block. spice/slew_encoder.sp is generated from the RTL by `make build` |
| layout/ | The gdstk scripts that draw p_corner_detector, n_corner_detector (layout/corner_detectors.py) and threshold_divider (layout/threshold_divider.py) from their SPICE netlists, and the KLayout plot of the drawn cells |
| rtl/ | slew_encoder.sv and the Yosys script that maps it to sky130_fd_sc_hd |
| flow/encoder/ | The stock OpenROAD flow on sky130hd for the encoder (config.mk, constraint.sdc, run.py) |
| model/ | The long-pattern model: characterisation decks, the stage equations and the model bench |
| sizing/ | The ngspice sweeps (gm/ID, I-V and delay tables) that set the device sizes |
| benches/ | ngspice decks (link, link_ripple, detector, idle, ground_bounce, power_up, vddio_ramp), the package fixture and the link pattern |
| tools/ | The link waveform and jitter measurement, the detector code rules and the gate-netlist writer |
| tests/ | pytest tests of the measurement code and the model, the encoder testbench, and the planted faults (tests/faults/) |
| crossings/ | The configuration for `make crossings`, outside CI |
| signoff/ | The sign-off configuration, the locked specification limits and the pending list |
| doc/ | The datasheet, the design review tables, the design notes, the plots and their script (doc/plots.py) |

## Running it

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under $FLOW_HOME, Python 3 with numpy, scipy, pytest and gdstk (matplotlib for the datasheet plots only), and `signoff`, the sign-off command. `signoff` judges every figure against the locked limits of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The main job, the link bench at typical in both ranges (about 8 minutes, each run on one core):

    make sim

The tests that CI runs (build from source, pytest, then `signoff run` on each configuration and the pending list):

    make test

`.ci/run` installs what the tests need and calls `make test`. The sizing sweeps run with `make sizing` and write their tables under build/sizing/. `make layout` draws the corner detectors into build/gds/ (also part of `make build`), and `make crossings` runs the crossing corners outside CI (see doc/design_notes.md).
