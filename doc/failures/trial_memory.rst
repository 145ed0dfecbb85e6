Trim trials that remember large inputs
======================================

What was seen
-------------

make trim-shift compares the trim range of whole conversions with that of the trim trials. At
ss_cold the converter's zero-input transition at TRIM = 0 sat at +0.51 mV and the trim_range
bench's trip point at -0.02 mV, which put the down range 0.98 mV off. The trial length and the trim
supply filter were ruled out first (doc/trim_redesign.rst).

The same trials, bisected from a bracket of +/-4 mV instead of +/-0.2 V, gave +0.516 mV at code 0
(ss_cold, no mismatch, extracted comparator; a scratch run outside the project). The CI run's
trim_range at ss_hot moved in the same way, from -0.024 to +0.645 mV, while tt and ff_hot moved by
less than 0.03 mV. So at the slow corners a trial's decision depends on the inputs of earlier
trials, and a bisection whose first trials sit at +/-0.2 V carries that memory into its result:
its last four trials all lie within 1 mV of the trip, so the memory outlasts at least four trials.
How long it lasts was not measured.
The converter's transition agrees with the narrow start.

Cause
-----

Not pinned down by a run. The trials hold for one clock between samples and the converter for
twelve, so a node that recovers in a few clocks at the slow corners, such as a bootstrap
capacitor's recharge, would be remembered by the trials and not by the converter. Tracing the
nodes of the sampling switch over a wide and a narrow bisection is the next run.

Fix
---

The trim_range bench bisects each trip from a bracket around where it is expected: code 0 within
+/-5 mV, the end codes 15 to 60 mV from the trip at code 0, with the wide bracket only as the
fallback (benches/trim_range.py). It now takes 37 trials instead of 48. The trim bench already
searched at zero input and bisected its residual within -4 to +1 mV, so its figures are not
affected. With the change the ranges are 29.83 / 30.67 mV at ss_cold and 31.06 / 32.03 mV at
ss_hot (signoff sim, trim_range, extracted comparator), against 30.42 / 30.13 and 31.74 / 31.40
before.
