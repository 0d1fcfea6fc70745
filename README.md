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

All figures are from the schematic (no layout is extracted yet). They come from one `signoff run signoff/culvert_outbuf.toml` inside `.ci/run` on a clean clone of commit 89d95a8 (2026-12-22, 33 minutes on 8 cores), and the link figures per corner are printed by the link bench in that run. The final verdict of that run was SIGNOFF OPEN, with every miss listed in signoff/pending.

The link bench sends the first 64 bits of PRBS7 at 200 Mb/s through the package into 5 pF after RESET and 12 CLK cycles. Codes are the final PSTAT, NSTAT and VSTAT group bits.

| Corner | VDDIO range | Bit errors | Eye height (% of VDDIO) | Slew, slowest to fastest edge (V/ns) | PSTAT, NSTAT, VSTAT |
|---|---|---|---|---|---|
| tt | 1.8 V | 0 | 99.7 | 1.04 to 1.05 | 011, 011, 011 |
| tt | 3.3 V | 0 | 97.3 | 1.12 to 1.15 | 011, 011, 011 |
| ss_hot_low | 1.8 V | 0 | 95.6 | 0.81 to 0.89 | 111, 111, 111 |
| ss_hot_low | 3.3 V | 0 | 94.8 | 1.06 to 1.10 | 111, 111, 111 |
| ff_cold_high | 1.8 V | 0 | 100.0 | 1.27 to 1.29 | 001, 001, 001 |
| ff_cold_high | 3.3 V | 0 | 97.3 | 1.14 to 1.17 | 001, 001, 001 |
| sf | 1.8 V | 0 | 99.8 | 0.97 to 1.02 | 111, 001, 011 |
| sf | 3.3 V | 0 | 95.0 | 0.98 to 1.27 | 111, 001, 011 |
| fs | 1.8 V | 0 | 99.6 | 1.00 to 1.09 | 001, 111, 011 |
| fs | 3.3 V | 0 | 96.1 | 0.95 to 1.29 | 001, 111, 011 |

| Specification row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Slew ratio across corners, 1.8 V range | at most 1.6 | 1.58 | | met |
| Slew ratio across corners, 3.3 V range | at most 1.6 | 1.36 | | met |
| Stretch slew ratio | at most 1.4 | 1.58 and 1.36 | | met at 3.3 V, missed at 1.8 V (stretch) |
| Detector codes, fast | 0 | 0 | ff_cold_high | met |
| Detector codes, slow | 2 | 2 | ss_hot_low | met |
| Distinct P and N codes | at least 1 | 1 | sf, fs | met |
| Typical codes in 30 mismatch samples | 3 | 2 | tt, samples 5 and 16 (N reads slow) | missed, pending |
| Ground bounce, four buffers | at most 150 mV | 123.9 mV | ff_cold_high, 1.8 V | met |
| Detector and bias current | at most 200 uA | 87.2 uA | tt, 3.3 V | met |
| Disabled leakage (stretch) | at most 1 uA | 4.28 uA | ff, 85 C, 3.3 V | missed (stretch) |
| Encoder testbench and reset test | 0 failures, 0 unknowns | 0, 0 | RTL and gates | met |
| Model jitter and agreement | 250 ps, 10% | not measured | | the model is not built yet, pending |
| Encoder flow slack and routing | 0 | not measured | | the flow is not built yet, pending |

Rows of our own, from the design review: the detector reads slow at ss_hot_low with core VDD at 1.98 V and fast at ff_cold_high with core VDD at 1.62 V, reads typical at 40% and 60% CLK duty, and the PAD current with VDD held at 0 V is at most 0.079 uA (limit 1 uA). All of these are met. After VDDIO arrives from 0.9 or 1.1 of nominal, V reads nominal in all 120 mismatch runs, but the row misses on the same N samples as above.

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
| layout/ | layout/corner_detectors.py, the gdstk script that draws p_corner_detector and n_corner_detector from their SPICE netlists, and the plot of doc/corner_detectors.png |
| rtl/ | slew_encoder.sv and the Yosys script that maps it to sky130_fd_sc_hd |
| sizing/ | The ngspice sweeps (gm/ID, I-V and delay tables) that set the device sizes |
| benches/ | ngspice decks (link, link_ripple, detector, idle, ground_bounce, power_up, vddio_ramp), the package fixture and the link pattern |
| tools/ | The link waveform measurement and the gate-netlist writer |
| tests/ | pytest tests of the measurement code, the encoder testbench, and the planted faults (tests/faults/) |
| crossings/ | The configuration for `make crossings`, outside CI |
| signoff/ | The sign-off configuration, the locked specification limits and the pending list |
| doc/ | The design review tables, the design notes and the layout plot |

## Running it

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, pytest and gdstk, and `signoff`, the sign-off command. `signoff` judges every figure against the locked limits of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The main job, the link bench at typical in both ranges (about 6 minutes):

    make sim

The tests that CI runs (build from source, pytest, then `signoff run` on each configuration and the pending list):

    make test

`.ci/run` installs what the tests need and calls `make test`. The sizing sweeps run with `make sizing` and write their tables under build/sizing/. `make layout` draws the corner detectors into build/gds/ (also part of `make build`), and `make crossings` runs the crossing corners outside CI (see doc/design_notes.md).
