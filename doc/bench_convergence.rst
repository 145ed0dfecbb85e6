Convergence of the trim trials
==============================

The trim and trim_range benches run their comparator trials with these transient settings, set in
benches/comparator_trial.py (TRIM_MAX_STEP and OPTIONS). The other benches that run trials
(array_kick, sndr, linearity and the model's block runs in convert and ripple) keep the 200 ps cap
(MAX_STEP), so that their figures stay as they were.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Before
   * - Integration method
     - trap (default)
     - trap
   * - reltol
     - 1e-4
     - 1e-3 (default)
   * - trtol
     - 1
     - 7 (default)
   * - Maximum step
     - 1 ns (trim and trim_range), 200 ps (other benches)
     - 50 ps
   * - Sparse solver
     - KLU
     - Sparse 1.3 (default)
   * - Trial
     - one clock of sampling, one decision
     - one clock of sampling, two decisions
   * - Trim sample, CPU
     - about 40 s (extracted comparator)
     - about 33 s (schematic)

With a 200 ps cap, halving it or tightening reltol to 1e-5 moves no trip point by more than one
step of the benches' own bisection (0.049 mV), on eight ff_hot samples, on the comparator as
extracted and on the schematic before the redesign, and halving it moves none by more than 0.039
mV on eight ss_cold samples. The 1 ns cap of the trim benches moves none by more than 0.048 mV
against the 200 ps cap at either corner.

Profile of one trial
--------------------

ngspice's ``rusage all`` after the trim search and residual of ff_hot sample 1 (23 trials, CI
settings with trtol = 1, extracted comparator, commit 763dab1's design, on a machine loaded with
six other runs):

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Devices
     - 482 MOSFETs (300 in the extracted comparator with its trim array), 1,024 MIM units, 324
       extracted parasitic capacitors and no extracted resistors
   * - Matrix
     - 2,592 equations, 18,198 non-zeros after 2,506 of fill-in
   * - Netlist load
     - 3.0 s, of which 2.7 s expanding subcircuits and parameters
   * - Transient
     - 39.1 s: 28.4 s loading the matrix (device evaluation), 5.5 s factoring, 1.6 s solving and
       1.7 s in truncation-error control
   * - Time points
     - 12,770, of which 2,756 rejected, and 42,625 Newton iterations (3.3 a point)
   * - Saved vectors
     - q and qb only

A trial is 25 ns. Of its roughly 435 accepted points, about 120 fall in the 2.5 ns after the
sample's rising edge (the top plates leave the last decision's state for the input), 95 around the
hold edge, 90 around the decision and 18 at the idle clock edge of the sampling cycle. The quiet
stretches, 16 ns in all, take about 100 points at the 200 ps cap.

Device evaluation is three quarters of the time, so the count of devices and of Newton iterations
sets the cost. The device count cannot drop without changing the samples: every MOSFET and every
MIM unit draws its own mismatch in netlist order, so removing or merging one would give every
sample a new draw. The parasitic capacitors are linear and add no node. What was tried on ff_hot
sample 1 alone, each against 1.70 s a trial for the CI settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU s a trial
     - Outcome
   * - ``bypass=1``
     - 1.61
     - 5%, about the machine's spread, not pursued
   * - reltol 3e-4, trtol 0.333 (same truncation tolerance, looser Newton)
     - 1.77
     - slower
   * - maximum step 500 ps
     - 1.78
     - no gain
   * - maximum step 1 ns
     - 1.62
     - run through make convergence (below), taken for the trim benches
   * - trtol 2
     - 1.45
     - run through make convergence (below), moved trips at ss_cold, not taken

A longer step cap
-----------------

``make convergence`` with ``--try`` on commits 763dab1 (ff_hot) and f9d3cd9 (ss_cold), whose
design is the same, trim search and residual and the trim_range trips for samples 1 to 8, two or
eight runs at a time on a shared machine. Largest moves in mV against the CI settings of that commit (200 ps, trtol 1), and mean CPU
seconds of a trim and a trim_range sample:

