Late decisions that miss the trip point
=======================================

What was seen
-------------

The convert bench's first runs with the real-number model beside it gave a largest code difference
of 2 LSB at tt and 3 LSB at ff_hot, against the specification's 1 LSB, and 1 LSB at ss_cold
(signoff sim convert, extracted comparator, schematic arrays). To find where the two part, the tt
and ff_hot decks were run again outside signoff with the top plates saved, and the differential
top-plate voltage was read 0.1 ns before every comparator clock of the eight conversions.

Held values and bit steps agree with the model to within 1 mV. The MSB step at ff_hot, for
example, is 555.9 to 557.4 mV on the transistors and 556.1 mV in the model. What differs are the
late decisions. At ff_hot a +1.08 V input reaches bit 1 with +4.69 mV on the top plates and the
comparator returns 0, and a -1.08 V input reaches bit 0 with -2.57 mV and gets a 1. The trim
trials put the trip point at +0.684 mV there. Over the eight conversions at ff_hot, nine of the 80
decisions went against top plates 0.20 to 4.00 mV beyond that trip point, all among the last five
of their conversion (make kick on commit 8415440). At tt six went the wrong way, 0.30 to 1.91 mV
beyond +0.762 mV.

Cause
-----

The comparator's own clock edge kicks both top plates, and the two arrays hold that kick
unequally. When cmp_clk rises, the tail rises by about 0.59 V within 0.2 ns at ff_hot and lifts
both top plates through the input pair by 13 to 17 mV at 0.1 ns. Each top plate passes the step on
to its bottom plates, which the DAC drivers hold. Late in a conversion near full scale, one array
has nearly every bottom plate at VREF through the drivers' lvt pull-ups, whose gates get only VREF
of drive, and the other has them at ground through NMOS pull-downs whose gates sit at the full
supply. The grounded plates are back within 0.2 ns. The plates at VREF still sit 12 to 16 mV high
at 0.2 ns, and the falling halves 2.5 to 2.8 mV high at 0.5 ns, where the rising halves with their
twice as wide pull-ups have settled. So the top plate on the VREF side stays high for longer, and the comparator
integrates a differential input of the opposite sign to the converted one, whose size grows with
the input.

The VREF pin moves by 1.4 mV at most, and the gates of the pull-ups that hold the plates by 5.8 mV
at most, back by 0.5 ns, so the drop lies across the pull-up channels. vload and vbias move alike
at both ends of the range. The trim trials decide with both arrays in their reset state, which is
the same on both sides, so the trials see no such difference. Every wrong-way decision at both
corners went the way the kick pushed. The largest miss at ff_hot, 4.00 mV at bit 1 of the +1.08 V
conversion, compares with a kick of -3.83 mV averaged over the integration window there. The first
five decisions of a conversion see kicks of up to 7.1 mV at 0.3 ns, and none of them went the
wrong way.

All figures below come from make kick on commit 8415440 (extracted comparator, schematic arrays,
no mismatch). The kick is the change of top_p - top_n from 0.1 ns before the comparator edge, and
the window runs from the edge until x and y are 10% of VDDA apart (0.9 to 1.4 ns on the last five
decisions). The plate rises are those after the last edge of the -1.08 V conversion, and the
+1.08 V conversion gives the same with the arrays swapped.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot
     - tt
   * - Trip point of the trim trials at TRIM = 0 (mV)
     - +0.684
     - +0.762
   * - Decisions against the top plates, of 80
     - 9
     - 6
   * - Their top plates beyond the trip point (mV)
     - 0.20 to 4.00
     - 0.30 to 1.91
   * - Kick at 0.3 ns, last five decisions at ±1.08 V (mV)
     - 2.48 to 3.26
     - 4.41 to 4.96
   * - Kick over the window, last five decisions at ±1.08 / ±0.77 / ±0.46 / ±0.15 V (mV)
     - 3.06 to 3.91 / 2.54 to 2.77 / 1.14 to 1.71 / 0.03 to 0.47
     - 2.28 to 3.02 / 1.90 to 2.08 / 0.84 to 1.27 / 0.04 to 0.37
   * - Falling halves at VREF, bits 8 to 5, at 0.1 / 0.2 / 0.5 ns (mV)
     - +16.0 / +15.5 to +15.8 / +2.5 to +2.8
     - -1.4 / +24.2 to +24.3 / +2.4 to +2.7
   * - Rising halves at VREF, bits 8 to 5, at 0.1 / 0.2 / 0.5 ns (mV)
     - +15.7 / +11.9 to +12.4 / -0.1 to +0.2
     - -1.3 / +22.7 to +22.8 / +0.5 to +0.7
   * - Plates at ground, bits 8 to 5, at 0.1 / 0.2 / 0.5 ns (mV)
     - +12.2 to +12.4 / -1.6 to -0.5 / +0.2 to +0.5
     - -0.6 to -0.5 / +8.2 to +9.0 / +0.2 to +0.5
   * - VREF pin at 0.1 / 0.2 / 0.5 ns (mV)
     - +1.3 / +0.9 / +0.1
     - -0.1 / +1.4 / +0.1

