Bootstrapped switch faults met on the way
=========================================

The kit's deep n-well diode model stopped the transient with "timestep too small" at the first
tracking edge. The deep n-well junction of the sampling device is now an estimated capacitance.

At the start of tracking the bottom plate floated while the gate charged from the boost capacitor,
and the gate of the top switch followed it to -0.24 V, putting 2.22 V across its pull-up. The
bottom-plate reset is now released late through a slow-falling hold_late, the top switch is 2 um
wide to slow the gate rise, and the reset device is 12 um wide.

A top-switch gate tied to vin deadlocked. At vin = 1.2 V the top PMOS saw only 0.78 V of drive and
the switch never tracked, so that gate goes back to the bottom plate.

At the hold edge the gate discharged before the bottom plate, which left top to gate at VDDA plus
abs(VTHp), 2.12 V at ss_cold. A stronger hold_late pull-up (3 um) brought it to 2.02 V. The bench
still reads 2.04 V at ff_hot, from 50 mV overshoots of the sample buffer's edges, so the switch's
terminal-voltage row stays open.

Overshoot at the sample edges
-----------------------------

The switch_stress row (largest terminal-pair voltage at ff_hot, at most 1.98 V) read 2.044 V. The
worst pair was hold_late to vss just after the start of tracking. Every phase inverter couples its
input edge into its output through the gate-drain overlap of both devices, and a node that is held
at a rail moves beyond it until the opposite device takes over. The kit buffer drives sample with
an edge of about 100 ps at ff_hot, which gave 20 to 30 mV on hold and pgate. On hold_late it gave
60 mV, because the 3 um pull-up turns off while the weak 0.42/0.6 pull-down is still too slow to
take the injected charge away. At ss_cold the same bench also showed 2.024 V from gate to cascode at
the hold edge, because the discharge device emptied the cascode node faster than the cascode could
bring the boosted gate down.

The table gives vpair_max_v (V) on the schematic. The first and last lines are from `signoff sim
signoff/cinsar.toml bootstrap_switch --corner ...`, before on commit 47f89d4 and after on the commit
that brought this note. Attempts 1 to 4 ran the deck that signoff wrote for that bench in ngspice
directly, with the cell edited and the pair list extended to every new device. Attempt 2 was run at
ff_hot and ss_cold only.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Change
     - ff_hot
     - tt
     - ss_cold
     - ss_hot
     - Worst pair at ff_hot
   * - Before
     - 2.044
     - 1.948
     - 2.024
     - 1.971
     - hold_late to vss
   * - 1. hold_late as a NAND of sample and a delayed internal phase with a weak pull-up
     - 2.208
     - 2.024
     - 1.987
     - 1.918
     - hold_late to the stack's middle node
   * - 2. sample buffered by two inverters inside the cell, phases driven from the buffer
     - 2.076
     -
     - 2.004
     -
     - first inverter output to vss
   * - 3. 150 fF MOS load on the sample pin, cell otherwise as before
     - 2.015
     - 1.915
     - 1.969
     - 1.946
     - gate to pgate
   * - 4. As 3, with the cascode at 12 um and the discharge device at 8 um
     - 2.003
     - 1.834
     - 1.750
     - 1.653
     - pgate to vdda
   * - 5. As 4, with hold_late's pull-down at 0.42/0.45 and the bottom-plate reset at 20 um
     - 1.997
     - 1.820
     - 1.750
     - 1.666
     - gate to pgate

Attempts 1 and 2 made it worse. Any node that is held weakly, or that takes the pin's edge directly,
shows the same overshoot, and a lighter pin load lets the kit buffer overshoot more (2.05 V on the
pin in attempt 2). Slowing the edge at its source works instead. The cell now loads its sample pin
with a 6/3 um nfet_01v8 (about 150 fF in inversion), so the sample edge takes about 0.5 ns at ff_hot
and every inverter's overshoot falls with it. The wider cascode keeps the cascode node up while the
gate falls, and together with the 8 um discharge device it holds the gate within 15 mV of ground
when the 1.2 V input step arrives during hold. The stronger bottom-plate reset keeps bottom and pgate
within 20 mV of ground while the gate charges. The cell is attempt 5.

Ron stays under 100 ohm over the input range at every corner. ron_max_ohm was 37.1, 34.2, 34.2 and
48.8 ohm at ff_hot, tt, ss_cold and ss_hot before and is 40.2, 37.1, 37.7 and 54.0 ohm now, because
the wider cascode adds junction capacitance to the gate and the boost falls by about 3%. The convert
bench (`signoff sim signoff/cinsar.toml convert --corner tt` and `--corner ff_hot`) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - code_error_lsb before
     - code_error_lsb now
     - power_uw before
     - power_uw now
   * - tt
     - 0.00
     - 0.46
     - 130.4
     - 132.9
   * - ff_hot
     - 0.404
     - 0.408
     - 167.3
     - 172.4

At tt the end codes moved from 28 and 994 to 27 and 995, and the 0.46 LSB is the rounding of the
eight codes about the best-fit line. The pin loads of both switches add about 3 uW.

The row is still open at 1.997 V. Note that its limit equals VDDA at ff_hot, so any overshoot of a
node that swings to a rail fails it. What is left is 10 to 17 mV from the sample edge on hold, pgate
and hold_late, 15 mV of gate dip from the input step, and the kit buffer's own overshoot of the
sample pin (1.987 V from sample to vss). The last one is outside the cell, and no load that the
cell can reasonably carry removes it. While the gate or top is boosted, no pair of gate, top or
cascode exceeds 1.82 V at ff_hot or 1.75 V at the other corners.
