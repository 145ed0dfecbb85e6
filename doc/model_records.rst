Model records
=============

Two records are too long for CI, so `make model-records` runs them on the real-number model. It
first runs the sndr bench at ss_cold and ss_hot for mismatch samples 1 and 2, which does the block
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
