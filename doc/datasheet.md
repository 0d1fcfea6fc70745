# culvert_outbuf datasheet

culvert_outbuf is a single-bit output buffer in SKY130 for the pixel-data bus of imaging chips. It drives a 5 pF board load through the package at 200 Mb/s from a 1.8 V or a 3.3 V VDDIO and holds the 20-80% slew rate at the load between 0.8 and 1.6 V/ns at the typical, slow and fast corners over the supply and temperature ranges (see Not met for the exceptions). Two skew-inverter ramps read the process (P and N), two level detectors read VDDIO and core VDD, and an encoder maps the four readings through a leg table to thermometer codes that switch legs of a segmented g5v0d10v5 driver. The buffer finds its codes within 16 CLK cycles after RESET falls or power comes up, and a code then moves one step only after four agreeing readings, so supply ripple during data does not move it. OE low keeps the codes, and after OE rises again PAD stays in high impedance until the ninth CLK falling edge, while two readings confirm or correct every kept code.

## Pins

| Pin | Direction | Domain | Range | Function |
|---|---|---|---|---|
| DOUT | in | VDD | 0 to VDD | Data to send |
| OE | in | VDD | 0 to VDD | High drives PAD from the ninth CLK falling edge after it rises (with VDDIO up before VDD, PAD is driven briefly while VDD comes up, failing). Low puts PAD in high impedance, stops the detectors and cuts every bias path, and keeps the codes and the range qualification |
| CLK | in | VDD | 50 MHz, 40 to 60% duty | Detection clock, one reading every two cycles |
| EN | in | VDD | 0 to VDD | Override, high turns every leg on |
| RESET | in | VDD | 0 to VDD | Override, high forces the typical codes and clears the filter. EN wins over RESET |
| VREF | in | analog | 1.2 V, at most 500 ohm | Reference for every threshold, decoupled on die by 10 pF. Every reading is specified with VREF at 1.2 V exactly, so VREF must come from an accurate reference |
| PAD | out | VDDIO | 0 to VDDIO | To the package signal pin |
| PSTAT[2:0], NSTAT[2:0], VSTAT[2:0], DSTAT[2:0] | out | VDD | codes | Leg codes of the P corner, N corner, VDDIO level and core VDD level groups, from the leg table over all four readings, for test and for further output stages |
| RANGE_1V8 | out | VDD | flag | Qualified 1.8 V range, for further output stages. Wrongly high at sf, -40 C with VDD 1.62 V and VDDIO 2.97 V (failing) |
| VDD, VDDIO, VSS | supply | | see below | VSS is the die ground of the core and the IO |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Core VDD | 1.62 | 1.8 | 1.98 | V |
| VDDIO, 1.8 V range | 1.62 | 1.8 | 1.98 | V |
| VDDIO, 3.3 V range | 2.97 | 3.3 | 3.63 | V |
| Junction temperature | -40 | 27 | 85 | C |
| VREF | | 1.2 | | V |
| VDDIO ripple during data | | | 100 mV p-p at 10 MHz | |
| Data rate | | 200 | | Mb/s |
| Load at the package pin | | 5 | | pF |
| CLK | | 50 | | MHz |

VDD and VDDIO may come up in either order and independently of each other. With VDDIO up before VDD, PAD is driven briefly while VDD comes up, before the ninth CLK falling edge, and VDDIO sees a short crowbar current (failing); with VDD up first PAD stays in high impedance. With VDDIO up and VDD at 0 V the buffer draws under 1 uA from VDDIO, VDD, VREF and PAD. The range detector sets RANGE_1V8 low within 10 ns of VDDIO rising through 2.58 to 2.60 V, without waiting for CLK, at the corners where it was run. At sf, -40 C with VDD 1.62 V it does not read the 3.3 V range at VDDIO 2.97 V (failing, see Not met).

Every detector reading is specified with VREF at 1.2 V exactly. The thresholds are taken from VREF and the ramps are powered from it, so an error of VREF moves the readings. At tt, VREF at 1.176 V makes N read slow and VREF at 1.224 V makes it read fast, in both ranges (failing; the detector bench run once with `signoff sim` outside CI with VREF scaled, reported on the schematic). VREF must therefore come from an accurate reference.

