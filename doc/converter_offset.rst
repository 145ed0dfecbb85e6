Converter offset after trim
===========================

The trim bench finds its code and residual on comparator trials, which sample the input in one clock
and decide in the next. The converter takes its MSB decision after a twelve-clock hold, inside the
real 16-cycle sequence with the logic, the array drivers and the conversion before it. This record
measures, for each mismatch sample, the converter's own zero-input transition with the code that
the production search kept, and compares it with the trim bench's residual for the same draw. A
difference of more than 0.3 mV is a finding.

How it runs
-----------

``make converter-offset`` runs the command bench converter_offset of records/converter_offset.toml
(which includes signoff/cinsar.toml) with ``signoff sim`` for eight samples at tt and eight at
ff_hot, three at a time, into build/converter_offset. Each sample runs two steps:

1. The trim search and residual, through ``trim_and_residual`` of the trim bench on its own trials,
   in a process of its own. This gives the kept code and the residual offset, bisected to 0.05 mV
   as the trim bench does it.
2. The whole converter, through the ``Conversions`` class that the trim-shift record shares (same deck,
   200 ps step cap, reltol 1e-4, trtol 1), with the kept code on TRIM. One conversion is discarded
   after the write, and the input at which DOUT[9] turns to 1 at DVALID (the 511/512 transition) is
   bisected to 0.05 mV. The bisection starts from ±5 mV around the residual, because the trials are
   known to remember large inputs (Trim trials that remember large inputs, in doc/failures), and
   falls back to ±0.2 V only when the transition lies outside. The bench prints wide_bracket = 1
   when that happens.

Each run prints the code, residual_mv, transition_mv, difference_mv (transition less residual),
wide_bracket and its CPU time. records/converter_offset_table.py then reads every run's log, prints
the table below and the worst absolute difference of each corner, and fails when a run or a figure
is missing. Both trip points are bisected to within ±0.025 mV, so a difference is known to
±0.05 mV, and the differences come in steps of about 0.04 mV.

Note that DOUT[9] carries only the first decision of a conversion. The record sees the later
decisions only through what a conversion leaves behind for the MSB decision of the next one.

The same draw in both steps
---------------------------

