# Design notes

Each entry is a failure met while building the design, with its cause and the fix. The first part covers the first transistor-level cut, the second part the cut that closed the corners, mismatch and the revised 1.8 V path. Figures are from the schematic unless stated otherwise, and each names the bench that made it.

## Driver and output stage

**Predriver NMOS below the kit's minimum width.** A first predriver scaled its NMOS to 0.3 um for the smallest legs, and ngspice stopped with "model not found", because the kit's nfet_01v8 bins start at 0.42 um. Every predriver NMOS now has a floor of 0.42 um.

**Die rail ringing from crowbar current.** With all 65 leg units switching, the die VDDIO and VSS rang by about 120 mV against the 1 nH supply pins, and one buffer alone bounced VSS by 118 to 124 mV at ff_cold_high. The break-before-make delay in the predriver removed most of the crowbar current, and a 20 pF MIM decoupling capacitor between VDDIO and VSS inside output_stage took the single-buffer bounce down to about 45 mV.

**Slew range at the typical code.** With the code forced to typical, the output stage alone gave 0.53 to 0.61 V/ns at ss_hot_low and 1.5 to 1.66 V/ns at ff_cold_high in the 1.8 V range, so compensation must add about 60% at the slow corner and remove about 30% at the fast one. The leg split follows from that (see the comments in spice/output_stage.sp). With the detectors and encoder acting, the link bench at ff_cold_high gives 1.26 to 1.28 V/ns (1.8 V) and 1.14 to 1.17 V/ns (3.3 V).

**Late falling edge at ss_hot_low in the 1.8 V range.** The link bench at ss_hot_low, 1.8 V, read every bit but gave an eye of only 52% of VDDIO. DOUT to the load took 3.8 ns on the rise and 5.8 ns on the fall, so isolated zeros never reached the bottom rail. On the fall, the nor3_1 gate took 1 ns to raise the level shifter's input through its three series PMOS, the level shifter's falling output fights its own PMOS for another 1 ns, and the PMOS stack of the final stage is the weak side at 1.62 V. The gate is now nor3_4, which brings the fall to 4.6 ns against 3.9 ns on the rise (output stage alone, ss, 85 C, 1.62 V) and the eye to 95.7% (link bench, ss_hot_low, 1.8 V).

## Detectors

**Comparator stuck at Q = 1.** The first clocked_comparator drove its SR latch straight from the latch stage, whose output load then depended on the flag, and the comparator held Q = 1 whatever the inputs. Buffered latch outputs (S and R inverters) fixed it.

**Kickback on the threshold taps.** The strobe kicked the tap side of each comparator, while the ramp side sat on its 1 pF ramp capacitor, so the kick became a decision error. An lvt tap multiplexer and a MIM capacitor on the selected tap fixed it.

**Slow threshold taps after OE.** That tap capacitor was first 14 x 14 um. Six comparators then loaded the 92 kohm divider so heavily that its taps settled with a 45 ns time constant, reaching only 70% of their value at the first decision and 88% at the second. Early readings came out wrong (P fast, N slow, V high), and at tt in the 1.8 V range four wrong N readings moved NSTAT to slow at 161 ns and back at 321 ns, in the middle of the data. The capacitor is now 7 x 7 um, and the taps are within 4% at the first decision and 0.5% at the second (detector bench, tt). The corner readings at ss_hot_low, ff_cold_high, sf and fs and the 30 mismatch samples gave the same codes as before.

**N precharge too weak.** A 4 um precharge did not fill the N ramp within the reset window. It is 8 um now, still sized to spread its draw over that window so that VREF sees no step.

**Narrow N stack.** The N skew stack of four 0.7 x 0.15 um devices is close to the kit's narrow-width limit, and its mismatch is large. Two of 30 mismatch samples at tt read N slow (samples 5 and 16, both ranges). Fixed in the second cut (sixteen 2.8/0.15 um devices, below).

**Slow 3.3 V tap at sf.** The eleven lvt diodes of the 3.3 V string run at 0.3 V each, deep in weak inversion, and at sf they charged the tap and its 290 fF so slowly that the tap was 38% short at the first decision and still 5% short after 160 ns. In the link bench at sf, 3.3 V, four low readings moved VSTAT to low at 201 ns and back at 361 ns, inside the data. A smaller tap capacitor (6 x 6 um) settled the tap in time, but the comparators' kick then pulled the tap low enough that 8 of 180 mismatch runs read V low, so the 12 x 12 um capacitor stays. A 10 x 10 um MIM capacitor across the upper eight diodes now sets the tap near its final value by capacitive division as soon as the string switch closes. At every corner the 3.3 V tap is within 0.7% at the first decision (detector bench), and the mismatch runs read V nominal again.

**VDDIO tap taken before the 1.8 V string is on.** The 1.8 V string is enabled only once the range detector has read the 1.8 V range, so the level detector's first decision (80 ns in the detector bench) sees the tap at 0.55 V instead of 0.90 V at tt and reads low. The four-reading filter of the encoder discards a single reading, so no code moves, but the first reading is not valid. Fixed in the second cut: every strobe waits for ARM, two readings after OE.

## Simulation

**`.meas ... param=` failing under signoff.** Measurements that combined other measurements with `param=` failed on the second pass that signoff makes, so the idle, ground_bounce and power_up decks compute those figures with `let` in their `.control` blocks.

**ngspice redirects.** `let` with a `>` comparison inside `.control` was taken as an output redirect and wrote a file. The decks use `gt` and `lt`.

**Link run time.** The first link deck used a 5 ps step and the default sparse solver, and timed out at 30 minutes. A 0.1 ns print step with the KLU solver (`[spice] options = "klu"` in the configuration) takes it to 37 s per 60 ns of the circuit and about 6 minutes for the whole run.

# Second cut: corners, mismatch and the revised 1.8 V path

## Output stage and 1.8 V path

**Kit diode models stop the transient.** The pad was first given the kit's pd2nw and pw2nd diodes (05v5 and their _esd variants). On a small deck of one diode pair on a pad driven past a rail, ngspice stopped with "timestep too small" at the first forward bias, and the link bench did the same at the first overshoot. The pair is now the drain junctions of a gate-grounded g5v0d10v5 NMOS and a gate-tied g5v0d10v5 PMOS, each drain 231 um2 and 206 um around, like a 150 um2 diode. This is a stand-in for the kit's ESD diode pair, not the pair itself, and is listed in signoff/pending.

**Level shifter current with VDD absent.** With VDD at 0 V both latch nodes of a level shifter float near VDDIO less a threshold, and an output NMOS gated by a latch node drew about 1 uA through the PMOS in every shifter (power_up bench). The shifter has no NMOS on a latch node now; a core-driven 12 um NMOS pulls the output down and overpowers the 4 um PMOS until the latch turns it off.

**Leg-gate edges too fast for the bounce.** With predrivers sized for speed, four buffers bounced VSSIO by 279 mV (1.8 V range) and 157 mV (3.3 V range) at ff_cold_high (ground_bounce bench). In the 1.8 V parts the GP pull-down and GN pull-up are now 0.06 and 0.045 um per um of leg, so the leg gates ramp in 0.2 to 0.25 ns at ff_cold_high; in the 3.3 V parts a poly resistor into each leg gate sets that edge.

**Slowing the 3.3 V final stage itself.** Slowing the 3.3 V final stage to soften the gate edge put its N stack in the rise path and its P stack in the fall path, which spread rise against fall delay over 120 to 200 ps between sf and fs. The stage is fast and balanced again, with the gate resistors setting the edge.

**GN stage in g5v0d10v5 devices.** A g5v0d10v5 GN stage at 1.62 V of gate drive spread the rise against fall delay over 280 ps between the corners. GN never exceeds VDD, so the GN stage is 1.8 V devices. The pull-down request's NMOS stay g5v0d10v5, so that the fall path has one slow g5v0d10v5 stage as the rise path has (GP): with 1.8 V devices there the fall led the rise by 90 to 180 ps more at ss_hot_low than at ff_cold_high.

**Rise against fall across the corners.** A gate delay in the pull-up request grows toward ss_hot_low, but the rise leads the fall at ff_cold_high. The pull-up requests go through poly (0.9 kohm for the 1.8 V parts, 2.7 kohm for the 3.3 V parts), whose delay grows toward ff_cold_high, where res and cap are high, and so centres rise against fall at both ends.

**Decoupling that rang.** The bare 20 pF VDDIO decap rang with the VDDIO and VSSIO pins (365 MHz, Q near 25) for tens of ns, and the rings of successive edges added up in the VSSIO bounce. Half of it sits behind 50 ohm of M4 now.