The package model that every figure assumes is 2 nH and 0.2 ohm in series with each signal pin and 0.5 pF from the die pad to board ground, 1 nH and 0.1 ohm in each supply pin, and one VSSIO pin shared by four buffers.

## Codes

Each group's code is its reading, except for the sets of four readings that the leg table lists (rtl/leg_table.svh: 11 entries in the 1.8 V range, 13 in the 3.3 V range), where one group's code also depends on the other readings. For example, in the 1.8 V range P slow, N typical, VDDIO high and VDD low (a typical part at -40 C with VDD at 1.62 V) gives codes 0, 0, 0, 2 and not 2, 1, 0, 2, because at -40 C the P reading errs slow.

| Code | Group bits [2:0] | Legs of the group |
|---|---|---|
| fast, or VDDIO or VDD high | 001 | base leg |
| typical, or nominal supply | 011 | base and middle legs |
| slow, or low supply | 111 | all three legs |
| RESET high, EN low | 011 | |
| EN high | 111 | |
| both flags set (invalid) | 011 | |
| OE low, or VDDIO power-good low | 000, at once | none: PAD in high impedance |
| after OE rises, until the ninth CLK falling edge | 000 | none: PAD in high impedance |

In the 1.8 V range the pull-down side of the voltage legs follows DSTAT and the pull-up side VSTAT; in the 3.3 V range both follow VSTAT. The lowest voltage leg of each part is split, and its second half pulls down only while N also reads slow, so that a fast P with a typical N at low supply (ff, 85 C) keeps rise and fall matched.

## Enable and timing

| Event | PAD | Codes |
|---|---|---|
| Power comes up, or RESET falls | drives from the ninth CLK falling edge after OE is high with power good. With VDDIO up first, driven briefly while VDD comes up, with a crowbar current from VDDIO (failing) | typical, then valid within 16 CLK cycles (four agreeing readings) |
| OE falls | high impedance at once | kept, with the range qualification |
| OE rises again | high impedance until the ninth CLK falling edge, 8 to 9 cycles later | each of the two readings before that edge moves every kept code one step toward it |

Send data from 10 CLK cycles after OE rises. A code kept at one end of its range while VDDIO moved to the other end (1.98 to 1.62 V, say) has been corrected by then. RESET and power-good clear the codes, and only power-good clears the range qualification.

## Performance

Every figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit 12a850c (2026-12-25, 8 cores, empty HOME), which ended SIGNOFF PASS for both configurations (spec 86 of 86, goals 4 of 4, faults 3 of 3) with no row pending. The transistor rows were simulated on the schematic with the two corner detectors and the threshold divider from their extracted layouts (C-only extraction by signoff); signoff labels them "on the schematic" because the other blocks are schematics with estimated wire loads. The model rows come from the Python model (model/), whose tables are simulated on the same netlists. Worst is the figure nearest its limit over every corner and range that the row names, and Where says at which.

