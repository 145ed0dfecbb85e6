The shorted decision misses the sampling switches' offset
=========================================================

In the tracking mode the comparator decides once more in cycle 15 with the top plates shorted, and
the loop moves the trim code until that decision sits at its zero. At ff_hot, mismatch sample 2,
the production search keeps code +1, but the loop from two codes below held -1 and never moved
(make track-step-below on 2e7c06f). With TRACK low, DOUT[9] at zero input turned between +1 and +2
as the trim trials do, while the shorted decision turned between -1 and 0. At -1 the trials put the
trip point near -2.2 mV, outside the ±1.5 mV of the trimmed_offset row. A first guess was that the
closed short changes how the input pair's kick reaches the plates.

The shorted_decision record saved the plates, both sampling gates and the comparator's inner nodes
through one zero-input conversion at the search's code (extracted comparator, the other blocks
schematic). Its first run, on both ff_hot samples (b448501), found the cause. The plates stay within
0.2 uV of each other while the inputs are tracked. At the sampling instant the falling gates inject
about 24 mV of common mode, and the plates split by +1.33 mV on sample 1 and +1.85 mV on sample 2.
The split then holds to the MSB edge, and the comparator decides on it. The same run without
mismatch splits the plates by 0.17 uV at ff_hot and 0.08 uV at tt, so the split is the two sampling
switches' mismatch alone. In cycle 15 the short has brought the plates to within 0.01 uV, and around
both edges the tail, vbias, vload and vtrim move alike (within 1 mV). The kick does not matter here:
the short takes away the sampled difference, and that difference is the whole gap between the two
decisions.

``make shorted-decision`` then ran eight samples at tt and at ff_hot (on beb79c1, whose design is
b448501's). The split, plate p less plate n one cycle after the sampling instant, was:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples 1 to 8 (mV)
     - Mean (mV)
     - Standard deviation (mV)
   * - tt
     - +0.61, +1.20, +1.31, +0.10, +0.67, -0.39, +1.51, -0.73
     - +0.53
     - 0.82
   * - ff_hot
     - +1.33, +1.85, +2.59, +1.04, +0.76, -2.04, +3.15, -1.89
     - +0.85
     - 1.91

The production trim is taken through the real sampling switches (the trials and a tester both
convert a shorted input), so it trims the sampling switches' offset together with the comparator's.
The shorted decision sees the comparator alone, and the loop settles on the comparator's own zero.
The converter's offset in tracking mode is therefore the loop's residual plus the sampling switches'
offset, which reached 3.15 mV on eight ff_hot samples and 1.51 mV on eight at tt. On five of the
eight ff_hot samples the split alone is beyond the ±1.5 mV of the trimmed_offset row, so the
tracking mode cannot hold that row there. On five of the six transistor runs of the loop the two zeros fell within one
code of each other, and the track_step row (tt, two samples in CI) is met.

Nothing was changed for this in the design. Opening the short before the comparator edge was
considered and dropped, since the plates are then still equal. The levers left are a sampling
switch whose turn-off injects less mismatch (its common-mode injection is about 24 mV at ff_hot and
12 mV at tt), and a loop that follows the comparator's drift around the production code rather than
the comparator's own zero. The second changes what
TRIM_OUT means and what track_step compares against, so it is a change to the plan. The finding
stays open in signoff/pending as track_sampler_offset.