signoff writes the sample's seed into $SIGNOFF_HEADER (``.option seed=N`` for sample N), and the
kit draws each device's mismatch when ngspice flattens the deck, in deck order. The same seed
therefore gives the converter other draws than the trials, because the trials' deck places three
kit cells (two buf_2 and an and2_2) ahead of its DUT. With the converter deck as the trim-shift
bench builds it, 1487 of the 1879 shared devices drew other values at ff_hot sample 1 (one input
device's delvto was 92.6 mV in the trials and 111.9 mV in the converter). That comparison was a
scratch run outside the project, on the header and netlist that records/sample_run.py writes.

The bench places the same cells, idle on a supply of their own, ahead of the converter, so that the
draws run in step. It reads them from the trials' deck, so that they follow any cell added there. It then checks this on every run. It compares ngspice's expanded
listing of both decks, element by element, over the switches, both arrays, the tail bias, the
comparator and the latch (MOSFET delvto, MIM capacitor values and the poly resistors' model
cards), and stops when any of them differs. Both decks name these blocks alike, since the trials'
deck holds them in a subcircuit instance Xdut (benches/trial_dut.spice), as the converter's deck
holds its top level. In the run below all 1879 shared devices agreed on every sample.

Sample k of this record is sample k of the trim bench in signoff/cinsar.toml, and so one of the
first eight samples of the trimmed_offset row. Its header is the trim bench's header, and its
netlist is the trim bench's netlist apart from the title comment. This was checked for ff_hot
samples 1 and 2 against ``signoff sim signoff/cinsar.toml trim --corner ff_hot --samples 2``,
which kept the same codes and residuals (-3 and -0.230 mV, 7 and -0.582 mV), on the netlists before
the fix of the kick. For the run after the fix, the sixteen codes and residuals were compared with
the trim bench's logs of the clean-clone CI run on 79c549e, and all sixteen agreed.

Results
-------

Run before the fix of the kick on late decisions: ``make converter-offset`` on commit b2b4d20, tt
and ff_hot, samples 1 to 8 of each. The comparator with its trim arrays is simulated from its
extraction (Magic, capacitance only), and the sampling switches, arrays, tail bias, latch and the
logic's buffers are schematics. No sample needed the wide bracket. The run took 91 minutes on three
cores and 232 CPU minutes, 11 to 16 CPU minutes a sample.

======  ======  ====  ==============  ===============  ===============
Corner  Sample  Code  Residual (mV)   Transition (mV)  Difference (mV)
======  ======  ====  ==============  ===============  ===============
tt      1       -4    -0.113          -0.133           -0.020
tt      2       4     -0.660          -0.680           -0.020
tt      3       0     -0.973          -1.031           -0.059
tt      4       -3    -1.129          -1.148           -0.020
tt      5       -8    -0.348          -0.406           -0.059
tt      6       -5    -0.504          -0.484           +0.020
tt      7       1     -0.309          -0.172           +0.137
tt      8       -6    -0.895          -0.875           +0.020
ff_hot  1       -3    -0.230          -0.250           -0.020
ff_hot  2       7     -0.582          -0.484           +0.098
ff_hot  3       3     -0.699          -0.719           -0.020
ff_hot  4       -6    -0.582          -0.641           -0.059
ff_hot  5       -10   -0.504          -0.563           -0.059
ff_hot  6       -8    -0.699          -0.680           +0.020
ff_hot  7       2     -0.855          -0.641           +0.215
ff_hot  8       -11   -0.230          -0.211           +0.020
======  ======  ====  ==============  ===============  ===============

The worst difference is +0.137 mV at tt (sample 7) and +0.215 mV at ff_hot (sample 7). None is
above 0.3 mV, so this run has no finding. Every transition lies inside the ±1.5 mV of the trimmed
offset row.

Run after the fix of the kick (array drivers matched and VREF decoupled in each array, one kit
buffer per DAC control in the trials): ``make converter-offset OFFSET_JOBS=8`` on commit 376f46c,
tt and ff_hot, samples 1 to 8 of each, with the same extraction and schematics as above. No sample
needed the wide bracket, and all 1887 shared devices drew the same values in both steps of every
sample. The run took 14 minutes on eight cores and 103 CPU minutes, 6.0 to 6.7 CPU minutes a
sample. The fix changed the deck's devices (1887 shared devices against 1879 before), so sample k here
is not the circuit and draw of sample k in the run before it, and the two tables compare as sets
of samples, not row by row.

======  ======  ====  ==============  ===============  ===============
Corner  Sample  Code  Residual (mV)   Transition (mV)  Difference (mV)
======  ======  ====  ==============  ===============  ===============
tt      1       3     -0.895          -0.914           -0.020
tt      2       0     -0.230          -0.328           -0.098
tt      3       3     -0.816          -0.758           +0.059
tt      4       -1    -0.152          -0.172           -0.020
tt      5       1     -0.816          -0.836           -0.020
tt      6       4     +0.004          -0.016           -0.020
tt      7       0     -0.738          -0.641           +0.098
tt      8       -1    -0.895          -0.875           +0.020
ff_hot  1       5     +0.004          -0.016           -0.020
ff_hot  2       1     -0.074          -0.211           -0.137
ff_hot  3       7     -0.191          -0.016           +0.176
ff_hot  4       0     -0.035          -0.055           -0.020
ff_hot  5       4     -1.012          -1.031           -0.020
ff_hot  6       1     -0.152          -0.172           -0.020
ff_hot  7       1     -0.426          -0.250           +0.176
ff_hot  8       -3    -0.660          -0.680           -0.020
======  ======  ====  ==============  ===============  ===============

The worst difference is -0.098 mV at tt (sample 2) and +0.176 mV at ff_hot (samples 3 and 7),
against +0.137 and +0.215 mV before the fix. None is above 0.3 mV, so this run has no finding
either, and every transition lies inside the ±1.5 mV of the trimmed offset row.

Run on the present trim trials: ``make converter-offset OFFSET_JOBS=3`` on commit 52738b6, tt and
ff_hot, samples 1 to 8 of each, with the same extraction and schematics as above. No netlist has
changed since 376f46c. The trim search's trials have since gone back to trtol 1 with a 1 ns step
cap (the trim benches' present settings), and the record's first step runs on them. No sample
needed the wide bracket, and all 1887 shared devices drew the same values in both steps of every
sample. The run took 33 minutes on three cores and 89 CPU minutes, 5.2 to 5.9 CPU minutes a
sample, on a machine shared with other runs.

======  ======  ====  ==============  ===============  ===============
Corner  Sample  Code  Residual (mV)   Transition (mV)  Difference (mV)
======  ======  ====  ==============  ===============  ===============
tt      1       3     -0.895          -0.914           -0.020
tt      2       0     -0.230          -0.328           -0.098
tt      3       3     -0.816          -0.758           +0.059
tt      4       -1    -0.152          -0.172           -0.020
tt      5       1     -0.777          -0.836           -0.059
tt      6       4     +0.004          -0.016           -0.020
tt      7       0     -0.738          -0.641           +0.098
tt      8       -1    -0.895          -0.875           +0.020
ff_hot  1       4     -1.012          -1.031           -0.020
ff_hot  2       1     -0.074          -0.211           -0.137
ff_hot  3       7     -0.191          -0.016           +0.176
ff_hot  4       0     -0.035          -0.055           -0.020
ff_hot  5       4     -1.012          -1.031           -0.020
ff_hot  6       1     -0.152          -0.172           -0.020
ff_hot  7       1     -0.426          -0.250           +0.176
ff_hot  8       -3    -0.660          -0.680           -0.020
======  ======  ====  ==============  ===============  ===============

Two rows differ from the run on 376f46c, both in the trim search's result. At tt sample 5 the
residual moved from -0.816 to -0.777 mV with the same code. At ff_hot sample 1 the search kept
code 4 instead of 5, and the residual went from +0.004 to -1.012 mV, one trim step lower, with the
transition following it to -1.031 mV. The worst difference is again -0.098 mV at tt (sample 2) and
+0.176 mV at ff_hot (samples 3 and 7). None is above 0.3 mV, so this run has no finding, and every
transition lies inside the ±1.5 mV of the trimmed offset row.
