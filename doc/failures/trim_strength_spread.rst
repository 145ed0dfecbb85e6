Trim strength spread over corners
=================================

The trim range must be at least 25 mV at the weakest corner, and the step (range over 31) must stay
under 1.5 mV at the strongest, because a noiseless search leaves a residual of up to one step. That
allows a strongest over weakest ratio of at most 1.86 with no margin, and the plan budgets 1.5.

Three attempts were recorded, each with the up range of the comparator alone at ss_cold, tt, ss_hot
and ff_hot (build/explore runs, schematic, inputs through 1 kohm into 2.4 pF):

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - tt
     - ss_hot
     - ff_hot
     - Ratio
   * - Input pair 8/0.35, tail 96/0.35
     - 56
     - 116
     - 102
     - above 150
     - above 2.7
   * - Input pair 64/0.35 (near gm/ID 10), tail 96/0.35
     - 26
     - 51
     - 47
     - 69
     - 2.7
   * - Input pair 64/0.35, tail and bias diode at L = 1
     - 27
     - 49
     - 45
     - 61
     - 2.2

Two causes remain. An enabled nfet_01v8 unit keeps its channel only while the node stays below
VDD - VTH with body effect, which is about 0.67 V at ss_cold. There p and q must rise to about 1.1 V
before the latch regenerates, so the units drop out for the second half of the integration. Driving
the enables at 2.5 V in a trial raised the ss_cold range from 33 to 44 mV, which confirms this. The
pair's ID/gm also grows with temperature (ss_cold to ss_hot is 1.7 times).

A fourth trial tied each unit's body to its node. That removed the units' on/off contrast (the gate
over an accumulated body is a full oxide capacitor either way) and cut the ranges by 2 to 3 times,
so it was dropped.

The fix drives the enables from a rail (ven) inside the comparator instead of VDDA. ven is the drop
of two nfet_01v8 diodes and one pfet_01v8_lvt diode fed with 2 uA from the bias line, so it follows
the devices' thresholds: 1.54 V at ss_cold, 1.26 V at tt, 1.17 V at ss_hot and 0.96 V at ff_hot. An
enabled unit then drops out earlier at the corners where the trim was strongest. Each enable line
has a two-inverter driver on ven whose pull-up grows with its group. With a minimum driver on the
32-unit group the gate followed its node through the driver's resistance, the group stopped loading
the node, and code 0 read 2.7 mV off at ff_hot.

After the carry error below was removed, the input pair went to 40/0.35 to bring the weakest corner
back above 25 mV. The trim_range bench then gives these trip points (mV, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - ss_cold
     - tt
     - ss_hot
     - ff_hot
   * - Up, code 0 to +31
     - 27.1
     - 38.7
     - 32.5
     - 41.0
   * - Down, code 0 to -32
     - 27.0
     - 39.9
     - 32.4
     - 42.3
   * - Step, mean over the 63 codes
     - 0.86
     - 1.25
     - 1.03
     - 1.32

The strongest over weakest ratio is 1.54, just outside the budget of 1.5, while every range row and
the step limit are met.
