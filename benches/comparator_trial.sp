* Cinsar comparator trial: sampled DAC arrays, one MSB-like decision every two clocks
.include $HEADER
.include $NETLIST
.include $ROOT/benches/trial_dut.spice

* trial timing: sample in cycle 0, decision in the low half of cycle 1
.param tclk={1/fclk}
.param ttrial={2*tclk}
.param tedge=100p

* supplies, VREF through 10 ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* shorted input through 100 ohm, moved by the search between trials
Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* clocks through kit cells
Vsample sample_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk-tedge} {ttrial})
Venable enable_src 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk-tedge} {ttrial})
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Xbsample sample_src 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2
Xgate enable_src clk_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__and2_2

* DAC controls through kit buffers, one for each array's nine
* Both low is the trials' own state, the converter's at its MSB decision: every falling half at VREF
* and every rising half at ground on both sides. One buffer a side moved the array_kick figures by
* 0.04 mV at most against one a bit, at a fifth less time a trial. The buffer of dac_n sits after
* the circuit under test, so every mismatch draw is that of the deck with one buffer for both.
Vdacp dacp_src 0 0
Vdacn dacn_src 0 0
Xbdacp dacp_src 0 0 vdda vdda dac_p sky130_fd_sc_hd__buf_2

* trim enables, static during a trial, through the logic's output resistance
Vtp0 tp0_src 0 0
Vtp1 tp1_src 0 0
Vtp2 tp2_src 0 0
Vtp3 tp3_src 0 0
Vtp4 tp4_src 0 0
Vtp5 tp5_src 0 0
Vtn0 tn0_src 0 0
Vtn1 tn1_src 0 0
Vtn2 tn2_src 0 0
Vtn3 tn3_src 0 0
Vtn4 tn4_src 0 0
Vtn5 tn5_src 0 0
Rtp0 tp0_src trim_p0 1k
Rtp1 tp1_src trim_p1 1k
Rtp2 tp2_src trim_p2 1k
Rtp3 tp3_src trim_p3 1k
Rtp4 tp4_src trim_p4 1k
Rtp5 tp5_src trim_p5 1k
Rtn0 tn0_src trim_n0 1k
Rtn1 tn1_src trim_n1 1k
Rtn2 tn2_src trim_n2 1k
Rtn3 tn3_src trim_n3 1k
Rtn4 tn4_src trim_n4 1k
Rtn5 tn5_src trim_n5 1k

* DUT: switches, both arrays, comparator and latch
Xdut vinp vinn sample cmp_clk dac_p dac_p dac_p dac_p dac_p dac_p dac_p dac_p dac_p
+ dac_n dac_n dac_n dac_n dac_n dac_n dac_n dac_n dac_n
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ top_p top_n vbias vload q qb vref vdda 0 trial_dut
Xbdacn dacn_src 0 0 vdda vdda dac_n sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(qb)={vdd}
.options num_threads=1
