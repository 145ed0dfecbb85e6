Background trim tracking
========================

In the tracking mode the comparator decides once more in every conversion, on its own top plates
shorted together, and the controller moves the trim code towards the comparator's own zero from
those decisions. At the edge into cycle 14 the arrays return to reset and the plate short closes,
so the plates sit at the sampled common mode in the array state of the production trim trials. The
comparator decides on them at the falling clock edge of cycle 15 (the shorted decision), and the
short opens on the edge on which sample rises. With TRACK high the trim drivers take a probe code
one above or one below the code in force in cycles 14 and 15, in turn from one conversion to the
next. The controller's loop rules are those of its RTL and are not repeated here.

Plate short
-----------

The short is one nfet_01v8 between top_p and top_n, its gate on the plate_short output of the
logic (a sky130_fd_sc_hd buf_2 at VDDD) and its body on VSS.

.. list-table::
   :header-rows: 1

   * - W / L (um)
     - Drain and source areas
     - Gate
     - Body
   * - 8 / 0.15
     - 2.32 um2 each
     - plate_short, buf_2 at VDDD
     - VSS

The size is set by the slow corner. The plates must come from 2.3 V of difference to 23 uV (1% of
an LSB, 11.5 time constants) between the gate's rise and the cycle-15 comparator edge. That is
18.8 ns, so the time constant on the two arrays in series must stay under 1.6 ns at ss_cold. The
8/0.15 device gives 1.44 ns there and 0.43 ns at ff_hot, measured on the decay of the plate
difference from 1 mV to 0.1 mV (short_timing record below). A wider device would add junction
capacitance to each top plate and slow the fall of its own gate, which sets the break before the
sampling switches make.

Shorted plates at the comparator edge
-------------------------------------

The track_settle row takes the plate difference (top_p less top_n inside the converter) at the
cycle-15 comparator edge of the convert bench, after its conversions at -1.08 V and +1.08 V, with
TRACK low and TRIM at 0. The edge is the rising cmp_clk while DVALID is high. The limit is ±23 uV.
The figures come from ``signoff sim signoff/cinsar.toml convert --corner C`` on each corner, one at
a time, on the working tree that became the commit adding this document (base 6a2a65a). The
comparator is its extraction (Magic, capacitance only), and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - After -1.08 V (uV)
     - After +1.08 V (uV)
     - Power (uW)
     - Code error (LSB)
   * - tt
     - +0.026
     - -0.060
     - 176.53
     - 0.409
   * - ss_cold
     - -2.403
     - +2.574
     - 133.81
     - 0.466
   * - ss_hot
     - -6.315
     - +6.463
     - 159.26
     - 0.585
   * - ff_hot
     - -0.399
     - -0.371
     - 242.54
     - 0.421

The clean-clone CI run on b448501 gave the same figures at every corner. The model agreed within
1 LSB at every corner. The residue follows the input's sign at the slow
corners, as a settling tail does, and is largest at ss_hot. Scaled from 1.08 V to 2.3 V it would be
13.8 uV there. At ff_hot the plates have settled, and the 0.4 uV left is the same for both inputs.
Every run is at the specification's input common mode of 0.6 V, where the shorted plates sit at
0.586 to 0.597 V. No run put 2.3 V on the plates, since the inputs give at most 1.2 V of difference.
The 2.3 V column below is the measured time constant times 11.5.

Break before make
-----------------

The short's gate and the sampling switches both move on the edge on which sample rises. The
short_timing record (``signoff sim records/track_mode.toml short_timing --corner ss_cold,ff_hot
-j 1 --out build/short_timing``, the target ``make short-timing`` with one job) runs the convert deck
with the plates, the short's gate and both sampling gates saved. At each rise of sample it finds
when the short's gate falls below the VTH of its device (constant current of 100 nA times W/L at
50 mV drain, no body bias, from a DC sweep at that corner) and when each sampling device's gate
rises above its source (the lower of its two terminals) by the same VTH. The plates are above
ground, so a gate below VTH holds the short off.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTH (V)
     - Break (ns)
     - Short gate at make (V)
     - Time constant (ns)
     - 2.3 V to 23 uV (ns)
   * - ss_cold
     - 0.730
     - 2.07 to 2.29
     - 0.000
     - 1.44
     - 16.6
   * - ff_hot
     - 0.589
     - 1.01 to 1.13
     - 0.000
     - 0.43
     - 5.0

Break is the time from the short's gate falling below VTH to the earlier of the two sampling
devices turning on, over the nine rises of sample that follow a closed short. The short is open in
every sample phase from then on, because it closes again only in cycle 14. The plate difference at
the cycle-15 edges agrees with the convert bench to within 0.02 uV. The record ran on the same tree
as the rows above.

