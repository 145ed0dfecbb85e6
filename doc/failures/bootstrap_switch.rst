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