.. list-table::
   :header-rows: 1

   * - Setting
     - ff_hot, largest move
     - ss_cold, largest move
     - CPU, ff_hot
     - CPU, ss_cold
   * - 200 ps, trtol 1 (reference)
     - 
     - 
     - 44.1 / 74.6
     - 48.9 / 81.8
   * - 100 ps, trtol 1
     - 0.049 (d47116e, above)
     - 0.039
     - 
     - 53.1 / 91.0
   * - 1 ns, trtol 1
     - 0.044 (code -32 of sample 3)
     - 0.048 (code -32 of sample 5)
     - 39.1 / 70.4
     - 40.0 / 64.6
   * - 200 ps, trtol 2
     - 0.044 (code +31 of samples 2 and 6)
     - 0.132 (code +31 of sample 5)
     - 37.7 / 63.8
     - 41.0 / 68.3

Sample 1 at ff_hot kept code 4 under both new settings and code 5 under the reference, because its
trip at code 5 lies 0.004 mV above zero, so its residual reads -1.012 mV instead of +0.004 mV. That
is the flip near zero that the convergence table of the first cut shows below, and any setting can
show it.

trtol = 2 was taken first, on the ff_hot samples alone. The clean-clone CI run on 4d77cd3 then
moved ss_cold residuals by up to 0.195 mV at the same code (sample 21, -0.504 to -0.309 mV), and the
ss_cold samples above confirmed it, while half the step moved nothing there by more than 0.039 mV,
so trtol went back to 1. Why the slow, cold corner needs the tighter tolerance was not looked into.
The 1 ns cap stays within the bisection's 0.05 mV at both corners and saves 11 to 18% of a trim
sample and 6 to 21% of a trim_range sample, so the trim benches take it. The two together were not
run, and neither was make convergence at ss_hot or tt. Over all 160 samples, the clean-clone CI run
on e5cecc0 with the 1 ns cap kept every trimmed offset and supply shift within 0.04 mV of the run
on 763dab1, apart from ff_hot sample 1, whose trip at code 5 lies 0.004 mV above zero.

The trim bench's two supply points at tt now run in the bench's own ngspice: a new transient at
each supply starts from its own operating point, with the same circuit and mismatch draw. On tt
samples 1 and 2 it gave the same trip points to the digit as the earlier runs in separate
processes (-1.035 and -0.910 mV, 0.035 and -0.527 mV). The two points took 34 CPU seconds in the
bench's own ngspice against 47 s of wall time in two processes of their own.

On the extracted comparator
---------------------------

``make convergence`` on commit d47116e (the design files are those of the clean-clone CI run on 6073ff3, before the arrays were split),
with the comparator as Magic extracted it. Trip points at trim codes 0, +31 and -32 and the
trim bench's residual, in mV, for ff_hot samples 1 to 8, and the moves against the CI settings:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code 0
     - Code +31
     - Code -32
     - Residual
     - Code kept
     - Half step, largest move
     - Tenth reltol, largest move
   * - 1
     - 1.782
     - 34.302
     - -32.007
     - -0.348
     - -2
     - 0
     - 0
   * - 2
     - 8.618
     - 41.528
     - -25.415
     - -0.934
     - -9
     - 0
     - 0.049 (residual 0.039)
   * - 3
     - 4.028
     - 37.134
     - -30.200
     - -0.191
     - -4
     - 0
     - 0.049
   * - 4
     - 4.614
     - 37.769
     - -29.614
     - -0.699
     - -5
     - 0
     - 0.049
   * - 5
     - -2.173
     - 31.030
     - -36.353
     - -0.035
     - 2
     - 0
     - 0
   * - 6
     - -2.808
     - 31.030
     - -37.720
     - -0.621
     - 2
     - 0
     - 0.049
   * - 7
     - 1.050
     - 34.741
     - -33.813
     - -0.074
     - -1
     - 0
     - 0
   * - 8
     - 6.079
     - 37.524
     - -26.440
     - -0.973
     - -7
     - 0.049
     - 0.049

