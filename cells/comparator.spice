* Cinsar comparator: PMOS-input StrongARM with load-capacitor trim, evaluates while clk is high
.subckt comparator inp inn clk outp outn vbias vload vtrim trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 vdda vss

* clock inverter, drives the tail switch and 4 resets
XMCP clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* The clock switches the current source's drain, so its VGS never collapses in reset and its gate
* charge stays off the bias line.
XMT ts vbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad=20.9 as=20.9 pd=147 ps=147
XMS tail clkb ts vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=6.96 as=6.96 pd=55 ps=55
* XMT: 36x the bias diode; L = 1 holds the current within 1.3 over corners. 24x decided in
* 2.07 ns at ss_hot with the trim fully loaded, 36x in 1.66 ns (schematic).
* XMS: wide so that the tail keeps its headroom at ss_cold

* input pair, 14 um2 each, 8 fingers
XM1 p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=5.8 as=5.8 pd=41.5 ps=41.5
XM2 q inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=5.8 as=5.8 pd=41.5 ps=41.5
* near gm/ID 9 at tt; body on tail for headroom

* cross-coupled PMOS, body on source so |VTH| stays near 0.5 V as p and q rise
XM3 x y p p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 y x q q sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled NMOS, lvt so regeneration starts before p and q leave the trim units' range
XM5 x y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 y x vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resets to ground
XMRP p clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ q clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRX x clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRY y clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* corner load
* One large MOS capacitor per node, gate on vload (VREF less a pfet_01v8_lvt VSG). It is off at
* ss_cold and loads p and q most at the fast and hot corners, where the pair's ID/gm and so the trim
* step are largest. Its own mismatch is a fixed offset that the trim takes out. 22/2 leaves the
* range within 1.28 over the four corners on the extracted comparator, against 1.38 with 18/2.
XMLP p vload p vss sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.6 ps=44.6
XMLQ q vload q vss sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.6 ps=44.6

* enable drivers, two inverters a line, on the filtered supply vtrim
* An enabled unit's gate couples supply steps into its node, in proportion to the trim code, so the
* drivers run from a copy of VDDA filtered in tail_bias.
* The output stage is 0.42 um per unit in both directions, so every unit's gate sees the same
* impedance. A gate that is held softer follows its node and changes how much it loads it, and
* unequal drivers put up to 3 steps of error on the major carry at ff_hot.
XIq0a enq0_b trim_p0 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq0b enq0_b trim_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIq0c enq0 enq0_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIq0d enq0 enq0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIq1a enq1_b trim_p1 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq1b enq1_b trim_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIq1c enq1 enq1_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq1d enq1 enq1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq2a enq2_b trim_p2 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq2b enq2_b trim_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIq2c enq2 enq2_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIq2d enq2 enq2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIq3a enq3_b trim_p3 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq3b enq3_b trim_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIq3c enq3 enq3_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIq3d enq3 enq3_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIq4a enq4_b trim_p4 vtrim vtrim sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIq4b enq4_b trim_p4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIq4c enq4 enq4_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XIq4d enq4 enq4_b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XIq5a enq5_b trim_p5 vtrim vtrim sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIq5b enq5_b trim_p5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIq5c enq5 enq5_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
XIq5d enq5 enq5_b vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
XIp0a enp0_b trim_n0 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp0b enp0_b trim_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp0c enp0 enp0_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp0d enp0 enp0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp1a enp1_b trim_n1 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp1b enp1_b trim_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp1c enp1 enp1_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp1d enp1 enp1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp2a enp2_b trim_n2 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp2b enp2_b trim_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp2c enp2 enp2_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIp2d enp2 enp2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIp3a enp3_b trim_n3 vtrim vtrim sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp3b enp3_b trim_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp3c enp3 enp3_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIp3d enp3 enp3_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIp4a enp4_b trim_n4 vtrim vtrim sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIp4b enp4_b trim_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIp4c enp4 enp4_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XIp4d enp4 enp4_b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XIp5a enp5_b trim_n5 vtrim vtrim sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XIp5b enp5_b trim_n5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIp5c enp5 enp5_b vtrim vtrim sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
XIp5d enp5 enp5_b vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5

* trim arrays on q and p, 63 unit gate capacitors each, every unit its own device
* A positive code loads q and raises the trip point. Groups built from one wide device each weighed
* 8% more per unit at ff_hot than the narrow ones, which put 3 units of error on the major carry.
Xtrimq q enq0 enq1 enq2 enq3 enq4 enq5 vss trim_array
Xtrimp p enp0 enp1 enp2 enp3 enp4 enp5 vss trim_array

* output inverters
* Their threshold sits above the x/y common-mode bump, so the NAND latch sees both inputs high in reset.
XMOPP outp y vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPN outp y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMONP outn x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONN outn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