**VDD pin ringing stopped the simulator.** With the second level detector and the 1.8 V predrivers on core VDD, the die VDD rang against its 1 nH pin at each CLK falling edge, and ngspice stopped with "timestep too small" (link bench, ss_hot_low). 10 pF of MIM between VDD and VSS inside culvert_outbuf damps it.

**VDDIO-side delay of the 1.8 V turn-on path.** The plan allows 0.4 ns of VDDIO-powered delay in the 1.8 V path. The GP pull-up PMOS and the leg together take 0.40 to 0.45 ns at the five corners (sizing/output_stage.py, one attempt). The jitter row, which this budget serves, is met with margin (link_ripple below), so the budget miss stays a note.

## Range, level and power-up

**Floating core nodes with VDD absent.** The power_up rows at sf, 3.3 V, read 3.2 uA from VDDIO 600 ns after the VDDIO ramp, falling only as 1/t (1.8 uA at 1 us, 0.5 uA at 3 us; CI run of commit 4cecfef). With VDD at 0 V the core request nodes PU_N and PD_N of the 3.3 V predrivers floated at 0.3 to 1 V after the ramp and drained away only by leakage, so each level shifter's core-gated output NMOS conducted against its PMOS. A minimum g5v0d10v5 NMOS on each request node, gated by PG_IOB, holds them at 0 V while the core is down: 0.71 uA at sf, 3.3 V, and at most 0.23 uA at the other corners (power_up bench, all five corners).

**Range decision too slow and too high for 1.8 V gates.** The clocked range comparator could not let RANGE_1V8 fall within 10 ns of VDDIO passing the trip, and its tap reached 1.91 V on 1.8 V gates at VDDIO 3.63 V. The range comparator is now continuous (two stages, 0.6/0.3 um input pair, tail and load biased from VREF), on a divider of 17 units with the tap at 8: the trip is 2.58 to 2.60 V at every corner and the tap 1.69 to 1.71 V at VDDIO 3.63 V, and the output falls 7 to 10 ns after VDDIO passes the trip on a 2 V/us ramp (sizing/vddio_detectors.py).

**VDDIO strings with VDD absent.** With VDDIO up and VDD at 0 V the first cut drew 1.9 mA from VDDIO. Every VDDIO string and bias switch is now gated in the VDDIO domain by PG_IO from vddio_power_good, so it cannot close while VDD is absent.

**Encoder over its cell budget.** The fourth group (DSTAT), the two-reading hold-off (ARM) and the unclocked range fall bring the encoder to 84 cells against the 80 of the plan. It was left at 84, and the restart logic of the fourth cut brings it to 100 (below).

## Corner detectors

**No PMOS falls with temperature at ss.** No kit PMOS at 1.2 V of gate drive in saturation has a current that falls with temperature at ss, so the P ramp rises about 20% from -40 to 85 C at ss. The P stack (six levels of three 1/0.35 um pfet_01v8_lvt, each level in its own well) is chosen for its corner shift instead, and the P thresholds are centred for the harmful MIM pairing (sizing/skew_devices.py prints the temperature slope at ss and ff for each candidate).

**N stack mismatch.** Sixteen 2.8/0.15 um devices in series hold the N ramp sigma near 3.7 mV, for about the current of the first cut's four 0.7/0.15 um devices, which gave 38 mV. The P stack's sigma is near 3.2 mV, so three sigma (9.6 mV) is a little above a third of its half gap (9.2 mV); no mismatch sample reads P wrongly.

**Comparator common-mode range.** The nfet_01v8_lvt input pair does not decide below about 0.55 V of input. All taps sit between 0.72 and 0.95 V, but the plan's 0.3 V lower end of the comparator's input range is not met.

**Ramp capacitors sized on the schematic.** On the extracted layout the P ramp at tt was 719.7 mV against 747.7 mV on the schematic, because the wiring added about 23 fF to PRAMP, and P read slow. The ramp MIMs are now sized on the extracted ramp node (sizing/skew_devices.py --ramp-nodes): PRAMP 651 fF, of which 598 fF MIM, 32 fF wiring and 22 fF devices, and NRAMP 1095 fF, of which 1031 fF MIM, 35 fF wiring and 30 fF devices.

**Reset delay set by wiring.** The reset waited for the latches through four 0.42/1 um inverters, whose delay went from 1.7 to 4.7 ns with 5 to 10 fF of wiring on each node, which shortened the N precharge until NRAMP started at 0.42 V at ss_hot_low and N read fast. The delay is now a poly resistor into a 10 x 10 um MIM, 2.7 ns at tt and ff_cold_high and 3.0 ns at ss_hot_low, where wiring is about 4% of the capacitance.

**Comparators slow on extracted wiring.** With the 4/1 um input pair the corner detectors' comparators took up to 5 ns to resolve at ss_hot_low on the extracted latch wiring. They take an 8/0.5 um pair and a 4 um tail, and resolve within 2 ns. The level detectors keep the 4/1 um pair, because the larger pair moved the kick offset far enough to flip a V reading at nominal VDDIO.

**A stale layout simulated.** `signoff sim` does not rerun LVS, so a GDS drawn from an older schematic was simulated with renamed nets. `make build` redraws the layout whenever a detector netlist changes.

## Simulation of the extracted detectors

**KLU on the extracted detectors.** Once the detectors ran from their extracted netlists, a link run at tt took more than 25 CPU minutes for 400 ns, against 4.6 minutes from the schematic, although the detector bench alone only went from 7.9 to 10.6 CPU seconds. Short runs to 60 ns located it: with the coupling capacitors to VDD removed from the extracted netlists, or with the VDD package pin replaced by its resistance, the run was normal again, and so was the sparse solver (about 1.9 times slower than KLU otherwise). KLU's refactorisation reuses its pivot order, and with the default relative pivot threshold of 0.001 it kept pivots that the VDD pin's branch and those small coupling capacitors made poor. With `pivrel=0.1` in `[spice] options` the 60 ns run took 63 CPU seconds, and the 200 ns run 189 CPU seconds extracted against 172 from the schematic. The extraction is left as it is.

**code_distinct in the analog configuration.** signoff/corner_detectors.toml runs the detector bench, which also simulates the VDDIO detectors, and an analog configuration accepts no block without a layout, so its code_distinct row fails there although P and N read distinct. A bench of the two corner detectors alone, with their taps held by sources, was tried first, but a source may not stand in for the divider, and the locked row sets vddio_nom, which the corner detectors never see; signoff refuses a deck that never uses a parameter that its row sets. The divider is drawn now (third cut, below), and the drawn blocks alone are judged by an own row on their own bench, while code_distinct waits for the VDDIO detectors to be drawn.

**Ground bounce step limit.** The bounce is a short peak, and its figure depends on the step limit: at ff_cold_high, 3.3 V, 20 ps gave 86.4 mV and 50 ps 81.6 mV (the OE step 82.0 and 82.4 mV), for 14.5 and 11 CPU minutes a run. The bench runs at 50 ps to save CPU, so its figure may read about 5% low against the 150 mV limit.

**A looser charge tolerance.** With `chgtol=1e-13` in place of the default 1e-14 a link run took about 35% less CPU, and the slews and eye did not move, but the timing figures did: at tt, 1.8 V, jitter without ripple went from 43.4 to 65.9 ps and rise against fall from 28.7 to 40.1 ps, and link_ripple at ss_hot_low from 150.1 to 161.5 ps (1.8 V) and 104.2 to 108.9 ps (3.3 V). The rise_fall_skew row has only a few ps of room, so the default stays.

**Code change under ripple at 0.95 of nominal.** The ripple run at vddio_scale 0.95, 1.8 V range, moved VSTAT to low at 561 ns, inside the data, and the rise slew of that run then spread from 0.83 to 1.48 V/ns. The V low flag sets below 1.709 V and clears above 1.733 V, so 1.71 V sits on the trip, and 100 mV p-p of ripple crosses both taps; four low readings in a row then come soon enough. At 1.05 no change came in the 64 bits. Not fixed: it needs hysteresis wider than the ripple at the tap, or trips away from 0.95 and 1.05 of nominal, and both pull against reading low at 0.9 of nominal with margin. The row stays, listed in signoff/pending.

## Crossings

`make crossings` was run once on commit 85779f1 (schematic, with the corner detectors extracted), outside CI. Every result is below, failures too; signoff's verdicts there mean nothing, the figures were read from the logs under build/crossings. Codes are P, N, V, D with 0 fast or high, 1 typical, 2 slow or low.

