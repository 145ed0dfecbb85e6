Trim that holds every sample
============================

The comparator trims its offset with binary groups of nfet_01v8 gate capacitors on the integration
nodes p and q. After the production search the residual is up to one local step, so every local
step near a sample's final code must stay under 1.5 mV with mismatch included, while the range must
reach 25 mV at the weakest corner. This note records how the trim was redesigned to do both, and
the attempts that led there. Every figure is from the schematic unless it says otherwise.

What the first cut got wrong
----------------------------

The first cut drove the enables from a rail (ven) two NMOS and one PMOS threshold above ground. An
enabled unit then lost its channel part-way through integration, earlier at the fast and hot
corners, which held the range within 1.54 over the corners. The price was that each unit's
capacitance followed its own threshold. We measured the charge that a single 0.42/0.15 unit takes
from 0 to 0.5 V over 40 mismatch draws (build/scratch, a unit alone on a ramp):

.. list-table::
   :header-rows: 1

   * - Corner, gate voltage
     - Mean capacitance (fF)
     - Relative sigma
   * - ff_hot, gate on ven (0.96 V)
     - 0.82
     - 3.5%
   * - ff_hot, gate at 1.2 V
     - 0.93
     - 1.6%
   * - ff_hot, gate at 1.6 V
     - 0.99
     - 0.25%
   * - ff_hot, gate on VDDA (1.98 V)
     - 1.00
     - 0.09%
   * - ss_cold, gate on VDDA (1.62 V), to 0.5 V
     - 1.08
     - 0.23%
   * - ss_cold, gate on VDDA (1.62 V), to 0.9 V
     - 0.96
     - 2.1%
   * - ff_hot, disabled (gate at 0 V)
     - 0.50
     - 0.25%

A unit that is held in strong inversion is set by its geometry, and at ff_hot, where the steps are
largest, its spread falls by a factor of about 40. The major carry swaps 63 units, so with ven its
error sigma was about one unit (0.65 mV at ff_hot), which matches the 3.1 mV carry step seen in the
first full run.

The design now
--------------

The enable drivers run from vtrim, a copy of VDDA filtered in tail_bias (about 11 kohm into 40 pF of MOS gate), so
an enabled unit sees the whole supply. The filter carries no DC current. It keeps supply steps off
the enabled gates, which would otherwise couple into p and q in proportion to the trim code.

Without the threshold-referenced rail the range spreads by 2.5 over the corners, so the corner
tracking moved to a separate, matched load. Each of p and q carries one nfet_01v8 MOS capacitor
(XMLP and XMLQ, 22/2 um) whose gate sits on vload, which tail_bias makes as VREF less the VSG of a
pfet_01v8_lvt diode at about 2 uA. Both thresholds fall at the fast and hot corners, so the load is
off at ss_cold and loads p and q most where the input pair's ID/gm, and with it the trim step, is
largest. Being one large device per side, its own mismatch is small (0.2 to 0.3% of its charge in
the same unit test) and shows only as a fixed offset that the trim removes. vload comes from VREF,
so it does not move with the supply.

The load's gate takes charge from vload in every decision (a 90 mV kick at ff_hot with 1.8 pF of
decoupling, and 13 to 22 mV of sag over a conversion), so vload is decoupled by a 40 x 40 um MIM
over 400/4 um of NMOS gate. The tail's clock switch moved below the current source, so the source
keeps its VGS in reset and stops pushing gate charge into vbias. The precharged drain node also
gives the pair a fast start: with the same 0.2 um units and a larger load (16/2 against 12/2) the
comparator decided in 2.07 ns at ss_hot, against 2.77 ns before the change.

Attempts
--------