The trim_range trips in this table were bisected from +/-0.2 V, as the bench did then. It now
starts from brackets around the expected trips, because at the slow corners the trials remember
large inputs (doc/failures/trial_memory.rst); at ff_hot that change moved no trip by more than
0.03 mV on the corner without mismatch.

Every search kept the same code under all three settings. The largest move is one bisection step
(0.049 mV) for both the half step and the tenth reltol, so the CI settings meet the 0.05 mV aimed
at, with no margin below the bisection's own resolution. Mean CPU seconds, two runs at a time on
a machine shared with six other runs: trim sample 41.6 (CI), 51.6 (half step), 79.6 (tenth
reltol); trim_range sample 66.0, 77.1 and 127.4.

Before the redesign
-------------------

The rest of this note is the work on the schematic of the first cut, whose trials decided twice in
three clocks.

Why the trip points moved
~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice sizes each time step so that the local truncation error of every charge stays below trtol
times reltol of that charge (or its current). With the defaults that tolerance is 7e-3, which is
large against the 0.05 mV that the benches resolve on a 0.6 V common mode, so the truncation
control hardly ever acted and the 50 ps cap set the step almost everywhere. The trip points then
carried an error that shrank with the cap: on sample 1, going from 50 ps to 25 ps moved them by up
to 0.34 mV, and from 25 ps to 12.5 ps by up to 0.05 mV.

The other suspects were ruled out on the same sample:

- Newton tolerance. reltol = 1e-3 with trtol = 0.1 gives exactly the trip points of reltol = 1e-4
  with trtol = 1, so the product of the two (the truncation tolerance) is what counts, not the
  Newton tolerance that reltol sets alone.
- Breakpoints. Every clock and sample edge falls on a time point in every trial, also after the
  pause and resume between trials.
- Integration method. Gear at 50 ps moved the residual by 0.35 mV against trap at 12.5 ps, more
  than trap at 50 ps did.
- Missing [spice] options. The settings were kept out of signoff/cinsar.toml because they would
  apply to the convert and ripple benches too, which are the longest in CI and do not resolve
  fractions of a millivolt.

With the truncation control doing its job, the step is small only where the circuit moves (clock
edges, the hold edge and the decision), and the cap hardly matters: 200 ps, 500 ps and 1 ns give
the same trip points and the same CPU time. We keep 200 ps as the cap.

Mismatch samples outside signoff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff numbers the mismatch samples of a row from 1, and sample N is drawn with
``.option seed=N`` in its header.spice, after the corner's _mm section of the kit's library
(MC_MM_SWITCH=1), with the corner's res and cap corners swapped in. records/sample_run.py writes the
same header and netlist into a run folder and sets the SIGNOFF_* variables, so a trim sample can be
rerun alone. Its header for ff_hot sample 1 is identical to the one signoff wrote, and with the
old settings it reproduced signoff's ff_hot samples 1 and 2 (codes 8 and -11, residuals -0.387 and
-0.270 mV). The settings take no random draws, so a sample keeps its identity across them.

Convergence table
~~~~~~~~~~~~~~~~~

``make convergence`` runs records/convergence.py. It repeats the trim bench's search and residual
and the trim_range bench's trips at codes 0, +31 and -32 for ff_hot samples 1 to 8, each in its own
ngspice, once with the CI settings, once with half the maximum step and once with reltol at a
tenth. The table below comes from that run on the first cut, on the schematic (build/convergence),
before KLU and the one-decision trials.
Trip points are in mV, and the moves are against the CI settings.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code 0
     - Code +31
     - Code -32
     - Residual
     - Code kept
     - Half step, largest move
     - Tenth reltol, largest move
   * - 1
     - -10.962
     - 28.979
     - -53.003
     - -0.348
     - 8
     - 0
     - 0.049
   * - 2
     - 13.550
     - 55.200
     - -28.345
     - -1.402
     - -12
     - 0
     - 0 (search kept -11)
   * - 3
     - -5.200
     - 35.474
     - -46.362
     - -0.074
     - 4
     - 0
     - 0.049
   * - 4
     - -2.466
     - 38.745
     - -45.776
     - -1.285
     - 1
     - 0
     - 0.049
   * - 5
     - -0.415
     - 38.989
     - -42.065
     - -0.426
     - 0
     - 0
     - 0
   * - 6
     - -18.140
     - 24.146
     - -60.620
     - -0.074
     - 13
     - 0
     - 0.049
   * - 7
     - 4.614
     - 44.019
     - -37.183
     - -0.152
     - -3
     - 0
     - 0
   * - 8
     - -4.321
     - 35.327
     - -46.802
     - -0.504
     - 3
     - 0
     - 0.049