At tt the tail rises later, and the plates at VREF rise further (24 mV at 0.2 ns), so the kick at
0.3 ns is larger than at ff_hot. Averaged over the longer window it is smaller, which fits the
fewer and smaller misses there.

What was done
-------------

The model first took its sampling gain from the held values of the array-step run (tt 2 LSB, ff_hot
3 LSB). A cubic term of the held value, fitted to three sampled levels, brought ff_hot to 2 LSB,
because charge injection compresses the held value by 0.2% at full scale. Neither touches the late
decisions, which had to be mended in the circuit.

A trim trial with the DAC controls set gives the fault at its worst. With every bottom plate of one
array at VREF and every one of the other at ground, set before sampling, the trip point at ff_hot
sat -8.11 mV (p array at VREF) and +8.13 mV (n array at VREF) from the trials' own state
(benches/array_kick.py on 7e1ea68's arrays, extracted comparator). That bench is now a row at every
corner with a limit of ±0.3 mV (kick_p_vref, kick_n_vref). Three attempts were run on it:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Before: falling pull-up 8 um, rising 16 um, NMOS 4 um (bit 8)
     - -4.04 / +4.04
     - -2.11 / +2.11
     - -2.89 / +2.87
     - -8.11 / +8.13
   * - 1. Both halves' pull-ups 24 um, NMOS 2.75 um (1/8.7)
     - -0.27 / +0.29
     - -0.20 / +0.16
     -
     - -0.70 / +0.70
   * - 2. As 1, with 3 x 300/4 um of MOS decoupling on VREF in each array
     - -0.08 / +0.10
     - -0.12 / +0.10
     - +0.39 / -0.41
     - -0.12 / +0.14
   * - 3. As 2, drivers twice as wide: pull-ups 48 um, NMOS 5.65 um (1/8.5)
     - -0.14 / +0.14
     - -0.14 / +0.10
     - +0.08 / -0.10
     - +0.12 / -0.12

Figures are the trip-point moves in mV with the p array and then the n array at VREF (array_kick,
extracted comparator, schematic arrays, no mismatch). Runs of attempts 1 and 2 were made outside
signoff with the same bench on netlists typed from each attempt. The row before was run again at all
four corners with ``signoff sim signoff/cinsar.toml array_kick`` on a checkout of 9693e0c whose
cells/cdac.spice was 7e1ea68's, and gave the figures in the table to the last digit shown. Attempt 3
is the one taken (signoff sim array_kick on 7b95e67).

The first attempt shows the main path. The lvt pull-up at VSG = VREF passes 7.4 (ss_hot) to 9.9
(ss_cold) times less current per um than the NMOS at VGS = VDD, so the old pull-ups were four to
eight times softer than the pull-downs. With equal drivers the rest came from the reference. At
ff_hot the VREF-held plates returned the kick through VREF, which moved 4.2 mV at 0.3 ns behind the
bench's 10 ohm, while the grounded plates returned it to an ideal ground. An ideal 100 pF on VREF
took that attempt to -0.02 mV, 20 pF to -0.31 mV. The MOS decoupling of the second attempt does the
same inside the macro, and the wider drivers of the third halve what the drivers' spread over the
corners still leaves.

make kick on 217076f (attempt 3) found no decision against the top plates in the eight conversions
at ff_hot or at tt. On the last five decisions of each conversion the kick is within 0.59 mV at 0.3
ns and 0.44 mV over the window at ff_hot (0.46 and 0.40 mV at tt). After the last edge of the
-1.08 V conversion at ff_hot the plates at VREF rise by 8.5 mV and those at ground by 9.8 mV at 0.1
ns, and both are back within 2 mV by 0.2 ns and within 0.5 mV by 0.5 ns. The transistors' codes are
now symmetric about mid-scale (24 and 998 at ±1.08 V at tt and ff_hot, 28 and 994 at ss_cold and
ss_hot), and model_agreement is met at every corner (signoff sim convert on 7b95e67: largest
difference 1, 1, 0 and 1 LSB at tt, ss_cold, ss_hot and ff_hot).

The match is not independent of supply, since the pull-down's gate swings to VDD and the pull-up's
only to VREF. At the crossings the same bench gives -0.59 mV at ff, -40 C, 1.98 V, -0.35 and -0.37
mV at ss and tt there, and +0.27 mV at ff, 85 C, 1.62 V. Driving both gates from VREF took the
supply out of the match but not out of the kick, which grows with the supply (ff_hot +0.25 mV, ff,
-40 C, 1.98 V -0.51 mV), so it was not taken. The crossings stand in signoff/pending as
kick_crossings.
