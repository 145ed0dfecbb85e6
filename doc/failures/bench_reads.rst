Bench readings that were wrong
==============================

The convert bench first read each input at the sample point where sample fell. At ff_hot the
switch's turn-off kicks the source side of the 100 ohm resistor by up to 4%, so the inputs read
-1.0386 V instead of -1.08 V and the best-fit line gave 2.02 LSB. The decoder now takes the point
before the edge (cinsar/measure.py, read_conversions, with a test that plants a kick at the edge),
and the same waveforms give 0.46 LSB.

The trim bench first made each search decision in the trial right after a trim write. The enable
rail had not settled after the groups switched, so a sample could read 1 at a code whose settled
trip was +0.77 mV, and residuals above zero appeared where the search allows none. The bench now
runs run_trim as a tester does, discarding the first decision after each write, and the largest
residual above zero fell to 0.36 mV, which is within the bench's numerical error (see
trim_carry_error.rst).