The loop on transistors
-----------------------

The track_step bench (tt, two mismatch samples in CI) runs the production search on the trim
trials of the sample in a process of its own, then the whole converter with the same draw (the
idle kit cells ahead of the converter, and the check that every shared device drew the same
values, 1887 devices). TRIM is two codes above the search's code (two below where that code is
above +29), and TRACK rises in cycle 15 of conversion 1, so conversion 2 is the first whose cycle-2
load sees it. The bench prints TRIM_OUT, the cycle-15 drivers (the probe) and the shorted decision
of every conversion, and track_step_conversions, the conversions from conversion 2 until TRIM_OUT
first comes within one code of the search's code. It runs conversions up to the twelfth and prints
13 when TRIM_OUT has not arrived by then.

``make track-step-below`` runs the same bench from two codes below, at tt and ff_hot on the same two
samples. The converter is simulated with the 200 ps step cap, reltol 1e-4 and trtol 1.

In every run below, TRIM_OUT held the start code through conversion 1 and the cycle-15 drivers took
it too, and from conversion 2 the drivers alternated between one above and one below TRIM_OUT, the
up probe first.

.. list-table::
   :header-rows: 1

   * - Run
     - Sample
     - Search code (residual, mV)
     - Start
     - TRIM_OUT by conversion
     - Conversions
   * - track_step, tt
     - 1
     - +3 (-0.895)
     - +5
     - +5 in 1 to 9, +4 in 10
     - 9
   * - track_step, tt
     - 2
     - 0 (-0.230)
     - +2
     - +2 in 1 to 9, +1 in 10
     - 9
   * - from below, tt
     - 1
     - +3 (-0.895)
     - +1
     - +1 in 1 to 8, +2 in 9
     - 8
   * - from below, tt
     - 2
     - 0 (-0.230)
     - -2
     - -2 in 1 to 8, -1 in 9
     - 8
   * - from below, ff_hot
     - 1
     - +4 (-1.012)
     - +2
     - +2 in 1 to 8, +3 in 9
     - 8
   * - from below, ff_hot
     - 2
     - +1 (-0.074)
     - -1
     - -1 in 1 to 13
     - 13, missed

In the first five runs the shorted decision read 0 at every probe above the search's code and 1 at
every probe below it, as the trials do. So the probe nearer the search's code voted every second
conversion, and the step loaded after four votes, at the eighth conversion of the window from below
(the up probe comes first) and at the ninth from above. The track_step row (at most 12) is met at
tt on both samples, and the clean-clone CI run on b448501 printed the same sequences (9 and 9).

In the run from below at ff_hot, sample 2, TRIM_OUT did not move. The up probe at 0 read 0 and the
down probe at -2 read 1 in every conversion, both neutral, so the loop holds -1, two codes below
the search's +1. On the trials the code +1 leaves the trip point 0.074 mV below zero, and the mean
step there is about 1.05 mV (the trim range at ff_hot over 31 codes). At -1 the trials put the trip
point near -2.2 mV, outside the ±1.5 mV of the trimmed_offset row.

Three scratch runs outside the project located the shift. Each used this run's header, netlist and
trial listing with the converter in step (1887 shared devices), held TRACK low and stepped TRIM,
with the other inputs as noted.

.. list-table::
   :header-rows: 1

   * - TRIM
     - +2
     - +1
     - 0
     - -1
     - -2
   * - Shorted decision, zero input
     - 0
     - 0
     - 0
     - 1
     - 1
   * - DOUT[9], zero input
     - 0
     - 1
     - 1
     - 1
     - not run
   * - Cycle-15 decision with the short's gate on VSS, zero input
     - 0
     - 1
     - 1
     - 1
     - not run

DOUT[9] follows the trials (it turns at +1 to +2, where the search put the sample), and so does the
cycle-15 decision when the short stays open. With the short closed the cycle-15 decision turns
between -1 and 0, so its trip point lies 1.1 to 2.2 mV above the MSB decision's in this sample. It
did not depend on the conversion before it. At 0 and at -1 the shorted decision was the same after
inputs of 0, +1.08 and -1.08 V (and +0.3 V at 0). The scratch runs took 170 to 180 CPU seconds each.

The shorted_decision record then saved the plates, the sampling gates and the comparator's inner
nodes of one zero-input conversion. The sampling instant leaves the plates 1.33 mV (sample 1) and
1.85 mV (sample 2) apart at ff_hot, from the mismatch of the two sampling switches' injection, and
the MSB decision is taken on that difference, while the short removes it. Without mismatch the
plates are 0.17 uV apart. Over eight samples (``make shorted-decision`` on beb79c1) the split has a
standard deviation of 0.82 mV at tt and 1.91 mV at ff_hot. The production trim is taken through the
sampling switches, so it trims their offset with the comparator's, and the loop holds the
comparator's own zero (doc/failures/shorted_decision_offset.rst). In the five other runs
of the loop the two zeros fell within one code of each other, which bounds the sampling switches'
offset there only to about a step.

