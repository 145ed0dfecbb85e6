Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each row below is a fault that
review showed with a failing case, the fix we took and the run that covers it. States of rows 1 to
39 are from the clean-clone CI run on commit 79c549e unless a state names another run, and states of
rows 40 to 52 from the run on b448501. "Open" means the covering row is still on the pending list.

The clean-clone CI runs on b448501 and c8b0838, which added the tracking mode and whose values the
README quotes, kept every state of rows 1 to 39: each row met there is met, and each open one is
open. Some figures quoted in those rows moved with the shorted decision, and the runs give them as
follows: SNDR 60.08 to 61.06 dB (model), code error at most 0.59 LSB, power 176.5 uW at tt (37.0 uW
of it from VREF), setup and hold slack 0.107 and 0.146 ns, and 252 and 232 CPU minutes for the whole
run. The worst trimmed offset (-1.129 mV), the largest supply shift (2.50 mV), the trim ranges, the
decision times, the kick, vload and vbias figures quoted in those rows are unchanged, though single
trim samples differ from 79c549e's, whose trim benches ran before their 1 ns step cap.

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
     - met: ranges of 29.7 to 38.0 mV and a strongest over weakest ratio of 1.28 in the CI run on
       79c549e (extracted comparator)
   * - 2
     - 30 mV x 1.5 over 31 steps is 1.45 mV, and a noiseless search with one decision per code
       cannot choose the nearer of two codes.
     - serious
     - Residual budgeted as one full step. The procedure keeps the nearer code only when N > 1
       conversions per code give counts.
     - trimmed_offset (40 samples, every corner); tests/test_trim.py with a synthetic comparator.
     - met: all 160 samples within ±1.5 mV in the CI run on 79c549e, worst -1.129 mV at tt, with
       mean steps of 0.96 to 1.19 mV (extracted comparator)
   * - 3
     - A bare tail moves a trimmed sample by 6 to 9 mV from 1.62 to 1.98 V, and a figure taken from
       1.8 V reads half of that.
     - serious
     - VREF-referred tail current. shift_mv is the peak-to-peak offset over 1.62, 1.8 and 1.98 V.
     - supply_shift (40 samples at tt).
     - met: at most 2.50 mV over 40 samples at tt in the CI run on 79c549e (extracted comparator)
   * - 4
     - With a bare tail the trim weight grows 3 to 6 times as the common mode falls from bit 9 to
       bit 0, so later bits carry 8 to 20 mV of offset.
     - serious
     - Fixed tail current. The model carries offset at 0.6, 0.3, 0.15 and 0 V. Mismatch then
       showed a worse case of the same failure (row 29), and the arrays now hold the common mode.
     - sndr (model, 10 samples at ss_cold and ss_hot).
     - superseded by row 29, whose sndr of 60.14 to 61.04 dB is from the CI run on 79c549e (model)
   * - 5
     - At ss_cold the regenerating branch needs 1.65 to 1.8 V with pfet_01v8, so the latch never
       regenerates.
     - serious
     - pfet_01v8_lvt input pair and cross-coupled PMOS with their bodies on their sources,
       nfet_01v8_lvt cross-coupled NMOS, latch devices near minimum length.
     - headroom bench at ss_cold (latch_headroom, a project row); decision_time at ss_cold.
     - open: in the CI run on 79c549e decisions take 2.17 ns at ss_cold, but the latch headroom with
       the tail at saturation is 0.111 V against 0.2 V (extracted comparator)
   * - 6
     - A PMOS tail with NMOS resets on one clock evaluates while clk is low, and X and Y rising
       together assert both inputs of a NOR latch.
     - serious
     - An inverter inside the comparator drives the tail switch and the resets, so clk high
       evaluates. X and Y reach the latch through high-threshold inverters.
     - decision_time from cmp_clk to the latch output; code_error_typical.
     - closed: decisions in 2.17 ns at ss_cold and 2.33 ns at ss_hot and a code error of 0.46 LSB at
       tt in the CI run on 79c549e (extracted comparator)
   * - 7
     - A top-plate parasitic of 5% makes full scale about 1.13 V, so a 1.2 V tone clips.
     - serious
     - The sndr tone sits 1 dB below the measured full scale; the DC points stay within 1.08 V.
     - sndr, with the full scale and the tone amplitude printed for every sample.
     - closed: full scale 1.142 to 1.143 V and tone 1.018 to 1.019 V peak in the CI run on 79c549e
       (sndr, model)
   * - 8
     - The only configuration was of kind models, which cannot check a drawn comparator.
     - serious
     - signoff/comparator.toml of kind analog comes with the layout.
     - signoff run on signoff/comparator.toml in CI.
     - closed: in the CI run on 79c549e the extracted comparator passes DRC in Magic and KLayout and
       LVS in netgen, and decides in 2.17 ns at ss_cold and 2.32 ns at ss_hot
   * - 9
     - The CI time was undercounted, and a fault on trimmed_offset would rerun 160 trim runs.
     - moderate
     - shift_mv only at tt, faults on short rows, one trim sample timed before the budget is frozen.
     - CI wall time and the CPU time of one trim sample, recorded with each run.
     - open: in the CI run on 79c549e the trim bench's 160 samples took 145 of the run's 281
       CPU minutes, 37 to 51 s a sample away from tt against the plan's 30 s, and 78 to 102 s at tt
       with its two supply points (ci_cpu in signoff/pending)
   * - 10
     - At ff_hot the sampling switch gate reaches vin + 0.93 x 1.98 V, and the gate to top-plate
       voltage reaches about 2.1 V while the top plate lags.
     - moderate
     - Sampling device and its bottom-plate follower in deep n-well with the body on the boosted
       bottom plate; late release of the bottom-plate reset.
     - bootstrap_switch bench at ff_hot, vpair_max_v (switch_stress, a project row).
     - open: 1.997 V at ff_hot against 1.98 V in the CI run on 79c549e (schematic), from overshoot
       at the sample edges and under the input step (switch_stress in signoff/pending)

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
     - fixed: the three tests passed in the CI run on 79c549e, whose unit tests run before signoff.
   * - 12
     - Inverters ahead of a NOR latch give it 1, 1 during every comparator reset, so the decision
       is lost before the routed logic's flops capture it.
     - serious
     - A NAND latch with active-low inputs behind the inverters, which holds while both are high.
     - decision bench, hold_errors (q checked at the end of every reset), a project row.
     - fixed: 0 hold errors at ss_cold and ss_hot in the CI run on 79c549e
   * - 13
     - A tail gate switched from VDDA onto vbias dumps about 4 uA of average charge into a mirror
       that sinks 5 to 10 uA, so the tail can lose half its current.
     - serious
     - The tail gate stays on vbias and a series PMOS switch above the current source takes the
       clock, which leaves no average charge on the bias line. The switch costs 25 mV of headroom
       at 300 uA (ss_cold).
     - trim, trim_range and decision benches, whose trials run the comparator at two decisions in
       three clocks, against the converter's ten in sixteen; headroom bench at ss_cold.
     - fixed: the trim, trim_range and decision rows met in the CI run on 79c549e. The headroom row
       is open at 0.111 V (row 5).

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms and its CI run was repeated. Each row below
is a fault seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 14
     - Trimmed offset missed in 3 of 160 samples (-2.93 mV at ff_hot, -2.15 and -1.60 mV at
       ss_hot). The residual is one local step, and units that lose their channel part-way through
       integration take their capacitance from their own threshold, so the major carry stepped by
       up to 3.1 mV. The range at the weakest corner over the step at the strongest must be at
       least 25 over 1.5 with room for mismatch, which bounds the strongest over weakest ratio.
     - serious
     - Units held in strong inversion by drivers on a filtered VDDA (spread of one unit's charge
       0.09% against 3.5% at ff_hot), and corner tracking from one matched MOS load per node on a
       VREF-referred rail. Strongest over weakest range 1.31 on the schematic, 1.28 extracted.
       See the trim redesign note.
     - trimmed_offset (40 samples at every corner); trim_range_up and trim_range_down; the trim
       transfer of six samples at ff_hot and ss_hot (make trim-transfer: largest step 1.172 mV,
       3.12 mV before); one more seed outside CI.
     - fixed for the limit: 160 of 160 samples within ±1.5 mV on the extracted comparator in the CI
       run on 79c549e (worst -1.129 mV, tt), and -1.051 mV on a second seed at ff_hot outside CI
       (before the arrays were split).
       The 1.0 mV aimed at is missed (trim_margin in signoff/pending).
   * - 15
     - Halving the trials' time step moved trip points by up to 0.43 mV, against 0.2 mV of margin
       at ff_hot.
     - serious
     - The trials run with reltol 1e-4 and trtol 1 and a 200 ps cap on the step. Halving the step
       or tightening reltol ten times then moves no trip point by more than 0.05 mV.
     - make convergence, eight samples at ff_hot, recorded in the bench convergence note.
     - fixed: on the extracted comparator the largest move is one bisection step, 0.049 mV, for both
       settings, and every search kept its code (make convergence on commit d47116e, before the
       arrays were split; the CI run on 79c549e does not include it, and it has not been run since)
   * - 16
     - At ss_cold with every unit on, ven fell from 1.567 to 1.551 V over a conversion and rose
       25 to 35 mV in each decision, and vbias fell from 0.668 to 0.659 V, so the trim's strength
       and the tail current differed between the MSB and the LSB and between the trials and a
       conversion.
     - serious
     - ven is gone. The tail's clock switch moved below the current source, whose VGS no longer
       collapses in reset. vload and vbias each have a MIM over a MOS decoupling capacitor.
     - vload_drift and vbias_drift (project rows, every corner, decision bench). TRIM = -32 and
       +31 through the real 16-cycle sequence against the trials (make trim-shift).
     - fixed: at most 1.01 mV (vload) and 0.66 mV (vbias), both at ff_hot, in the CI run on 79c549e
       (extracted comparator). make trim-shift on the split arrays (763dab1's design) came within
       0.22 mV of the trials at ff_hot and 0.28 mV at ss_cold (0.98 mV before row 27 was fixed).
   * - 17
     - The whole run took about 140 CPU minutes. A later machine may have two cores, and the
       layout, the model and the flow were still to come, against a CI limit of 120 minutes.
     - moderate
     - Faults aim at short rows (trim sign at trim_range, dropped via at LVS). The CPU total is
       printed by .ci/run and recorded with each run.
     - the CPU total of the last clean-clone run.
     - open: 229 CPU minutes and 1,919 s on 8 cores in the CI run on e5cecc0, after the DAC weight
       fault moved to the model's linearity row, the ripple record was halved and the trim benches
       took a 1 ns step cap (ci_cpu in signoff/pending)

Review of the trim redesign
---------------------------

The redesign (enables on VDDA, the corner load and its rail, the tail switch moved) was given with
the specification alone to a reviewer who had no part in it. The rows are its findings, with the
cases it worked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 18
     - With the corner load and longer units, the schematic decided in 2.77 ns at ss_hot, and the
       drawn first cut had added 0.8 ns of wiring, which projects to 3.6 ns extracted against
       2.5 ns.
     - serious
     - The tail's clock switch below the current source (a precharged drain gives the pair a fast
       start), 1.5 times the tail current, a wider clock switch, and a second pass of the layout
       that cuts the wiring on the fast nets. Units were not shortened below what the range needs.
     - decision_time on the extracted comparator at ss_cold and ss_hot (signoff/comparator.toml)
       and in the converter's decision bench.
     - fixed: 2.17 ns at ss_cold and 2.33 ns at ss_hot in the converter's decision bench, and 2.17
       and 2.32 ns for the comparator alone, in the CI run on 79c549e (extracted comparator)
   * - 19
     - With the enable drivers on VDDA, a 50 mV supply step during integration pushes charge
       through every enabled gate into p and q, in proportion to the trim code. At tt that moves
       the offset by about 8% of the sample's trim correction (2 to 3 mV at full code).
     - moderate
     - The drivers run from vtrim, VDDA through about 11 kohm into about 40 pF of MOS gate in
       tail_bias (first drawn as 111 kohm into 10 pF, which lagged the trim bench's supply points).
       It carries no DC current, so the units still see the whole supply.
     - supply_ripple (stretch, ripple bench at TRIM = 0, which does not reach this case); not
       measured at a large code.
     - fixed in the schematic, not measured at a large code. The ripple row, at TRIM = 0, gave 1 LSB
       at every corner in the CI run on 79c549e.
   * - 20
     - At ff, 1.62 V, 85 C vload is as at ff_hot but the pair's trim is weaker, projected 26.9 mV
       of range on the schematic before wiring.
     - moderate
     - Run the crossing and keep it listed.
     - make crossings, recorded in the crossings note.
     - no fault: 29.4 / 30.5 mV at ff, 1.62 V, 85 C on the extracted comparator, above the 27.5 mV
       aimed at (make crossings on the split arrays, 763dab1's design)
   * - 21
     - At ff, 1.98 V, -40 C the corner load may be nearly off while the pair is strong, so the
       mean step could reach 1.24 to 1.37 mV.
     - moderate
     - Run the crossing and measure its step.
     - make crossings.
     - open: mean step 1.41 mV at ff, 1.98 V, -40 C (1.37 mV at ss, passives low) and worst trimmed
       offset there -1.402 mV of 40 samples (-1.402 mV of 20 at ss, passives low), from make
       crossings and the trim bench on the split arrays (crossing_trim_step in signoff/pending)
   * - 22
     - One decision per code leaves the residual exposed to comparator noise. With 0.3 mV rms and
       a 1.16 mV step, 1.8% of parts end outside 1.5 mV (a Monte Carlo of the search).
     - moderate
     - The procedure already takes n conversions per code with a majority and keeps the nearer
       code by its counts. The n that a tester needs was left to the datasheet. CI's transients
       are noiseless and run n = 1.
     - tests/test_trim.py (counts and the nearer code); the noise estimate of the noise bench.
     - datasheet written: its production trim takes one conversion per code. The CI run on 79c549e
       gave a noise estimate of 0.072 to 0.128 mV rms, against the 0.3 mV of this case. The Monte
       Carlo of the search was not rerun at that noise.
   * - 23
     - The vload decoupling must hold the rail within 2 mV through the load's gate kicks. With
       1.8 pF and a 2 uA diode it sagged 12 mV over a conversion.
     - moderate
     - A 40 x 40 um MIM over 400/4 um of NMOS gate.
     - vload_drift (project row, every corner).
     - fixed: vload within 1.01 mV at every corner in the CI run on 79c549e (extracted comparator)
   * - 24
     - vload holds still with supply only if the diode's well sits on VREF. With the well on VDDA
       it falls 57 to 66 mV from 1.62 to 1.98 V.
     - minor
     - The diode (XMV0) has its body on VREF in the netlist. tail_bias is not drawn yet, so the
       separate well is a note for its layout.
     - supply_shift (40 samples at tt).
     - fixed in the schematic: supply shift at most 2.50 mV over 40 samples at tt in the CI run on
       79c549e
   * - 25
     - The first overdrive table (-0.15 V at ss_cold to +0.6 V at ff_hot) does not match the kit,
       which gives a spread of 0.52 to 0.55 V at a fixed current.
     - minor
     - The load was sized from trim_range runs at every corner, not from the table.
     - trim_range at every corner.
     - fixed: ranges of 29.7 to 38.0 mV over the four corners in the CI run on 79c549e
   * - 26
     - The note said that u units load q while trim_p = u, which reads as if trim_p drove p. Built
       that way, the search would run the wrong way.
     - minor
     - trim_p drives the q-side array, as the netlist comments say. A planted fault swaps the two
       arrays' enables.
     - fault trim_sign (caught by trim_range_up); trim_range's signs at every corner.
     - fixed: the fault is caught by trim_range_up in the CI run on 79c549e

Found in the runs of the redesign
---------------------------------

These came out of the runs themselves rather than a reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 27
     - At ss_cold and ss_hot the trim trials remember large inputs over at least four trials. A
       bisection that starts at +/-0.2 V read the trip at code 0 about 0.55 mV lower than one that
       starts at +/-4 mV, and the converter agrees with the narrow start. The trim_range figures at the slow
       corners carried that error, and the converter's trim shift at ss_cold missed by 0.98 mV.
     - moderate
     - trim_range bisects from brackets around the expected trips, the wide bracket only as a
       fallback (doc/failures/trial_memory.rst). The node that remembers is not found yet.
     - trim_range at every corner; make trim-shift at ss_cold and ff_hot.
     - fixed in the bench, cause open. trim_range met at every corner in the CI run on 79c549e.
   * - 28
     - In the first clean-clone run three tt samples of the trim bench gave no figure: a residual
       printed in exponent form (-3.5e-05) reached argparse as an option.
     - moderate
     - The supply point's code and centre traveled as one argument, tested by a unit test. Since
       03def07 the supply points run in the bench's own ngspice, so nothing travels and the test
       went with the hand-over.
     - the trim bench at tt in CI.
     - fixed: every tt sample of the trim bench gave its figures in the CI run on e5cecc0

Findings on the switching that holds the common mode
----------------------------------------------------

Row 29 came from the model's block runs. The change it led to was reviewed from the specification
and a note of the change alone, and rows 30 to 34 are that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 29
     - With monotonic switching the comparator decides bits 5 to 0 near 0 V common mode, where its
       input pair has no gain left when the latch starts. With mismatch the trip point there was 4
       to 39 mV away from the one at 0.6 V (TRIM = 0, six ss_cold samples), and the first sndr sample
       gave 44.3 dB (doc/failures/common_mode_offset.rst).
     - serious
     - Every bit above 0 is split into a half that falls from VREF on its own side's decision and a
       half that rises from ground on the other's, so every decision is taken at the input common
       mode. The controller is unchanged. The model measures the trip point at that common mode and
       stops a run whose decisions leave the measured range.
     - sndr (model, 10 samples at ss_cold and ss_hot); code_error and model_agreement at every corner.
     - closed: sndr 60.14 to 61.04 dB, code error at most 0.46 LSB (CI run on 79c549e)
   * - 30
     - The rising half is pulled up through a PMOS whose VSG is VREF. At ss, -40 C a pfet_01v8 twice
       the NMOS width leaves 114 mV of the MSB step after 6.25 ns, 52 LSB.
     - serious
     - The rising driver is an lvt PMOS twice as wide as the falling driver's (four times its NMOS),
       behind a VDDA inverter a quarter of its size.
     - the model's array-step run (each step read before its comparator clock) and code_error at
       every corner.
     - closed: code error 0.003 LSB and model agreement 1 LSB at ss_cold, where the pull-up is
       weakest, in the CI run on 79c549e. Top plates read outside CI before each comparator clock of
       the convert deck at tt and ff_hot (before row 36's fix) followed the model's charge balance
       within 1 mV. Row 36 has since given both halves the same 48 um lvt pull-up.
   * - 31
     - VREF now delivers the rising halves' charge, which the reset dumps to ground: about 426 unit
       charges per conversion against 266, or 28 uW against 18 uW at 5 MS/s.
     - minor
     - None needed. The power budget's DAC line grows by 11 uW.
     - power at tt.
     - closed: 167.3 uW at tt, 37.0 uW of it from VREF (CI run on 79c549e)
   * - 32
     - The MSB step is now a sum of halves from both arrays, so the DNL sigma at code 511 grows from
       0.035 to 0.050 LSB at 0.22% unit sigma.
     - minor
     - Every half is its own set of units with its own draw, and the model reads each one.
     - sndr (model, every capacitor from the sample's own draw).
     - accepted: sndr 60.14 to 61.04 dB with every capacitor from the sample's own draw in the CI
       run on 79c549e (model)
   * - 33
     - Ten decisions per conversion now sit at 0.6 V common mode instead of one.
     - minor
     - None needed: decision time, noise and the trim were already measured at 0.6 V.
     - decision_time, comparator_noise, trimmed_offset.
     - accepted: decision time 2.17 to 2.33 ns, noise estimate 0.072 to 0.128 mV rms and every
       trimmed offset within ±1.5 mV in the CI run on 79c549e
   * - 34
     - Each array now takes 18 controls, and the other side's cross it.
     - minor
     - None yet. The arrays are schematics with an estimated top-plate wire, and the crossing is not
       extracted.
     - not covered
     - open: not covered by the CI run on 79c549e
   * - 35
     - Over the eight conversions at ff_hot, nine of the 80 decisions, all among the last five of
       their conversion, went the wrong way for top plates 0.20 to 4.00 mV beyond the +0.684 mV trip
       point of the trim trials, which resample before every decision (make kick on 8415440,
       doc/failures/late_decisions.rst).
     - moderate
     - The comparator's edge kicked the array held at VREF further than the one held at ground.
       The arrays' drivers were matched and VREF decoupled in each array (row 36).
     - model_agreement at every corner; make kick at ff_hot and tt, outside CI.
     - closed: no decision against the top plates at ff_hot or tt (make kick on 217076f), and
       model_agreement met at every corner (1, 1, 0 and 1 LSB at tt, ss_cold, ss_hot and ff_hot) in
       the CI run on 79c549e.

Findings on the comparator's kick
---------------------------------

Row 36 is the kick itself, traced with make kick and measured by the array_kick bench. The fix
was given to one fresh reviewer with only the specification and a one-page note of the change.
Rows 37 to 39 are its findings, and row 37's failing cases were then run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 36
     - With every bottom plate of one array at VREF and every one of the other at ground, the trip
       point moved -8.11 mV (p array at VREF) and +8.13 mV (n array at VREF) from the trials' own
       state at ff_hot (array_kick on 7e1ea68's arrays). The lvt pull-ups at VSG = VREF were four to
       eight times softer than the NMOS pull-downs, and the VREF-held plates returned the kick
       through the reference's 10 ohm.
     - serious
     - Both halves of a bit get the same driver, 48 um lvt pull-up and 5.65 um NMOS for bit 8 (1/8.5,
       between the corners' 7.4 and 9.9), and each array has 3 x 300/4 um of MOS decoupling from
       VREF to VSS. Three recorded attempts in doc/failures/late_decisions.rst.
     - kick_p_vref and kick_n_vref (±0.3 mV) at every corner.
     - met: within 0.18 mV at the four corners in the CI run on 79c549e (-0.16 / +0.18 mV at tt,
       -0.14 / +0.12 at ss_cold, +0.10 / -0.06 at ss_hot, +0.02 / -0.02 at ff_hot).
   * - 37
     - The pull-down's gate swings to VDD and the pull-up's only to VREF, so the match moves with
       the supply. The reviewer's straight-line projection gave -0.42, -0.35, -0.31 and +0.27 mV at
       ff, ss and tt at -40 C and 1.98 V and at ff, 85 C, 1.62 V. The array_kick bench run there
       (outside CI, 7b95e67's arrays) gave -0.59, -0.35, -0.37 and +0.27 mV.
     - moderate
     - Tried: both drivers' gates driven from VREF through small VREF inverters, NMOS at 1/5.1. That
       gave -0.02 mV at ss_hot and at ff, 85 C, 1.62 V, but +0.25 mV at ff_hot and -0.51 mV at ff,
       -40 C, 1.98 V, because the kick itself grows with the supply, so it was not taken. Levers
       left: wider drivers behind pre-drivers, a tail edge that kicks less.
     - the crossings run of the array_kick bench.
     - open: kick_crossings in signoff/pending.
   * - 38
     - The decoupling is simulated as the kit's MOS model, which has no gate resistance. Drawn as
       one 300 um finger per device its poly would put about 400 ohm in series for the three and
       let VREF bump 6.7 mV against 2.0 mV, which is about where the second attempt stood without
       decoupling.
     - moderate
     - The netlist states fingers of at most 10 um and carries a 3 ohm estimate in series for the
       fingered gates and channels.
     - kick_p_vref and kick_n_vref at every corner with the estimate in place.
     - met in the CI run on 79c549e, whose netlist carries the estimate; the arrays are not drawn,
       so no extraction shows it yet.
   * - 39
     - The bit 8 control now loads the logic with 115 fF (the falling driver and the other array's
       rising-half inverter, charge of a 0 to 1.8 V step at tt), where the flow's constraints gave
       50 fF. The datasheet did not state the reference's source impedance that the decoupling
       assumes.
     - minor
     - The flow's constraints take 120 fF on every DAC control. The datasheet states VREF's
       decoupling and the 10 ohm source that the benches assume.
     - setup_slack and hold_slack in the flow bench.
     - met: setup slack 0.093 ns and hold slack 0.145 ns in the CI run on 79c549e, with 120 fF on
       every DAC control. The datasheet states the decoupling and the 10 ohm source.

Findings on background trim tracking
------------------------------------

The tracking mode was planned with the fixes of rows 40 to 44 already in it, each from a case that
a reviewer of the plan worked by reading. Before it was built, the mode as we meant to build it was
given to one fresh reviewer with only the specification and a one-page note of the change, and rows
45 to 51 are that review's findings. The reviewer's own arithmetic (an exact Markov chain of the
vote rule) put the chance of a residual beyond 1.5 mV at 4e-7 or less with 1 mV rms of comparator
noise and a 0.8 mV step. Row 52 came out of the transistor runs of the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 40
     - Reset parks the counter in cycle 15, so a plan that captured the shorted decision at every
       edge into cycle 0 took one at the first edge after reset, where the SR latch has decided
       nothing. Icarus reads X there, and in silicon the search starts on a random bit: a part
       whose zero is at +10 ends at -1 and runs five conversions 15 codes off with DVALID high.
     - serious
     - The shorted decision counts only after a cycle-15 cmp_clk has fired (the controller's primed
       flag), conversion 0's is never used, conversions 1 to 6 search, and DVALID stays low until
       the searched code loads at cycle 2 of conversion 7.
     - logic_reset with TRACK high and cmp unknown until the first strobe; logic_bench checks DVALID
       low in conversions 0 to 6 after every reset with TRACK high.
     - met: logic_reset 0 and logic_bench 0 in the CI run on b448501.
   * - 41
     - In cycle 15 the arrays still held the conversion's final state, which near codes 0 and 1023
       is the array_kick state (up to 0.3 mV from the trials' trip point, 0.59 mV at ff, -40 C,
       1.98 V). A sign-only count also sat half the time on the worse of two codes, so the offset
       reached 1.6 to 1.9 mV and a square wave of one code landed in the receiver's band.
     - serious
     - The arrays return to reset at the edge into cycle 14 as the short closes, so the shorted
       decision sees the trials' own state at the sampled common mode. The loop probes k+1 and k-1
       in turn and moves only when four probes on one side agree, so its fixed point has no dither.
     - track_settle at every corner; make track-spectrum (model, tracking against the code held).
     - met: track_settle within 6.5 uV at every corner in the CI run on b448501. With the loop running, the model's SNDR stayed within 0.04 dB of the held code's and the code never moved (make track-spectrum on 6066bfc).
   * - 42
     - Eight conversions after a reset hold the six search steps and two counts, so a row on them
       would measure only the search, and a count of the wrong sign would pass it.
     - serious
     - track_step raises TRACK with TRIM two codes off the production code, and TRIM_OUT must come
       back within ±1 in at most 12 conversions.
     - track_step at tt in CI, the step from two codes below in make track-step-below, and the
       planted direction fault on logic_bench.
     - met: 9 and 9 conversions at tt in the CI run on b448501, and the direction fault caught (4,040 failures). From below 8 and 8 at tt, 8 on ff_hot sample 1 and 13 on ff_hot sample 2 (row 52).
   * - 43
     - The model's trim is one mean step, so the loop never meets the local steps and carries it must
       stay inside, and the loop's noise argument used 0.1 mV rms where the budget is 0.6 mV.
     - serious
     - Planned: the model's trim from the trim transfer of its corner and sample bit by bit, ramps of
       supply and temperature at stated rates, noise at its budget (track_drift).
     - track_drift, not built.
     - open: track_drift in signoff/pending.
   * - 44
     - "Step up by one" took +31 to -32, a jump of 54 to 82 mV, and the loop then climbed back over
       about 1,000 conversions, again and again, for a part whose zero lies beyond the range.
     - serious
     - The code saturates at -32 and +31, a step past either end is dropped and the counts clear.
     - logic_bench with the model's offset at ±40 mV: TRIM_OUT held at its end for 2,000
       conversions.
     - met: logic_bench 0 in the CI run on b448501.
   * - 45
     - No planned check made the loop move up, and the logic bench never made it move at all: an
       RTL whose up step never fires passed every planned row, because acquisition lands on the
       best code and track_step needs one step down.
     - serious
     - The logic bench raises TRACK after reset with TRIM eight codes above and eight below the
       model's best code and checks every step (one code toward it, 7 to 9 conversions apart),
       steps the model's offset while tracking, and leaves each rail.
     - logic_bench; the direction fault; five other slips of the loop applied to copies (up step
       never firing, counts kept while TRACK is low, counts cleared at the rails, the search winning
       over TRACK low, TRIM_OUT from the drivers), each caught (1 to 12,732 failures) on 172ad71.
     - met: logic_bench 0 in the CI run on b448501, with the direction fault caught (4,040 failures).
   * - 46
     - "TRACK high at reset" is undefined behind the synchroniser. If its second flop rose only at
       the edge into cycle 2, the load there would still read 0, the search would be skipped and
       DVALID would rise at once, with up to 25 mV of offset for about 200 conversions.
     - moderate
     - Checked in the RTL rather than changed: the synchroniser takes TRACK at the edges into cycles
       0 and 1 of conversion 0, so the load into cycle 2 reads it; RST_N is released by the
       integrator's synchroniser on CLK, as the flow's constraints assume.
     - logic_bench: DVALID low through conversion 6 and the searched code in force after every reset
       with TRACK high.
     - met: logic_bench 0 in the CI run on b448501.
   * - 47
     - TRACK falling during the search: if the search kept counting on decisions taken at the pins'
       code, it ended 11 codes off, and at conversion 7 the searched code and the return to TRIM
       claimed the same load.
     - moderate
     - TRACK is taken once per conversion at the cycle-2 load, and there a low TRACK wins: it ends
       the search, loads the TRIM pins and releases DVALID.
     - logic_bench, TRACK falling at conversion 3 of a search.
     - met: logic_bench 0 in the CI run on b448501.
   * - 48
     - If the counts were held clear the whole time the code sits at a rail, a zero that drifts back
       into range would never pull it off (-2.5 steps of residual after a drift of three codes).
     - moderate
     - Only a step past the rail is dropped; votes toward the range still count.
     - logic_bench, leaving each rail.
     - met: logic_bench 0 in the CI run on b448501.
   * - 49
     - Counts left standing when TRACK falls let one noisy vote move the code after TRACK rises
       again, and a TRIM_OUT taken from the drivers would show k±1 in cycles 14 and 15.
     - minor
     - The counts clear at every load while TRACK is low, and TRIM_OUT is the code register, which
       changes only at cycle 2.
     - logic_bench, a pause of TRACK with three votes counted, and TRIM_OUT checked at every clock.
     - met: logic_bench 0 in the CI run on b448501.
   * - 50
     - The short's settling depends on the common mode: at 0.6 V the reviewer estimated tau at 0.6 to
       0.95 ns at ss_cold against the 1.56 ns allowed, but at 0.75 V the overdrive falls under 0.1 V.
     - minor
     - Not changed: the specification fixes the input common mode at 0.6 V, and the shorted plates
       settle to the sampled common mode. A transmission gate would add a PMOS junction and a second
       gate edge to the top plates for a common mode the product does not accept.
     - track_settle at every corner, at the specification's 0.6 V.
     - met: within 6.5 uV at every corner in the CI run on b448501, the largest at ss_hot.
   * - 51
     - If the production code is +30 or +31, TRIM two codes above wraps to -32 and track_step fails
       falsely, and the window of 12 conversions had no stated start.
     - minor
     - track_step takes two codes below where the code is above +29, and counts from the first
       conversion whose cycle-2 load sees TRACK high.
     - track_step.
     - met: both CI samples start above their code (+5 and +2) in the run on b448501.
   * - 52
     - Found in the runs, not by a reviewer. At ff_hot, mismatch sample 2, the loop from two codes
       below held -1 against the production search's +1 (make track-step-below on 2e7c06f), where
       the trials put the offset near -2.2 mV. The sampling instant leaves the plates apart by
       the sampling switches' injection mismatch (standard deviation 0.82 mV at tt and 1.91 mV at
       ff_hot over eight samples, 0.17 uV without mismatch), the production trim trims that with
       the comparator's offset, and the short removes it from the shorted decision.
     - serious
     - None yet. Opening the short before the comparator edge would not help, since the plates are
       equal by then. Levers: a sampling switch that injects less mismatch, or a loop that follows
       the comparator's drift around the production code (a change to the plan).
     - make shorted-decision and make track-step-below (doc/failures/shorted_decision_offset.rst).
     - open: track_sampler_offset in signoff/pending.
