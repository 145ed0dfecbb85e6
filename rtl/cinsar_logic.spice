* cinsar_logic in d_cosim (Icarus), with a transistor-level buffer on every output
.subckt cinsar_logic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 track
+ sample cmp_clk plate_short
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dvalid vddd vss

* Input bridges
* in_low equals in_high because Icarus counts 0 to X and X to 1 as two rising edges.
a_inputs [clk rst_n cmp trim5 trim4 trim3 trim2 trim1 trim0 track]
+ [clk_d rst_n_d cmp_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d track_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Logic
* d_cosim takes the ports of cinsar_logic in declaration order, each vector MSB first. The Icarus bridge carries
* at most 32 bits per port, so the module is used as it is rather than through one flat output vector.
* Icarus starts every input at 0, so an RST_N held low from time 0 makes no edge and the logic resets at the first
* rising CLK edge instead. Until then every output reads 0 V (trim_n too), so decks hold RST_N low over that edge.
a_logic [clk_d rst_n_d cmp_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d track_d]
+ [sample_d cmp_clk_d plate_short_d
+  dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+  dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+  trim_p5_d trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+  trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+  trim_out5_d trim_out4_d trim_out3_d trim_out2_d trim_out1_d trim_out0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  dvalid_d] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cinsar_logic.vvp"] delay=100p

* Output bridges
a_outputs
+ [sample_d cmp_clk_d plate_short_d
+  dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+  dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+  trim_p5_d trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+  trim_n5_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+  trim_out5_d trim_out4_d trim_out3_d trim_out2_d trim_out1_d trim_out0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  dvalid_d]
+ [sample_a cmp_clk_a plate_short_a
+  dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a dac_p2_a dac_p1_a dac_p0_a
+  dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a dac_n3_a dac_n2_a dac_n1_a dac_n0_a
+  trim_p5_a trim_p4_a trim_p3_a trim_p2_a trim_p1_a trim_p0_a
+  trim_n5_a trim_n4_a trim_n3_a trim_n2_a trim_n1_a trim_n0_a
+  trim_out5_a trim_out4_a trim_out3_a trim_out2_a trim_out1_a trim_out0_a
+  dout9_a dout8_a dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a dout0_a
+  dvalid_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output buffers
Xsample sample_a vss vss vddd vddd sample sky130_fd_sc_hd__buf_2
Xcmp_clk cmp_clk_a vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
Xplate_short plate_short_a vss vss vddd vddd plate_short sky130_fd_sc_hd__buf_2
Xdac_p0 dac_p0_a vss vss vddd vddd dac_p0 sky130_fd_sc_hd__buf_2
Xdac_p1 dac_p1_a vss vss vddd vddd dac_p1 sky130_fd_sc_hd__buf_2
Xdac_p2 dac_p2_a vss vss vddd vddd dac_p2 sky130_fd_sc_hd__buf_2
Xdac_p3 dac_p3_a vss vss vddd vddd dac_p3 sky130_fd_sc_hd__buf_2
Xdac_p4 dac_p4_a vss vss vddd vddd dac_p4 sky130_fd_sc_hd__buf_2
Xdac_p5 dac_p5_a vss vss vddd vddd dac_p5 sky130_fd_sc_hd__buf_2
Xdac_p6 dac_p6_a vss vss vddd vddd dac_p6 sky130_fd_sc_hd__buf_2
Xdac_p7 dac_p7_a vss vss vddd vddd dac_p7 sky130_fd_sc_hd__buf_2
Xdac_p8 dac_p8_a vss vss vddd vddd dac_p8 sky130_fd_sc_hd__buf_2
Xdac_n0 dac_n0_a vss vss vddd vddd dac_n0 sky130_fd_sc_hd__buf_2
Xdac_n1 dac_n1_a vss vss vddd vddd dac_n1 sky130_fd_sc_hd__buf_2
Xdac_n2 dac_n2_a vss vss vddd vddd dac_n2 sky130_fd_sc_hd__buf_2
Xdac_n3 dac_n3_a vss vss vddd vddd dac_n3 sky130_fd_sc_hd__buf_2
Xdac_n4 dac_n4_a vss vss vddd vddd dac_n4 sky130_fd_sc_hd__buf_2
Xdac_n5 dac_n5_a vss vss vddd vddd dac_n5 sky130_fd_sc_hd__buf_2
Xdac_n6 dac_n6_a vss vss vddd vddd dac_n6 sky130_fd_sc_hd__buf_2
Xdac_n7 dac_n7_a vss vss vddd vddd dac_n7 sky130_fd_sc_hd__buf_2
Xdac_n8 dac_n8_a vss vss vddd vddd dac_n8 sky130_fd_sc_hd__buf_2
Xtrim_p0 trim_p0_a vss vss vddd vddd trim_p0 sky130_fd_sc_hd__buf_2
Xtrim_p1 trim_p1_a vss vss vddd vddd trim_p1 sky130_fd_sc_hd__buf_2
Xtrim_p2 trim_p2_a vss vss vddd vddd trim_p2 sky130_fd_sc_hd__buf_2
Xtrim_p3 trim_p3_a vss vss vddd vddd trim_p3 sky130_fd_sc_hd__buf_2
Xtrim_p4 trim_p4_a vss vss vddd vddd trim_p4 sky130_fd_sc_hd__buf_2
Xtrim_p5 trim_p5_a vss vss vddd vddd trim_p5 sky130_fd_sc_hd__buf_2
Xtrim_n0 trim_n0_a vss vss vddd vddd trim_n0 sky130_fd_sc_hd__buf_2
Xtrim_n1 trim_n1_a vss vss vddd vddd trim_n1 sky130_fd_sc_hd__buf_2
Xtrim_n2 trim_n2_a vss vss vddd vddd trim_n2 sky130_fd_sc_hd__buf_2
Xtrim_n3 trim_n3_a vss vss vddd vddd trim_n3 sky130_fd_sc_hd__buf_2
Xtrim_n4 trim_n4_a vss vss vddd vddd trim_n4 sky130_fd_sc_hd__buf_2
Xtrim_n5 trim_n5_a vss vss vddd vddd trim_n5 sky130_fd_sc_hd__buf_2
Xtrim_out0 trim_out0_a vss vss vddd vddd trim_out0 sky130_fd_sc_hd__buf_2
Xtrim_out1 trim_out1_a vss vss vddd vddd trim_out1 sky130_fd_sc_hd__buf_2
Xtrim_out2 trim_out2_a vss vss vddd vddd trim_out2 sky130_fd_sc_hd__buf_2
Xtrim_out3 trim_out3_a vss vss vddd vddd trim_out3 sky130_fd_sc_hd__buf_2
Xtrim_out4 trim_out4_a vss vss vddd vddd trim_out4 sky130_fd_sc_hd__buf_2
Xtrim_out5 trim_out5_a vss vss vddd vddd trim_out5 sky130_fd_sc_hd__buf_2
Xdout0 dout0_a vss vss vddd vddd dout0 sky130_fd_sc_hd__buf_2
Xdout1 dout1_a vss vss vddd vddd dout1 sky130_fd_sc_hd__buf_2
Xdout2 dout2_a vss vss vddd vddd dout2 sky130_fd_sc_hd__buf_2
Xdout3 dout3_a vss vss vddd vddd dout3 sky130_fd_sc_hd__buf_2
Xdout4 dout4_a vss vss vddd vddd dout4 sky130_fd_sc_hd__buf_2
Xdout5 dout5_a vss vss vddd vddd dout5 sky130_fd_sc_hd__buf_2
Xdout6 dout6_a vss vss vddd vddd dout6 sky130_fd_sc_hd__buf_2
Xdout7 dout7_a vss vss vddd vddd dout7 sky130_fd_sc_hd__buf_2
Xdout8 dout8_a vss vss vddd vddd dout8 sky130_fd_sc_hd__buf_2
Xdout9 dout9_a vss vss vddd vddd dout9 sky130_fd_sc_hd__buf_2
Xdvalid dvalid_a vss vss vddd vddd dvalid sky130_fd_sc_hd__buf_2
.ends cinsar_logic
