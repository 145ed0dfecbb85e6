Logic bench around the model
============================

The controller (``rtl/cinsar_logic.sv``) is checked inside the real-number model
(``model/cinsar_model.sv``), which replaces the sampling switches, both capacitor arrays and the
comparator by their equations and runs the RTL as it is. ``benches/logic_check.sv`` drives the model
at 80 MHz with its noise switched off and holds every DOUT to the model's own ``ideal_code`` for the
input, trim code and supply of that conversion. The reference uses the same parameters as the
simulated conversion, so a correct controller gives exactly zero failures, and a slip in the cycle
sequence, the DAC switching, the trim load or DVALID shows up as a count.

``benches/logic.py`` compiles and runs the reset test (``benches/logic_reset.sv``) and then this
bench in Icarus, with its build files under ``build/logic/``. The reset test drives the bare
controller through a reset with TRACK low and 64 clocks of random cmp, then through a second reset
with TRACK high and cmp unknown until the comparator's first strobe after it, for ten conversions,
which covers the search. Every output bit must be 0 or 1 at each check. It prints ``unknown_outputs`` and
``failures``, which signoff holds to the rows logic_reset and logic_bench. It exits non-zero when
either bench fails to compile or run, or prints no result. To run it alone::

   python3 benches/logic.py

Stimulus
--------

Every conversion gets one differential input, chosen at the rising edge into its cycle 0 and held
until the next conversion starts. The input common mode is drawn between 0.5 and 0.7 V and the
supply (``vdd``) between 1.62 and 1.98 V, both anew for each conversion.

=====================  =====  ==================================================================
Input                  Share  Applied
=====================  =====  ==================================================================
Random                 45%    uniform between -1.15 and +1.15 V differential
Zero                   5%     both inputs at the common mode
Full-scale end         10%    1 uV below or above the transition into code 1 or into code 1023
Beyond full scale      10%    from 1 mV past either of those transitions out to 1.3 V, so codes 0
                              and 1023 must come out
Beside a threshold     30%    1 uV below or above the transition into one code, half of them
                              major carries (an odd multiple of a power of two), the rest any code
=====================  =====  ==================================================================

The transitions are found by bisection on ``ideal_code`` (32 steps over ±1.6 V, well under a
nanovolt) at the conversion's own common mode, trim code and supply. One trim step is 1.19 mV,
about half an LSB, so a conversion that used the wrong trim code, or a DAC bit switched in the wrong
cycle, lands on the other side of these thresholds.

Trim and reset
--------------

TRIM gets a new random value in every clock cycle, written at a random point at least 500 ps clear
of the rising edge. The controller passes TRIM through two synchroniser flops and loads the code at
the edge into cycle 2, so the code in force for a conversion is the TRIM present at the rising edge
into its cycle 0. We keep our own cycle count in the bench, parked in cycle 15 under reset as the
RTL is, and read TRIM at that edge. For example, a TRIM of -5 written in cycle 15 is the code of the
conversion that starts at the next edge, while a value written in cycle 0 misses the conversion
that has just started and is used by the next one.

Nine resets are applied. One is at start-up and eight are asserted asynchronously at a random cycle
(0 to 14) and a random point within it, in conversions spread over the run. Each is held over two
to four rising edges and released at a random point of a cycle. The fifth lands in the first
conversion after the fourth, which could not have reported yet. After every release DVALID must
stay low through the first full conversion and come high in cycle 15 of the second.

Checks
------

The outputs are checked at every falling edge of CLK, half a cycle after the registers move. Every
event in the table counts as one failure, and the first 20 are printed with the conversion's input,
trim code and supply.

=====================  ==========================================================================
Counted as             Check
=====================  ==========================================================================
unknown                DOUT, DVALID and the controller's outputs inside the model (sample,
                       cmp_clk, cmp, dac_p, dac_n, trim_p, trim_n) are all 0 or 1
missing                DVALID is high in cycle 15 of every conversion from the second after reset
extra                  DVALID is low in every other cycle, under reset and in the first
                       conversion after it
mismatched             DOUT equals ``ideal_code`` while DVALID is high
unsaturated reference  An input beyond full scale has a reference code of 0 or 1023
failure                The rising edges of DVALID equal the pulses due, at the end of the run
=====================  ==========================================================================

The TRACK-low run ends at cycle 15 of its 3,000th conversion and prints its summary. The tracking
run below follows, and the bench then prints ``failures = N`` once for both.

Tracking run
------------

TRACK held low through the run above keeps the TRIM pins' code, so the offset loop is exercised in a
second run. Its conversions take a random differential input (uniform between -1.15 and +1.15 V) at
a common mode of 0.6 V and a supply of 1.8 V, so that the comparator's zero stays put. TRIM is no
longer written at random. The reference code of each conversion is ``ideal_code`` with the code in
force read from TRIM_OUT after the cycle-2 load, so every DOUT also checks that the conversion used
that code.