Every move under a tenth of reltol is upward and is one bisection step or none, so the CI settings
still read a few hundredths of a millivolt low. The full table, with each figure, is printed by the target.

In sample 2 the search kept code -12 with the CI settings and -11 with reltol at a tenth, because
the trip at code -11 lies within 0.12 mV of zero. To see how far that trip moved, the search's
codes (0, -16, -8, -12, -10, -11) were bisected to 0.01 mV in one ngspice for each setting
(build/explore runs, schematic):

.. list-table::
   :header-rows: 1

   * - Setting
     - 0
     - -16
     - -8
     - -12
     - -10
     - -11
     - CPU s a trial
   * - reltol 1e-4, trtol 1 (CI)
     - 13.565
     - -7.017
     - 3.659
     - -1.385
     - 1.308
     - -0.067
     - 1.75
   * - reltol 1e-5, trtol 1
     - 13.535
     - -7.069
     - 3.618
     - -1.397
     - 1.256
     - -0.120
     - 3.53
   * - reltol 1e-4, trtol 0.5
     - 13.547
     - -7.052
     - 3.636
     - -1.397
     - 1.273
     - -0.103
     - 2.37

At this finer resolution the CI settings move by 0.03 to 0.053 mV when reltol is tightened, so
their margin is nil. trtol = 0.5 cuts those moves to 0.02 mV or less at 35% more CPU. We did not
adopt it because of the CI budget, but it is the next step if more accuracy is needed.

Note that with the CI settings the search's read at code -11 (the second trial after the write)
came back as a trip above zero, while the bisection there, over the trials that follow, gives
-0.067 mV. The trip still drifts by some hundredths of a millivolt after a code is written, so the
code that the search keeps can flip for a sample whose trip lies that close to zero at some code,
whatever the settings.

CPU time
~~~~~~~~

The make convergence run gave these mean CPU seconds per sample (two runs at a time on a shared
machine, so figures vary by about 15% from run to run):

.. list-table::
   :header-rows: 1

   * - Setting
     - Trim sample (22 trials)
     - trim_range sample (48 trials)
   * - CI: 200 ps, reltol 1e-4, trtol 1
     - 43.8
     - 90.6
   * - 100 ps, reltol 1e-4, trtol 1
     - 49.8
     - 103.9
   * - 200 ps, reltol 1e-5, trtol 1
     - 80.7
     - 177.0

