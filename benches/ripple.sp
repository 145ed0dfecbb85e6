* Cinsar code spread with a square ripple on the shared 1.8 V supply, logic in d_cosim
.include $ROOT/cells/cinsar.spice
.include $ROOT/rtl/cinsar_logic.spice

* conditions
.param tclk={1/fclk}
.param tedge=100p

* shared supply with 50 mV peak-to-peak square ripple at 7 MHz, 1 ns edges, VREF through 10 ohm
* The ripple is not locked to the conversions, so each conversion sees its own phase.
.param ripple=50m
Vsupply supply 0 pulse({vdd-ripple/2} {vdd+ripple/2} 20n 1n 1n {1/14meg-1n} {1/7meg})
Vdda supply vdda_src 0
Vddd supply vddd_src 0
Vref vref_src 0 {vref}
Rdda vdda_src vdda 0.5
Rddd vddd_src vddd 0.5
Rref vref_src vref 10

* two differential levels, three conversions each, through 100 ohm
* Each level is set in the middle of the conversion before the first one that samples it. Mid-scale
* and a fourth conversion a level never widened the spread at any corner, so the record leaves them out.
.param vd0=-0.8 vd1=0.8
Vinp inp_src 0 pwl(0 {vcm+vd0/2}
+ 745n {vcm+vd0/2} 746n {vcm+vd1/2})
Vinn inn_src 0 pwl(0 {vcm-vd0/2}
+ 745n {vcm-vd0/2} 746n {vcm-vd1/2})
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
.tran 1n 1450n 0 50p

.control
set num_threads=1
save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xdut.sample) v(vinp) v(vinn)
run

* codes are decoded by the post script
linearize v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.sample) v(vinp) v(vinn)
wrdata ripple.txt v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.sample) v(vinp) v(vinn)
.endc
.end
