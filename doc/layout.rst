Comparator layout
=================

The comparator and its two trim arrays are drawn by ``layout/comparator.py``, a gdstk script with no
generator library and no router. It writes ``build/gds/comparator.gds`` (cell ``comparator``). Every
W, L and unit count is read from ``cells/comparator.spice`` and ``cells/trim_array.spice``, so a new
size in the netlists is redrawn without touching the script.

.. image:: img/comparator_layout.png

The picture shows the layout as drawn at this revision (52.9 x 86.3 um). It is made by
``plots/comparator_layout.py`` with KLayout's Python (``make layout-plot``).

Rebuild and check
-----------------

::

   make layout                                          # build/gds/comparator.gds
   signoff extract signoff/comparator.toml comparator   # LVS and extraction, seconds
   signoff run signoff/comparator.toml                  # DRC, LVS, extraction, decision_time, fault
   python3 layout/balance.py                            # p/q and x/y capacitance, net by net
   make layout-offset                                   # trip point of the extracted comparator, minutes

``make layout-offset`` (records/layout_offset.py) is not part of CI. It bisects the trip point of
the extracted comparator at ss_cold and ss_hot with every trim unit on, on the DAC's source
impedance and the SR latch, one decision per clock. Each trial follows a decision of fixed sign,
once high and once low, and the two results are averaged, so a memory of the last decision shows as
their difference. The transient runs at a 10 ps step and the default tolerances. We have not checked
how far the trip point moves with a finer step, so differences below about 0.1 mV between two runs
should not be read as layout changes.

Floorplan
---------

The block is a mirror image of itself about x = 0, with p and q, x and y, inp and inn, outp and outn
and the two arrays' enables exchanged. From the bottom up it holds:

1. The enable drivers, an NMOS row in a substrate ring and a PMOS row in a well on vtrim. The
   p array's drivers are on the left and the q array's on the right, so no enable crosses the axis.
2. One substrate ring around the trim arrays, the corner load, the latch NMOS row, the gate band and
   the latch PMOS. XM3 and XM4 each sit in a well of their own tied to their source, and the output
   PMOS sit in small VDDA wells beside them.
3. The input pair in the tail's well.
4. XMS and XMT in a VDDA well that spans the block. The clock inverter is split in two halves, one
   at each end of XMS's gate bar, which is contacted only there. XMCP is in the well beside XMS and
   XMCN sits under the bar's end, outside both wells.

Source and drain strips reach horizontal metal-2 levels in metal 1, and each net has vertical
metal-3 trunks that drop a via onto every level of their net. A net that is reached from both sides
(tail, ts, the VDDA level between XMS and XMT) has two levels drawn as one wide bus. Ports are labelled
on metal 2 or metal 3 in the top cell.

The latch is arranged around the gate band. The NMOS row has its gates up and its strips down, and
the PMOS row has its gates down and its strips up, so XM5 and XM3 take their gate from one stub, as
do the output NMOS and PMOS. x and y have short trunks over XM5 and XM3, and the resets sit between
them and the output devices.

Matching
--------

A net that must reach the other side of the axis changes places with its partner there. On the left
it is on one level and its partner on the next, and on the right the other way round. One of the two
crosses in metal 3, which no drawing can make exactly symmetric, so the crossings are paired where
possible:

=========================== ======================= =================================================
Crossing                    Crosses in metal 3      Made up by
=========================== ======================= =================================================
Corner-load quad, p and q   p                       the input pair's drains, where q crosses
Input pair drains           q                       the corner-load quad
Input pair gates            inp                     nothing needed: inp and inn are held by the DAC
Latch gate band, x and y    y                       x's drain bus, 0.3 um longer (``X_EXTRA``)
=========================== ======================= =================================================

``X_EXTRA`` was found with Magic's extraction. It lengthens x's drain bus towards the axis, where
only quiet nets lie. An earlier attempt lengthened x's gate bus under the outn trunk instead, which
balanced the capacitance but left the trip point at -0.27 mV at ss_hot through the output's coupling.