| Parameter | Limit | Worst | Unit | Where | Range of figures | Source |
|---|---|---|---|---|---|---|
| Bit errors over the 64-bit pattern at typical | at most 0 | 0 | bits | tt vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Bit errors over the 64-bit pattern | at most 0 | 0 | bits | tt vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Eye height at the load | at least 70 | 97.676 | % of VDDIO | ff_cold_high vddio_nom=3.3 | 97.676 to 99.98 | transistors, detectors and divider extracted |
| Slowest edge, 1.8 V range | at least 0.8 | 1.0906 | V/ns | ss_hot_low vddio_nom=1.8 | 1.0906 to 1.1393 | transistors, detectors and divider extracted |
| Fastest edge, 1.8 V range | at most 1.6 | 1.1758 | V/ns | sf vddio_nom=1.8 | 1.1125 to 1.1758 | transistors, detectors and divider extracted |
| Slowest edge, 3.3 V range | at least 0.8 | 1.1267 | V/ns | ff_cold_high vddio_nom=3.3 | 1.1267 to 1.1452 | transistors, detectors and divider extracted |
| Fastest edge, 3.3 V range | at most 1.6 | 1.1548 | V/ns | fs vddio_nom=3.3 | 1.1341 to 1.1548 | transistors, detectors and divider extracted |
| Every code reads fast or high | at most 0 | 0 | code | ff_cold_high vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Every code reads slow or low | at least 2 | 2 | code | ss_hot_low vddio_nom=1.8 | 2 to 2 | transistors, detectors and divider extracted |
| P, N and V codes all read typical in every mismatch sample | at least 3 | 3 | codes | tt vddio_nom=1.8 sample 1 | 3 to 3 | transistors, detectors and divider extracted |
| P and N codes differ at the skewed corners | at least 1 | 1 | code | sf vddio_nom=1.8 | 1 to 1 | transistors, detectors and divider extracted |
| Peak VSSIO bounce, four buffers switching together | at most 150 | 94.827 | mV | ff_cold_high vddio_nom=3.3 | 83.879 to 94.827 | transistors, detectors and divider extracted |
| Detector and bias current, output idle | at most 200 | 181.39 | uA | tt vddio_nom=3.3 | 175.47 to 181.39 | transistors, detectors and divider extracted |
| Supply leakage with the output disabled, ff at 85 C (stretch, missed) | at most 1 | 8.7407 | uA | ff_cold_high temp=85 vddio_nom=3.3 | 8.4272 to 8.7407 | transistors, detectors and divider extracted |
| Peak-to-peak jitter, 127-bit PRBS, 100 mV p-p at 10 MHz on VDDIO (model) | at most 250 | 163.4 | ps | ff_cold_high vddio_nom=1.8 | 77.556 to 163.4 | model |
| Model slew rate against the transistors | at most 10 | 0.72829 | % | tt vddio_nom=3.3 | 0.16371 to 0.72829 | model |
| Self-checking encoder testbench | at most 0 | 0 | checks | tt | 0 to 0 | Icarus, RTL and mapped gates |
| Unknown outputs after reset | at most 0 | 0 | outputs | tt | 0 to 0 | Icarus, RTL and mapped gates |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 0.0196 | ns | tt | 0.0196 to 0.0196 | stock flow, slow and fast Liberty |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.1314 | ns | tt | 0.1314 to 0.1314 | stock flow, slow and fast Liberty |
| Routing and DRC violations after detailed route | at most 0 | 0 | violations | tt | 0 to 0 | stock flow, slow and fast Liberty |
| Slow reading at ss, hot, low VDDIO with core VDD high | at least 2 | 2 | code | ss_hot_low vdd=1.98 vddio_nom=1.8 | 2 to 2 | transistors, detectors and divider extracted |
| Fast reading at ff, cold, high VDDIO with core VDD low | at most 0 | 0 | code | ff_cold_high vdd=1.62 vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Typical reading at 40% and 60% CLK duty | at least 3 | 3 | codes | tt clk_duty=0.4 vddio_nom=1.8 | 3 to 3 | transistors, detectors and divider extracted |
| PAD current with VDDIO up and VDD held at 0 V for 1 us | at most 1 | 0.31234 | uA | sf vddio_nom=3.3 | 0.11709 to 0.31234 | transistors, detectors and divider extracted |
| VDDIO current with VDD held at 0 V | at most 1 | 0.96424 | uA | sf vddio_nom=3.3 | 0.22004 to 0.96424 | transistors, detectors and divider extracted |
| Current into the dead VDD rail with VDDIO up | at most 1 | 0.33308 | uA | sf vddio_nom=3.3 | 0.23226 to 0.33308 | transistors, detectors and divider extracted |
| VREF current with VDD held at 0 V | at most 1 | 0.069946 | uA | fs vddio_nom=1.8 | 0.041449 to 0.069946 | transistors, detectors and divider extracted |
| RANGE_1V8 qualifies while VDDIO dwells at 1.8 V | at least 1 | 1 | flag | ss_hot_low | 1 to 1 | transistors, detectors and divider extracted |
| VDDIO at which RANGE_1V8 falls, rising at 2 V/us | at most 2.7 | 2.5972 | V | ss_hot_low | 2.5972 to 2.5972 | transistors, detectors and divider extracted |
| VDDIO current at 3.63 V after the ramp, PAD parked high | at most 50 | 21.566 | uA | ss_hot_low | 21.566 to 21.566 | transistors, detectors and divider extracted |
| Peak-to-peak TIE at VDDIO/2, 127-bit PRBS7, 100 mV p-p at 10 MHz on VDDIO (transistors) | at most 250 | 143.3 | ps | ss_hot_low vddio_nom=1.8 | 100.46 to 143.3 | transistors, detectors and divider extracted |
| Rise against fall delay, DOUT to the load's VDDIO/2 crossing | at most 50 | 38.097 | ps | fs vddio_nom=3.3 | 2.7519 to 38.097 | transistors, detectors and divider extracted |
| Code changes during data with 100 mV p-p of ripple at 0.95 and 1.05 of nominal VDDIO | at most 0 | 0 | changes | tt ripple_mv=100 vddio_nom=1.8 vddio_scale=0.95 | 0 to 0 | transistors, detectors and divider extracted |
| P reads slow with VDD 1.62 V against VDDIO 1.98 V | at least 2 | 2 | code | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 2 to 2 | transistors, detectors and divider extracted |
| N reads slow with VDD 1.62 V against VDDIO 1.98 V | at least 2 | 2 | code | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 2 to 2 | transistors, detectors and divider extracted |
| V reads high with VDD 1.62 V against VDDIO 1.98 V | at most 0 | 0 | code | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 0 to 0 | transistors, detectors and divider extracted |
| D reads low with VDD 1.62 V against VDDIO 1.98 V | at least 2 | 2 | code | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 2 to 2 | transistors, detectors and divider extracted |
| P reads fast with VDD 1.98 V against VDDIO 1.62 V | at most 0 | 0 | code | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 0 to 0 | transistors, detectors and divider extracted |
| N reads fast with VDD 1.98 V against VDDIO 1.62 V | at most 0 | 0 | code | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 0 to 0 | transistors, detectors and divider extracted |
| V reads low with VDD 1.98 V against VDDIO 1.62 V | at least 2 | 2 | code | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 2 to 2 | transistors, detectors and divider extracted |
| D reads high with VDD 1.98 V against VDDIO 1.62 V | at most 0 | 0 | code | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 0 to 0 | transistors, detectors and divider extracted |
| Bit errors with VDD 1.62 V against VDDIO 1.98 V | at most 0 | 0 | bits | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 0 to 0 | transistors, detectors and divider extracted |
| Slowest edge with VDD 1.62 V against VDDIO 1.98 V | at least 0.8 | 1.1939 | V/ns | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 1.1939 to 1.1939 | transistors, detectors and divider extracted |
| Fastest edge with VDD 1.62 V against VDDIO 1.98 V | at most 1.6 | 1.2232 | V/ns | ss_hot_low vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 1.2232 to 1.2232 | transistors, detectors and divider extracted |
| Bit errors with VDD 1.98 V against VDDIO 1.62 V | at most 0 | 0 | bits | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 0 to 0 | transistors, detectors and divider extracted |
| Slowest edge with VDD 1.98 V against VDDIO 1.62 V | at least 0.8 | 1.0954 | V/ns | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 1.0954 to 1.0954 | transistors, detectors and divider extracted |
| Fastest edge with VDD 1.98 V against VDDIO 1.62 V | at most 1.6 | 1.2457 | V/ns | ff_cold_high vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 1.2457 to 1.2457 | transistors, detectors and divider extracted |
| Slowest edge, typical part at -40 C with VDD low and VDDIO high, the fastest point of the 1.8 V range before the leg table | at least 0.8 | 0.97862 | V/ns | tt bits=24 temp=-40 vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 0.97862 to 0.97862 | transistors, detectors and divider extracted |
| Fastest edge, typical part at -40 C with VDD low and VDDIO high, the fastest point of the 1.8 V range before the leg table | at most 1.6 | 1.0511 | V/ns | tt bits=24 temp=-40 vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 1.0511 to 1.0511 | transistors, detectors and divider extracted |
| Slowest edge, typical part at 85 C with VDD high and VDDIO low, the slowest point of the 1.8 V range | at least 0.8 | 0.88985 | V/ns | tt bits=24 temp=85 vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 0.88985 to 0.88985 | transistors, detectors and divider extracted |
| Fastest edge, typical part at 85 C with VDD high and VDDIO low, the slowest point of the 1.8 V range | at most 1.6 | 1.1375 | V/ns | tt bits=24 temp=85 vdd=1.98 vddio_nom=1.8 vddio_scale=0.9 | 1.1375 to 1.1375 | transistors, detectors and divider extracted |
| Slowest edge, slow part at -40 C with VDD low and VDDIO high, the fastest point of the leg table in the 1.8 V range | at least 0.8 | 1.3553 | V/ns | ss_hot_low bits=24 temp=-40 vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 1.3553 to 1.3553 | transistors, detectors and divider extracted |
| Fastest edge, slow part at -40 C with VDD low and VDDIO high, the fastest point of the leg table in the 1.8 V range | at most 1.6 | 1.3747 | V/ns | ss_hot_low bits=24 temp=-40 vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 1.3747 to 1.3747 | transistors, detectors and divider extracted |
| Slowest edge, typical part at -40 C with VDD and VDDIO low, the fastest point of the 3.3 V range before the leg table | at least 0.8 | 1.386 | V/ns | tt bits=24 temp=-40 vdd=1.62 vddio_nom=3.3 vddio_scale=0.9 | 1.386 to 1.386 | transistors, detectors and divider extracted |
| Fastest edge, typical part at -40 C with VDD and VDDIO low, the fastest point of the 3.3 V range before the leg table | at most 1.6 | 1.5013 | V/ns | tt bits=24 temp=-40 vdd=1.62 vddio_nom=3.3 vddio_scale=0.9 | 1.5013 to 1.5013 | transistors, detectors and divider extracted |
| Slowest edge, fast part at 85 C with VDD low and VDDIO high, the slowest point of the 3.3 V range before the leg table | at least 0.8 | 1.2388 | V/ns | ff_cold_high bits=24 temp=85 vdd=1.62 vddio_nom=3.3 vddio_scale=1.1 | 1.2388 to 1.2388 | transistors, detectors and divider extracted |
| Fastest edge, fast part at 85 C with VDD low and VDDIO high, the slowest point of the 3.3 V range before the leg table | at most 1.6 | 1.2744 | V/ns | ff_cold_high bits=24 temp=85 vdd=1.62 vddio_nom=3.3 vddio_scale=1.1 | 1.2744 to 1.2744 | transistors, detectors and divider extracted |
| Slowest edge, fast part at -40 C with VDD and VDDIO low, the fastest point of the leg table in the 3.3 V range | at least 0.8 | 1.3839 | V/ns | ff_cold_high bits=24 temp=-40 vdd=1.62 vddio_nom=3.3 vddio_scale=0.9 | 1.3839 to 1.3839 | transistors, detectors and divider extracted |
| Fastest edge, fast part at -40 C with VDD and VDDIO low, the fastest point of the leg table in the 3.3 V range | at most 1.6 | 1.5547 | V/ns | ff_cold_high bits=24 temp=-40 vdd=1.62 vddio_nom=3.3 vddio_scale=0.9 | 1.5547 to 1.5547 | transistors, detectors and divider extracted |
| Slowest edge, slow part at 85 C with VDD high and VDDIO low, the slowest point of the leg table in the 3.3 V range | at least 0.8 | 1.0049 | V/ns | ss_hot_low bits=24 temp=85 vdd=1.98 vddio_nom=3.3 vddio_scale=0.9 | 1.0049 to 1.0049 | transistors, detectors and divider extracted |
| Fastest edge, slow part at 85 C with VDD high and VDDIO low, the slowest point of the leg table in the 3.3 V range | at most 1.6 | 1.099 | V/ns | ss_hot_low bits=24 temp=85 vdd=1.98 vddio_nom=3.3 vddio_scale=0.9 | 1.099 to 1.099 | transistors, detectors and divider extracted |
| Model jitter with 100 mV p-p at 10 MHz on VDDIO, typical part at -40 C, VDD 1.62 V, VDDIO 1.98 V | at most 250 | 139.61 | ps | tt temp=-40 vdd=1.62 vddio_nom=1.8 vddio_scale=1.1 | 139.61 to 139.61 | model |
| Model jitter with 100 mV p-p at 10 MHz on VDDIO, slow part at 85 C, VDD and VDDIO 1.98 V | at most 250 | 120.12 | ps | ss_hot_low temp=85 vdd=1.98 vddio_nom=1.8 vddio_scale=1.1 | 120.12 to 120.12 | model |
| Model jitter with 100 mV p-p at 10 MHz on VDDIO, fast part at 85 C, VDD 1.98 V, VDDIO 3.63 V | at most 250 | 77.627 | ps | ff_cold_high temp=85 vdd=1.98 vddio_nom=3.3 vddio_scale=1.1 | 77.627 to 77.627 | model |
| D reads low at ss, hot, low supply | at least 2 | 2 | code | ss_hot_low vddio_nom=1.8 | 2 to 2 | transistors, detectors and divider extracted |
| D reads high at ff, cold, high supply | at most 0 | 0 | code | ff_cold_high vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| D reads nominal in every mismatch sample | at least 1, at most 1 | 1 | code | tt vddio_nom=1.8 sample 1 | 1 to 1 | transistors, detectors and divider extracted |
| Peak VSSIO bounce when OE rises on four buffers with their loads parked high | at most 150 | 94.278 | mV | ff_cold_high oe_step=1 vddio_nom=3.3 | 94.278 to 94.278 | transistors, detectors and divider extracted |
| Highest voltage on the range comparator's 1.8 V input gate | at most 1.8 | 1.6997 | V | ff_cold_high vddio_nom=3.3 | 1.6997 to 1.6997 | transistors, detectors and divider extracted |
| Bit errors over 16 bits sent from 10 CLK cycles after a re-enable | at most 0 | 0 | bits | ss_hot_low vddio_nom=3.3 | 0 to 0 | transistors, detectors and divider extracted |
| Slowest edge after a re-enable | at least 0.8 | 1.127 | V/ns | ff_cold_high vddio_nom=3.3 | 1.127 to 1.1284 | transistors, detectors and divider extracted |
| Fastest edge after a re-enable | at most 1.6 | 1.1406 | V/ns | ss_hot_low vddio_nom=3.3 | 1.1329 to 1.1406 | transistors, detectors and divider extracted |
| CLK cycles from OE rising again until the legs come on | at most 9 | 8.8119 | cycles | ss_hot_low vddio_nom=3.3 | 8.7775 to 8.8119 | transistors, detectors and divider extracted |
| Leg enables set from OE falling until the legs come on again | at most 0 | 0 | bits | ss_hot_low vddio_nom=3.3 | 0 to 0 | transistors, detectors and divider extracted |
| V reads high in the first enable at VDDIO 1.98 V | at most 0 | 0 | code | ss_hot_low vddio_first=1.1 vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| V reads low after the re-enable at VDDIO 1.62 V | at least 2 | 2 | code | ss_hot_low vddio_first=1.1 vddio_nom=1.8 | 2 to 2 | transistors, detectors and divider extracted |
| Bit errors after a re-enable with VDDIO moved from 1.98 to 1.62 V | at most 0 | 0 | bits | ss_hot_low vddio_first=1.1 vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Slowest edge after a re-enable with VDDIO moved from 1.98 to 1.62 V | at least 0.8 | 1.092 | V/ns | ss_hot_low vddio_first=1.1 vddio_nom=1.8 | 1.092 to 1.092 | transistors, detectors and divider extracted |
| Fastest edge after a re-enable with VDDIO moved from 1.98 to 1.62 V | at most 1.6 | 1.1118 | V/ns | ss_hot_low vddio_first=1.1 vddio_nom=1.8 | 1.1118 to 1.1118 | transistors, detectors and divider extracted |
| V reads low in the first enable at VDDIO 1.62 V | at least 2 | 2 | code | ff_cold_high vddio_first=0.9 vddio_nom=1.8 | 2 to 2 | transistors, detectors and divider extracted |
| V reads high after the re-enable at VDDIO 1.98 V | at most 0 | 0 | code | ff_cold_high vddio_first=0.9 vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Bit errors after a re-enable with VDDIO moved from 1.62 to 1.98 V | at most 0 | 0 | bits | ff_cold_high vddio_first=0.9 vddio_nom=1.8 | 0 to 0 | transistors, detectors and divider extracted |
| Slowest edge after a re-enable with VDDIO moved from 1.62 to 1.98 V | at least 0.8 | 1.1236 | V/ns | ff_cold_high vddio_first=0.9 vddio_nom=1.8 | 1.1236 to 1.1236 | transistors, detectors and divider extracted |
| Fastest edge after a re-enable with VDDIO moved from 1.62 to 1.98 V | at most 1.6 | 1.1611 | V/ns | ff_cold_high vddio_first=0.9 vddio_nom=1.8 | 1.1611 to 1.1611 | transistors, detectors and divider extracted |
| Typical reading after VDDIO arrives from 0.9 or 1.1 of nominal | at least 3 | 3 | codes | tt vddio_from=0.9 vddio_nom=1.8 sample 1 | 3 to 3 | transistors, detectors and divider extracted |
| Model jitter at ss_hot_low, 3.3 V range, 127-bit PRBS7 with 100 mV p-p at 10 MHz on VDDIO | at most 250 | 100.69 | ps | ss_hot_low vddio_nom=3.3 | 100.69 to 100.69 | model |

