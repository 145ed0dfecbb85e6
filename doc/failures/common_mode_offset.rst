Offset that followed the falling common mode
============================================

What was seen
-------------

The first block runs for the real-number model measured the comparator's trip point at input
common modes of 0.6, 0.3, 0.15 and 0 V, as the monotonic switching of the first plan walks the
top plates down: 0.6 V at the MSB decision, 0.3 V at bit 8, 0.15 V at bit 7 and close to 0 V for
bits 5 to 0. The runs used the trim trials (extracted comparator loaded by both arrays through
the sampling switches) at TRIM = 0, bisected to 0.2 mV, on scratch copies of the sample folders of
the clean-clone CI run on commit c56ab48.

.. list-table::
   :header-rows: 1

   * - Sample (ss_cold unless named)
     - 0.6 V (mV)
     - 0.3 V
     - 0.15 V
     - 0 V
   * - no mismatch
     - 0.55
     - 0.55
     - 0.70
     - 0.70
   * - 1
     - 2.27
     - 7.11
     - 15.86
     - 41.17
   * - 2
     - 9.61
     - 11.80
     - 15.70
     - 26.80
   * - 5
     - -0.23
     - -3.20
     - -8.67
     - -24.92
   * - tt 1
     - 1.64
     - 3.98
     - 6.80
     - 12.73

So the offset moved by tens of millivolts between the MSB and the LSB decisions, in either
direction, while the trim only takes out the one at 0.6 V. A bit-by-bit calculation of the SAR
with those offsets gave 44 to 60 dB of SNDR, and the sndr bench's first sample at ss_cold gave
44.3 dB on the model against the 55 dB limit. The convert bench runs without mismatch, so the code
error rows never saw it.

Cause
-----

A 10 mV threshold shift in one cross-coupled nfet_01v8_lvt of the latch moved the trip point by
3.4 mV at 0.6 V, 8.9 mV at 0.3 V and 54 mV at 0 V (schematic, no mismatch, ss_cold). The integration
nodes start at ground and must rise to about abs(VTHp) before the cross-coupled PMOS conduct, and
an input pair whose gates sit near ground leaves saturation at about the same voltage. Near 0 V
common mode the pair has no gain left when the latch starts, so the latch's own mismatch reaches
the input undivided. The plan had checked only that the pair's ID/gm stays flat with the common
mode, which it does.

Fix
---

The arrays now hold the common mode instead of the comparator learning to live with it. Each bit
above 0 is split into a half that falls from VREF on its own side's decision and a half that
rises from ground on the other side's decision (cells/gen_cdac.py). The differential step is the
monotonic one, so the codes are unchanged, and every decision is taken at the input common mode.
Bit 0 is one unit and still falls alone, which lowers the common mode by about 1 mV before the last
decision. The controller is unchanged, since dac_p and dac_n already carry both controls. The
change and its review findings are rows 29 to 34 of the design review.
