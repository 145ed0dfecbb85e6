Trim error at the major carry
=============================

The first full mismatch run failed trimmed_offset in 14 of 160 samples, and most failures sat at
TRIM = -1. The step from -1 to 0 was 4.6 mV at ff_hot against 1.2 mV for its neighbours, so the
32-unit group weighed about three units more than the five smaller groups together.

Two things caused it. Each group was first one wide device, and the kit bins a 13.44 um device
differently from a 0.42 um one. More importantly, the gate of an enabled or disabled unit is not a
fixed node. It is held by its driver while its integration node rises, and how firmly it is held
changes how much the unit loads the node. With a minimum driver per group, a large group was held
more softly per unit than a small one. Making every pull-up 8 um and every pull-down 4 um moved the
carry error the other way (a step of 0.1 mV).

The trim array became cells/trim_array.spice, 63 unit devices of 0.42/0.15 typed out by
cells/gen_trim_array.py, and the last driver stage of each group is 0.42 um per unit in both
directions. The steps around code 0 at ff_hot were then 1.18 to 1.27 mV. The units have since been
lengthened to 0.42/0.25 in the trim redesign (Trim that holds every sample).

What is left is the units' own mismatch, which the enable rail makes more visible because the units
now drop out during integration at every corner. A 40-sample run at ff_hot had one sample at -2.95 mV
(step of 3.1 mV at its major carry), and one at ss_hot had -2.14 mV. Repeating eight ff_hot samples
with a 25 ps instead of a 50 ps time step moved trip points by up to 0.43 mV, so the bench's
numerical error is of that order. The trials now run with reltol 1e-4 and trtol 1, which brings that
error below 0.05 mV (Convergence of the trim trials).

The units' mismatch was then removed at its cause. The enable drivers now run from a filtered copy
of VDDA, so an enabled unit stays in strong inversion while the latch decides and its capacitance
is set by its geometry. The corner tracking that ven gave moved to a matched load on p and q
(Trim that holds every sample).