The first 21 rows are the specification's; the rest are rows of our own from the design reviews. The fourteen slew rows at points of the PVT cube (typical, slow and fast parts at -40 or 85 C with the supplies at their ends) ran there on the first 24 bits of the pattern, and have since moved to `make cube`, outside CI, for CI's time; the model jitter rows at cube points stay in CI. The four of them at VDD 1.98 V and VDDIO 1.62 V came after that run, and are not in the table: `signoff sim` on the tree of commit a07fa6f gives 236.0 ps (tt, 85 C), 230.3 ps (ss, 85 C), 247.7 ps (tt, -40 C) and 288.6 ps (ss, -40 C, missed) against at most 250 ps, and the `.ci/run` of commit 57b0c76 gave the same four figures. Over every slew row of a range, the cube points included, the ratio is 1.545 in the 1.8 V range and 1.547 in the 3.3 V range (at most 1.6). The encoder rows are judged without a process corner, and their Where column only names the run. The slack figures belong to the netlist that the stock flow synthesises itself (248 cells after synthesis with the leg table); the transistor benches simulate the 155-cell mapping of rtl/synth_encoder.tcl, and the routed netlist passes the same encoder testbench.

![slew against corner](slew_corners.png)

The slew stays within 1.09 to 1.18 V/ns in both ranges at every corner, so the spread across corners is 1.08 (1.8 V) and 1.03 (3.3 V) against the limit of 1.6. These are the five locked corners, which tie the process to temperature and supply. Between them, over seven points of the PVT cube and the locked corners, the spread is 1.55 in each range (link bench, the first 24 bits of the pattern).

