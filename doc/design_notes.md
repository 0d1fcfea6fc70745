# Design notes

Each entry is a failure met while building the first transistor-level cut, with its cause and the fix. Figures are from the schematic unless stated otherwise.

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

**Narrow N stack.** The N skew stack of four 0.7 x 0.15 um devices is close to the kit's narrow-width limit, and its mismatch is large. Two of 30 mismatch samples at tt read N slow (samples 5 and 16, both ranges). This is still open and is listed in signoff/pending.

**Slow 3.3 V tap at sf.** The eleven lvt diodes of the 3.3 V string run at 0.3 V each, deep in weak inversion, and at sf they charged the tap and its 290 fF so slowly that the tap was 38% short at the first decision and still 5% short after 160 ns. In the link bench at sf, 3.3 V, four low readings moved VSTAT to low at 201 ns and back at 361 ns, inside the data. A smaller tap capacitor (6 x 6 um) settled the tap in time, but the comparators' kick then pulled the tap low enough that 8 of 180 mismatch runs read V low, so the 12 x 12 um capacitor stays. A 10 x 10 um MIM capacitor across the upper eight diodes now sets the tap near its final value by capacitive division as soon as the string switch closes. At every corner the 3.3 V tap is within 0.7% at the first decision (detector bench), and the mismatch runs read V nominal again.

**VDDIO tap taken before the 1.8 V string is on.** The 1.8 V string is enabled only once the range detector has read the 1.8 V range, so the level detector's first decision (80 ns in the detector bench) sees the tap at 0.55 V instead of 0.90 V at tt and reads low. The four-reading filter of the encoder discards a single reading, so no code moves, but the first reading is not valid. This is listed in signoff/pending.

## Simulation

**`.meas ... param=` failing under signoff.** Measurements that combined other measurements with `param=` failed on the second pass that signoff makes, so the idle, ground_bounce and power_up decks compute those figures with `let` in their `.control` blocks.

**ngspice redirects.** `let` with a `>` comparison inside `.control` was taken as an output redirect and wrote a file. The decks use `gt` and `lt`.

**Link run time.** The first link deck used a 5 ps step and the default sparse solver, and timed out at 30 minutes. A 0.1 ns print step with the KLU solver (`[spice] options = "klu"` in the configuration) takes it to 37 s per 60 ns of the circuit and about 6 minutes for the whole run.

## Run times against the CPU budget

Timed with `signoff sim signoff/culvert_outbuf.toml BENCH --corner ff_cold_high --at vddio_nom=1.8,3.3 -j 2`, both ranges running side by side, one thread each.

| Bench | CPU for both ranges | CPU a run | Budget a run |
|---|---|---|---|
| link | 694 s | about 347 s | 6 min |
| ground_bounce | 1680 s | about 840 s | 6 min |
| detector (40 runs at four corners) | 597 s | about 15 s | 30 s |

The link fits its budget. ground_bounce takes more than twice its budget, because its three further output stages bring their 65 leg units and 12 predrivers each, and their die rails and package pins add nodes. It stays inside the 30-minute limit that signoff allows a run.

The whole of CI (`.ci/run` on a clean clone of commit 89d95a8, 8 cores) took 33 minutes of wall time and 218 CPU minutes, with the two ground_bounce runs at ff_cold_high on the longest path.