| Crossing | Range | Codes | Bit errors | Eye % | Slews V/ns | Rise against fall ps | Jitter ps |
|---|---|---|---|---|---|---|---|
| ss, -40 C, low supplies, low MIM (ss_cold_low) | 1.8 V | 2, 2, 2, 2 | 0 | 99.98 | 0.96 to 1.30 | 36 | 61 |
| ss_cold_low | 3.3 V | 2, 2, 0, 2 | 0 | 93.4 | **0.76** to 0.88 | **158** | 267 |
| ff, 85 C, low supplies, high MIM (ff_hot_low) | 1.8 V | 0, 1, 2, 2 | 0 | 99.94 | 1.16 to 1.33 | **185** | 194 |
| ff_hot_low | 3.3 V | 0, 1, 2, 2 | 0 | 99.6 | 1.21 to 1.23 | **102** | 119 |
| ss_hot_low with high MIM | 1.8 V | 2, 2, 2, 2 | 0 | 99.96 | 1.10 to 1.12 | 15 | 31 |
| ss_hot_low with high MIM | 3.3 V | 2, 2, 2, 2 | 0 | 99.06 | 1.13 to 1.14 | 40 | 61 |
| ff_cold_high with low MIM | 1.8 V | 0, 0, 0, 0 | 0 | 99.98 | 1.13 to 1.17 | 13 | 27 |
| ff_cold_high with low MIM | 3.3 V | 0, 0, 0, 0 | 0 | 98.02 | 1.13 to 1.14 | 28 | 62 |
| link_ripple, ss_hot_low, VDD 1.62 V, VDDIO 1.98 V | 1.8 V | 2, 2, 0, 2 | 0 | 97.4 | 1.13 to 1.33 | 39 | 123 |
| link_ripple, ff_cold_high, VDD 1.98 V, VDDIO 1.62 V | 1.8 V | 0, 0, 2, 0 | 0 | 96.8 | 0.97 to 1.28 | 17 | 169 |

The link and detector columns come from the link and detector benches (64 bits, no ripple); the last two rows from link_ripple (127 bits, 100 mV p-p of ripple).

Two failures and one thin margin, not mended yet, listed in signoff/pending (crossings):
- ss_cold_low, 3.3 V: V reads high at VDDIO 2.97 V. The 3.3 V string's tap read 0.981 V at the last decision against 0.81 V expected from its ratio: at ss and -40 C its eleven lvt diodes in weak inversion are too weak to correct what the speed-up capacitor and the comparators' kick leave on the tap. With V high the driver takes the fewest voltage legs and the slowest edge is 0.76 V/ns, under the 0.8 V/ns limit.
- ff_hot_low: rise against fall of 185 ps (1.8 V) and 102 ps (3.3 V), the fall leading. P reads fast and N typical there, with N only 7 mV from its fast tap, and V and D read low. The likely cause is that imbalance: the pull-up loses its P legs while the pull-down keeps N's and gains the low-supply legs; no run has checked it yet.
- ss_cold_low: the N ramp is 2 mV from its slow tap. N reads slow, as it should at ss, but without margin.

## Run times against the CPU budget

The figures of the first cut, at the end, are kept for comparison. The second cut was timed in `.ci/run` on a clean clone of commit 85779f1 on 8 cores: 275 CPU minutes (user and system time of the whole of `.ci/run`) and 36 minutes of wall time. The CPU of each ngspice run was read from /proc every 5 s during that run, so a run shorter than 5 s is counted short.

| Bench | Runs | CPU minutes | Longest run, CPU minutes |
|---|---|---|---|
| detector (corner_detectors configuration) | 4 | 0.7 | 0.2 |
| detector | 198 | 31.0 | 0.4 |
| detector, planted fault comparator_taps_exchanged | 60 | 7.7 | 0.2 |
| ground_bounce | 3 | 32.8 | 11.8 |
| idle | 4 | 22.1 | 5.7 |
| link | 14 | 129.5 | 11.2 |
| link_ripple | 2 | 23.8 | 12.5 |
| power_up | 10 | 6.3 | 0.7 |
| vddio_ramp | 1 | 6.7 | 6.7 |
| all ngspice runs | | 260.6 | |

The budget is 200 CPU minutes, and this is over it; the miss is listed in signoff/pending (cpu_budget). The link runs are the bulk: 64 bits need 700 ns of simulated time, of which the first 360 ns only let the codes settle, and that settling (detectors and encoder switching every 10 ns) costs about as much per ns as the data (on the schematic, a run to 400 ns with 4 bits took 278 CPU s, against about 400 s for the whole 700 ns run). What was cut: each bench runs only at its rows' corners; the ripple code-change runs run in the 1.8 V range only; the idle bench runs at a 1 ns step limit and a shorter disabled stretch; ground_bounce runs at 50 ps; KLU takes `pivrel=0.1`, without which the extracted detectors made a link run five times slower. Tried and not taken: a 1 ns step limit in the link (no saving), `chgtol=1e-13` (35% saving, timing figures moved by 10 ps), gear integration (about 10% slower on a 200 ns section). A run alone on the machine took about 20% less CPU than the same run among eight (a 200 ns link section, 155 against 189 CPU s).

First cut:

Timed with `signoff sim signoff/culvert_outbuf.toml BENCH --corner ff_cold_high --at vddio_nom=1.8,3.3 -j 2`, both ranges running side by side, one thread each.

| Bench | CPU for both ranges | CPU a run | Budget a run |
|---|---|---|---|
| link | 694 s | about 347 s | 6 min |
| ground_bounce | 1680 s | about 840 s | 6 min |
| detector (40 runs at four corners) | 597 s | about 15 s | 30 s |

The link fits its budget. ground_bounce takes more than twice its budget, because its three further output stages bring their 65 leg units and 12 predrivers each, and their die rails and package pins add nodes. It stays inside the 30-minute limit that signoff allows a run.

The whole of CI (`.ci/run` on a clean clone of commit 89d95a8, 8 cores) took 33 minutes of wall time and 218 CPU minutes, with the two ground_bounce runs at ff_cold_high on the longest path.

# Third cut: the model, the drawn divider and the encoder flow

## Model

**Switching taken into a capacitor at the die pad.** The first model took each edge's switching state from the stage driving 5 pF straight at the die pad. At ss_hot_low, 1.8 V, with P read typical, it gave 213 ps of jitter and 104 ps of rise against fall, where the same stage in transistors, driving the package and load with the same ripple, gave 170 and 54 ps: the rising edge came 27 ps late and the falling edge 22 ps early. Behind the package the pad moves differently during the edge, and with it the Miller charge on the leg gates. The edges are now characterised into the package and 5 pF, with the pin current probed, which brought the model to 146 ps against 149 ps for the same stage with P read slow (3.3 V: 122 against 112 ps).

**A common DOUT delay in the comparison.** The first comparison placed the model's edges at the pattern's bit boundaries plus the mean DOUT delay of the transistor run. The core buffer that drives DOUT rises 24 ps faster than it falls at ss_hot_low, so the model showed 62 ps of rise against fall where the transistors had 28 ps without ripple (3.3 V). The model now takes each DOUT crossing of the transistor run as its edge, and the two agree within 3 ps (43 against 45 ps of jitter without ripple, 3.3 V; 52 against 54 ps, 1.8 V).

**Level shifter at the kit's minimum width.** With every device of the level shifter at 0.42 um, the latch's pull-down (1.62 to 1.98 V of gate drive) no longer overcomes its PMOS load (full VDDIO of gate drive), so the latch never flips and the 3.3 V parts never switch: the pad stayed at 0 V for 10 ns after DOUT rose (model bench, ss_hot_low and tt, 3.3 V). The model then stops with "the pad does not switch", and signoff rightly counts a run that gives no value as an error, not as a caught fault (CI run of commit 5307808). The planted fault tests/faults/level_shifter_minimum.patch therefore shrinks the shifter to the minimum PMOS width with each NMOS scaled to keep its ratio against the PMOS it must overcome: the model then reads 527 ps at ss_hot_low and 319 ps at ff_cold_high in the 3.3 V range, mostly rise against fall (458 and 242 ps), against 98 and 126 ps with the shifter as designed.

## Threshold divider, drawn

**Ideal wire loads in a drawn block.** LVS refused the drawn threshold_divider while its schematic still held the twelve 30 fF tap wire-load estimates, since a layout has no such element. They left spice/threshold_divider.sp, as they had left the corner detectors once those were drawn.

**Tap load at the strobe.** Drawn, each tap carries about 1.5 fF of its own wiring in place of the 30 fF estimate, so the strobe kicked the taps harder than the thresholds were centred for. In the detector bench at tt, 1.8 V, with the divider and corner detectors extracted and no estimate anywhere, the nominal codes stayed typical and the margins moved by under 1 mV, but mismatch sample 17 read N slow (code_typical_mismatch 29 of 30, code_typical_vddio_path 57 of 60). The taps run between blocks at the top level, so their 30 fF estimate now sits in spice/culvert_outbuf.sp and in the benches that instantiate the divider, and the same runs read three typical codes in all 90 samples. The model bench at ss_hot_low in between, without any estimate, read P typical where the link reads it slow.