The bench sets the model offset by moving every offset point by the same amount. We call the model
offset the trip point at TRIM 0, 0.6 V and 1.8 V. The model's trim is one mean step (``trim_step``,
1.19 mV), so the comparator's zero lies at the code -offset / 1.19 mV, and the best code is that
value rounded. The loop must settle on one of the two codes either side of the zero, which is within
one code of the best code.

=====================================  ==================================================================
Case                                   Applied and required
=====================================  ==================================================================
Acquisition at -20, 0 and +20 mV       reset with TRACK high and TRIM 0; DVALID low in conversions 0 to
                                       6 and first high at conversion 7; TRIM_OUT within one code of the
                                       best code from conversion 7 on, for 64 more conversions
Acquisition at +40 and -40 mV          the zero lies beyond the range; TRIM_OUT at -32 or +31 from
                                       conversion 7 on, for 2,000 more conversions
Leaving each rail                      the offset then moves back inside the range (+35 and -34 mV, zero
                                       at -29.41 and +28.57); the loop leaves the rail and settles
Raised at the best code +8             reset with TRACK low and TRIM at best+8 (+20 mV, TRIM -9), TRACK
                                       raised after conversion 1; after two steps TRACK is low for
                                       three conversions from the seventh after the last step, when
                                       three votes are counted, with TRIM set to TRIM_OUT
Offset step                            +20 to -5 mV while tracking, 20 codes up
Raised at the best code -8             as above at -20 mV, TRIM 9, without the pause
TRACK falling during acquisition       reset with TRACK high at -20 mV and TRIM 12, TRACK taken low at
                                       conversion 3; TRIM_OUT 12 and DVALID high from conversion 3 on,
                                       the search dropped; TRACK raised again after conversion 12
=====================================  ==================================================================

Each reset of this run releases rst_n half a cycle before the first edge and sets TRACK at the same
moment, the latest TRACK can arrive for a search. Each offset change is made at the falling edge of
cycle 0, before the conversion's first decision.

Where the loop walks, every change of TRIM_OUT must be one code toward the zero and come 7 to 9
conversions after the previous change, or after the conversion that first saw TRACK or the new
offset (four votes on one side, one every other conversion). The walk must end within one code of
the best code, with no change for 24 conversions, inside 9 conversions a code plus 24.

These checks run in both runs, at every falling edge of CLK:

=====================  ==========================================================================
Counted as             Check
=====================  ==========================================================================
TRIM_OUT               TRIM_OUT changes only at the cycle-2 load, and with TRACK low it equals the
                       TRIM in force
drivers                trim_p carries TRIM_OUT in cycles 0 to 13, and in 14 and 15 too with TRACK
                       low; trim_n is its complement
probe                  with TRACK high after the search, trim_p in cycles 14 and 15 is TRIM_OUT+1
                       or TRIM_OUT-1 (the code itself at a rail), and the side alternates from one
                       conversion to the next
loop                   the cases and walks above
=====================  ==========================================================================

DVALID follows the same rule as above, except that after a reset with TRACK high it is due only
from conversion 7, or from the first conversion that takes TRACK low if that comes first.

Model parameters
----------------

Every parameter is given as a plusarg from ``benches/logic.py`` (none comes from ``+nominal``),
with ``+noiseless`` and ``+seed=5``. They are fixed and chosen away from an ideal converter.

==================================================  ==============================
Parameter                                           Value
==================================================  ==============================
vref, vcm                                           1.2 V, 0.6 V
Switch gain, HD2 and HD3 terms                      0.985, 0.004, -0.03
Offset at a common mode of 0, 0.15, 0.3 and 0.6 V   3.1, 2.2, 1.0 and -0.6 mV
Trim step, trim_ref                                 1.19 mV, 1
Supply slope around 1.8 V                           1.5 mV/V
Parasitic top-plate capacitance, p and n            0.31 pF and 0.29 pF
Decision time                                       2.3 ns
==================================================  ==============================

Each bit k of an array is 2^k units of 9.2 fF, and the unswitched unit is one unit, each with its
own relative error:

=====  =======  =======
Bit    p        n
=====  =======  =======
0      +1.2%    -1.0%
1      -0.8%    +0.7%
2      +0.6%    -0.5%
3      -0.4%    +0.4%
4      +0.3%    -0.3%
5      -0.25%   +0.2%
6      +0.2%    -0.18%
7      -0.15%   +0.12%
8      +0.1%    -0.08%
Unit   +2.0%    -1.5%
=====  =======  =======

Results
-------

The figures are from ``signoff sim signoff/cinsar.toml logic --corner tt`` on commit 172ad71, on
one core, with the model (noiseless).

