* Cinsar top level: 10-bit SAR ADC macro
.subckt cinsar vinp vinn vref vdda vddd vss clk rst_n trim0 trim1 trim2 trim3 trim4 trim5 track
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5

* sampling switches
Xswp vinp top_p sample vdda vss bootstrap_switch
Xswn vinn top_n sample vdda vss bootstrap_switch

* capacitor arrays, each switched down by its own side's decisions and up by the other side's
Xdacp top_p dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 vref vdda vss cdac
Xdacn top_n dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 vref vdda vss cdac

* comparator and latch
Xbias vref vbias vload vtrim vdda vss tail_bias
Xcmp top_p top_n cmp_clk set_n reset_n vbias vload vtrim trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 vdda vss comparator
Xlatch set_n reset_n cmp cmp_n vdda vss sr_latch

* plate short for the shorted decision
* It stays after the blocks of the trim trials, so that a sample draws their mismatch as the trials do.
Xshort top_p top_n plate_short vss short_switch

* logic
Xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 track sample cmp_clk plate_short
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vddd vss cinsar_logic
.ends cinsar
