* Cinsar trial DUT: switches, both arrays, comparator and latch of the comparator trials
* Keep the instances in this order, since a sample's mismatch is drawn device by device as the decks expand.
* The nets that the benches read are ports, so that they keep their top-level names.
.subckt trial_dut vinp vinn sample cmp_clk dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ top_p top_n vbias vload q qb vref vdda vss

Xswp vinp top_p sample vdda vss bootstrap_switch
Xswn vinn top_n sample vdda vss bootstrap_switch
Xdacp top_p dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 vref vdda vss cdac
Xdacn top_n dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 vref vdda vss cdac
Xbias vref vbias vload vtrim vdda vss tail_bias
Xcmp top_p top_n cmp_clk set_n reset_n vbias vload vtrim trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 vdda vss comparator
Xlatch set_n reset_n q qb vdda vss sr_latch
Cq q vss 5f
Cqb qb vss 5f
.ends trial_dut
