Trim step at the fast, cold crossing
====================================

What was seen
-------------

The redesign aimed at a mean trim step of at most 1.2 mV wherever the trim is strongest. Over the
locked corners the largest mean step, (up + down) / 63, is 1.20 mV at tt (trim_range bench,
extracted comparator, clean-clone CI run on 6073ff3, before the arrays were split). The crossings run (make crossings, extracted comparator, doc/crossings.rst) gave
1.42 mV at ff, 1.98 V, -40 C (ranges 44.0 and 45.5 mV) and 1.39 mV at ss with res and cap low,
27 C (43.0 and 44.4 mV). The trim bench's 40 samples at the fast, cold crossing ended within
-1.441 mV of zero, and 20 samples at slow with passives low within -1.246 mV: inside the ±1.5 mV
limit, outside the 1.0 mV aimed at.

Cause
-----

The corner load on p and q is an nfet_01v8 whose gate sits on vload, VREF less the VSG of a
pfet_01v8_lvt diode. When cold both thresholds rise, so vload falls as the load's own threshold
rises, and the load is off at every process. At ss_cold that is what the design wants, since the
bare trim is weakest there. At ff and -40 C the bare trim is strong, and nothing dilutes it. The
second case is the tail bias: its current is (VREF - VGS) over a res_high_po resistor, so low
resistors raise the tail current, the input pair's ID/gm and the trim step with it.

Fix
---

Not built in this revision; the case stands in signoff/pending as crossing_trim_step. The levers
seen so far:

- A load rail that follows process but not temperature, for instance a VSG whose temperature slope
  is cancelled by a PTAT part, so that the load stays on at ff when cold.
- A tail current set by a resistor of the other polarity of spread, or by a replica of the trim
  units, so that the pair's ID/gm does not follow the resistor corner.
- Shorter units, which scale every range by the same factor: 10% shorter brings the fast, cold
  step to about 1.28 mV but ss_cold's range to about 27 mV, under the 27.5 mV aimed at.

Each of these moves every corner's range and needs the whole trim_range and trimmed_offset run
again, with the crossings.
