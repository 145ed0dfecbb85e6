Trim transfer at every code
===========================

The production search leaves a residual of up to one local step, so what matters is the largest
step of a sample's transfer near its final code, mismatch included. ``make trim-transfer`` runs
records/trim_transfer.py, which bisects the trip point at each of the 64 trim codes (to 0.05 mV, in
one ngspice for each sample, with the trim trials of the trim benches) for eight samples at ff_hot
and ss_hot: the three samples that ended outside the limit in the last CI run of the first cut
(ff_hot 35, ss_hot 28 and 19), three that passed (ff_hot 1 and 2, ss_hot 1), and each corner
without mismatch. Each step is then split into its nominal part and its error, and the errors of
each carry are pooled into an estimate of the unit's relative sigma in the operating regime.
plots/transfer.py draws one sample's transfer and step errors.

Two runs are recorded, each of the same eight samples:

- Before: the first cut (units 0.42/0.15 on the enable rail ven, schematic, trials of one clock of
  sampling and two decisions, reltol 1e-4 and trtol 1), commit e5c5109 with the transfer scripts
  as committed later.
- After: the redesigned trim as built (units 0.42/0.25 driven from vtrim, corner load 22/2), with
  the comparator as Magic extracted it, the trials of the CI run (one decision, KLU), commit
  d47116e, whose design files are those of the clean-clone CI run on 6073ff3.

Each sample took 815 to 1,076 CPU seconds (about 650 trials), two samples at a time.

Transfers
---------

Steps and errors in mV. The worst error is the step error of largest size and the code below which
it lies; the code and residual are those that a noiseless search keeps on this transfer.

Before:

=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========
Corner   Sample  In CI    Mean step  Min step  Max step  Worst error  At    Code   Residual
=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========
ff_hot   35      failed   1.312      -0.109    3.123     +1.811       -1    -1     -2.903
ff_hot   1       passed   1.301      -0.150    1.922     -1.452       15    8      -0.347
ff_hot   2       passed   1.327      0.266     1.641     -1.061       -1    -11    -0.079
ss_hot   28      failed   1.018      0.609     2.016     +0.998       -25   -8     -0.673
ss_hot   19      failed   1.016      0.797     1.734     +0.719       -1    -8     -0.321
ss_hot   1       passed   1.019      -0.092    1.484     -1.111       15    3      -0.229
ff_hot   none    nominal  1.311      1.297     1.359     +0.049       28    -1     -0.644
ss_hot   none    nominal  1.029      0.891     1.141     -0.138       -16   -1     -0.507
=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========

After:

=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========
Corner   Sample  In CI    Mean step  Min step  Max step  Worst error  At    Code   Residual
=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========
ff_hot   35      failed   1.042      1.016     1.141     +0.099       -25   -6     -0.647
ff_hot   1       passed   1.052      1.016     1.141     +0.088       -17   -2     -0.378
ff_hot   2       passed   1.062      1.016     1.141     +0.078       -25   -9     -0.989
ss_hot   28      failed   0.976      0.922     1.172     +0.195       -1    -7     -0.421
ss_hot   19      failed   0.999      0.953     1.141     +0.141       -17   -2     -0.604
ss_hot   1       passed   0.997      0.953     1.172     +0.175       -17   -3     -0.888
ff_hot   none    nominal  1.065      1.016     1.141     +0.076       -9    -1     -0.403
ss_hot   none    nominal  1.004      0.953     1.141     +0.137       -17   -1     -0.392
=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========

