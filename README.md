# culvert_outbuf

culvert_outbuf is a single-bit SKY130 output buffer for the pixel-data bus of imaging chips. It drives a 5 pF board load through the package at 200 Mb/s from a 1.8 V or a 3.3 V VDDIO, and holds the 20-80% slew rate at the load between 0.8 and 1.6 V/ns at the typical, slow and fast corners over the supply and temperature ranges, with the exceptions that the datasheet lists under Not met. Instead of sizing the driver for the worst corner, we measure the devices on the die. A P-skew and an N-skew stack each move a MIM ramp for one clock period, clocked comparators read each ramp against two thresholds taken from VREF, one PMOS diode string bins VDDIO within its range and a second bins core VDD. The encoder holds the four readings and maps them through a leg table to thermometer codes that switch legs of a segmented g5v0d10v5 driver, so a slow or hot part gets more legs and a fast or cold one fewer. The table takes all four readings at once, so a cold typical part whose P reads slow while N reads typical gets fewer pull-up legs than a slow part.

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

The figures below come from the `signoff run` inside `.ci/run` on a clean clone of commit 12a850c (2026-12-25, 8 cores, empty HOME), which ended SIGNOFF PASS for both configurations (spec 86 of 86, goals 4 of 4, faults 3 of 3) with no row of the specification pending. That run still held the slew rows at seven points of the PVT cube, which have since moved out of CI to `make cube` for CI's time (below). `.ci/run` on a clean clone of commit 57b0c76 (2026-12-25, 8 cores, empty HOME), after that move and with the model's jitter rows at VDD 1.98 V and VDDIO 1.62 V added, ended SIGNOFF OPEN for culvert_outbuf (spec 75 of 76 items, the one open being the model's jitter at ss, -40 C, VDD 1.98 V, VDDIO 1.62 V, which stands in signoff/pending; goals 2 of 2; faults 3 of 3) and SIGNOFF PASS for corner_detectors, in 59.3 minutes and 422.6 CPU minutes; its figures of the rows that both runs hold are not copied here. The two corner detectors and the threshold divider are simulated from their extracted layouts (C-only extraction by signoff); every other block is simulated from its schematic with estimated wire loads. The model rows come from the Python model. doc/datasheet.md lists every row with its worst figure and corner.

The link bench sends the first 64 bits of PRBS7 at 200 Mb/s through the package into 5 pF, starting 16 CLK cycles after RESET. Codes are the final PSTAT, NSTAT, VSTAT and DSTAT group bits; rise against fall is the difference of the mean DOUT-to-load delays of rising and falling edges at VDDIO/2.

| Corner | VDDIO range | Bit errors | Eye height (% of VDDIO) | Slew, slowest to fastest edge (V/ns) | Rise against fall delay (ps) | PSTAT, NSTAT, VSTAT, DSTAT |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 0 | 99.97 | 1.12 to 1.15 | 7 | 011, 011, 011, 011 |
| tt | 3.3 V | 0 | 98.64 | 1.14 to 1.15 | 3 | 011, 011, 011, 011 |
| ss_hot_low | 1.8 V | 0 | 99.98 | 1.09 to 1.11 | 8 | 111, 111, 111, 111 |
| ss_hot_low | 3.3 V | 0 | 99.05 | 1.13 to 1.14 | 14 | 111, 111, 111, 111 |
| ff_cold_high | 1.8 V | 0 | 99.96 | 1.12 to 1.16 | 27 | 001, 001, 001, 001 |
| ff_cold_high | 3.3 V | 0 | 97.68 | 1.13 to 1.13 | 24 | 001, 001, 001, 001 |
| sf | 1.8 V | 0 | 99.97 | 1.14 to 1.18 | 4 | 111, 001, 011, 011 |
| sf | 3.3 V | 0 | 98.65 | 1.13 to 1.15 | 30 | 111, 001, 011, 011 |
| fs | 1.8 V | 0 | 99.96 | 1.11 to 1.15 | 14 | 001, 111, 011, 011 |
| fs | 3.3 V | 0 | 98.60 | 1.15 to 1.15 | 38 | 001, 111, 011, 011 |

| Specification row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Slew, 1.8 V range | 0.8 to 1.6 V/ns | 1.09 to 1.18 V/ns | five corners | met |
| Slew, 3.3 V range | 0.8 to 1.6 V/ns | 1.13 to 1.15 V/ns | five corners | met |
| Slew ratio across corners | at most 1.6 (stretch 1.4) | 1.08 (1.8 V), 1.03 (3.3 V) | five locked corners | met, stretch met |
| Slew ratio with points between the locked corners | at most 1.6 | 1.545 (1.8 V), 1.547 (3.3 V) | seven points of the PVT cube (below) and the locked corners; the cube runs are now `make cube` | met |
| Jitter between the locked corners | at most 250 ps | with VDD 1.98 V and VDDIO 1.62 V, 1.8 V range: transistors 261.6 ps (tt, 85 C), 264.6 (ss, 85 C), 267.9 (ss, -40 C), 216.5 (tt, -40 C); elsewhere 155, 133 and 84 ps (`signoff sim` of link_ripple, outside CI); the model 78 to 289 ps (CI) | seven points of the PVT cube (below) | not met: fails at 85 C with VDD 1.98 V and VDDIO 1.62 V in the 1.8 V range, and at ss, -40 C with the same supplies |
| Eye height | at least 70% of VDDIO | 97.7 to 99.98 % | ten runs | met |
| Detector codes, fast and slow | 0 and 2 | 0 at ff_cold_high, 2 at ss_hot_low | both ranges | met |
| Distinct P and N codes | at least 1 | 1 | sf, fs | met, in both configurations |
| Typical codes in 30 mismatch samples | 3 | 3 in all 60 runs | tt, both ranges | met |
| Ground bounce, four buffers | at most 150 mV | 83.9 mV (1.8 V), 94.8 mV (3.3 V) | ff_cold_high | met |
| Detector and bias current | at most 200 uA | 175.5 uA (1.8 V), 181.4 uA (3.3 V) | tt | met |
| Disabled leakage (stretch) | at most 1 uA | 8.43 and 8.74 uA | ff, 85 C | missed (stretch) |
| Model jitter | at most 250 ps | 77.6 to 163.4 ps | five locked corners, both ranges | met |
| Model slew against the transistors | at most 10% | 0.16% (1.8 V), 0.73% (3.3 V) | tt | met |
| Encoder testbench and reset test | 0 failures, 0 unknowns | 0, 0 | RTL and gates | met |
| Encoder flow: setup slack, hold slack, route violations | 0, 0, 0 | 0.020 ns, 0.131 ns, 0 | slow and fast Liberty, 5% derate | met |

Rows of our own, from the design reviews:

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| link_ripple_jitter, 127-bit PRBS7, 100 mV p-p at 10 MHz on VDDIO | at most 250 ps | 143.3 ps (1.8 V), 100.5 ps (3.3 V) | ss_hot_low | met |
| rise_fall_skew | at most 50 ps | 3 to 38 ps | five corners, both ranges | met |
| ripple_code_changes | 0 | 0 at vddio_scale 0.95 and 1.05 | tt, 1.8 V | met |
| oe_step_bounce | at most 150 mV | 94.3 mV (73.4 mV on 58c4460) | ff_cold_high, 3.3 V | met |
| oe_restart: bit errors, slews, legs on, leg enables while off | 0, 0.8 to 1.6 V/ns, at most 9 cycles, 0 | 0, 1.127 to 1.141 V/ns, 8.78 to 8.81 cycles, 0 | ss_hot_low, ff_cold_high, 3.3 V | met |
| oe_restart_down: VDDIO 1.98 to 1.62 V while disabled | V high before, low after, 0 bit errors, slews | V 0 then 2, 0, 1.092 to 1.112 V/ns | ss_hot_low, 1.8 V | met |
| oe_restart_up: VDDIO 1.62 to 1.98 V while disabled | V low before, high after, 0 bit errors, slews | V 2 then 0, 0, 1.123 to 1.161 V/ns | ff_cold_high, 1.8 V | met |
| power_up PAD, VDDIO, VDD-rail and VREF currents, VDD at 0 V | at most 1 uA each | 0.31, 0.96, 0.33 and 0.070 uA at most | five corners, both ranges | met |
| vddio_ramp: RANGE_1V8 qualifies, falls by 2.7 V, parked leg current | 1, at most 2.7 V, at most 50 uA | 1, 2.60 V, 21.6 uA | ss_hot_low | met |
| range_tap_max | at most 1.8 V | 1.70 V | ff_cold_high, 3.3 V | met |
| crossed supplies, VDD 1.62 against VDDIO 1.98 and the reverse | codes, 0 bit errors, slews | every code as specified, 0 bit errors, slews 1.19 to 1.22 and 1.10 to 1.25 V/ns | ss_hot_low, ff_cold_high, 1.8 V | met |
| code_slow_core_high, code_fast_core_low, code_d_*, code_typical_duty | codes | all as specified | | met |
| code_typical_vddio_path | 3 | 3 in all 120 runs | tt, 30 samples | met |
| model_jitter_slow_3v3 (the level shifter fault's row) | at most 250 ps | 100.7 ps | ss_hot_low, 3.3 V | met |

The model against the transistors at ss_hot_low, 127-bit PRBS7 with 100 mV p-p at 10 MHz on VDDIO, time-interval error at the fixed VDDIO/2 crossing:

| ss_hot_low | Model (model bench) | Transistors (link_ripple bench) | Difference |
|---|---|---|---|
| 1.8 V range | 145.2 ps | 143.3 ps | +1.3% |
| 3.3 V range | 100.7 ps | 100.5 ps | +0.2% |

The drawn-block configuration (signoff/corner_detectors.toml, kind analog) passes DRC, LVS and extraction of the threshold divider and both corner detectors, and its row code_distinct reads P and N distinct at sf and fs on the drawn blocks' own deck (benches/corner_detectors.sp).

![corner detectors](doc/corner_detectors.png)

All four planted faults are caught in the same run: the shifted via (LVS), the exchanged comparator taps (code_typical_duty), the level shifter shrunk to the kit's minimum PMOS width (model_jitter_slow_3v3) and the swapped VSTAT and DSTAT groups in the encoder (encoder_bench).

The run took 876 CPU minutes (user and system time of the whole `.ci/run`) and 120.4 minutes on 8 cores, against 200 CPU minutes and 30 minutes, and beyond CI's own limit of 120 minutes; replayed without the seven cube slew runs, its runs fit in about 99 minutes of ngspice on 8 cores, plus about 7 for the rest. This miss stands in signoff/pending (cpu_budget), and doc/design_notes.md gives the CPU of each bench and what it is spent on.

`make crossings` was run outside CI on the same design (doc/design_notes.md, Crossings). Every crossing read every bit, and one misses a row that holds at the locked corners: at ss, -40 C and low supplies the fall leads the rise by 68 ps in the 1.8 V range.

Between the locked corners, where temperature and the two supplies sit at different ends from the process, the sensors mis-track: the P reading errs slow when cold and fast when hot, and some readings sit close to their comparator's hysteresis. The leg table (rtl/leg_table.svh, made by `make leg-table`) maps the four readings at once, so that such a part still gets legs that fit. CI holds the model's jitter at seven points of the PVT cube. The transistor runs at the cube, link slews at seven points on the first 24 bits of the pattern and link_ripple jitter at the seven, are `make cube` (crossings/cube.toml), outside CI, which could not carry them within its 120 minutes. The slew figures below come from the link runs of `.ci/run` on a clean clone of commit 12a850c, which still held them (schematic, detectors and divider extracted):

| Point | Range | Codes P, N, V, D | Slowest and fastest edge | Rise against fall |
|---|---|---|---|---|
| tt, -40 C, VDD 1.62 V, VDDIO 1.98 V | 1.8 V | 0, 0, 0, 2 | 0.979 to 1.051 V/ns | 11 ps |
| tt, 85 C, VDD 1.98 V, VDDIO 1.62 V | 1.8 V | 1, 1, 2, 0 | 0.890 to 1.138 V/ns | 152 ps |
| ss, -40 C, VDD 1.62 V, VDDIO 1.98 V | 1.8 V | 2, 2, 0, 2 | 1.355 to 1.375 V/ns | 110 ps |
| tt, -40 C, VDD 1.62 V, VDDIO 2.97 V | 3.3 V | 1, 1, 2, 2 | 1.386 to 1.501 V/ns | 44 ps |
| ff, 85 C, VDD 1.62 V, VDDIO 3.63 V | 3.3 V | 0, 1, 1, 2 | 1.239 to 1.274 V/ns | 4 ps |
| ff, -40 C, VDD 1.62 V, VDDIO 2.97 V | 3.3 V | 0, 0, 2, 2 | 1.384 to 1.555 V/ns | 7 ps |
| ss, 85 C, VDD 1.98 V, VDDIO 2.97 V | 3.3 V | 1, 1, 2, 0 | 1.005 to 1.099 V/ns | 69 ps |

These are four rising and four falling edges without ripple. Over these points and the locked corners the slew ratio is 1.55 in each range (at most 1.6, met). doc/design_notes.md (Between the locked corners) tells how the two attempts got there. With 100 mV p-p at 10 MHz on VDDIO the model gives 140, 120 and 78 ps of jitter at tt, -40 C, VDD 1.62 V, VDDIO 1.98 V; at ss, 85 C, VDD and VDDIO 1.98 V; and at ff, 85 C, VDD 1.98 V, VDDIO 3.63 V (CI, at most 250 ps, met). The transistors at the same points (link_ripple, 127 bits, about 28 CPU minutes a run; `signoff sim` on the tree of 12a850c) give 155, 133 and 84 ps (met).

The jitter fails at 85 C with VDD 1.98 V and VDDIO 1.62 V in the 1.8 V range, and at ss, -40 C with the same supplies (link_ripple, `signoff sim` of crossings/cube.toml on the tree of commit a07fa6f, outside CI):

| Point | Codes P, N, V, D | Jitter | Rise against fall | Model (CI row) |
|---|---|---|---|---|
| tt, 85 C | 1, 1, 2, 0 | 261.6 ps | fall lags by 141 ps | 236.0 ps |
| ss, 85 C | 2, 2, 2, 0 | 264.6 ps | fall lags by 140 ps | 230.3 ps |
| tt, -40 C | 1, 1, 2, 0 | 216.5 ps | fall leads by 70 ps | 247.7 ps |
| ss, -40 C | 2, 2, 2, 0 | 267.9 ps | fall leads by 83 ps | 288.6 ps (missed, in signoff/pending) |

A part reads the same at both temperature ends there, while its rise against fall moves by about 200 ps between them, and at -40 C the pull-up, whose gate drive is VDDIO itself, spreads its rising edges by 217 to 268 ps under the ripple. No code of the leg table holds both ends (doc/design_notes.md, Between the locked corners, attempt 3), so the miss stands in signoff/pending. The model misses the pull-up's ripple sensitivity at low VDDIO and cold, so its figures at these points come from its rise against fall, not from the ripple.

## Model

model/ predicts long patterns from short block simulations, and runs as the `model` command bench at every corner in both ranges. For one corner it:

1. runs the detector bench's deck on the divider, both corner detectors and both level detectors, and takes the P, N, V and D codes and the range that they read;
2. characterises output_stage at those codes at five supply points, the corner's VDDIO and VDD and 100 mV either side of each. A source on the pad sweeps from 0.4 V below VSS to 0.4 V above VDDIO and back at 0.25 V/ns with DOUT low, then with DOUT high. The mean of the two sweeps is the static pad current I_low(v) or I_high(v), and their difference is the stage's own pad capacitance C_stage. One rising and one falling DOUT edge into the package and 5 pF, with the pin current i_pin probed, give the switching state of each edge against time from DOUT's mid crossing, K = (i_pin + C_stage dv/dt - I_low(v)) / (I_high(v) - I_low(v)), which is 0 with DOUT low and 1 with DOUT high;
3. solves the stage into the package and load over the 127-bit PRBS7 at 200 Mb/s, with 100 mV p-p at 10 MHz on VDDIO from the first bit:

       (C_stage + C_pad) dv/dt = I_low(v, Vio) + s(t) (I_high(v, Vio) - I_low(v, Vio)) - i_L
       L di_L/dt              = v - v_load - R i_L
       C_load dv_load/dt      = i_L

   The static curves are interpolated in VDDIO through the three VDDIO points. s(t) is K of the last DOUT edge, moved by that edge's delay slope with VDDIO (from the half-way times of K at the three VDDIO points) at the VDDIO of the moment it switches, and by its slope with VDD. L, R and C_pad are read from benches/package.sp;
4. prints jitter_pp_ps, the peak-to-peak time-interval error at the fixed VDDIO/2 crossing with the same function as the link_ripple bench (tools/linkmeas.py), and at tt slew_error_pct: the largest relative difference of the slowest and fastest rise and fall between the model and the same stage in transistors, both driving a 32-bit PRBS7 run into the package and load. The model's edges there are the transistor run's DOUT crossings.

The model starts at the DOUT pin with ideal edges. The transistor benches drive DOUT through a sky130_fd_sc_hd__buf_2, whose rise and fall delays differ by about 24 ps at ss_hot_low, and include the supply pins and the die decoupling, which the model leaves out.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| DOUT | in | VDD | Data to send |
| OE | in | VDD | High drives PAD, from the ninth CLK falling edge after it rises (with VDDIO up before VDD, PAD is driven briefly while VDD comes up, failing). Low sets PAD to high impedance, stops the detectors and cuts every bias path; the codes and the range qualification are kept |
| CLK | in | VDD | Detection clock, 50 MHz, 40 to 60% duty |
| EN | in | VDD | Override, high turns every leg on |
| RESET | in | VDD | Override, high forces the typical code and clears the code filter. EN wins over RESET |
| VREF | in | analog | 1.2 V from the chip's buffered reference, at most 500 ohm source impedance. Every detector reading is specified with VREF at 1.2 V exactly, so VREF must come from an accurate reference |
| PAD | out | VDDIO | To the package signal pin |
| PSTAT[2:0], NSTAT[2:0], VSTAT[2:0], DSTAT[2:0] | out | VDD | Leg codes of the P corner, N corner, VDDIO level and core VDD level groups, from the leg table over all four readings, for test and for further output stages |
| RANGE_1V8 | out | VDD | Qualified 1.8 V range, for further output stages. Wrongly high at sf, -40 C with VDD 1.62 V and VDDIO 2.97 V (failing) |
| VDD, VDDIO, VSS | supply | | VSS is the die ground shared by the core and the IO |

Core VDD is 1.62 to 1.98 V and VDDIO is 1.62 to 1.98 V or 2.97 to 3.63 V, each independent of the other, from -40 to 85 C. With VDDIO up before VDD, PAD is driven briefly while VDD comes up, before the ninth CLK falling edge, and VDDIO sees a short crowbar current (failing); with VDD up first PAD stays in high impedance. Every detector reading is specified with VREF at 1.2 V exactly, and an error of VREF moves the readings (at tt a VREF 2% off moves N away from typical, failing), so VREF must come from an accurate reference. Codes are valid within 16 CLK cycles after RESET falls or power comes up: every strobe waits for the first two readings, while the threshold taps settle, and a code then needs four agreeing readings. The link benches start data after 16 cycles.

OE low keeps the codes and the range qualification, and only RESET and power-good clear them. When OE rises again, PAD stays in high impedance until the ninth CLK falling edge, 8 to 9 cycles later. The range detector has been read by then, and the two readings after the hold-off have each moved every kept code one step toward them, so a code kept at 0 while VDDIO moved to the bottom of its range reads 2 when the legs come on. Send data from 10 CLK cycles after OE rises. The first enable after power-up or RESET also waits for the ninth edge, and its codes follow the four-reading rule. RANGE_1V8 falls, without waiting for CLK, within 10 ns of VDDIO rising through the range trip (2.58 to 2.60 V where it was run). At sf, -40 C with VDD 1.62 V and VDDIO 2.97 V the range detector reads the 1.8 V range instead (failing), so only the 1.8 V leg parts drive the 3.3 V pad there.

A further output stage (spice/output_stage.sp) takes the twelve code bits and RANGE_1V8 from a culvert_outbuf and needs no detector of its own.

## Codes

Each group's code is its reading, except for the sets of four readings that the leg table lists (rtl/leg_table.svh), where one group's code also depends on the other readings (the datasheet's Codes section gives an example).

| Code | Group bits [2:0] |
|---|---|
| EN high | 111 |
| RESET high, EN low | 011 |
| fast, or VDDIO or VDD high | 001 |
| typical, or VDDIO or VDD nominal | 011 |
| slow, or VDDIO or VDD low | 111 |
| both flags set (invalid) | 011 |
| OE low, or VDDIO power-good low | 000, at once |
| after OE rises, until the ninth CLK falling edge | 000 |

A reading comes every two CLK cycles. The held reading of a group moves one step only after four successive readings agree, so VDDIO ripple cannot move it, or the code that the leg table makes of it, during data.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block. spice/slew_encoder.sp is generated from the RTL by `make build` |
| layout/ | The gdstk scripts that draw p_corner_detector, n_corner_detector (layout/corner_detectors.py) and threshold_divider (layout/threshold_divider.py) from their SPICE netlists, and the KLayout plot of the drawn cells |
| rtl/ | slew_encoder.sv and the Yosys script that maps it to sky130_fd_sc_hd |
| flow/encoder/ | The stock OpenROAD flow on sky130hd for the encoder (config.mk, constraint.sdc, run.py) |
| model/ | The long-pattern model: characterisation decks, the stage equations and the model bench |
| sizing/ | The ngspice sweeps (gm/ID, I-V and delay tables) that set the device sizes |
| benches/ | ngspice decks (link, link_ripple, oe_restart, detector, corner_detectors, idle, ground_bounce, power_up, vddio_ramp), the link fixture, the package fixture and the generated link and restart stimulus |
| tools/ | The link waveform and jitter measurement, the detector code rules and the gate-netlist writer |
| tests/ | pytest tests of the measurement code and the model, the encoder testbench, and the planted faults (tests/faults/) |
| crossings/ | The configuration for `make crossings`, outside CI |
| signoff/ | The sign-off configurations, the locked specification limits and the pending list |
| requirements.txt | The Python packages that make installs into .venv |
| doc/ | The datasheet, the design review tables, the design notes, the plots and their script (doc/plots.py) |

## Running it

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under $FLOW_HOME, Python 3.11 or later with its venv module, and `signoff`, the sign-off command. The Python packages that the project imports (numpy, scipy, gdstk, pytest and matplotlib) are listed with their versions in requirements.txt, and the first make target that needs them installs them from PyPI into .venv, whose python3 then leads PATH for every command that make runs. `signoff` judges every figure against the locked limits of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The main job, the link bench at typical in both ranges, with the two ripple runs and the crossed-supply run that rows of their own add at typical (about 8 minutes on five cores):

    make sim

The tests that CI runs (build from source, pytest, then `signoff run` on each configuration and the pending list). SIGNOFF OPEN passes there, because every row that fails stands in signoff/pending; `make release` runs `signoff run --release`, which allows nothing open, and fails while any row is open:

    make test

`.ci/run` installs make and Debian's venv module where they are missing, checks that the tools are there, and calls `make test`. The sizing sweeps run with `make sizing` and write their tables under build/sizing/. `make layout` draws the corner detectors into build/gds/ (also part of `make build`), `make crossings` runs the crossing corners outside CI (see doc/design_notes.md), `make cube` runs the link slews at seven PVT-cube points and link_ripple at three (the rows of crossings/cube.toml, about 15 and 28 CPU minutes a run, outside CI), and `make leg-table` remakes rtl/leg_table.svh from runs of the output stage and the detector bench over the PVT cube (about 3.5 CPU hours, outside CI).

The datasheet plots (doc/*.png except the layout pictures) are written from a finished `signoff run` by `python3 doc/plots.py build/signoff/culvert_outbuf doc`; the committed ones come from the CI run named under Results. The layout pictures come from `$PYTHON_EXE layout/plot.py build/gds doc/corner_detectors.png` and `$PYTHON_EXE layout/plot.py build/gds doc/threshold_divider.png threshold_divider`.