**Drawn blocks judged alone.** benches/corner_detectors.sp holds the drawn divider and both corner detectors with the detector bench's stimulus and the tap estimate, and the own row code_distinct_drawn reads P and N there on the extracted netlists: 2 and 0 at sf, 0 and 2 at fs.

**A latent rule in the resistor drawing.** layout/corner_detectors.py spreads its mcon rows across the whole poly width of a resistor head, which at w = 1 um leaves 5 nm of met1 enclosure on the outer rows against the 30 nm that the kit requires (60 nm on two adjacent edges). Only 0.35 um resistors use it today, so DRC is clean; layout/threshold_divider.py draws its 1 um heads itself. Not changed.

## Level detectors

**Code change under ripple at 0.95 of nominal.** The V low flag set below 1.709 V and cleared above 1.733 V, so 0.95 of nominal (1.71 V) sat on the trip, and the 100 mV of ripple crossed both taps until four low readings came in a row. The V set trips now sit near nominal, at 0.965 and 1.035 of it (1.736 and 1.860 V at tt in the 1.8 V range, from a deck of the divider and both level detectors), so at 0.95 and 1.05 the flag is already set in the preamble, before the ripple starts. A reading comes every 40 ns against a 100 ns ripple period, so the readings fall at five phases 72 degrees apart, and four agreeing readings in a row against the set flag cannot come while the set trip is more than 0.31 of the ripple amplitude from the DC level. The clear trips (about 0.975 and 1.023) are therefore placed for mismatch, with every hysteresis pair 8 mV apart. Moving the trips this close to nominal needed a smaller tap spread than the lvt diode strings gave (0.32% sigma, 12 mV of VDDIO at 1.8 V, 12 samples at tt), so both level strings are res_high_po now (0.09%), and the spread is the comparators' alone. Three attempts: the diode strings as they were (one VSTAT step at 0.95); poly strings with V pairs 16 mV apart (sample 11 of 30 read V low at nominal, code_typical_mismatch and code_typical_vddio_path missed); poly strings with pairs 8 mV apart, which gave no code change in the data at 0.95 or 1.05 (link bench at tt, 1.8 V, 100 mV p-p at 10 MHz from the first data bit, run on signoff's decks with the divider lengths patched by hand) and typical codes in all 180 mismatch runs at tt. We also tried trips at 0.91 and 1.09 of nominal with hysteresis wider than the ripple; that left only 4 to 12 mV of VDDIO at the worst corner, because the divider's V taps drop by 0.6% at ss_hot_low and the comparators' kick offset moves between corners.

**Slow 3.3 V tap at ss and -40 C.** At ss_cold_low in the 3.3 V range, V read high at VDDIO 2.97 V: the 3.3 V string's tap read 0.981 V instead of 0.81 V, because its eleven lvt diodes, deep in weak inversion at ss and -40 C, could not pull the tap back from the speed-up capacitor and the comparators' kick. With the poly strings (3.3 V range: six segments above the tap and three below, 264 kohm, 12.5 uA at tt; 1.8 V range: three and three, 180 kohm, 10 uA) the ratio no longer depends on corner or temperature, and the speed-up capacitor is gone. At ss_cold_low the tap reads 0.826 V at VDDIO 2.97 V, and V reads low in both ranges (detector bench, schematic strings, extracted detectors and divider). The kick still acts on the poly tap: the 12 x 12 um tap capacitor roughly balances it against the threshold side at tt (6 x 6 um moved the V low trip up by more than 70 mV, 17 x 17 um down by 36 mV), and at ss and -40 C the kick moves every V trip down by about 3.5% of nominal, which the trips near nominal absorb. The poly tap settles more slowly than the diodes did: 1.2 to 2.2% short at the first counted decision (4 to 6% at ss_cold_low) against 0.1% before, which the four-reading filter covers. The power_up bench at tt reads at most 0.16 uA on every row and idle 170.8 and 176.4 uA of bias (both ranges), so the strings' extra 4 to 5 uA stays inside the 200 uA.

**Detector bench step limit.** At sf in the 1.8 V range, 27 of the 97 detector runs read V or D wrong at the bench's 1 ns step limit (high, low or both flags), although each misread input sat 24 mV or more inside both of its thresholds. They were mismatch samples 11, 14, 16, 20, 22, 24 and 26, on the VDDIO path also samples 2, 4, 7, 10 and 15, and the nominal part at 60% CLK duty and at VDD 1.62 V. The same runs read nominal at 0.2 and 0.1 ns, six of them also at 0.05 ns and two at 0.02 ns, so the comparators follow their inputs and the error was in the solution. In sample 11 at the decision at 160 ns, ngspice had grown its step to 0.22 ns by the time the strobe rose, while the latch outputs double about every 0.1 ns during regeneration. OP fell although the input pair had already pulled DN below DP, and V_HIGH set with the tap 30 mV below its threshold. A 0.5 ns limit makes it worse (35 of 220 runs wrong, three of them at sf in the 3.3 V range).

Both decks (detector.sp and corner_detectors.sp) now hold a PWL source whose corners fall every 0.5 ns from 0.4 to 4.4 ns after each counted CLK rise. Each corner is a breakpoint, after which ngspice restarts with a short step, so the V and D latches regenerate in steps of 0.11 ns or less (sample 11 at sf). The window covers the P and N latches, which at ss_hot_low with VDD 1.62 V resolve up to 4.4 ns after the CLK rise (one first decision of N slow took 7.2 ns and still read as at 0.1 ns). The runs below cover sf (97 runs at 1.8 V, 7 at 3.3 V), tt with its 30 mismatch samples and their VDDIO-path runs (97 in each range), and ss_hot_low, ff_cold_high and fs (7 runs each in each range). The 0.5 and 0.2 ns limits ran on these without tt's VDDIO-path runs. A reading counts as unlike the reference if any flag differs at 287 ns or before the last decision (279 ns). CPU is the mean over 16 of those runs, each run at every setting in turn, two at a time on a shared machine.

| Step control | Runs | Readings unlike 0.1 ns | CPU a run | Newton iterations a run |
|---|---|---|---|---|
| 1 ns limit (before) | 340 | 27, all sf at 1.8 V | 8.8 s | 5439 |
| 0.5 ns limit | 220 | 35 | 9.4 s | 5827 |
| 0.2 ns limit | 220 | 0 | 11.5 s | 7173 |
| 0.1 ns limit (reference) | 340 | | 15.4 s | 10535 |
| 1 ns limit, breakpoints every 0.5 ns | 340 | 0 | 9.1 s | 5535 |
| 1 ns limit, breakpoints every 0.25 ns | 16 | 0 | 9.4 s | 5840 |
| 1 ns limit, breakpoints every 1 ns | 97, sf at 1.8 V | 2 | | |

At about 200 detector runs in CI the grid adds about a CPU minute, where a 0.2 ns limit would add about 9. The model's codes and figures at tt did not move (model bench, both ranges), and at sf in the 1.8 V range D now reads nominal in all 30 mismatch samples (24 before).

## Output stage, found outside the tree

Both fixes below were first found and checked on a copy of the tree while the whole of CI ran on commit 5307808. They were rebuilt into spice/output_stage.sp in the fourth cut (below), where their final figures are.

**Kit diode models stop the transient, the cause.** The plain 05v5 cards of pd2nw and pw2nd take area and perim in um2 and um and scale the junction capacitance and saturation current per um2, but give the series resistance per m2 (981e-12 for pw2nd, 600e-12 for pd2nw), so a 150 um2 diode has a few pico-ohm in series, its current is lost in rounding (steps of 30 uA on a DC sweep), and the transient cannot converge; `klu pivrel=0.1` does not change that, and an area given as the kit's xschem symbols give it (1e12 for 1 um2) makes the operating point fail. The _esd variants set the internal resistance to zero and put 1.1 ohm outside, and they run: sky130_fd_pr__diode_pw2nd_05v5_esd and sky130_fd_pr__diode_pd2nw_05v5_esd with area=150 and perim=206 clamp a pad driven 2 V past each rail through 50 ohm at VDDIO + 0.81 to 1.07 V and at -0.77 to -0.91 V (tt, ff at 85 C, ss at -40 C, sf and fs, VDDIO 1.62 and 3.63 V), where the plain cards stop in every case. With them the link bench at tt gives 0 bit errors, eyes of 99.96% and 98.64%, slews of 1.12 to 1.15 and 1.14 to 1.15 V/ns and rise against fall of 4 and 8 ps (1.8 and 3.3 V), and power_up at tt at most 0.27 uA.

