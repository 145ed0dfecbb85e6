* Cinsar decision time and latch hold, comparator on the sampled DAC arrays
.include $ROOT/benches/trial_dut.spice

* conditions
.param tclk={1/fclk}
.param tconv={16*tclk}
.csparam tclk={tclk}
.csparam tconv={tconv}
.param dv=1m
.param tedge=100p

* supplies, VREF through 10 ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* input, sign alternates every conversion, through 100 ohm
Vinp inp_src 0 pulse({vcm+dv/2} {vcm-dv/2} {tconv-2n} {tedge} {tedge} {tconv} {2*tconv})
Vinn inn_src 0 pulse({vcm-dv/2} {vcm+dv/2} {tconv-2n} {tedge} {tedge} {tconv} {2*tconv})
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* sample in cycles 0-3, comparator clock in the low half of cycles 4-13
Vsample sample_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {4*tclk-tedge} {tconv})
Venable enable_src 0 pulse(0 {vdd} {4*tclk} {tedge} {tedge} {10*tclk-tedge} {tconv})
Vclk clkb_src 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Xbsample sample_src 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2
Xgate enable_src clkb_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__and2_2
Xblow low_src 0 0 vdda vdda dac_off sky130_fd_sc_hd__buf_2
Xbhigh high_src 0 0 vdda vdda trim_on sky130_fd_sc_hd__buf_2

* DUT: switches, both arrays with bottom plates at VREF, comparator with every trim unit on
Xdut vinp vinn sample cmp_clk dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off
+ dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off
+ trim_on trim_on trim_on trim_on trim_on trim_on trim_on trim_on trim_on trim_on trim_on trim_on
+ top_p top_n vbias vload q qb vref vdda 0 trial_dut

.ic v(q)=0 v(qb)={vdd}
.options num_threads=1
.tran 50p {3*tconv+20n}

.control
set num_threads=1
run
let half = v(vdda)[0] / 2

* decision time is read from these waveforms by the post script
wrdata decision.txt v(cmp_clk) v(q) v(qb)
wrdata rails.txt v(vload) v(vbias)

* q must keep its value through every comparator reset
let errors = 0
let k = 0
while k < 3
  let j = 0
  while j < 10
    let tend = k * tconv + (4 + j) * tclk + tclk - 0.2n
    let tnext = k * tconv + (5 + j) * tclk + tclk / 2 - 0.1n
    meas tran qa find v(q) at=$&tend > /dev/null
    meas tran qb_ find v(q) at=$&tnext > /dev/null
    if abs(qa - qb_) > half
      let errors = errors + 1
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "hold_errors = $&errors"
.endc
.end
