* Top-plate short for the shorted decision of cycle 15

.subckt short_switch top_p top_n gate vss

* Ron about 250 ohm at ss_cold, 1.62 V with both plates at 0.6 V, so tau is about 0.6 ns on the two
* arrays in series (2.35 pF) and 2.3 V of differential settles to 23 uV in 7 ns of the 18 ns it has.
Xshort top_p gate top_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends short_switch