**Rise against fall at ff, 85 C and low supplies.** make crossings found the fall leading by 185 ps (1.8 V) and 102 ps (3.3 V) at ff_hot_low, codes P0 N1 V2 D2. On the output stage alone with forced codes the legs, from the leg gate at mid-swing to the load at VDDIO/2, differ by 134 ps between rise and fall there (1.8 V), against -33 to +76 ps at the locked corners; the request path and predrivers add 22 and 56 ps. The pull-down has the N legs of a part close to reading fast plus every low-supply leg, and the pull-up has lost its P legs. The legs add by code, so with the locked corners fixed the pull-up at P0 V2 and the pull-down at N1 D2 are fixed too, and no resizing moves ff_hot_low alone. At every locked corner V2 and D2 come only with N2, so the fix splits the lowest voltage leg part: a new part whose pull-down turns on only while N also reads slow (D2 and N2 in the 1.8 V parts, V2 and N2 in the 3.3 V parts, through two static and gates), taking 70% of the 1.8 V part and 25% of the 3.3 V part, with the 1.8 V GN pull-up at 0.0585 um per um of leg. The link bench then gives 4 ps (1.8 V) and 19 ps (3.3 V) at ff_hot_low and 2.6 to 35.1 ps at the five locked corners, slews 1.03 to 1.23 V/ns and no bit errors (crossings configuration, one run each, ESD diodes included). link_ripple, the crossed-supply rows and ground_bounce were not rerun with it.

## Run times

**CI with the model, the flow and four faults.** `.ci/run` on clean clones took 205.6 CPU minutes and 30 minutes of wall time (commit 5307808, three faults counted, another process beside it for part of the run), 276.4 and 40 (897ac4e) and 267.6 and 39 (5515829), user and system time of the whole run on 8 cores. The last two hold the same benches; the budget of 200 is missed and stays in signoff/pending.

**Device bypass.** With `bypass=1` in the ngspice options a whole link run at tt, 1.8 V took 336 against 382 CPU s (12% less, both runs side by side under the same load), with the same timepoints; the slews moved by under 0.03%, the jitter without ripple from 25.2 to 26.1 ps and rise against fall from 11.5 to 11.8 ps. It was not taken into that commit, because every row would have needed the whole of CI again, and is on in the fourth cut (below). The 360 ns preamble alone took 180 CPU s at the 0.1 ns step limit and about 25% less at 1 ns, but ngspice keeps one step limit for a whole run.

# Fourth cut: the release

## Encoder and the re-enable

**Wrong edges after a re-enable.** OE low cleared every group to typical, so data sent after OE rose again left for up to 16 CLK cycles at the typical code, 0.686 to 1.85 V/ns at the extreme corners (link bench with RESET held high). OE low also cleared the range qualification, so in the 1.8 V range only the 3.3 V parts would have driven until it qualified again. OE low now keeps the codes and the range qualification (RESET and power-good clear the codes, power-good alone the range), every group reads 000 until the ninth CLK falling edge after OE rises, and while kept codes are waiting each of the two readings of that window steps every code one step toward it. The encoder grows from 84 to 100 cells (24 flip-flops). encoder_bench checks the kept codes across 8 to 10 cycles of OE low, the exact edge at which the legs come on, a kept 0 corrected to 2, a kept 2 confirmed, the four-reading rule after RESET and after power-good, EN and RESET inside the window, and power-good clearing everything. The oe_restart bench (first enable until the codes have settled, 8.25 cycles disabled, 16 bits from 10 cycles after OE rises again) read the legs on 8.80 cycles after OE at ss_hot_low, 1.8 V, with slews of 1.099 to 1.117 V/ns, and with VDDIO moved from 1.98 to 1.62 V while disabled V went from high before the disable to low after it, with the legs on after 8.81 cycles and slews of 1.098 to 1.117 V/ns (`signoff sim` at ss_hot_low, commit eec953c with the output stage of the third cut). At ff_cold_high, 3.3 V, the legs came on after 8.77 cycles and the slews were 1.127 to 1.134 V/ns (commit 3c2db70).

**The OE-step bounce row no longer saw its step.** With the hold-off, the legs of ground_bounce's OE-step run came on nine CLK falling edges after OE, at 281 ns with OE at 120 ns, while the row reads the bounce from 295 ns, so it read 8.5 mV of nothing (ff_cold_high, 3.3 V, commit 3c2db70). OE now rises at 135 ns and the legs come on at 300 ns, and the step reads 73.4 mV (same run with the new OE time). It read 94.4 mV before the hold-off, when OE switched the legs and the predriver enables at once.

## Output stage

**Kit ESD diodes at the pad.** The pad pair is sky130_fd_pr__diode_pw2nd_05v5_esd (anode VSS, cathode PAD) and sky130_fd_pr__diode_pd2nw_05v5_esd (anode PAD, cathode VDDIO), each with area 150 and perim 206, in place of the drain-junction stand-ins. On the power_up bench at tt the highest current went from 0.16 to 0.30 uA (VDD rail, 3.3 V range), and every current roughly doubled, VREF's included. We have not looked into the cause, and every row stays under 1 uA.

**Rise against fall at ff, 85 C and low supplies.** At ff_hot_low the codes are P0 N1 V2 D2, and the fall led the rise by 185 ps (1.8 V) and 102 ps (3.3 V). The pull-up had lost its P legs, while the pull-down kept the typical N legs and gained every low-supply leg. Legs add by code, so no resizing moves this case alone, but at every locked corner V2 and D2 come only with N2. The lowest voltage leg is therefore split in two parts. The new part (v2n) pulls up with v2 but pulls down only while N also reads slow (D2 and N2 for the 1.8 V parts, V2 and N2 for the 3.3 V parts, through two static AND gates on VDD), and holds 70% of the 1.8 V leg and 25% of the 3.3 V leg. At 0.045 um of GN pull-up per um of leg, the minimum-width request devices of the split 1.8 V parts delayed the fall at ss_hot_low by 52 ps (output stage alone, forced codes). With 0.0585 on v2n alone the link bench gave 41 ps there, and with 0.0585 on both 1.8 V v2 parts 11 ps. Link bench, one run each in the crossings configuration, commit c340d78:

| Case | 1.8 V range | 3.3 V range |
|---|---|---|
| ff_hot_low, rise against fall | 5 ps | 19 ps |
| Five locked corners, rise against fall | 5 to 29 ps | 6 to 38 ps |
| Slews, all twelve runs | 1.03 to 1.18 V/ns | 1.13 to 1.23 V/ns |
| Eye, all twelve runs | at least 99.93% | at least 97.67% |

There were no bit errors. The 3.3 V runs other than fs were made with 0.0585 on v2n alone, which in that range changes only a 1.8 V part that is held off. ground_bounce at ff_cold_high read 85.5 mV (1.8 V) and 95.4 mV (3.3 V).

**A code mix outside the locked corners.** In the ripple run at tt with VDDIO at 0.95 of nominal (1.8 V range) V reads low and D nominal, and the rise led the fall by 116 ps with the 100 mV of ripple (link bench, commit c340d78). No row holds rise against fall there. It belongs to the work on the PVT cube, where rise and fall must match over every code mix.

## Crossings

`make crossings` was run again, outside CI, with the fourth cut's output stage and encoder: the link and link_ripple runs on commit 2af7ba1, and the detector runs once more on commit 469d359, after the detector decks gained their breakpoints. No file that the link runs simulate changed between the two commits or after them (spice/, the link decks, rtl/ and crossings/). signoff's verdicts there mean nothing; the figures were read from the logs under build/crossings and build/crossings_det. Codes are P, N, V, D with 0 fast or high, 1 typical, 2 slow or low.

