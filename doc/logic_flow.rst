Controller flow
===============

The controller in ``rtl/cinsar_logic.sv`` is taken from RTL to a routed layout by the kit's stock
OpenROAD flow scripts (ORFS) on sky130_fd_sc_hd (platform sky130hd). The RTL is used as it is.
``flow/`` holds the ORFS design configuration, the SDC, two hooks that ORFS sources after clock tree
synthesis and after its final report, and ``run_flow.py``, which runs ORFS with its work, results,
logs and reports under ``build/flow``. Nothing is written under ``$FLOW_HOME``.

Running it
----------

::

   make flow                                          # the whole flow into build/flow
   signoff sim signoff/cinsar.toml flow --corner tt   # the flow, then its four figures
   python3 -m pytest -q tests/test_flow_reports.py    # the bench's report readers

``run_flow.py`` empties ``build/flow`` first, so every run starts from the RTL (``--keep`` reuses
the stages that are up to date). OpenROAD runs with two threads. A run takes about 140 s of wall
time and 185 s of CPU time. The routed database and the GDS are
``build/flow/results/sky130hd/cinsar_logic/base/6_final.odb`` and ``6_final.gds``, and neither is
committed.

The bench ``benches/flow.py`` runs the flow and reads its figures from the flow's own reports. It
exits non-zero when the flow fails, when a report is missing or when a line can't be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Read from
   * - setup_slack_ns
     - least slack over the path groups of ``report_checks -path_delay max`` at the slow and the
       fast corner, in ``reports/.../6_cinsar_figures.rpt``
   * - hold_slack_ns
     - the same for ``-path_delay min``
   * - route_violations
     - ``detailedroute__route__drc_errors`` in ``logs/.../5_2_route.json``, which must equal the
       number of markers in the detailed router's ``reports/.../5_route_drc.rpt``
   * - logic_power_uw
     - the total of ``report_power``, the larger of the two corners

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
   * - DIE_AREA, CORE_AREA
     - 115 x 115 um, core 105 x 105 um
   * - PLACE_DENSITY
     - 0.5
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
   * - SKIP_CTS_REPAIR_TIMING
     - 1
   * - POST_CTS_TCL
     - flow/post_cts.tcl
   * - POST_FINAL_REPORT_TCL
     - flow/final_figures.tcl
   * - ABC_CLOCK_PERIOD_IN_PS
     - 12500

Both Liberty files come from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The slow corner is
the cold one, because at 1.60 V these cells are slower at -40 C than at 100 C. A database repaired
against ss_100C_1v60 still had -0.085 ns of setup slack when it was timed at ss_n40C_1v60.

The port budgets count from the registers' mean clock arrival (``at_mean_arrival`` from
``/opt/signoff/sdc.tcl``), so they can only be set once the tree exists. The tree builder's own
repair is therefore skipped. ``post_cts.tcl`` sets ``::clock_tree_built``, sources the SDC again,
repairs setup and hold at both corners and legalises the placement. ORFS has unset SDC_FILE by that
stage, so ``config.mk`` passes the SDC's path as CINSAR_SDC.

``final_figures.tcl`` runs in the final report's session, after the parasitics have been extracted.
It writes the slack of every path group and ``report_power`` at each corner into
``6_cinsar_figures.rpt``.

Constraints
-----------

CLK has a period of 12.5 ns, a setup uncertainty of 0.2 ns and a hold uncertainty of 0.05 ns. Cell
and net delays are derated by 0.95 early and 1.05 late at both corners. Every budget below counts
from the mean clock arrival at the registers.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget (ns)
     - Driver or load
     - Reason
   * - rst_n
     - input 0.5 min, 3.75 max
     - buf_4
     - released by the integrator's reset synchroniser on CLK
   * - dout[9:0], dvalid
     - output 0 min, 3.75 max
     - 10 fF
     - captured by SoC registers on CLK
   * - trim[5:0], track
     - 2.0 to the first synchroniser stage, no hold check
     - buf_4
     - written by the tester or the SoC with no relation to CLK
   * - trim_out[5:0]
     - output 0 min, 3.75 max
     - 10 fF
     - read by the SoC on CLK
   * - plate_short
     - output 0 min, 10.5 max
     - 30 fF
     - the short's nfet gate and its wire
   * - cmp
     - input 0.2 min, 3.0 max, from cmp_clk
     - nand2_1
     - 2.5 ns decision at slow process, and the NAND latch
   * - sample
     - output 0 min, 10.5 max
     - 300 fF
     - both sampling switches with their edge-slowing capacitors
   * - dac_p[8:0], dac_n[8:0]
     - output 0 min, 10.5 max
     - 50 fF
     - the MSB DAC driver
   * - trim_p[5:0], trim_n[5:0]
     - output 0 min, 10.5 max
     - 10 fF
     - the comparator's trim drivers
   * - cmp_clk
     - generated clock
     - 10 fF
     - the comparator's clock inverter

The SoC pins get 30% of the period outside the macro. The analog pins sit next to the blocks they
drive, so their loads are those blocks' gates. The plate short's load is an estimate. Its 8 x 0.15 um
nfet gate is 1.2 um2 of 4.15 nm oxide, about 10 fF, and its overlap adds about 2 fF. We allow up to
100 um of met2 from the macro's edge at the platform's 0.136 fF/um (``setRC.tcl``), 14 fF, and round
the sum up to 30 fF. Their 10.5 ns output budget means that a new code must
reach the pin within 2 ns of the rising edge, which leaves the DAC the rest of the high phase to
settle before the comparator fires at the falling edge.

