* Cinsar comparator input-referred noise, .noise estimate of the integration phase

.param tedge=100p

* supplies, VREF through 10 ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* arrays as 4.9 pF per side, top plates held at vcm through 1 Gohm
* The differential test signal rides on the bottom plates, so the top plates keep the array's impedance.
Vcm cm_src 0 {vcm}
* Vd must carry an ac value, or ngspice skips the .noise run without an error.
Vd vd 0 dc 0 ac 1
Ebotp bot_p vref vd 0 0.5
Ebotn bot_n vref vd 0 -0.5
Cdacp top_p bot_p 4.9p
Cdacn top_n bot_n 4.9p
Rcmp cm_src top_p 1g
Rcmn cm_src top_n 1g

* comparator clock and trim at TRIM = 0 (u = 32)
Vclk clk_src 0 dc 0 pulse(0 {vdd} 2n {tedge} {tedge} 4n 20n)
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Xbclk clk_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
Xblow low_src 0 0 vdda vdda trim_off sky130_fd_sc_hd__buf_2
Xbhigh high_src 0 0 vdda vdda trim_on sky130_fd_sc_hd__buf_2

* DUT
Xbias vref vbias vload vtrim vdda 0 tail_bias
Xcmp top_p top_n cmp_clk outp outn vbias vload vtrim trim_off trim_off trim_off trim_off trim_off trim_on
+ trim_on trim_on trim_on trim_on trim_on trim_off vdda 0 comparator
Cop outp 0 2f
Con outn 0 2f

* integration-node holds, open (1 Tohm) for the transient
* For .noise, p, q, x and y are held at their mid-integration voltages. The integration on the
* node capacitance is linear in the pair's differential current, so we read that current through
* noiseless transimpedances, and integrating over 1/(2 T_int) gives the variance at the window's end.
Rholdp xcmp.p holdp 1e12 noisy=0
Rholdq xcmp.q holdq 1e12 noisy=0
Vsensep holdp mid_pq 0
Vsenseq holdq mid_pq 0
Vmidpq mid_pq 0 0
Rholdx xcmp.x mid_xy 1e12 noisy=0
Rholdy xcmp.y mid_xy 1e12 noisy=0
Vmidxy mid_xy 0 0
Hsensep diff_p 0 Vsensep 1k
Hsenseq diff_n 0 Vsenseq 1k

* latch NMOS replica for VTHn at about its turn-on bias
Vreplica replica 0 {vdd/3}
XMreplica replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Flicker below the lowest bin of a 1,024-point record at 5 MS/s reads as offset, so we start there.
.csparam fmin=5k
.options num_threads=1
.tran 5p 5n

.control
set num_threads=1
run
let vsupply = v(vdda)[0]
let half = vsupply / 2
let vthn = abs(@m.xmreplica.msky130_fd_pr__nfet_01v8_lvt[vth])

* integration window
* It opens when p and q leave ground by 20 mV, not at the clock edge, because the tail node first
* slews up from its reset level with the pair off. It closes when x and y reach VTHn of the latch NMOS.
let pq_cm = (v(xcmp.p) + v(xcmp.q)) / 2
let xy_cm = (v(xcmp.x) + v(xcmp.y)) / 2
meas tran t_edge_s when v(xcmp.clkb)=$&half fall=1
meas tran t_start_s when pq_cm=20m rise=1 from=$&t_edge_s
meas tran t_stop_s when xy_cm=$&vthn rise=1 from=$&t_start_s
let t_int = t_stop_s - t_start_s
let t_mid = t_start_s + t_int / 2
meas tran vp_mid_v find v(xcmp.p) at=$&t_mid
meas tran vq_mid_v find v(xcmp.q) at=$&t_mid
meas tran vxy_mid_v find xy_cm at=$&t_mid
let vpq_mid = (vp_mid_v + vq_mid_v) / 2
let bandwidth = 1 / (2 * t_int)
set vsupply = $&vsupply
set t_int = $&t_int
set bandwidth = $&bandwidth

* hold the integration nodes, clock high
alter vclk dc = $&vsupply
alter vmidpq dc = $&vpq_mid
alter vmidxy dc = $&vxy_mid_v
alter rholdp resistance = 1
alter rholdq resistance = 1
alter rholdx resistance = 1
alter rholdy resistance = 1
op
let hold_current_ua = 1e6 * (i(vsensep) + i(vsenseq)) / 2
set hold_current = $&hold_current_ua

* transconductance from the top plates, read in the flat band
ac lin 1 10meg 10meg
let gain = mag(v(diff_p) - v(diff_n)) / mag(v(top_p) - v(top_n))
set gain = $&gain

noise v(diff_p, diff_n) vd dec 20 $&fmin $bandwidth
let noise_out = onoise_total
let t_int_ns = 1e9 * $t_int
let bandwidth_mhz = 1e-6 * $bandwidth
let gain_us = 1e6 * $gain / 1k
let noise_est_mv = 1e3 * noise_out / $gain
echo "noise_est_mv is a .noise estimate of the held integration phase, not a periodic noise result"
echo "t_int_ns = $&t_int_ns"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "gain_us = $&gain_us"
echo "hold_current_ua = $hold_current"
echo "noise_est_mv = $&noise_est_mv"
.endc
.end
