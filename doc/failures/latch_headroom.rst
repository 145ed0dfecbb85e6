Latch headroom at ss_cold
=========================

The project holds the comparator to VDD - Vswitch - Vdsat(tail) - VTHn - abs(VTHp) >= 0.2 V at
ss_cold, with the latch at its balanced point (headroom bench, x tied to y). At 1.62 V and -40 C the
cross-coupled nfet_01v8_lvt takes 0.69 V and the pfet_01v8_lvt 0.57 V, which leaves 0.36 V for the
clock switch and the tail source. The row misses because the tail source needs more than that at
its edge of saturation.

Attempts, each run with the headroom bench at ss_cold on the schematic (the figure is
headroom_saturated_v):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure (V)
     - Cost
   * - First cut: switch above the tail source, tail 96/1 at 24 times the bias diode
     - 0.116
     -
   * - Switch below the source, tail 144/1 at 36 times the diode (the design now)
     - 0.110
     -
   * - Tail 288/1 with the bias diode 8/1, the same current at half the density
     - 0.171
     - twice the tail's drain junction
   * - Tail 144/0.5 with the diode 4/0.5
     - 0.191
     - the mirror's current follows VDS more closely over corners
   * - Tail 288/0.5 with the diode 8/0.5
     - 0.230
     - trim range ratio 1.38 against 1.31, ss_cold range 29.4 against 31.6 mV, decision at
       ss_cold 1.65 against 1.52 ns

Only the last meets the row, and it loses on the figures that the specification holds. The extra
drain junction on ts slows the start of integration at ss_cold, and the shorter mirror lets the tail
current grow more at tt and ff_hot than at ss_cold, which widens the spread of the trim range. The
figure the row stands in for is the latch's speed at ss_cold, and the decision time there is met
with margin in the design as it is (1.52 ns on the schematic against 2.5 ns). We keep the 144/1
tail, and the row stays on the pending list with 0.110 V.
