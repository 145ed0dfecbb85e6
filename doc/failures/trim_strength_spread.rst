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

With the arrays attached the trim_range bench gives 25.9 mV (up) at ss_cold and 59.3 mV at ff_hot.
The range rows are met, and trimmed_offset misses where the step exceeds 1.5 mV. The next steps are
a tail current that falls with temperature and a latch that regenerates at a lower p and q.