=============================================  =======
Figure                                         Value
=============================================  =======
Conversions                                    3,000
Codes checked                                  2,984
Conversions cut by reset                       8
Conversions without DVALID after reset         8
Random inputs                                  1,381
Zero inputs                                    148
Full-scale ends                                307
Beyond full scale                              293
Beside a threshold (codes differ either side)  871 (871)
Codes 0 and 1023 checked                       222 and 224
Trim codes in force                            64 of 64
Tracking run conversions (codes checked)        4,742 (4,693)
failures                                       0
unknown_outputs (reset test)                   0
CPU time of the bench                          50.3 s
=============================================  =======

With TRACK high:

=========  ===============  =========  ======  =====================  ===============
Offset     Zero (code)      Best code  Search  Final TRIM_OUT         Conversions to
                                                                      lock after the
                                                                      search
=========  ===============  =========  ======  =====================  ===============
-40 mV     +33.61           beyond     +31     +31 for 2,000          0
-20 mV     +16.81           +17        +16     +16                    0
0 mV       0.00             0          -1      0                      0
+20 mV     -16.81           -17        -17     -17                    0
+40 mV     -33.61           beyond     -32     -32 for 2,000          0
=========  ===============  =========  ======  =====================  ===============

The first DVALID came at conversion 7 after each of these resets. At 0 mV the zero falls on a code,
so the shorted decisions at code 0 go either way with the small common-mode change from one input to
the next, and TRIM_OUT moved between -1 and 0.

=============================  =======  =====  ==========  =====  ==========================
Walk                           From     To     Best code   Steps  Conversions a step
=============================  =======  =====  ==========  =====  ==========================
Leaving -32 (+35 mV)           -32      -30    -29         2      8
Leaving +31 (-34 mV)           +31      +29    +29         2      7 to 8
Raised at best+8 (+20 mV)      -9       -16    -17         7      7 to 8
Offset step +20 to -5 mV       -16      +4     +4          20     8
Raised at best-8 (-20 mV)      +9       +16    +17         7      7 to 8
Raised after the fall (-20)    +12      +16    +17         4      7 to 8
=============================  =======  =====  ==========  =====  ==========================

With TRACK taken low at conversion 3 of the search, TRIM_OUT was 12 from conversion 3 on (the search
would have given 16) and the first DVALID came at conversion 3. The step after the pause came 7 to 8
conversions after TRACK was taken high again, so the three votes counted before the pause were
dropped.

The tracking run has no noisy case, and it uses the model's single trim step, not a measured trim
transfer.

Planted fault
-------------

``tests/faults/logic_dac_cycle.patch`` indexes the DAC bit of each decision from ``next_cycle``
instead of ``cycle``. Its hunk was made again on commit 172ad71, where the DAC block also returns the
arrays to reset at cycle 14. Every decision then switches the capacitor one below its own, the MSB
capacitor never moves and the decision of cycle 12 falls outside ``dac_p`` and ``dac_n``. The
[[fault]] entry ``logic`` in ``signoff/cinsar.toml`` applies it to a copy, rebuilds with
``make rtl`` and expects the row logic_bench to fail. On a copy of commit 7488c48 with the patch
applied, the same command gave ``failures = 2483``, all of them mismatched codes. On a copy of
commit 172ad71, ``python3 benches/logic.py`` gave ``failures = 7168`` (2,482 mismatched codes in the
TRACK-low run, 4,686 in the tracking run).

``tests/faults/track_direction.patch`` swaps the loop's direction. Four up votes move the code in
force down and four down votes move it up, so a code two or more codes from the zero walks away from
it to a rail. The [[fault]] entry ``track_direction`` applies it to a copy, rebuilds with ``make
rtl`` and expects the row logic_bench to fail. On a copy of commit 172ad71, ``python3
benches/logic.py`` gave ``failures = 4040``, all of them loop failures: both rail holds and all six
walks, and the acquisition at 0 mV, whose code drifted to -6.

Five other slips of the loop were applied to a copy of the same commit and run the same way. They are
not kept in the project.

===================================================================  =================================
Change                                                               failures
===================================================================  =================================
Counts kept while TRACK is low                                       1 (a step 1 conversion after
                                                                     TRACK rose again)
Counts cleared at every load while the code is at a rail             2 (neither rail left)
Search keeps running and wins at conversion 7 when TRACK falls       29 (22 TRIM_OUT, 4 missing
                                                                     DVALID, 2 loop, pulse count)
Up step never fires                                                  4 (loop, the four upward walks)
TRIM_OUT taken from the drivers                                      12,732 (TRIM_OUT and probes)
===================================================================  =================================

Three other slips were applied to ``rtl/cinsar_logic.sv`` in a copy of commit 7488c48 to see how
the bench reacts. They are not kept in the project.

=================================================================  ==========================
Change                                                             failures
=================================================================  ==========================
TrimLoad set to cycle 3, so the code comes from one edge later     2,564 (mismatched)
DVALID set at every cycle 15, without ``primed``                   9 (8 extra, pulse count)
The decision of cycle 12 does not switch dac_p[0] and dac_n[0]     1,197 (mismatched)
=================================================================  ==========================