| Crossing | Range | Codes | Bit errors | Eye % | Slews V/ns | Rise against fall ps | Jitter ps |
|---|---|---|---|---|---|---|---|
| ss, -40 C, low supplies, low MIM (ss_cold_low) | 1.8 V | 2, 2, 2, 2 | 0 | 99.98 | 0.957 to 1.290 | **68** | 94 |
| ss_cold_low | 3.3 V | 2, 2, 2, 2 | 0 | 99.93 | 1.446 to 1.470 | 48 | 74 |
| ff, 85 C, low supplies, high MIM (ff_hot_low) | 1.8 V | 0, 1, 2, 2 | 0 | 99.92 | 1.028 to 1.161 | 4 | 16 |
| ff_hot_low | 3.3 V | 0, 1, 2, 2 | 0 | 99.47 | 1.132 to 1.226 | 19 | 33 |
| ss_hot_low with high MIM | 1.8 V | 2, 2, 2, 2 | 0 | 99.97 | 1.089 to 1.111 | 41 | 48 |
| ss_hot_low with high MIM | 3.3 V | 2, 2, 2, 2 | 0 | 98.99 | 1.119 to 1.133 | 39 | 60 |
| ff_cold_high with low MIM | 1.8 V | 0, 0, 0, 0 | 0 | 99.98 | 1.123 to 1.164 | 9 | 27 |
| ff_cold_high with low MIM | 3.3 V | 0, 0, 0, 0 | 0 | 97.98 | 1.131 to 1.138 | 18 | 58 |
| link_ripple, ss_hot_low, VDD 1.62 V, VDDIO 1.98 V | 1.8 V | 2, 2, 0, 2 | 0 | 97.4 | 1.121 to 1.323 | 27 | 108 |
| link_ripple, ff_cold_high, VDD 1.98 V, VDDIO 1.62 V | 1.8 V | 0, 0, 2, 0 | 0 | 96.8 | 0.971 to 1.278 | 24 | 178 |

The link rows are 64 bits without ripple; the last two rows are link_ripple (127 bits, 100 mV p-p of ripple). The detector bench gave the same codes in every case. The ff_hot_low case of the third cut (185 and 102 ps) is mended by the split leg, and the ss_cold_low case of the 3.3 V range (V read high, 0.76 V/ns) by the poly level strings.

One failure and two thin margins, none of them at a locked corner:
- ss_cold_low, 1.8 V: the fall leads the rise by 68 ps, against the 50 ps that the own row rise_fall_skew holds at the locked corners (36 ps on commit 85779f1). Every code reads slow there, so the driver carries every leg sized for 85 C at -40 C, and the pull-down gains more than the pull-up (falls at 1.29 V/ns, rises at 0.96 V/ns). The wider GN pull-up of the split 1.8 V parts speeds the fall further. This is the sensors' mis-tracking over temperature (the P ramp rises with temperature where the driver PMOS falls), which the work on the PVT cube takes up; it is not mended here.
- ss_cold_low: the N ramp is 1.4 mV from its slow tap in both ranges. N reads slow, as it should at ss, but without margin.
- ff_hot_low: the N ramp is 6.5 mV from its fast tap, reading typical.

## Simulation time