- Input pair: one row of two-finger units in the order ABBABAAB, which is common-centroid and its own
  mirror image with A and B exchanged. A dummy finger at each end has its gate, source and drain on
  tail, so LVS drops it.
- Corner load: XMLP and XMLQ are split in halves. The lower row holds XMLP's half on the left and
  XMLQ's on the right, and the upper row the other way round.
- Trim arrays: each array is three rows of 21 units on its own side of the axis. Slots pair up
  through the array's centre, so every group has its centroid there, and the odd unit takes the
  centre slot. A gradient across the axis shows as a fixed offset that the trim takes out.
- clkb: each side's clock level and trunk are its own, so no clkb runs near the axis or the twists.

The trip point is sensitive to very small differences on x and y. These are runs of the offset
check at ss_hot on the extracted netlist:

=============================================================== ===================
Difference                                                      Trip point moved by
=============================================================== ===================
0.048 fF added from x to vss                                    0.24 mV
0.026 fF more coupling from clkb to x than to y (one clkb bus)  about 0.45 mV
=============================================================== ===================

Changing sizes
--------------

Every device is redrawn from the netlists. A few parts keep a shape of their own:

- The input pair needs four two-finger units per device. Its finger width is W / 8.
- XMS gets the smallest even finger count that makes it as wide as the pair's well, so that XMCN
  fits under its bar's ends.
- The trim arrays need 3 x 21 units with one odd group of a single unit.
- ``X_EXTRA`` depends only on the twist in the gate band, so it holds for new sizes. Check
  ``layout/balance.py`` after any change to the core's routing.

Results
-------

``signoff run signoff/comparator.toml`` in the clean-clone CI run named in the README, and ``make
layout-offset`` and ``layout/balance.py`` on the same design files, all on the extracted layout
(units 0.42/0.25, corner load 22/2):

=========================================== ==============================================
Magic DRC (full rules)                      0 errors
KLayout DRC (sky130A_mr, 1 thread)          0 errors
LVS (netgen)                                match
Area                                        4,565 um2
Extracted wiring capacitance                572 fF (all nets)
Planted fault (a dropped via2 on q)         caught by lvs
decision_time at ss_cold                    2.17 ns, limit 2.5 ns
decision_time at ss_hot                     2.32 ns, limit 2.5 ns
p and q (``layout/balance.py``)             29.254 and 29.261 fF
x and y                                     6.479 and 6.481 fF
Offset at ss_cold, every trim unit on       +0.037 mV (+0.033 and +0.041 after each sign)
Offset at ss_hot, every trim unit on        +0.090 mV (+0.096 and +0.084 after each sign)
=========================================== ==============================================

Wiring capacitance on the fast nets, from the extracted netlist. The previous layout was drawn for
the schematic before the tail was reordered, with a tail 2/3 as wide and a corner load of 12/2.

======== ================ =============
Net      Previous layout  This layout
======== ================ =============
clkb     25.0 fF          13.0 fF
tail     38.0 fF          25.9 fF
ts       19.5 fF          23.1 fF
p, q     30.8 fF          29.3 fF
x, y     12.5 fF          6.5 fF
outp     4.1 fF           2.3 fF
======== ================ =============

These runs used the extraction of a slightly earlier revision, which decided in 2.15 ns at ss_hot.
With every wiring capacitor removed it decided in 1.80 ns, so wiring costs 0.35 ns. Removing the wiring of one group at a time gave 0.15 ns for p and q, 0.11 ns
for x and y, 0.06 ns for the outputs and 0.05 ns for clkb. Per femtofarad the outputs count most
(0.012 ns/fF), then x and y (0.009 ns/fF), then p and q (0.003 ns/fF).

Magic gives a device whose source and drain are one node that node's whole diffusion as a junction,
on top of every device's own share. On p and q that is a trim unit with 16.2 um2 and 152 um, so the
netlist holds about twice the diffusion that is drawn, and it costs 0.15 ns at ss_hot. The trim strips are drawn at the 0.29 um
minimum to keep it small.