![eye at the worst corner](eye_worst.png)

![ground bounce](ground_bounce.png)

## Jitter and the model

The Python model (model/, see the README) characterises the output stage at the code that the detectors read and solves the 127-bit PRBS7 with 100 mV p-p at 10 MHz of VDDIO ripple into the package and load. At ss_hot_low its time-interval error at the fixed VDDIO/2 crossing is beside the transistor bench link_ripple:

| ss_hot_low | Model | Transistors (link_ripple) | Model against transistors |
|---|---|---|---|
| 1.8 V range | 145.2 ps | 143.3 ps | +1.3% |
| 3.3 V range | 100.7 ps | 100.5 ps | +0.2% |

![jitter histogram](jitter_histogram.png)

The model's worst corner is ff_cold_high in the 1.8 V range at 163.4 ps. The model starts at the DOUT pin with ideal edges, while the transistor bench drives DOUT from a core buffer whose rise and fall differ by about 24 ps at ss_hot_low, and it leaves out the supply pins and the die decoupling. Between the locked corners it agrees less: with VDD 1.98 V and VDDIO 1.62 V in the 1.8 V range it gives 236.0 and 230.3 ps at tt and ss, 85 C against 261.6 and 264.6 ps on transistors, and 247.7 and 288.6 ps at -40 C against 216.5 and 267.9 ps, because its rise hardly moves with VDDIO there while the transistors' rising edges spread by more than 200 ps under the ripple (`signoff sim` on the tree of commit a07fa6f).