**Device bypass.** `bypass=1` took a link run at tt, 1.8 V from 475 to 435 CPU s and a ground_bounce run at ff_cold_high, 3.3 V from 612 to 535 CPU s, with the slews within 0.03%, the bounce from 95.07 to 94.71 mV, and rise against fall from 12.4 to 13.1 ps (direct ngspice runs of signoff's decks, commit f617adf, several other runs on the machine). It is on in every configuration.

**Tried and not taken.** A trapezoidal damping factor of `xmu=0.45` took a further 11% off the link run and cut the rejected time points by a quarter, but it damped the package ringing too: the bounce fell by 5% (94.7 to 90.4 mV), which would read the 150 mV row low. Link step limits of 0.2 and 0.3 ns took 7 and 8% off, and moved rise against fall by -3.4 to +1.1 ps and the jitter by up to 6 ps. The ringing of the 1 nH supply pins is what makes the preamble costly: with the pins' inductance replaced by resistors for a test, a 200 ns preamble took 102 in place of 162 CPU s and rejected 148 in place of 926 time points.

**Shorter idle bench.** The idle bench measures detection from 255 to 335 ns and disables the buffer at 340 ns in place of 480 ns, so a run is 520 ns long in place of 660 ns. At tt, 1.8 V it reads 175.0 uA of bias (170.8 uA in the CI run of 5307808, before the fourth cut's changes).

## Run times against the CPU budget

`.ci/run` on a clean clone of commit 58c4460 with an empty HOME exited 0 (SIGNOFF PASS for both configurations under `--release`) in 326.5 CPU minutes (user 19378 s and system 210 s of the whole run) and 46.4 minutes on 8 cores, against 200 CPU minutes and 30 minutes. Nothing else ran on the machine. The CPU of each ngspice process was read from /proc every 2 s by a sampler outside the project, so a run shorter than 2 s, and the last 2 s of every run, are counted short (the 198 detector runs by up to 15%).

| Bench | Runs | CPU minutes | Longest run, CPU minutes |
|---|---|---|---|
| link | 14 | 132.6 | 10.8 |
| oe_restart | 4 | 53.0 | 14.2 |
| ground_bounce | 3 | 30.6 | 10.5 |
| detector | 198 | 25.9 | 0.26 |
| link_ripple | 2 | 25.7 | 13.6 |
| idle | 4 | 21.0 | 5.5 |
| model (its ngspice runs; 10 model runs) | 112 | 10.9 | 0.24 |
| vddio_ramp | 1 | 7.3 | 7.3 |
| power_up | 10 | 5.5 | 0.6 |
| faults (one model run, four detector runs) | 15 | 1.4 | 0.12 |
| corner_detectors configuration, detector | 2 | 0.1 | 0.03 |
| all ngspice runs | | 314.1 | |

The rest (the model's Python, the encoder flow, Yosys, Icarus, pytest, DRC, LVS and extraction) is about 12 CPU minutes. The same tree's predecessor, 42436f2, took 347 CPU minutes on a machine of this kind and 268 on another, so this machine is one of the slower ones.

What was cut: the level shifter fault reruns one model run in place of ten (about 65 to 85 CPU minutes before, 1.0 now), the comparator fault four detector runs in place of 60, device bypass takes 8 to 13% off every transistor run, and the idle bench is a fifth shorter. What was added: the four oe_restart runs (53 CPU minutes, a sixth of the total), 16 more encoder cells (84 to 100), and the breakpoints of the detector decks (about 3%).

Where the CPU goes. Every bench that holds the whole buffer costs 0.6 to 0.9 CPU s per simulated ns under CI's load, whether the output switches or not: a link run's 360 ns preamble costs more than half of it, and the oe_restart bench's 165 ns with OE low cost as much per ns as the rest. The encoder is 1334 of the 2346 transistors of culvert_outbuf (57%), and CLK moves its 24 flip-flops' clock nodes at every edge. On a 200 ns preamble at tt (direct ngspice runs of signoff's deck on commit f617adf with bypass, machine otherwise idle), 145 CPU s and 925 rejected of 4220 time points fell to 97 CPU s and 283 rejected when the VSS pin's 1 nH was replaced by its 0.1 ohm for the test; the VDD and VDDIO pins gave 133 and 125 CPU s. The die, whose core and IO share the one VSSIO pin of the specification's package, rings against the board at every CLK edge through that pin, with nothing to damp it but 0.1 ohm. Changing that fixture (a die-to-board capacitance, or separate core and IO ground pins) would also change what the ground_bounce rows measure, so it is not done here.

## Between the locked corners

**The compensation mis-tracks temperature and the two supplies.** The link bench (64 bits, no ripple, schematic, `signoff sim` on commit 30bb6d3, outside CI) at four points of the PVT cube gave slew ratios of 1.74 (1.8 V range, 0.890 V/ns at tt, 85 C, VDD 1.98, VDDIO 1.62 against 1.546 V/ns at tt, -40 C, VDD 1.62, VDDIO 1.98) and 1.75 (3.3 V range, 0.893 V/ns at ff, 85 C, VDD 1.62, VDDIO 3.63 against 1.567 V/ns at tt, -40 C, VDD 1.62, VDDIO 2.97), and 264 and 317 ps of jitter at the first and last of these without ripple. link_ripple gave 331, 297 and 396 ps at tt, -40 C, VDD 1.62, VDDIO 1.98; ss, 85 C, VDD and VDDIO 1.98; and ff, 85 C, VDD 1.62, VDDIO 3.63. The P stack's current rises with temperature at ss (11.6 to 16.7% from -40 to 85 C in sizing/skew_devices.py) and is nearly flat at ff, while the 3.3 V driver PMOS loses about 18%. On the detector bench the P ramp at its decision rises by 110 mV from -40 to 85 C at ss, 52 mV at tt and 11 mV at ff, and at tt, -40 C with VDD 1.62 V it sits 1.3 mV from the slow tap pair, inside the comparator's hysteresis. So that point read P1 on the detector bench and P2 in the whole buffer, and with codes equal to readings its pull-up got the most legs (P2 N1 V0 D2, 247 ps of rise against fall).

**Attempt 1: a leg table over the four readings.** The encoder keeps its four held readings and maps them, with the range, through rtl/leg_table.svh to the codes that reach the legs, so one reading can move the other side's legs (a cold typical part that reads P slow with N typical gets fewer pull-up legs than a slow part). `make leg-table` makes the table: sizing/cube_legs.py runs the output stage alone at every code at 56 points of the cube (tt, ss and ff at both temperature ends against every supply end, sf and fs at two ends), the detector bench runs at the same points, and sizing/leg_table.py picks for each reading the codes that keep every edge of the range inside one window of at most 1.55, with the least rise against fall within it. A point whose P ramp lies within 10 mV of a tap pair counts under both readings. Readings of the five locked corners keep their own codes, and so does every reading met at no cube end (V or D typical), because no cube run covers it. On the output stage alone the table gives 0.894 to 1.385 V/ns (1.55) in the 1.8 V range and 1.013 to 1.548 V/ns (1.53) in the 3.3 V range, with rise against fall within 135 and 51 ps.

On the whole buffer (link bench, 64 bits, schematic with the detectors and divider extracted, the runs of `.ci/run` on a clean clone of commit b3e1b6b; the before column from `signoff sim` outside CI on commit 30bb6d3):

| Point | Range | Final codes P, N, V, D | Edges (V/ns) | Rise against fall | Jitter | Before the table |
|---|---|---|---|---|---|---|
| tt, -40 C, VDD 1.62, VDDIO 1.98 | 1.8 V | 0, 0, 0, 2 | 0.979 to 1.052 | 13 ps | 29 ps | 1.145 to 1.546, 247 ps, 264 ps |
| tt, 85 C, VDD 1.98, VDDIO 1.62 | 1.8 V | 1, 1, 2, 0 | 0.890 to 1.138 | 154 ps | 165 ps | the same codes |
| ss, -40 C, VDD 1.62, VDDIO 1.98 | 1.8 V | 2, 2, 0, 2 | 1.355 to 1.662 | 126 ps | 242 ps | the same codes (1.356 to 1.664, 121 ps, 236 ps on commit d21c95a) |
| tt, -40 C, VDD 1.62, VDDIO 2.97 | 3.3 V | 1, 1, 2, 2 | 1.386 to 1.504 | 44 ps | 57 ps | 1.386 to 1.567, 85 ps, 102 ps |
| ff, 85 C, VDD 1.62, VDDIO 3.63 | 3.3 V | 0, 1, 1, 2 | 1.238 to 1.274 | 4 ps | 38 ps | 0.893 to 0.962, 170 ps, 317 ps |
| ff, -40 C, VDD 1.62, VDDIO 2.97 | 3.3 V | 0, 0, 2, 2 | 1.383 to 1.556 | 6 ps | 23 ps | not run |
| ss, 85 C, VDD 1.98, VDDIO 2.97 | 3.3 V | 1, 1, 2, 0 | 1.005 to 1.099 | 75 ps | 104 ps | not run |

The ss, -40 C point was also run on the netlists of commit d21c95a, before the table, which gave the same codes and edges. A first table had given it 0, 2, 1, 2, which read as VDDIO typical on VSTAT before a disable and would have failed oe_restart_down_v_before, so in the 1.8 V range V now keeps its reading (the window and the skew of the table did not change). The first table's run there gave 1.194 to 1.663 V/ns and showed the table's hazards: while V stepped, the combinational table passed through two other codes within 0.8 ns.

The 3.3 V range now holds 1.005 to 1.556 V/ns over these points and the locked corners (1.55). The 1.8 V range does not. At ss, -40 C with VDD 1.62 V and VDDIO 1.98 V the VDDIO level detector's tap lies inside the hysteresis of its high comparator (0.928 V against taps of 0.926 and 0.933 V on the detector bench), so V stays typical until 402 ns, after data has started, and the reading P2 N2 V1 D2 keeps its own codes, whose pull-up gives 1.662 V/ns (1.664 before the table). The slowest 1.8 V point, tt, 85 C with VDD high and VDDIO low, keeps its codes because the same reading at -40 C is already at 1.17 V/ns. The 1.8 V ratio over the rows is 1.662 / 0.890 = 1.87.

With ripple (link_ripple, 127 bits, 100 mV p-p at 10 MHz on VDDIO, the same CI run) the jitter is now 155 ps at tt, -40 C, VDD 1.62, VDDIO 1.98 (331 before, `signoff sim` on 30bb6d3), 121 ps at ss, 85 C, VDD and VDDIO 1.98 (297 before) and 82 ps at ff, 85 C, VDD 1.98, VDDIO 3.63 (not run here before the table). The model gives 140, 120 and 78 ps at the same points. The first point still steps four codes during data, as its P reading settles.

**The table's outputs missed setup in the encoder flow.** The same CI run gave -0.046 ns of setup slack at the flow's slow corner, from extreme[0] through the table to DSTAT[2]: the codes now pass five gates after the falling-edge registers and must settle 5 ns before the next rising edge. The resizer had stopped at its 0.1 ns margin short of the target. With SETUP_SLACK_MARGIN at 0.3 ns, `signoff sim` of encoder_flow gave 0.020 ns setup and 0.131 ns hold slack with no route violation. The constraints did not change. A registered table would leave more slack and remove the hazards, and is not built.

**The run's CPU grew with the encoder.** `.ci/run` on b3e1b6b took 882.8 CPU minutes and 116 minutes on 8 cores (326.5 and 46 on 58c4460). The seven link, three link_ripple and three model runs added were expected to cost about 110 CPU minutes. The rest is not traced. The encoder, which grew from 100 to 155 cells in the transistor netlist and is simulated in every whole-buffer run, was the first suspect; the CPU of each bench was not sampled in this run, and a later comparison (CI's time, below) points at the machine more than at the encoder.

**Attempt 2: the level detector's tap select passes the top of the range.** The V tap sagging at ss, -40 C was not hysteresis alone. Both strings reach 1.0 V at the top of their range, and the tap select was a 1/0.15 um transmission gate gated from core VDD. At 1.0 V with VDD 1.62 V the NMOS is off and the PMOS has 1 V of gate drive against its cold threshold: it passes 18 kohm at tt, 27 C, VDD 1.8 V but 165 kohm at ss, -40 C and 459 kohm at sf, -40 C with VDD 1.62 V (sizing/vddio_detectors.py, an op run at each corner), beside the 1.8 V string's 45 kohm. Through that the tap could not recover the comparators' kick between strobes, and the detector runs of `make leg-table` read the tap 72 mV low at ss, -40 C, VDD 1.62 V, VDDIO 1.98 V (0.928 V for 1.000 V), 38 mV low at sf and 7 mV at tt, -40 C, against taps 8 mV apart. The gates are now lvt, 2/0.15 um and 2/0.35 um as in the comparators' tap mux: 0.7 to 8.4 kohm over the same corners. The same detector run now reads the tap at 1.004 V, and V reads high from the first reading.

Outside CI, `signoff sim` of the link bench with the first 24 bits of the pattern (schematic, the detectors and divider extracted, on the tree of this change) gave 1.355 to 1.375 V/ns at ss, -40 C, VDD 1.62, VDDIO 1.98 (P2 N2 V0 D2 from the start, 110 ps of rise against fall), and the other points as before: 0.979 to 1.051 V/ns at tt, -40 C, VDD 1.62, VDDIO 1.98; 0.890 to 1.138 at tt, 85 C, VDD 1.98, VDDIO 1.62; 1.386 to 1.501 at tt, -40 C, VDD 1.62, VDDIO 2.97. Over these and the locked rows the 1.8 V ratio is 1.375 / 0.890 = 1.55. The detector bench met all of its 20 rows at every corner and sample (mismatch rows 60, 60 and 120 samples), and the two ripple runs of ripple_code_changes (link, tt, 0.95 and 1.05 of 1.8 V with 100 mV at 10 MHz) gave no code change in data. The leg table was not remade: in the detector runs it was made from, every 1.8 V point at VDDIO x1.1 already read V high, which is what the stronger gate makes sure of. `.ci/run` on a clean clone of commit 12a850c gave the same slews at all seven points (ratios 1.545 and 1.547 over every slew row of each range) and ended SIGNOFF PASS. The transistor jitter at the three jitter points (`signoff sim` of link_ripple on the same tree) is 155, 133 and 84 ps, the model's 140, 120 and 78 ps.

Two figures moved between the CI runs of 58c4460 and 12a850c without failing: oe_step_bounce from 73.4 to 94.3 mV (at most 150), not traced, with the combinational leg table at the enable as the first suspect; and the VDDIO current with VDD at 0 V from 0.939 to 0.964 uA at sf, 3.3 V range (at most 1), most likely the lvt tap select's leakage.

**CI's time.** The CI run that was to land the leg table exited after 6962 s, close to CI's limit of 120 minutes, with the spec group failing on a row that its printed tail does not name; the run before it, of commit d21c95a, took 5233 s. A link run of the netlists of d21c95a took 17.0 to 17.8 CPU minutes at tt here (13 runs sharing 8 cores), against 9.5 on average in the table of 58c4460 above, and the same runs on the leg table's netlists 18.4 to 18.6 when stopped before their end, so most of the growth is the machine, not the netlist. `.ci/run` on a clean clone of commit 12a850c, with the slew rows at the seven cube points on the first 24 bits of the pattern and the transistor jitter at the three cube points outside CI, exited 0 (SIGNOFF PASS for both configurations, spec 86 of 86, goals 4 of 4 with cube slew ratios 1.545 and 1.547) but took 120.4 minutes and 876 CPU minutes (user 52220 s, system 357 s), over CI's limit. The CPU of each ngspice run, read from /proc every 2 s by a sampler outside the project:

| Bench | Runs | CPU minutes | Longest run, CPU minutes |
|---|---|---|---|
| link (seven of them the cube slew runs, 14.4 to 16.2 each) | 21 | 424.7 | 25.9 |
| oe_restart | 4 | 103.2 | 27.2 |
| detector | 198 | 69.2 | 1.9 |
| ground_bounce | 3 | 67.1 | 23.4 |
| link_ripple | 2 | 60.1 | 31.2 |
| idle | 4 | 48.9 | 12.9 |
| model (its ngspice runs; 13 model runs, three at cube points of 3.2 to 3.6 each) | 13 | 40.6 | 3.6 |
| vddio_ramp | 1 | 18.1 | 18.1 |
| power_up | 10 | 13.9 | 1.6 |
| all ngspice runs | | 845.8 | |

Replaying these runs in the order signoff started them on 8 slots gives 113 minutes, 7 less than the run took (build, tests, the first configuration and the faults). The order of the rows makes little difference: the runs are CPU-bound, and even longest first gives 106 minutes. So the seven cube slew runs (107 CPU minutes) moved out as well: the cube rows, slews and jitter, are crossings/cube.toml (the crossing configuration with those rows, apart so that `make crossings` is not multiplied by them), run by `make cube`; the replay gives 99 minutes without them. CI keeps the model's jitter at the three cube points. The link, link_ripple and oe_restart runs may take 45, 60 and 45 minutes, since with 13 link runs sharing 8 cores each took about 29 minutes against the old limit of 30. The tree without the cube slew runs was not run whole then. `make cube` on it (10 runs sharing 8 cores, 37 minutes) exited 0 and gave the same slews at the seven points as the CI run of 12a850c, and 155, 133 and 84 ps of jitter at the three points. Both `make cube` and `make crossings` used to only echo a failed signoff sim run and still exit 0, because their runs go to the background; each failed run now leaves a marker and the target fails (checked with a signoff stand-in that exits 3). Later, `.ci/run` on a clean clone of commit 57b0c76 (the same netlists, with four model rows more) took 59.3 minutes and 422.6 CPU minutes (user and system), a fall that the removed runs do not explain alone and that was not traced, since the CPU of each run was not sampled.

**Attempt 3: the readings of VDD high with VDDIO low, at both temperature ends.** With VDD 1.98 V and VDDIO 1.62 V (1.8 V range) the detector bench reads P1 N1 V2 D0 at tt and P2 N2 V2 D0 at ss at both -40 and 85 C (the cube and detector runs of `make leg-table`, made step by step on the tree of commit a07fa6f; sizing/leg_table.py reproduces rtl/leg_table.svh from them as committed, though one 3.3 V cube point, ss, 85 C, VDD 1.62 V, VDDIO x1.1, stopped twice with a time step too small and is left out), and the table leaves both as read. link_ripple there (127 bits, 100 mV p-p at 10 MHz on VDDIO, schematic with the detectors and divider extracted, `signoff sim` of crossings/cube.toml on the tree of a07fa6f, outside CI; no bit error and no code step in data in any run):

| Point | Jitter | Rise against fall | Rise edges alone | Fall edges alone | Without ripple |
|---|---|---|---|---|---|
| tt, 85 C | 261.6 ps | fall lags by 141 ps | 141.7 ps | 89.3 ps | 167.3 ps, fall lags by 153 ps |
| ss, 85 C | 264.6 ps | fall lags by 140 ps | 154.5 ps | 88.9 ps | not run |
| tt, -40 C | 216.5 ps | fall leads by 70 ps | 216.5 ps | 83.0 ps | 71.6 ps, rise edges alone 26.8 ps |
| ss, -40 C | 267.9 ps | fall leads by 83 ps | 267.9 ps | 77.4 ps | 80.3 ps, rise edges alone 22.0 ps |

So two things miss. At 85 C the fall lags: on the output stage alone (sizing/cube_legs.py, on this tree) the 1.8 V pull-down at N1 D0, gated from VDD at 1.98 V, falls from 1.17 to 0.89 V/ns between -40 and 85 C at tt, while the pull-up at P1 V2, gated from VDDIO at 1.62 V, rises from 1.05 to 1.15 V/ns, so one code moves rise against fall by about 200 ps over temperature and no reading carries it. At -40 C the rise alone spreads eight to twelve times as much with the ripple as without (217 against 27 ps at tt, 268 against 22 ps at ss, where its slew runs from 0.81 to 1.14 V/ns): the pull-up's gate drive is VDDIO itself, 1.62 V against a cold threshold, and at ss every pull-up leg is already on. Taking the peak-to-peak as rise against fall plus half of each edge's own spread, both ends hold 250 ps at tt only if the fall moves about 7 to 30 ps earlier against the rise, and the table's smallest step, one P leg, moves it about 60 ps; at ss no code helps the -40 C point.

The trial confirmed it: one fewer P leg for both readings (P0 N1 V2 D0 at tt, P1 N2 V2 D0 at ss, in a copy of the tree with the encoder netlist remade) gave 199.2 and 179.7 ps at 85 C but 308.3 and 382.1 ps at -40 C, where the slowest rise at ss fell to 0.70 V/ns, below the slew limit. It was not taken, and the miss stands in signoff/pending (cube_jitter_1v8_low_vddio) with the present table's figures as its best. Two earlier trial runs were wasted: they changed rtl/leg_table.svh and build/encoder but not spice/slew_encoder.sp, the committed view that the benches simulate, so they ran the committed table and gave its figures. One of their tables also stopped rtl/synth_encoder.tcl: `opt -full` after the flip-flop mapping left a word-level $mux that abc does not map, and spice_netlist.py refused it as a cell not in the kit's SPICE. A `techmap` and `opt -fast` after that `opt -full` mends it (checked on that copy; the committed table then maps to the same cells and nets, with abc's net names renumbered); it is not taken, because the table did not change. `make leg-table` also stopped at its first corner, because the detector rows miss at most cube points and signoff sim then exits non-zero; it now prints that status, clears the detector folders of earlier runs, and leaves the test to sizing/leg_table.py, which fails on any point whose run did not end.

CI now holds the model's jitter at these four points too. The model (`signoff sim` on the tree of a07fa6f) gives 236.0 and 230.3 ps at tt and ss, 85 C (transistors 261.6 and 264.6), and 247.7 and 288.6 ps at tt and ss, -40 C (216.5 and 267.9). Its totals come from rise against fall (109 and 120 ps at -40 C against 70 and 83 on transistors), not from the ripple: its rise moves by 0.2 to 0.3 ps per 100 mV of VDDIO at -40 C, where the transistor rises spread by more than 200 ps. So the model's ripple term misses the pull-up's sensitivity at low VDDIO and cold, and its figures at these points are not a prediction of the transistors'. The row at ss, -40 C misses in CI and stands in signoff/pending.

What is left: the temperature, which no reading carries, and the pull-up's gate drive at low VDDIO, which sets its ripple sensitivity; together they fail the jitter at VDD 1.98 V with VDDIO 1.62 V in the 1.8 V range (attempt 3). Also the P readings that sit inside their comparator's hysteresis at some cube points, and the readings at typical V or D that no cube run covers. The architecture's temperature bin (the kit's PNP against VREF taps) would carry the first, at about 18 uA more (culvert_outbuf architecture, Holding the edges over the PVT cube) where the detector and bias current is 181.4 uA of its 200 uA at tt in the 3.3 V range (CI run of 12a850c, encoder cells without layout parasitics). sizing/cube_legs.py also reports tables over a temperature bin from ideal readings (1.44 in both ranges, but 124 ps of rise against fall at 1.8 V, and one bin misread at a cube end breaks 1.6).