cmp_clk
-------

cmp_clk is ``compare_en & ~clk``, a gated copy of the inverted clock. It is timed as a clock, with a
combinational, inverted generated clock on its port, and it gets no output delay. The input delay of
cmp counts from that clock, so the decision path starts at the real strobe edge (the falling CLK edge
plus the gate's latency) and ends at the next rising edge. At ss_n40C_1v60 that path has 0.45 ns of
slack.

Yosys maps the gate to a nor2b, with CLK on A and compare_en on B_N. OpenSTA infers no clock-gating
check on it, so the SDC puts a data check from A to B_N. compare_en must settle 0.1 ns before the
falling CLK edge opens the gate, and change no sooner than 0.1 ns after the rising edge has closed
it. A data check counts from the edge before the launch, so two multicycle exceptions move setup
onto the next falling edge and hold onto the launching edge. The checks have 4.75 ns of setup slack
at the slow corner and 0.16 ns of hold slack at the fast corner. The SDC stops with an error if
compare_en drives anything but one nor2b, because the check names the gate's pins. For that reason
the tracking loop takes the cycle-15 decision on ``primed`` rather than on compare_en.

Results
-------

The figures below come from ``signoff sim signoff/cinsar.toml flow --corner tt`` on commit 172ad71,
which holds the tracking loop. Its flow took 138 s of wall time and 185 s of CPU time. The loop's
30 extra flip-flops and their logic did not fit the earlier 90 um die (detailed placement failed in
the clock tree stage at 90% utilisation), so the die grew to 115 um, which the top level has to make
room for.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Where
   * - setup_slack_ns
     - 0.107
     - at least 0
     - output trim_n[5] at the slow corner
   * - hold_slack_ns
     - 0.146
     - at least 0
     - trim_meta to trim_sync at the fast corner
   * - route_violations
     - 0
     - at most 0
     - detailed router
   * - logic_power_uw
     - 820.8
     - none (stretch)
     - fast corner (548.2 at the slow corner)

The block holds 94 flip-flops and 6,212 um2 of cells, 57% of the core (4,752 um2 after synthesis).
The paths from trim and track to the first synchroniser stage have 1.25 ns of slack against their
2.0 ns bound.

Before the loop, ``python3 benches/flow.py`` on commit 52738b6 in a separate worktree gave the
figures below (86 s of wall time and 116 s of CPU time on the 90 um die).

.. list-table::
   :header-rows: 1

   * - Figure
     - 52738b6
     - 172ad71
   * - Flip-flops
     - 64
     - 94
   * - Cell area after routing (um2)
     - 3,797
     - 6,212
   * - Cell area after synthesis (um2)
     - 2,586
     - 4,752
   * - Power, fast corner (uW)
     - 598.2
     - 820.8
   * - Power, slow corner (uW)
     - 399.6
     - 548.2
   * - Setup slack (ns)
     - 0.093
     - 0.107
   * - Hold slack (ns)
     - 0.145
     - 0.146

The results that follow come from the commit that added this document, before the tracking mode,
and were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Where
   * - setup_slack_ns
     - 0.110
     - at least 0
     - output trim_n[5] at the slow corner
   * - hold_slack_ns
     - 0.144
     - at least 0
     - trim_meta to trim_sync at the fast corner
   * - route_violations
     - 0
     - at most 0
     - 75, 16, 10 and 0 after the router's four iterations
   * - logic_power_uw
     - 608.1
     - none (stretch)
     - fast corner (406.2 at the slow corner)

The block holds 64 flip-flops and 3,786 um2 of cells, which is 60% of the core. The tree has 14 clock
buffers, and at the slow corner the registers see 0.92 to 1.02 ns of latency.

The power assumes that every input toggles 0.1 times a CLK period, and the tool carries that through
the logic. The clock network takes 55% and the flip-flops' internal power most of the rest, so the
figure hardly depends on that assumption. cmp_clk is counted as a full 80 MHz clock, although it
runs for 10 clocks of 16.

The final database was also timed with one Liberty file loaded at a time, with the same SDC and SPEF.
The slow and fast corners agree with the flow's two-corner session within 2 ps of slack. The power
at the fast corner reads 618.0 uW there, against 608.1 uW in the flow's session.

.. list-table::
   :header-rows: 1

   * - Liberty
     - Setup slack (ns)
     - Hold slack (ns)
     - Power (uW)
   * - ss_n40C_1v60
     - 0.110
     - 0.612
     - 406.2
   * - ss_100C_1v60
     - 0.299
     - 0.600
     - 423.0
   * - tt_025C_1v80
     - 1.033
     - 0.265
     - 532.6
   * - ff_n40C_1v95
     - 1.287
     - 0.146
     - 618.0
   * - ff_100C_1v95
     - 1.278
     - 0.159
     - 659.8

Limitations
-----------

All four rows are met. They read the flow's own timing and router reports. signoff does not run its
block checks on this layout, because the project is signed off as an analog macro, and the GDS has
not been checked by an outside DRC or LVS deck.

OpenSTA's ``check_setup`` reports cmp_clk as an output without an output delay, which is expected
for a clock port.

The flow bench adds about 3 CPU minutes to a run of ``signoff/cinsar.toml``.
