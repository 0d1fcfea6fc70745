Design review
=============

The plan was reviewed twice before and during the first transistor-level cut, by readers who had only the specification and the plan, and the first cut was reviewed again with simulations of its own (third table). Each finding below is a case they worked through by hand. The table gives our fix and the run or test that covers it, or the row of ``signoff/pending`` that still waits for it. Figures come from the schematic and name the ``signoff sim`` run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The skew devices ran at VGS = VDD, so the P and N codes followed core VDD, which the driver never sees. At ss, 85 C, VDD 1.98 V both codes read typical.
     - high
     - Skew inverters and their input buffers run from VREF. The N stack is nfet_01v8, whose current falls with temperature at 1.2 V of gate drive (``sizing/skew_devices.py``). The P stack is pfet_01v8_lvt, whose current is nearly flat with temperature there, so the P side still reads temperature weakly.
     - Rows code_slow_core_high and code_fast_core_low (detector bench), and the crossed_* rows of the third table (R24) at VDD 1.62 V against VDDIO 1.98 V and the reverse.
   * - R2
     - With the threshold taps swapped both flags set, which the code table read as typical, so the planted fault changed nothing.
     - high
     - The detector bench reads both flags set as code 3, which counts as 0 in code_min and makes pn_distinct 0. The encoder sends typical for it, and its testbench checks that case.
     - encoder_bench, and the planted fault comparator_taps_exchanged (the P comparators' tap pairs exchanged), caught by code_typical_mismatch.
   * - R3
     - A string of g5v0d10v5 diodes at a 0.6 V tap settled in microseconds, so V read low at tt and ff_cold_high.
     - high
     - One ratiometric string of pfet_01v8_lvt diodes for each range behind a g5v0d10v5 switch, taps at 0.9 V.
     - Detector bench prints the tap at the first and last counted decision. In the 3.3 V range a speed-up capacitor across the upper diodes sets the tap at once. In the 1.8 V range the first decision came before the range decision had switched the string on; every strobe now waits two readings for ARM (R16, R26).
   * - R4
     - In the 1.8 V range the whole data path ran on VDDIO, so 100 mV of ripple gave 310 to 400 ps of jitter.
     - high
     - Leg gating in the VDD domain, then one level shifter and one VDDIO final stage per leg.
     - Superseded by predriver_1v8 (R12). Own row link_ripple_jitter; model_jitter is pending with the model.
   * - R5
     - VDDIO ripple at 1.05 of nominal toggled VSTAT during data.
     - high
     - Each comparator takes the outer tap while its flag is set, and the encoder steps a code only after four agreeing readings.
     - encoder_bench covers the filter. Own row ripple_code_changes: link runs at vddio_scale 0.95 and 1.05 with 100 mV of ripple, 1.8 V range, no code change during data. The model runs are pending with the model.
   * - R6
     - The ramp ran only while CLK was low, so duty entered every reading.
     - medium
     - A ramp runs a whole CLK period and is reset after the latches resolve.
     - Row code_typical_duty, met at tt at 40% and 60% duty in both ranges.
   * - R7
     - A long N skew device shifted only half as much as the L = 0.5 um driver between corners.
     - medium
     - Each skew device is a stack of short devices (now sixteen 2.8/0.15 um N, six levels of three 1/0.35 um P).
     - Row code_distinct, met at sf (P 2, N 0) and fs (P 0, N 2). Rise and fall slews are printed apart by the link bench.
   * - R8
     - The N precharge pulled VREF down by up to 120 mV at the decision edge.
     - medium
     - 10 pF of MIM on VREF inside threshold_divider, precharge after the latches resolve.
     - Detector bench prints VREF at each decision (1.185 to 1.190 V at tt) and its average current (42.5 uA in the idle bench at tt).
   * - R9
     - With OE low the range detector read 3.3 V as 1.8 V, so the 1.8 V parts drove when OE rose at 3.3 V.
     - medium
     - The 1.8 V parts come on only after the range detector has read the 1.8 V range in two successive CLK cycles (RANGE_1V8 from the encoder).
     - Own row oe_step_bounce: OE rises at 3.3 V onto four loads parked high, ff_cold_high.
   * - R10
     - With VDDIO up and VDD at 0 V the level shifters could drive PAD.
     - medium
     - vddio_power_good holds every final stage off while VDD is absent.
     - Row power_up_pad_current, met at tt with 0.031 uA at most (power_up bench).
   * - R11
     - Four whole buffers in ground_bounce would take 20 to 32 CPU minutes a run.
     - medium
     - One culvert_outbuf and three output stages on its codes. The encoder has 58 cells.
     - Timed at ff_cold_high: link 347 CPU s and ground_bounce 840 CPU s a run (``doc/design_notes.md``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A comparator that never resolves keeps a set flag, so P reads 3. code_min and pn_distinct counted that as slow or distinct.
     - high
     - An invalid reading counts as 0 in code_min, and pn_distinct is 0 whenever P or N is invalid.
     - Detector bench, rows code_slow and code_distinct.
   * - S2
     - In the 1.8 V range at ss_hot_low, the VDDIO-powered level shifter and final stage plus the load's half swing leave no room in the 250 ps jitter budget.
     - high
     - Fixed by predriver_1v8 (R12): no level shifter or VDDIO final stage in the 1.8 V path.
     - Own row link_ripple_jitter.
   * - S3
     - Further output stages got the codes but not the qualified range, so they drove at a third of their strength at 1.8 V.
     - medium
     - RANGE_1V8 is a port of culvert_outbuf and an input of output_stage. ground_bounce wires it to its three further stages and prints the slew of one of them.
     - ground_bounce bench (further-stage slew 1.20 to 1.29 V/ns at ff_cold_high, 1.8 V).
   * - S4
     - Without a RESET pulse, codes left at an extreme needed 16 or more cycles after OE rose.
     - medium
     - First fixed by loading the typical codes at OE low, which R32 showed to send wrong edges after a re-enable. OE low now keeps the codes, and the two readings of the hold-off after OE rises confirm or correct them (R32, R36).
     - encoder_bench cases that keep an extreme code across OE low and correct a kept 0 to 2 in the hold-off.
   * - S5
     - VDDIO hysteresis wider than the ripple left a set low flag only 29 mV from clearing at nominal 1.8 V.
     - medium
     - Hysteresis of 12 mV at the tap, about 25 mV of VDDIO. The four-reading filter handles the ripple.
     - Row code_typical_vddio_path, 30 mismatch samples after VDDIO arrives from 0.9 and from 1.1 of nominal.

Review of the first transistor-level cut and of the revised plan
-----------------------------------------------------------------

R12 to R22 come from simulations of the first cut, R23 to R27 from a reading of the revised plan. Figures for the covering rows are in the README results, from the named CI run, on the extracted corner detectors.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Jitter in the 1.8 V range: 1135 ps p-p at ss_hot_low with 100 mV of VDDIO ripple (780 ps without, 680 ps of it rise against fall delay), because the level shifter and final stage ran on VDDIO.
     - high
     - predriver_1v8: GP pulled down by one g5v0d10v5 NMOS from core logic, GN from a VDD stage, no level shifter; only the 1.8 V parts drive in that range. Rise and fall matched by poly in the pull-up request and one g5v0d10v5 stage on each side.
     - Own rows link_ripple_jitter (at most 250 ps, ss_hot_low, 1.8 V) and rise_fall_skew (at most 50 ps at every corner). model_jitter stays pending with the model.
   * - R13
     - Jitter in the 3.3 V range: 321 ps at ss_hot_low and 280 ps at ff_cold_high with ripple.
     - high
     - Rise and fall delay matched through the level shifter (both requests arrive as falling inputs) and gate resistors in place of a slowed final stage.
     - Own rows link_ripple_jitter (ss_hot_low, 3.3 V) and rise_fall_skew.
   * - R14
     - The MIM corner is as large as the gap between thresholds; the locked extremes paired MIM the helpful way.
     - high
     - The lock pairs low MIM with ss_hot_low and high MIM with ff_cold_high. P and N re-centred for that pairing, on the extracted ramp nodes.
     - Locked slew, code and bounce rows at the new corners; the helpful pairing in ``make crossings``, met in its one run (design notes, Crossings).
   * - R15
     - VDDIO up, VDD at 0 V: 1.9 mA from VDDIO, 0.6 mA into the dead VDD rail, VREF pulled to 1.03 V.
     - high
     - Every VDDIO string and bias switch gated by PG_IO in the VDDIO domain; no level-shifter NMOS hangs on a latch node.
     - Own rows power_up_vddio_current, power_up_vdd_current and power_up_vref_current, each at most 1 uA in both ranges.
   * - R16
     - The first P and N decisions came while the taps were 2 to 8% low, and hysteresis held the false flag.
     - high
     - ARM from the encoder holds every strobe off for the first two readings.
     - Detector rows at the new corners, code_typical_mismatch; the encoder bench checks ARM.
   * - R17
     - N skew stack mismatch: ramp sigma 38 mV, samples 5 and 16 read slow.
     - high
     - Sixteen 2.8/0.15 um devices in series, sigma near 3.7 mV (``sizing/skew_devices.py``).
     - code_typical_mismatch, 30 of 30 samples in both ranges on the extracted detectors.
   * - R18
     - The P sensing current rises with temperature at ss, so P read typical at both new extremes.
     - high
     - No kit PMOS at 1.2 V of drive falls with temperature at ss in saturation (sizing sweep at ss and ff at both temperature ends). The stack is chosen for its corner shift, with a P gap narrower than N's.
     - code_slow and code_fast at the new extremes, on the extracted detectors.
   * - R19
     - Slew margin: slowest edge 0.81 V/ns, ratio 1.58; no ESD or pad bus.
     - high
     - Leg split re-centred for 0.95 to 1.35 V/ns. 0.5 ohm of M4 pad bus and a diode pair made of g5v0d10v5 drain junctions, because the kit's diode models stop the transient (pending).
     - Slew rows and goals; link_ripple prints the slews under ripple.
   * - R20
     - Margins printed against the centre of each hysteresis pair.
     - low
     - The detector bench prints each margin against the tap that the flag selected for the last decision.
     - Detector bench output (margin_* figures).
   * - R21
     - The range detector's tap reached 1.91 V on 1.8 V gates at VDDIO 3.63 V.
     - medium
     - A continuous range comparator on a 17-unit divider tapped at 8 units: 1.69 to 1.71 V at VDDIO 3.63 V.
     - Own row range_tap_max (at most 1.8 V, ff_cold_high, 3.3 V).
   * - R22
     - CI took 218 CPU minutes.
     - medium
     - A CPU figure for every bench in ``doc/design_notes.md``.
     - The CPU total of the last CI run in ``doc/design_notes.md``.
   * - R23
     - A target window of 0.9 to 1.45 V/ns has a ratio of 1.61.
     - high
     - Design target 0.95 to 1.35 V/ns.
     - Slew ratio goals.
   * - R24
     - With GN on VDD the 1.8 V pull-down ignores VDDIO while VSTAT bins VDDIO.
     - high
     - A second vddio_level_detector on VDD gives DSTAT, and in the 1.8 V range the pull-down side of the voltage legs follows DSTAT.
     - Own rows crossed_low_core_* and crossed_high_core_* (codes, link, slews) and code_d_*; link_ripple at the crossed supplies in ``make crossings``, met in its one run (123 and 169 ps).
   * - R25
     - With two held-off readings codes need 12.5 to 13.5 cycles, so data at 12 cycles went out on the typical code.
     - high
     - Codes valid within 16 cycles; every bench starts data at 360 ns, after 16 cycles.
     - Link rows and the OE-step bounce row.
   * - R26
     - The hold-off left out the V strobes.
     - medium
     - Every strobe (P, N, V, D) waits for ARM.
     - code_typical_mismatch and code_typical_vddio_path.
   * - R27
     - The additions bring CI to about 275 to 290 CPU minutes.
     - high
     - Benches run only at their rows' corners; the ripple code-change runs only in the 1.8 V range; the idle bench at a 1 ns step limit; ground_bounce at 50 ps; KLU with a relative pivot threshold of 0.1, without which the extracted detectors made a link run five times slower.
     - The CPU total of the last CI run in ``doc/design_notes.md``.

Review of the signed-off buffer
-------------------------------

The buffer as it passed every locked row was reviewed by reading its netlists, benches and notes, with simulations at points between the locked corners. R28 to R31 belong to the work on the PVT cube and are not in this table. Figures for the covering rows are in the README results, from the named CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - OE low cleared every group to typical, so data sent after a re-enable left for 16 CLK cycles at the typical code: 0.686 V/ns at ss_hot_low and 1.83 V/ns at ff_cold_high (1.8 V range), 0.783 and 1.85 V/ns (3.3 V range), link bench with RESET held high.
     - high
     - OE low keeps the codes. Only RESET and power-good clear them. While OE is low every group reads 000 and PAD is in high impedance.
     - Own rows oe_restart_bit_errors, oe_restart_slew_min, oe_restart_slew_max and oe_restart_off at ss_hot_low and ff_cold_high, 3.3 V range, and the oe_restart_down and oe_restart_up rows at the same corners in the 1.8 V range (oe_restart bench, 8.25 CLK cycles disabled). encoder_bench.
   * - R33
     - On a machine whose Python had none of the project's packages, ``make sim`` stopped with "No module named 'gdstk'", because only ``.ci/run`` installed them.
     - medium
     - ``requirements.txt`` lists every package that the project imports, with its version, and ``make`` builds ``.venv`` from it before any target that runs Python. ``.ci/run`` calls ``make test`` as before.
     - ``make sim`` on a clean clone with no Python packages installed.
   * - R34
     - The planted level shifter fault reran model_jitter at ten corner and range runs, about 65 CPU minutes of 268.
     - medium
     - The fault is aimed at the own row model_jitter_slow_3v3 (one model run at ss_hot_low, 3.3 V), and the exchanged comparator taps at code_typical_duty (four detector runs in place of 60). Device bypass is on in every configuration.
     - The CPU figures of the final CI run in ``doc/design_notes.md``: 1.0 CPU minute for the level shifter fault's run. The whole run missed its budget (R39).
   * - R35
     - The analog configuration's code_distinct row set a VDDIO range, which no corner detector sees, so no bench of the drawn blocks alone could take it.
     - medium
     - The locked row sets no VDDIO range now. The detector bench of ``signoff/corner_detectors.toml`` is the drawn blocks' own deck (``benches/corner_detectors.sp``), and the own row code_distinct_drawn is gone.
     - corner_detectors: SIGNOFF PASS.
   * - R36
     - Keeping the codes is not enough. OE low also cleared the range qualification, and the range detector holds RANGE_3V3 high until its first strobe, so after a re-enable in the 1.8 V range only the 3.3 V parts would drive for about 7 cycles (about 0.21 V/ns at ss_hot_low). A code kept across a disable can also be stale (VDDIO moved from 1.98 to 1.62 V).
     - high
     - OE low keeps the range qualification too (power-good alone clears it). After OE rises every group reads 000 until the ninth CLK falling edge, 8 to 9 cycles later. By then the range has been read and two readings have each stepped every kept code one step toward them, so a code kept at 0 reaches 2. Data is sent from 10 cycles after OE rises.
     - Own rows oe_restart_legs_on (at most 9 cycles), the oe_restart_down rows (ss_hot_low, VDDIO from 1.98 to 1.62 V while disabled: V high before, low after, slews and bit errors) and the oe_restart_up rows (ff_cold_high, VDDIO from 1.62 to 1.98 V: V low before, high after). encoder_bench.
   * - R39
     - CI could not carry the restart rows and a finer detector step: about 181 CPU minutes after the release's cuts, 26 to 36 more for the restart and the detector step, against 200.
     - high
     - The restart runs on a bench of its own in four runs, the two 1.8 V ones with VDDIO moved while disabled, so that the moved case needs no run of its own, and its first enable ends once the codes have settled; device bypass; the idle bench a fifth shorter; the detector bench refines its step only around the decisions.
     - Missed: the CI run of 58c4460 took 326.5 CPU minutes and 46 minutes on this machine (``doc/design_notes.md``, ``signoff/pending`` row cpu_budget).
   * - R40
     - Between the locked corners the P reading drifts with temperature: slew ratios 1.74 and 1.75, jitter 396 ps.
     - high
     - Leg table over the four readings; lvt tap select in the VDDIO level detector.
     - Cube slew rows met; transistor jitter there outside CI.
   * - R41
     - With VDD 1.98 V and VDDIO 1.62 V (1.8 V) one reading spans -40 and 85 C: jitter 262 to 268 ps.
     - high
     - One fewer P leg there: 199 ps hot, 382 ps cold; not taken.
     - Missed: ``signoff/pending`` row cube_jitter_1v8_low_vddio.