Every setting tried on the way is listed below, run on ff_hot sample 1 from a fresh start: code 0
and then code -32, each bisected to 0.01 mV, 24 trials in all (build/explore runs, schematic). The
trim sample column is 22 times the CPU per trial. Taking the reltol = 1e-5 row as the nearest to
the true trip points, the chosen settings are within 0.03 mV of it and the old ones were 0.13 and
0.39 mV off.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Options
     - Code 0
     - Code -32
     - CPU s a trial
     - Trim sample, CPU s
   * - 50 ps
     - none (before)
     - -11.047
     - -53.366
     - 1.60
     - 35
   * - 12.5 ps
     - none
     - -10.929
     - -52.997
     - 4.66
     - 103
   * - 50 ps, breakpoints every 12.5 ps over the hold edge
     - none
     - -11.129
     - -53.448
     - 2.29
     - 50
   * - 50 ps, breakpoints every 12.5 ps over the first decision
     - none
     - -10.842
     - -52.968
     - 2.66
     - 58
   * - 200 ps
     - reltol=1e-4
     - -11.222
     - -53.173
     - 1.33
     - 29
   * - 50 ps
     - trtol=1
     - -11.041
     - -52.997
     - 1.71
     - 38
   * - 25 ps
     - trtol=1
     - -10.947
     - -52.997
     - 3.10
     - 68
   * - 12.5 ps
     - trtol=1
     - -10.935
     - -52.997
     - 5.49
     - 121
   * - 100 ps
     - trtol=1
     - -11.076
     - -52.997
     - 1.24
     - 27
   * - 200 ps
     - trtol=1
     - -11.076
     - -52.997
     - 1.05
     - 23
   * - 200 ps
     - trtol=1 reltol=3e-4
     - -11.041
     - -52.997
     - 1.34
     - 30
   * - 200 ps
     - trtol=0.1
     - -10.947
     - -52.997
     - 2.08
     - 46
   * - 100 ps
     - trtol=1 reltol=1e-4
     - -10.947
     - -52.997
     - 2.34
     - 51
   * - 100 ps
     - trtol=1 reltol=1e-4 klu
     - -10.947
     - -52.997
     - 2.00
     - 44
   * - 200 ps (chosen)
     - trtol=1 reltol=1e-4
     - -10.947
     - -52.997
     - 1.83
     - 40
   * - 500 ps
     - trtol=1 reltol=1e-4
     - -10.947
     - -52.997
     - 1.82
     - 40
   * - 1 ns
     - trtol=1 reltol=1e-4
     - -10.947
     - -52.997
     - 1.82
     - 40
   * - 200 ps
     - trtol=1 reltol=1e-5
     - -10.918
     - -52.979
     - 3.88
     - 85

The breakpoint rows used a dummy PWL source whose corners force the step over one window. ngspice
restarts at first order after every breakpoint, so these rows mix two effects and only showed that
no single window holds the whole error. Gear was tried in the benches' own sequences on the same
sample, and its trim sample CPU was 32 s at 50 ps, 53 s at 25 ps and 44 s at 50 ps with
reltol=1e-4, with residuals 0.08 to 0.35 mV off the converged one. KLU gave no gain beyond the
machine's spread.

The new settings cost 15 to 20% more CPU than the old ones, about 20 CPU minutes over CI's 160
trim samples, which brings the last CI total of about 140 CPU minutes close to the 160-minute budget.

The convert and ripple benches keep their own settings (the defaults with a 50 ps cap). With the
trials' cheaper setting, trtol = 1 and a 200 ps cap, the convert bench on the extracted comparator
gave ss_hot codes one lower at four of its eight inputs (30 167 305 442 579 717 854 991 against
31 168 305 443 580 717 854 991), so that setting is not used for the converter's benches. Which of
the two is nearer the converged codes was not run.

The converter's benches
-----------------------

The convert bench was run with its step cap halved and doubled (``signoff sim`` of copies of
benches/convert.sp that differ only in the .tran line, commit 763dab1's design, extracted
comparator). Codes of the eight DC inputs and the analog power against the 50 ps cap of CI:

.. list-table::
   :header-rows: 1

   * - Corner
     - 25 ps
     - 100 ps
   * - tt
     - same codes, power 167.251 against 167.254 uW
     - third input 303 against 302, power 167.213 uW
   * - ss_cold
     - stopped at 624 ns, timestep too small on the logic supply's branch
     - same codes, power 127.923 against 127.928 uW
   * - ss_hot
     - stopped at 511 ns, the same way
     - same codes, power 151.412 against 151.428 uW
   * - ff_hot
     - same codes, power 230.870 against 230.869 uW
     - same codes, power 230.834 uW

The 50 ps cap gives the half step's codes and power to 0.003 uW at tt and ff_hot. At the slow
corners the half step does not finish: ngspice cuts the step to nothing at a falling clock edge,
on the branch of the logic's supply, so halving cannot show convergence there. The 100 ps cap took
261 s at tt against 336 s for 50 ps in the CI run on 763dab1, on differently loaded machines, but
it moves a code at tt, so CI keeps 50 ps. The ripple bench, which is the same converter, keeps it
too.
