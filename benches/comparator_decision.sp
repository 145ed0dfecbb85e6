* Cinsar comparator decision time, the comparator alone on the DAC's source impedance

* cells that this configuration does not list: the bias and the latch are simulated as schematics
.include ../cells/tail_bias.spice
.include ../cells/sr_latch.spice

* conditions: one decision a clock, the comparator clock high in the second half of each cycle
.param tclk={1/fclk}
.param dv=1m
.param tedge=100p
.param tin={0.1*tclk}

* supplies, VREF through 10 ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* input: vcm +/- dv/2, sign alternating every clock, moved early in the reset half
Vinp inp_src 0 pulse({vcm+dv/2} {vcm-dv/2} {tin} {tedge} {tedge} {tclk-tedge} {2*tclk})
Vinn inn_src 0 pulse({vcm-dv/2} {vcm+dv/2} {tin} {tedge} {tedge} {tclk-tedge} {2*tclk})

* the DAC's source impedance: 100 ohm into the array's top plate, 512 units of 9.25 fF and 0.24 pF of
* routing in cells/cdac.spice (4.97 pF), here four MIMs of 1.24 pF (4.96 pF) to ground
Rinp inp_src top_p 100
Rinn inn_src top_n 100
Xcp0 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcp1 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcp2 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcp3 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn0 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn1 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn2 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
Xcn3 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75

* clock and trim enables through kit cells; every trim enable high, both arrays fully loaded
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vhigh high_src 0 {vdd}
Xbclk clk_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
Xbhigh high_src 0 0 vdda vdda trim_on sky130_fd_sc_hd__buf_2

* DUT: comparator on the tail bias from VREF, loaded by the SR latch and the logic's input
Xbias vref vbias vload vtrim vdda 0 tail_bias
Xcmp top_p top_n cmp_clk set_n reset_n vbias vload vtrim trim_on trim_on trim_on trim_on trim_on trim_on
+ trim_on trim_on trim_on trim_on trim_on trim_on vdda 0 comparator
Xlatch set_n reset_n q qb vdda 0 sr_latch
Cq q 0 5f
Cqb qb 0 5f

.ic v(q)=0 v(qb)={vdd}
.options num_threads=1
.tran 10p {10*tclk+2n}

.control
set num_threads=1
run
* decision times are read from these waveforms by the post script
wrdata decision.txt v(cmp_clk) v(q) v(qb) v(top_p)-v(top_n)
.endc
.end
