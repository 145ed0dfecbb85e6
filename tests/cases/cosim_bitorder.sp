Known-answer bit order of the cinsar_logic co-simulation
* The comparator stub presents 0x2A5 MSB first at the capture edges of every conversion, and TRIM steps
* through -32, -1, 0 and 31 in the middle of conversions 0, 2, 4 and 6. The first conversion starts at the
* rising edge at 42.5 ns, so conversion m starts at 42.5 ns + m x 200 ns.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/rtl/cinsar_logic.spice

Vddd vddd 0 {vdd}

* Clock and reset
* RST_N is held low over the edges at 5, 17.5 and 30 ns because Icarus starts with it at 0 and sees no falling edge.
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
Vrst rst_n 0 pwl(0 0 36n 0 36.1n {vdd})

* Comparator stub, one bit per cycle centred on its capture edge
Vcmp cmp 0 pwl(0 0 56.2n 0 56.3n {vdd} 68.7n {vdd} 68.8n 0 81.2n 0 81.3n {vdd} 93.7n {vdd} 93.8n 0
+ 106.2n 0 106.3n {vdd} 118.7n {vdd} 118.8n 0 143.7n 0 143.8n {vdd} 156.2n {vdd} 156.3n 0
+ 168.7n 0 168.8n {vdd} 181.2n {vdd} 181.3n 0 200n 0) r=0 td=42.5n

* Trim code, changed at 142.5, 542.5, 942.5 and 1342.5 ns
Vtrim0 trim0 0 pwl(0 0 542.5n 0 542.6n {vdd} 942.5n {vdd} 942.6n 0 1342.5n 0 1342.6n {vdd})
Vtrim1 trim1 0 pwl(0 0 542.5n 0 542.6n {vdd} 942.5n {vdd} 942.6n 0 1342.5n 0 1342.6n {vdd})
Vtrim2 trim2 0 pwl(0 0 542.5n 0 542.6n {vdd} 942.5n {vdd} 942.6n 0 1342.5n 0 1342.6n {vdd})
Vtrim3 trim3 0 pwl(0 0 542.5n 0 542.6n {vdd} 942.5n {vdd} 942.6n 0 1342.5n 0 1342.6n {vdd})
Vtrim4 trim4 0 pwl(0 0 542.5n 0 542.6n {vdd} 942.5n {vdd} 942.6n 0 1342.5n 0 1342.6n {vdd})
Vtrim5 trim5 0 pwl(0 0 142.5n 0 142.6n {vdd} 942.5n {vdd} 942.6n 0)

* TRACK held low, so the trim drivers carry TRIM through the shorted decision too
Vtrack track 0 0

Xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 track sample cmp_clk plate_short
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dvalid vddd 0 cinsar_logic

* Loads, about one gate input and a short wire each
Csample sample 0 5f
Ccmp_clk cmp_clk 0 5f
Cplate_short plate_short 0 5f
Cdac_p0 dac_p0 0 5f
Cdac_p1 dac_p1 0 5f
Cdac_p2 dac_p2 0 5f
Cdac_p3 dac_p3 0 5f
Cdac_p4 dac_p4 0 5f
Cdac_p5 dac_p5 0 5f
Cdac_p6 dac_p6 0 5f
Cdac_p7 dac_p7 0 5f
Cdac_p8 dac_p8 0 5f
Cdac_n0 dac_n0 0 5f
Cdac_n1 dac_n1 0 5f
Cdac_n2 dac_n2 0 5f
Cdac_n3 dac_n3 0 5f
Cdac_n4 dac_n4 0 5f
Cdac_n5 dac_n5 0 5f
Cdac_n6 dac_n6 0 5f
Cdac_n7 dac_n7 0 5f
Cdac_n8 dac_n8 0 5f
Ctrim_p0 trim_p0 0 5f
Ctrim_p1 trim_p1 0 5f
Ctrim_p2 trim_p2 0 5f
Ctrim_p3 trim_p3 0 5f
Ctrim_p4 trim_p4 0 5f
Ctrim_p5 trim_p5 0 5f
Ctrim_n0 trim_n0 0 5f
Ctrim_n1 trim_n1 0 5f
Ctrim_n2 trim_n2 0 5f
Ctrim_n3 trim_n3 0 5f
Ctrim_n4 trim_n4 0 5f
Ctrim_n5 trim_n5 0 5f
Ctrim_out0 trim_out0 0 5f
Ctrim_out1 trim_out1 0 5f
Ctrim_out2 trim_out2 0 5f
Ctrim_out3 trim_out3 0 5f
Ctrim_out4 trim_out4 0 5f
Ctrim_out5 trim_out5 0 5f
Cdout0 dout0 0 5f
Cdout1 dout1 0 5f
Cdout2 dout2 0 5f
Cdout3 dout3 0 5f
Cdout4 dout4 0 5f
Cdout5 dout5 0 5f
Cdout6 dout6 0 5f
Cdout7 dout7 0 5f
Cdout8 dout8 0 5f
Cdout9 dout9 0 5f
Cdvalid dvalid 0 5f

.save v(clk) v(sample) v(cmp_clk)
+ v(dac_p0) v(dac_p1) v(dac_p2) v(dac_p3) v(dac_p4) v(dac_p5) v(dac_p6) v(dac_p7) v(dac_p8)
+ v(dac_n0) v(dac_n1) v(dac_n2) v(dac_n3) v(dac_n4) v(dac_n5) v(dac_n6) v(dac_n7) v(dac_n8)
+ v(trim_p0) v(trim_p1) v(trim_p2) v(trim_p3) v(trim_p4) v(trim_p5)
+ v(trim_n0) v(trim_n1) v(trim_n2) v(trim_n3) v(trim_n4) v(trim_n5)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dvalid)
+ v(plate_short) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(trim_out5)

.tran 100p 1650n 0 1n

.control
set num_threads=1
run
wrdata cosim_bitorder.txt v(clk) v(sample) v(cmp_clk)
+ v(dac_p0) v(dac_p1) v(dac_p2) v(dac_p3) v(dac_p4) v(dac_p5) v(dac_p6) v(dac_p7) v(dac_p8)
+ v(dac_n0) v(dac_n1) v(dac_n2) v(dac_n3) v(dac_n4) v(dac_n5) v(dac_n6) v(dac_n7) v(dac_n8)
+ v(trim_p0) v(trim_p1) v(trim_p2) v(trim_p3) v(trim_p4) v(trim_p5)
+ v(trim_n0) v(trim_n1) v(trim_n2) v(trim_n3) v(trim_n4) v(trim_n5)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dvalid)
+ v(plate_short) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(trim_out5)
.endc
.end
