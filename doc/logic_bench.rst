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
bench in Icarus, with its build files under ``build/logic/``. It prints ``unknown_outputs`` and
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

The bench ends at cycle 15 of its 3,000th conversion and prints ``failures = N`` once, after a short
summary.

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

The figures are from ``signoff sim signoff/cinsar.toml logic --corner tt`` on commit 7488c48, on
one core.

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
failures                                       0
unknown_outputs (reset test)                   0
CPU time of the bench                          21.9 s
=============================================  =======

Planted fault
-------------

``tests/faults/logic_dac_cycle.patch`` indexes the DAC bit of each decision from ``next_cycle``
instead of ``cycle``. Every decision then switches the capacitor one below its own, the MSB
capacitor never moves and the decision of cycle 12 falls outside ``dac_p`` and ``dac_n``. The
[[fault]] entry ``logic`` in ``signoff/cinsar.toml`` applies it to a copy, rebuilds with
``make rtl`` and expects the row logic_bench to fail. On a copy of commit 7488c48 with the patch
applied, the same command gave ``failures = 2483``, all of them mismatched codes.

Three other slips were applied to ``rtl/cinsar_logic.sv`` in a copy of commit 7488c48 to see how
the bench reacts. They are not kept in the project.

=================================================================  ==========================
Change                                                             failures
=================================================================  ==========================
TrimLoad set to cycle 3, so the code comes from one edge later     2,564 (mismatched)
DVALID set at every cycle 15, without ``primed``                   9 (8 extra, pulse count)
The decision of cycle 12 does not switch dac_p[0] and dac_n[0]     1,197 (mismatched)
=================================================================  ==========================
