Design review
=============

The plan was reviewed twice before and during the first transistor-level cut, by readers who had only the specification and the plan. Each finding below is a case they worked through by hand. The table gives our fix and the run or test that covers it, or the row of ``signoff/pending`` that still waits for it. Figures come from the schematic and name the ``signoff sim`` run that made them.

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
     - Rows code_slow_core_high and code_fast_core_low, met at ss_hot_low (codes 2, 2, 2) and ff_cold_high (0, 0, 0) in both ranges (detector bench). The link at the VDD against VDDIO pairs waits for ``make crossings`` (pending).
   * - R2
     - With the threshold taps swapped both flags set, which the code table read as typical, so the planted fault changed nothing.
     - high
     - The detector bench reads both flags set as code 3, which counts as 0 in code_min and makes pn_distinct 0. The encoder sends typical for it, and its testbench checks that case.
     - encoder_bench. The planted fault itself is pending.
   * - R3
     - A string of g5v0d10v5 diodes at a 0.6 V tap settled in microseconds, so V read low at tt and ff_cold_high.
     - high
     - One ratiometric string of pfet_01v8_lvt diodes for each range behind a g5v0d10v5 switch, taps at 0.9 V.
     - Detector bench prints the tap at the first and last decision. In the 3.3 V range it is within 0.7% at the first decision at every corner, with a speed-up capacitor across the upper diodes. In the 1.8 V range the first decision comes before the range decision has switched the string on (pending).
   * - R4
     - In the 1.8 V range the whole data path ran on VDDIO, so 100 mV of ripple gave 310 to 400 ps of jitter.
     - high
     - Leg gating in the VDD domain, then one level shifter and one VDDIO final stage per leg.
     - model_jitter (pending, the model is not built yet).
   * - R5
     - VDDIO ripple at 1.05 of nominal toggled VSTAT during data.
     - high
     - Each comparator takes the outer tap while its flag is set, and the encoder steps a code only after four agreeing readings.
     - encoder_bench covers the filter. The link and model runs with ripple are pending.
   * - R6
     - The ramp ran only while CLK was low, so duty entered every reading.
     - medium
     - A ramp runs a whole CLK period and is reset after the latches resolve.
     - Row code_typical_duty, met at tt at 40% and 60% duty in both ranges.
   * - R7
     - A long N skew device shifted only half as much as the L = 0.5 um driver between corners.
     - medium
     - Each skew device is a stack of short devices (four 0.15 um N, two 0.35 um P).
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
     - The ground_bounce row with an OE step is pending.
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
     - Not fixed yet. The VDDIO-powered delay has to be measured at ss_hot_low before the path is changed.
     - Still open and listed (pending).
   * - S3
     - Further output stages got the codes but not the qualified range, so they drove at a third of their strength at 1.8 V.
     - medium
     - RANGE_1V8 is a port of culvert_outbuf and an input of output_stage. ground_bounce wires it to its three further stages and prints the slew of one of them.
     - ground_bounce bench (further-stage slew 1.20 to 1.29 V/ns at ff_cold_high, 1.8 V).
   * - S4
     - Without a RESET pulse, codes left at an extreme needed 16 or more cycles after OE rose.
     - medium
     - OE low or power-good low loads the typical codes and clears the filter at once.
     - encoder_bench case that starts from the extreme code and raises OE without RESET.
   * - S5
     - VDDIO hysteresis wider than the ripple left a set low flag only 29 mV from clearing at nominal 1.8 V.
     - medium
     - Hysteresis of 12 mV at the tap, about 25 mV of VDDIO. The four-reading filter handles the ripple.
     - Row code_typical_vddio_path, 30 mismatch samples after VDDIO arrives from 0.9 and from 1.1 of nominal.
