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

The trim bench at tt hands the kept code and the residual to a fresh run at each supply point.
It first passed them as two arguments, and in the first clean-clone run of the extracted
comparator three of the 40 tt samples stopped with an argparse error: a residual such as
-3.5e-05 V, printed in exponent form, does not look like a negative number to argparse and was
read as an option. The three samples gave no trimmed offset and no supply shift. The two values
then traveled as one argument, ``--supply-point=CODE,CENTRE``, and a unit test round-tripped
negative exponent forms. The eight tt samples that were rerun
with the change gave shifts of 0.08 to 1.78 mV.

Since 03def07 the supply points run as new transients in the bench's own ngspice, so the hand-over
and its test are gone.
