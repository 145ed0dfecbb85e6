Model records
=============

Two records are too long for CI, so `make model-records` runs them on the real-number model. It
first runs the sndr bench at the corners of MODEL_CORNERS (ss_cold and ss_hot unless the command
line names others) for mismatch samples 1 and 2, which does the block
runs (trim, trip point, the sample's capacitors, sampling gain and top-plate parasitic, noise and
switch distortion) on the extracted comparator and the schematic arrays. records/model_records.py
then takes sample 1's model parameters from that run and converts:

- a ramp from -1.02 to +1.02 times the sample's full scale in 65,536 conversions, about 64 per
  code, with the model's noise on, whose hit counts give DNL and INL (best-fit line removed from the INL);
- a coherent tone of 7,853 cycles in 16,384 conversions (2.397 MHz) at 1 dB below full scale.

Results of the run made for this record (make model-records on the working tree that became commit
38b9486, whose benches give the figures of the CI run on 2233df7; model):

.. list-table::
   :header-rows: 1

   * - Sample
     - Full scale (V)
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
     - SNDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
   * - ss_cold 1
     - 1.1456
     - -0.09 to +0.08
     - -0.14 to +0.18
     - 0
     - 60.8
     - -97.7
     - -78.2
   * - ss_hot 1
     - 1.1477
     - -0.09 to +0.10
     - -0.16 to +0.14
     - 0
     - 60.7
     - -97.9
     - -77.4

The DNL and INL are those of the sample's own capacitors with the split arrays, smoothed by the
comparator's noise (0.07 to 0.10 mV rms). The HD3 comes from the held value's compression by charge
injection, fitted in the array-step run. Neither record has a transistor run behind it, and the
late-decision misses of the transistor converter (doc/failures/late_decisions.rst) are not in the
model, so they are not in these figures either.

At tt and ff_hot
----------------

``make model-records MODEL_CORNERS="tt ff_hot"`` on commit 03def07 (the design of the CI run on
763dab1, extracted comparator, schematic arrays) gave the records below, so that SNDR stands beside
the power that the convert bench measures at tt (167.3 uW). The sndr bench's own 1,024-point SNDR of
samples 1 and 2 was 60.43 and 60.81 dB at tt and 60.39 and 60.43 dB at ff_hot.

.. list-table::
   :header-rows: 1

   * - Sample
     - Full scale (V)
     - DNL (LSB)
     - INL (LSB)
     - Missing codes
     - SNDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
   * - tt 1
     - 1.1341
     - -0.08 to +0.08
     - -0.38 to +0.33
     - 0
     - 60.3
     - -100.7
     - -69.4
   * - ff_hot 1
     - 1.1341
     - -0.16 to +0.11
     - -0.26 to +0.28
     - 0
     - 60.5
     - -95.6
     - -72.0

HD3 is 5 to 9 dB higher than at the slow corners, because the cubic term that the array-step run
fits is larger there (-0.0051 per V2 at tt sample 1 and -0.0035 at ff_hot sample 1, against -0.0028
at ss_cold sample 1). SNDR stays within 0.5 dB of the slow corners'.
