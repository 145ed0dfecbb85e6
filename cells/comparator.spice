* Cinsar comparator: PMOS-input StrongARM with load-capacitor trim, evaluates while clk is high
.subckt comparator inp inn clk outp outn vbias trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 vdda vss

* clock inverter, drives the tail switch and 4 resets
XMCP clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* The current source gate stays on vbias and the clock switches its source instead. A gate switched
* between vbias and VDDA dumps about 4 uA of average charge into the bias line at the converter's rate.
XMS ts clkb vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
XMT tail vbias ts vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.8 as=27.8 pd=193 ps=193
* XMS: 25 mV drop at 300 uA, ss_cold
* XMT: 24x the bias diode, 280 uA at ss_cold; L = 1 holds the ratio within 1.3 over corners

* input pair, 22 um2 each, 8 fingers
XM1 p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
XM2 q inn tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
* near gm/ID 10 at tt, which flattens ID/gm over corners; body on tail for headroom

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

* trim on q, groups of 1 to 32 units of 0.42/0.15 drawn as fingers with shared diffusion
* A positive code loads q and raises the trip point.
XTQ0 q trim_p0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XTQ1 q trim_p1 q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
XTQ2 q trim_p2 q vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.244 pd=1.97 ps=1.97
XTQ3 q trim_p3 q vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.487 as=0.487 pd=3.65 ps=3.65
XTQ4 q trim_p4 q vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0.974 as=0.974 pd=7.01 ps=7.01
XTQ5 q trim_p5 q vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=1.95 as=1.95 pd=13.7 ps=13.7

* trim on p
XTP0 p trim_n0 p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XTP1 p trim_n1 p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
XTP2 p trim_n2 p vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.244 pd=1.97 ps=1.97
XTP3 p trim_n3 p vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.487 as=0.487 pd=3.65 ps=3.65
XTP4 p trim_n4 p vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0.974 as=0.974 pd=7.01 ps=7.01
XTP5 p trim_n5 p vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=1.95 as=1.95 pd=13.7 ps=13.7

* output inverters
* Their threshold sits above the x/y common-mode bump, so the NAND latch sees both inputs high in reset.
XMOPP outp y vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPN outp y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMONP outn x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONN outn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
Cwp p vss 2f
Cwq q vss 2f
Cwx x vss 2f
Cwy y vss 2f
Cwt tail vss 3f
Cws ts vss 2f
.ends comparator
