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
comparator returns 0, and a -1.08 V input reaches bit 0 with -2.57 mV and gets a 1. The
comparator's trip point from the trim trials is +0.59 mV there. In all eight conversions at ff_hot
six decisions went against inputs of 0.9 to 4.7 mV, and each went the way opposite to the decision
before it. At tt the largest was 2.7 mV.

Cause
-----

Not traced to a node. The trim trials resample the input before every decision, and the converter
decides ten times in a row on floating top plates, so whatever the comparator carries from one
decision to the next is seen by the converter and not by the trials. The misses are largest at
ff_hot and smallest at ss_cold, as the corner load on p and q is (22/2 nfet_01v8 gates on vload, off
at ss_cold). The channel charge of that load and of the trim units, which must follow p and q
through each reset, is the first suspect, and the drift of vload over a conversion (1 mV at ff_hot
in the decision bench) the second. The trials' memory of large inputs at the slow corners
(trial_memory.rst) may be the same effect.

What was done
-------------

The model first took its sampling gain from the held values of the array-step run (tt 2 LSB, ff_hot
3 LSB). A cubic term of the held value, fitted to three sampled levels, brought ff_hot to 2 LSB,
because charge injection compresses the held value by 0.2% at full scale. Neither touches the late
decisions, so model_agreement stays on the pending list. The fix belongs in the comparator, either a
load whose charge follows the node within the reset or a longer reset, and its run is the same
saved-top-plate deck at ff_hot.