Ranges are the trim_range bench's up and down figures in mV at ss_cold, tt, ss_hot and ff_hot
(no mismatch): schematic runs, except the last row, which is the extracted comparator in
the clean-clone CI run on 6073ff3, before the arrays were split. The ratio is the largest over the smallest, and the largest
step is the largest range over its 31 or 32 codes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - tt
     - ss_hot
     - ff_hot
     - Ratio
     - Largest step (mV)
   * - First cut, enables on ven, units 0.42/0.15
     - 27.1 / 27.0
     - 38.7 / 39.9
     - 32.5 / 32.4
     - 41.0 / 42.3
     - 1.57
     - 1.32
   * - Enables on VDDA, nothing else
     - 29.1 / 29.1
     - 56.0 / 57.8
     - 50.6 / 50.6
     - 72.4 / 74.7
     - 2.57
     - 2.33
   * - Load 12/2 on VDDA less a pfet_01v8 VSG, units 0.2 long
     - 30.6 / 30.6
     - 34.2 / 35.3
     - 33.6 / 33.6
     - 28.5 / 29.4
     - 1.24
     - 1.10
   * - PMOS load (pfet_01v8_hvt 10/2) with its channel on 1.2 V
     - 23.6 / 23.6
     - 36.8 / 38.0
     - 33.7 / 33.7
     - 39.8 / 41.2
     - 1.75
     - 1.29
   * - NMOS switch and 133 fF MIM per node, switch gate on VREF less a VSG
     - 39.9 / 41.2
     - 70.9 / 73.1
     - 65.7 / 65.7
     - 79.3 / 81.9
     - 2.05
     - 2.56
   * - Load 12/2 on VREF less a pfet_01v8_lvt VSG (ideal rail), units 0.2
     - 30.3 / 30.3
     - 36.6 / 37.8
     - 32.8 / 32.8
     - 30.1 / 31.1
     - 1.25
     - 1.18
   * - Same with the real rail, tail switch moved, load 16/2, drivers on vtrim
     - 29.0 / 28.5
     - 36.0 / 37.1
     - 30.5 / 30.2
     - 29.0 / 29.9
     - 1.30
     - 1.16
   * - Tail current 1.5x, load 18/2, units 0.2 (schematic, taken to layout)
     - 32.1 / 31.6
     - 40.1 / 41.3
     - 33.4 / 33.2
     - 31.4 / 32.4
     - 1.31
     - 1.29
   * - Drawn and extracted: units 0.25, load 22/2, trim supply 11 kohm into 40 pF (built)
     - 29.8 / 30.7
     - 37.1 / 38.3
     - 31.1 / 32.0
     - 33.0 / 34.1
     - 1.28
     - 1.20

The VDDA-referred load gave the best ratio, but at tt its range fell from 40 to 29 mV between 1.62
and 1.98 V, which would move a sample trimmed by 15 mV by almost 5 mV. The PMOS load and the
switched MIM could not separate ss_cold from the other corners. The tail current by itself is a
weak lever: 1.5 times the current raised the range by only 8 to 10%, so matching the corners that
way would take a 16-fold current swing. The VREF-referred load keeps the supply dependence of the
bare trim (the range at tt rises 11% from 1.62 to 1.98 V).

The tail current went up 1.5 times for speed. It decides in 1.50 ns at ss_cold and 1.69 ns at
ss_hot with every unit on (schematic, units 0.18 long), against 1.82 and 2.07 ns before, and the
drawn comparator adds wiring. It also raised the tt range more than the others, which is why the
chosen design sits at 1.31 rather than 1.30.

Two other levers were weighed on paper and not built. Unary decoding of the upper groups removes
the carry error but not the unit error, and with units held in inversion the carry error is
already small. Sub-binary group weights would cover the unit error with redundancy, but they cut
the range over the step below 31, so at a ratio of 1.3 they cannot reach 27.5 mV of range with
steps under 1.2 mV.

What is left
------------

The range at tt stays about 25% above ss_cold and ff_hot in every variant of the VREF-referred
load, so the ratio settles near 1.3. With the range at the weakest corner held at 27.5 mV, the
largest mean step is then about 1.16 mV, and the worst residual over 160 samples can reach that
step. The target of 1.0 mV for the worst residual would need a ratio of 1.13 and is not met.

