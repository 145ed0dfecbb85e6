* Cinsar conversion of eight DC inputs at 5 MS/s, logic in d_cosim
.include $ROOT/cells/cinsar.spice
.include $ROOT/rtl/cinsar_logic.spice

* conditions
.param tclk={1/fclk}
.param tedge=100p

* supplies through their pin resistance, VREF through 10 ohm
Vdda vdda_src 0 {vdd}
Vddd vddd_src 0 {vdd}
Vref vref_src 0 {vref}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rref vref_src vref 10

* eight differential levels from -1.08 V to +1.08 V, one per conversion, through 100 ohm
* Each level is set in the middle of the conversion before the one that samples it.
.param vd0=-1.08 vd1=-0.771429 vd2=-0.462857 vd3=-0.154286
.param vd4=0.154286 vd5=0.462857 vd6=0.771429 vd7=1.08
Vinp inp_src 0 pwl(0 {vcm+vd0/2}
+ 345n {vcm+vd0/2} 346n {vcm+vd1/2}
+ 545n {vcm+vd1/2} 546n {vcm+vd2/2}
+ 745n {vcm+vd2/2} 746n {vcm+vd3/2}
+ 945n {vcm+vd3/2} 946n {vcm+vd4/2}
+ 1145n {vcm+vd4/2} 1146n {vcm+vd5/2}
+ 1345n {vcm+vd5/2} 1346n {vcm+vd6/2}
+ 1545n {vcm+vd6/2} 1546n {vcm+vd7/2})
Vinn inn_src 0 pwl(0 {vcm-vd0/2}
+ 345n {vcm-vd0/2} 346n {vcm-vd1/2}
+ 545n {vcm-vd1/2} 546n {vcm-vd2/2}
+ 745n {vcm-vd2/2} 746n {vcm-vd3/2}
+ 945n {vcm-vd3/2} 946n {vcm-vd4/2}
+ 1145n {vcm-vd4/2} 1146n {vcm-vd5/2}
+ 1345n {vcm-vd5/2} 1346n {vcm-vd6/2}
+ 1545n {vcm-vd6/2} 1546n {vcm-vd7/2})
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* clock, reset, a TRIM of 0 and TRACK low, through 50 ohm
* RST_N stays low over two clock edges, because Icarus starts it at 0 and sees no falling edge.
* The first conversion then starts at 42.5 ns.
Vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst rst_src 0 pwl(0 0 35n 0 35.1n {vdd})
Vtrim trim_src 0 0
Rclk clk_src clk 50
Rrst rst_src rst_n 50
Rtrim0 trim_src trim0 50
Rtrim1 trim_src trim1 50
Rtrim2 trim_src trim2 50
Rtrim3 trim_src trim3 50
Rtrim4 trim_src trim4 50
Rtrim5 trim_src trim5 50
Rtrack trim_src track 50

* converter
Xdut vinp vinn vref vdda vddd 0 clk rst_n trim0 trim1 trim2 trim3 trim4 trim5 track
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 cinsar

* output pins into 5 fF each
Cd0 dout0 0 5f
Cd1 dout1 0 5f
Cd2 dout2 0 5f
Cd3 dout3 0 5f
Cd4 dout4 0 5f
Cd5 dout5 0 5f
Cd6 dout6 0 5f
Cd7 dout7 0 5f
Cd8 dout8 0 5f
Cd9 dout9 0 5f
Cdv dvalid 0 5f

.options num_threads=1
.tran 1n 1850n 0 50p

.control
set num_threads=1
save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xdut.sample) v(vinp) v(vinn) v(vdda_src) v(vref_src) i(vdda) i(vref)
+ v(xdut.top_p) v(xdut.top_n) v(xdut.cmp_clk)
run

* analog power over conversions 1 to 8
meas tran idda avg i(vdda) from=242.5n to=1842.5n
meas tran iref avg i(vref) from=242.5n to=1842.5n
let power_uw = -1e6 * (idda * mean(v(vdda_src)) + iref * mean(v(vref_src)))
echo "power_uw = $&power_uw"

* plates at every time point, for the shorted decision's edge
wrdata plates.txt v(xdut.top_p) v(xdut.top_n) v(xdut.cmp_clk)

* codes are decoded by the post script
linearize v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.sample) v(vinp) v(vinn)
wrdata convert.txt v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.sample) v(vinp) v(vinn)
.endc
.end