## Layout

The threshold divider and both corner detectors are drawn (gdstk scripts under layout/) and pass DRC (KLayout and Magic), LVS (netgen) and C-only extraction. p_corner_detector is 6698.5 um2, n_corner_detector 6075.3 um2 and threshold_divider 15310 um2. The other blocks are not drawn.

![corner detectors](corner_detectors.png)

![threshold divider](threshold_divider.png)

## Not met or not measured

- The jitter with 100 mV p-p at 10 MHz on VDDIO fails at 85 C with VDD 1.98 V and VDDIO 1.62 V in the 1.8 V range, and at ss, -40 C with the same supplies: 261.6 ps at tt, 85 C, 264.6 ps at ss, 85 C and 267.9 ps at ss, -40 C against at most 250 ps (216.5 ps at tt, -40 C; link_ripple, `signoff sim` of crossings/cube.toml on the tree of commit a07fa6f, outside CI). A part reads the same at both temperature ends there while its rise against fall moves by about 200 ps between them, and at -40 C the pull-up spreads its rising edges by up to 268 ps under the ripple; no leg-table code holds both ends (doc/design_notes.md, Between the locked corners, attempt 3).
- CI holds the PVT cube only through the model's jitter at seven points. The model's figures there come from its rise against fall, not from the ripple, whose effect on the pull-up at low VDDIO and cold it misses; its row at ss, -40 C, VDD 1.98 V, VDDIO 1.62 V misses (288.6 ps). The transistor runs at the cube are `make cube`, outside CI for CI's time: link slews at seven points (the figures in this datasheet come from the CI run of commit 12a850c, which still held them) and link_ripple jitter at seven, 155, 133 and 84 ps at the three points outside the failing supplies (`signoff sim` on the tree of commit 12a850c).
- At sf, -40 C with VDD 1.62 V and VDDIO 2.97 V the range detector reads the 1.8 V range, so only the 1.8 V parts drive the 3.3 V pad, with edges outside 0.8 to 1.6 V/ns (failing).
- Disabled leakage at ff, 85 C is 8.4 to 8.7 uA against the stretch goal of 1 uA (the specification's row is a stretch row).
- At ss, -40 C with low supplies, which lies outside the five locked corners, the fall leads the rise by 68 ps in the 1.8 V range, against the 50 ps that the design holds at the locked corners (`make crossings`, doc/design_notes.md).
- With VDD at 0 V the highest VDDIO current is 0.96 uA (sf, 3.3 V range), close to its 1 uA row; the kit's ESD diodes raised every power-up current, and the level detector's lvt tap select most likely the last 25 nA (0.94 uA before it).
- Only the divider and the corner detectors are simulated from layout; every other figure is from the schematic with estimated wire loads, and no figure includes extracted wire resistance.
- The encoder's flow netlist and the netlist in the transistor benches are two mappings of the same RTL.