Conversions with the loop running
---------------------------------

The probe code changes the trim drivers at the edges into cycles 14, 0 and 2, and near a binary
carry it charges all twelve enables from vtrim, the filtered supply of the trim drivers, so vtrim
moves with the probes while the conversion's decisions are taken. ``make track-offset`` bisects
the converter's zero-input transition (to 0.05 mV) at the production code twice, once with TRACK
low and once with the loop running from three conversions before the bisection, each converter in
a process of its own. It stops if the code in force moves during the bisection. The run on
c8b0838's design used the converter without mismatch, whose production code is -1 at both corners,
so the probe to 0 (u = 32 against 31) flips all six drivers on each side every second conversion.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trim residual (mV)
     - Transition, TRACK low (mV)
     - Transition, loop running (mV)
     - Cycle-15 drivers with the loop
   * - tt
     - -1
     - -0.465
     - -0.484
     - -0.484
     - -2 and 0
   * - ff_hot
     - -1
     - -0.387
     - -0.406
     - -0.406
     - -2 and 0

The loop moves the transition by less than the bisection's 0.05 mV at the carry. The run took 868
and 833 CPU seconds. The eight mismatch samples at tt and ff_hot that the plan asks for were not
run. On those whose sampling switches' offset is large the loop would move the code away from the
production code (doc/failures/shorted_decision_offset.rst), and the record then stops.

Model spectrum with the loop running
------------------------------------

``make track-spectrum`` runs the sndr bench at tt and ff_hot for two samples each, then converts
the model's 16,384-point tone near Nyquist twice with each sample's block runs: once with the
production code held on the TRIM pins and once with TRACK high from reset. Both runs draw the
comparator noise (its .noise estimate, 0.10 to 0.13 mV rms) from the same seed, but the tracking
run takes six more conversions before its first DVALID, so the two noise sequences fall on
different codes. The runs below are on 6066bfc (model and controller). The model's trim is one mean
step of 1.2 mV at every code.

.. list-table::
   :header-rows: 1

   * - Sample
     - Production code
     - Code after the search
     - Code changes after it
     - SNDR held / tracking (dB)
     - Largest spur held / tracking (dBc)
   * - tt 1
     - +3
     - +3
     - 0
     - 60.16 / 60.14
     - -69.2 / -69.1
   * - tt 2
     - 0
     - 0
     - 0
     - 60.64 / 60.65
     - -73.6 / -73.5
   * - ff_hot 1
     - +5
     - +5
     - 0
     - 60.46 / 60.49
     - -71.9 / -72.1
   * - ff_hot 2
     - +1
     - +1
     - 0
     - 60.62 / 60.63
     - -74.9 / -74.8

The loop found the production code on every sample and held it through the 16,384 conversions,
so no code toggling reaches the spectrum, and the two runs differ by the noise draws alone. On
the first pass of the target, ff_hot sample 2's tracking run printed no TRIM_OUT change at all and
gave 60.50 dB with 9,045 codes differing from the held run. Running records/track_spectrum.py again
on the same block runs gave the figures above, and the cause of the first result was not found.
Note that the model has no sampling-switch mismatch, so it cannot show the offset of
doc/failures/shorted_decision_offset.rst.

Runs and CPU time
-----------------

.. list-table::
   :header-rows: 1

   * - Command
     - Corners and samples
     - CPU (s)
   * - ``signoff sim signoff/cinsar.toml convert --corner C``
     - tt, ss_cold, ss_hot, ff_hot, one at a time
     - 319, 322, 335, 335
   * - ``signoff sim signoff/cinsar.toml track_step --corner tt --samples 2 -j 2``
     - tt, samples 1 and 2
     - 326, 332
   * - ``make track-step-below``
     - tt and ff_hot, samples 1 and 2
     - 311, 323 (tt), 325, 440 (ff_hot)
   * - ``signoff sim records/track_mode.toml short_timing --corner ss_cold,ff_hot -j 1``
     - ss_cold, ff_hot
     - 255, 253
   * - ``make shorted-decision``
     - tt and ff_hot, samples 1 to 8
     - not printed; the 16 runs took about 16 minutes of wall time four at a time
   * - ``make track-spectrum``
     - tt and ff_hot, samples 1 and 2
     - 69 to 75 each for the sndr bench; the model runs were not timed

CPU for the convert runs is the user time of the whole ``signoff sim``, its post script and model
runs included. For the others it is the bench's own figure, the trim search's process included.
The track_step row adds 658 CPU seconds to CI over its two samples.