As built and extracted, every one of the 160 samples ends within the limit (clean-clone CI run on 6073ff3,
before the arrays were split): the worst residuals are -1.168 mV at tt, -0.973 mV at ss_cold, -1.051 mV at ss_hot
and -1.012 mV at ff_hot, against a largest mean step of 1.20 mV at tt. The 40 samples of one more
seed at ff_hot (``signoff sim signoff/cinsar.toml trim --corner ff_hot --samples 40 --seed 2``)
end within -1.051 mV. At the crossings the trim is stronger than at any locked corner (doc/crossings.rst):
its worst residual is -1.441 mV of 40 samples at ff, 1.98 V, -40 C, inside the limit by 0.06 mV
(doc/failures/trim_step_cold.rst).

With the split arrays and the fix of the kick (clean-clone CI run on 79c549e), whose trials carry
other devices, so that its samples are not those of the run on 6073ff3, the worst residuals are -1.129 mV at tt, -0.934 mV at
ss_cold, -1.012 mV at ss_hot and -1.012 mV at ff_hot, against a largest mean step of 1.19 mV at tt.

Rails and the converter's own trim
----------------------------------

The decision bench reads vload and vbias just before each of the ten decisions of a conversion,
with every trim unit on, and the project rows vload_drift and vbias_drift hold both within 2 mV of
their value at the MSB decision. On the extracted comparator (signoff sim, decision bench) vload
moved by at most 1.01 mV (ff_hot) and vbias by at most 0.66 mV. In the first cut ven had fallen by
16 mV and vbias by 9 mV at ss_cold.

make trim-shift runs the whole converter, logic included, with a held input and TRIM at 0, +31 and
-32, and bisects the input at which DOUT[9] changes, one conversion per trial. It then runs the
trim trials of the trim_range bench on the same corner and netlist. On the extracted comparator
with the split arrays (commit 763dab1's design and benches, 1,303 and 1,255 CPU seconds):

.. list-table::
   :header-rows: 1

   * - Corner
     - Conversions, up / down (mV)
     - Trials, up / down (mV)
     - Difference, up / down (mV)
   * - ss_cold
     - 29.88 / 30.86
     - 29.74 / 30.58
     - +0.14 / +0.28
   * - ff_hot
     - 32.91 / 33.94
     - 32.69 / 33.79
     - +0.22 / +0.15

Both corners hold the 0.5 mV aimed at. At TRIM = 0 the converter's zero-input transition and the
trials' trip point are +0.513 and +0.527 mV at ss_cold and +0.659 and +0.684 mV at ff_hot. Before
the arrays were split (commit 131857f) the differences were +0.34 / +0.44 mV at ss_cold and +0.15 /
+0.18 mV at ff_hot.

The first run missed at ss_cold: the trials gave 30.42 / 30.13 mV, a down difference of +0.98 mV,
with their trip point at code 0 at -0.02 mV. Ruled out on the way: the trial length and the trim
supply filter (an earlier schematic run with longer trials and a slower filter gave the same two
values), the time from the sample edge to the decision and the latch's output loads (read in the
logic and the netlists, not run), and the comparator's memory of its last decision (make
layout-offset: +0.033 mV after a high decision, +0.041 mV after a low one). The cause was the
bisection's start: trim_range then bisected every trip from +/-0.2 V, and at the slow corners the
trials remember large inputs over at least four trials, so its trip at code 0 read 0.54 mV low.
trim_range now starts from brackets around the expected trips (doc/failures/trial_memory.rst). The
trim bench searches at zero input and bisects its residual from -4 to +1 mV, so its inputs stay
within 4 mV of zero; at the memory seen here (0.54 mV after inputs of 0.2 V) that would be about
0.01 mV, an estimate that no run has checked.
