Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each row below is a fault that
review showed with a failing case, the fix we took and the run that covers it. States are as of the
last CI run named in the README. "Open" means the covering row is still on the pending list.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - With a bare clocked tail the pair's overdrive follows VDD - vcm - abs(VTH), so trim strength
       spreads 4 to 8 times from ss_cold to ff_hot and the step at ff_hot passes 1.5 mV.
     - serious
     - PMOS current-source tail biased from VREF (tail_bias). The tail mirror uses L = 1 um, which
       holds the tail current within 1.3 over the corners. The trim enables swing to a rail that
       follows the device thresholds, so units drop out earlier where the trim is strongest.
     - trim_range_up, trim_range_down at every corner; strongest over weakest range, recorded with
       each run.
     - range rows met (27.0 to 42.3 mV); the spread is 1.54 against a budget of 1.5, see
       doc/failures/trim_strength_spread.rst
   * - 2
     - 30 mV x 1.5 over 31 steps is 1.45 mV, and a noiseless search with one decision per code
       cannot choose the nearer of two codes.
     - serious
     - Residual budgeted as one full step. The procedure keeps the nearer code only when N > 1
       conversions per code give counts.
     - trimmed_offset (40 samples, every corner); tests/test_trim.py with a synthetic comparator.
     - open: mean steps are 0.86 to 1.32 mV, but 3 of 160 samples miss through unit mismatch at
       their major carry, see doc/failures/trim_carry_error.rst
   * - 3
     - A bare tail moves a trimmed sample by 6 to 9 mV from 1.62 to 1.98 V, and a figure taken from
       1.8 V reads half of that.
     - serious
     - VREF-referred tail current. shift_mv is the peak-to-peak offset over 1.62, 1.8 and 1.98 V.
     - supply_shift (40 samples at tt).
     - met, 0.50 mV at most
   * - 4
     - With a bare tail the trim weight grows 3 to 6 times as the common mode falls from bit 9 to
       bit 0, so later bits carry 8 to 20 mV of offset.
     - serious
     - Fixed tail current. The model carries offset at 0.6, 0.3, 0.15 and 0 V.
     - sndr (model, 10 samples at ss_cold and ss_hot).
     - not built: the model is pending
   * - 5
     - At ss_cold the regenerating branch needs 1.65 to 1.8 V with pfet_01v8, so the latch never
       regenerates.
     - serious
     - pfet_01v8_lvt input pair and cross-coupled PMOS with their bodies on their sources,
       nfet_01v8_lvt cross-coupled NMOS, latch devices near minimum length.
     - headroom bench at ss_cold (latch_headroom, a project row); decision_time at ss_cold.
     - open: decisions take 1.94 ns at ss_cold, but the sum with the tail at saturation is 0.116 V
       against 0.2 V
   * - 6
     - A PMOS tail with NMOS resets on one clock evaluates while clk is low, and X and Y rising
       together assert both inputs of a NOR latch.
     - serious
     - An inverter inside the comparator drives the tail switch and the resets, so clk high
       evaluates. X and Y reach the latch through high-threshold inverters.
     - decision_time from cmp_clk to the latch output; code_error_typical.
     - closed on the schematic
   * - 7
     - A top-plate parasitic of 5% makes full scale about 1.13 V, so a 1.2 V tone clips.
     - serious
     - The sndr tone sits 1 dB below the measured full scale; the DC points stay within 1.08 V.
     - sndr, with the tone amplitude printed.
     - not built: the model is pending
   * - 8
     - The only configuration was of kind models, which cannot check a drawn comparator.
     - serious
     - signoff/comparator.toml of kind analog comes with the layout.
     - signoff run on signoff/comparator.toml in CI.
     - not built: the layout is pending
   * - 9
     - The CI time was undercounted, and a fault on trimmed_offset would rerun 160 trim runs.
     - moderate
     - shift_mv only at tt, faults on short rows, one trim sample timed before the budget is frozen.
     - CI wall time and the CPU time of one trim sample, recorded with each run.
     - one trim sample takes about 33 CPU seconds (64 s at tt with the supply points), above the
       plan's 30 s, and the whole run about 140 CPU minutes
   * - 10
     - At ff_hot the sampling switch gate reaches vin + 0.93 x 1.98 V, and the gate to top-plate
       voltage reaches about 2.1 V while the top plate lags.
     - moderate
     - Sampling device and its bottom-plate follower in deep n-well with the body on the boosted
       bottom plate; late release of the bottom-plate reset.
     - bootstrap_switch bench at ff_hot, vpair_max_v (switch_stress, a project row).
     - open: 1.997 V at ff_hot from 10 to 17 mV of overshoot at the sample edges and under the
       input step, see doc/failures/bootstrap_switch.rst; boosted pairs 1.82 V at most

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 11
     - The macro converts continuously, so a tester reading the first DVALID after writing TRIM in
       cycle 8 gets the previous code's decision, and the search ends about 7 mV off.
     - serious
     - The logic takes TRIM through two flops and loads it once per conversion, at the edge into
       cycle 2, before the first decision. The procedure discards the first DVALID after every TRIM
       write. A load at cycle 0 was tried first and failed for writes in cycle 14, whose second
       DVALID still carried the old code (found by tests/test_trim_rtl.py).
     - tests/test_logic_rtl.py (trim_p moves only at cycle 2); tests/test_trim.py (stale first
       read); tests/test_trim_rtl.py (the procedure against the RTL in Icarus, TRIM written in every
       cycle of a conversion).
     - fixed
   * - 12
     - Inverters ahead of a NOR latch give it 1, 1 during every comparator reset, so the decision
       is lost before the routed logic's flops capture it.
     - serious
     - A NAND latch with active-low inputs behind the inverters, which holds while both are high.
     - decision bench, hold_errors (q checked at the end of every reset), a project row.
     - fixed
   * - 13
     - A tail gate switched from VDDA onto vbias dumps about 4 uA of average charge into a mirror
       that sinks 5 to 10 uA, so the tail can lose half its current.
     - serious
     - The tail gate stays on vbias and a series PMOS switch above the current source takes the
       clock, which leaves no average charge on the bias line. The switch costs 25 mV of headroom
       at 300 uA (ss_cold).
     - trim, trim_range and decision benches, whose trials run the comparator at two decisions in
       three clocks, against the converter's ten in sixteen; headroom bench at ss_cold.
     - fixed