On the split arrays (``make trim-transfer`` on commit 763dab1's design, extracted comparator, the
trials' settings of that commit with trtol = 1, 1,131 to 1,189 CPU seconds a sample, three at a time):

=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========
Corner   Sample  In CI    Mean step  Min step  Max step  Worst error  At    Code   Residual
=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========
ff_hot   35      failed   1.069      1.016     1.172     +0.103       -17   -4     -0.911
ff_hot   1       passed   1.050      1.016     1.141     +0.091       7     4      -1.026
ff_hot   2       passed   1.029      0.984     1.109     +0.080       -9    1      -0.069
ss_hot   28      failed   1.007      0.953     1.047     -0.054       -26   3      -0.058
ss_hot   19      failed   0.990      0.953     1.141     +0.150       -17   0      -0.253
ss_hot   1       passed   0.990      0.922     1.141     +0.151       -17   3      -1.011
ff_hot   none    nominal  1.056      1.016     1.141     +0.084       -9    -1     -0.409
ss_hot   none    nominal  0.999      0.953     1.109     +0.111       -17   -1     -0.401
=======  ======  =======  =========  ========  ========  ===========  ====  =====  ========

The split arrays change the codes that the samples keep, since a sample's draws are not those of
the earlier netlist, but not the steps: the largest is again
1.172 mV, the smallest 0.922 mV, and no step error exceeds 0.16 mV.

The before run reproduces the first cut's failure: ff_hot sample 35 keeps code -1 with a residual
of -2.903 mV (-2.93 mV in that CI run), because the major carry at code -1 steps by 3.12 mV. Two
samples even have a step below zero, a transfer that is not monotonic. After the redesign the
largest step over all eight transfers is 1.172 mV, within the 1.2 mV aimed at, the smallest is
0.922 mV, and no step error exceeds 0.2 mV.

The steps are read on the bisection's grid of 0.031 mV, so differences of one grid step between
steps are the bench's resolution.

Unit mismatch in the operating regime
-------------------------------------

A step at a carry of group k switches 2(2^(k+1) - 1) units. If the units' errors are independent,
the step error's rms over the unit charge (half the mean step) divided by the square root of that
count estimates the unit's relative sigma. Pooled over the three mismatch samples at each corner,
against the mean step (``python3 records/trim_transfer.py --report`` prints these and the same
figures against the nominal transfer's own step pattern):

==========  ===========  ==========  =========  =========  ============
Carry       Units        Steps       Before     After      Split arrays
==========  ===========  ==========  =========  =========  ============
ff_hot, 0   2            96          5.3%       2.6%       2.7%
ff_hot, 1   6            48          8.3%       1.2%       1.3%
ff_hot, 2   14           24          10.5%      1.0%       0.9%
ff_hot, 3   30           12          8.3%       2.2%       2.6%
ff_hot, 4   62           6           23.3%      1.7%       1.9%
ff_hot, 5   126          3           17.1%      0.5%       0.2%
ff_hot      all                      14.4%      1.6%       1.8%
ss_hot, 0   2            96          13.5%      2.8%       3.0%
ss_hot, 3   30           12          17.8%      3.3%       1.2%
ss_hot, 4   62           6           15.4%      2.8%       2.5%
ss_hot, 5   126          3           9.0%       2.1%       1.4%
ss_hot      all                      13.0%      2.4%       2.0%
==========  ===========  ==========  =========  =========  ============

Before the redesign the unit's effective charge spread by 13 to 14%, far more than its gate area
explains, because an enabled unit lost its channel part-way through integration and took its
charge from its own threshold (the trim redesign note). Held in strong inversion, the units spread
by 1.6% (ff_hot) and 2.4% (ss_hot) on this estimate, and by 1.2% and 1.9% against the nominal
step pattern. At carry 0 the error is mostly the bisection's
grid: one grid step on a difference of two trips is 0.013 mV rms, against 0.019 mV measured. At
ss_hot the larger carries carry a systematic part that the nominal transfer shares (its step at
code -17 is 1.141 mV against a mean of 1.004 mV). That part comes from the design, not from
mismatch, and the largest steps above include it.

Plots
-----

doc/img/trim_transfer_before.png and doc/img/trim_transfer_after.png show ff_hot sample 35, the
worst sample before the redesign, from the two runs above: trip point against code (the red square
is the code that the search keeps) and each step's error. They were written by
``python3 plots/transfer.py IMAGE --sample ff_hot:35``, the before image with ``--data``
pointing at the first run's transfer.json. After the redesign the largest step error is on ss_hot
sample 28 (+0.195 mV at code -1).

The images were not drawn again from the run on the split arrays, whose ff_hot sample 35 has its
largest error at code -17 (+0.103 mV).

Not run: transfers at ss_cold, tt or the crossings, and more than three mismatch samples a corner.
