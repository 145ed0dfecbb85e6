* Top-plate short for the shorted decision of cycle 15

.subckt short_switch top_p top_n gate vss

* W/L 8/0.15: the plates settle with a time constant of about 1.4 ns at ss_cold, 1.62 V (two arrays in
* series, about 2.35 pF, both plates near 0.6 V, body at VSS), so 2.3 V of difference falls below 23 uV
* in 16.6 ns of the 18.8 ns from the gate's rise to the cycle-15 comparator edge. A wider device would
* add junction capacitance to each top plate and slow the fall of its gate, which now turns off 2 ns
* before the sampling switches turn on at ss_cold.
Xshort top_p gate top_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends short_switch
