* Cinsar comparator latch headroom, DC operating point while evaluating

* supplies, VREF through 10 ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* both inputs at vcm through 100 ohm
Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* clock held high, trim array fully loaded
Vhigh high_src 0 {vdd}
Xbclk high_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
Xbtrim high_src 0 0 vdda vdda trim_on sky130_fd_sc_hd__buf_2

* DUT
Xbias vref vbias vload vtrim vdda 0 tail_bias
Xcmp vinp vinn cmp_clk outp outn vbias vload vtrim trim_on trim_on trim_on trim_on trim_on trim_on
+ trim_on trim_on trim_on trim_on trim_on trim_on vdda 0 comparator

* We tie x to y so that the latch stays at its balanced point, where both cross-coupled pairs carry
* the tail current as regeneration starts, instead of the regenerated state that DC would settle in.
Rbalance xcmp.x xcmp.y 1

* replicas at the comparator's own bias
* The drawn comparator is simulated from its extraction, whose devices have lost their names, so the
* threshold and saturation voltages are read from copies of XMT, XM3 and XM5 whose terminals follow
* the comparator's nodes through unity-gain sources.
Ets ts_copy 0 xcmp.ts 0 1
Ep p_copy 0 xcmp.p 0 1
Ex x_copy 0 xcmp.x 0 1
Ey y_copy 0 xcmp.y 0 1
XRT ts_copy vbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad=20.9 as=20.9 pd=147 ps=147
XR3 x_copy y_copy p_copy p_copy sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 x_copy y_copy 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options num_threads=1

.control
set num_threads=1

* operating point
op
let vsupply = v(vdda)
let vtail = v(xcmp.tail)
let vswitch = v(xcmp.ts)
let unbalance = max(abs(v(xcmp.p) - v(xcmp.q)), abs(v(xcmp.x) - v(xcmp.y)))
let tail_vsd = abs(@m.xrt.msky130_fd_pr__pfet_01v8_lvt[vds])
let tail_vdsat = abs(@m.xrt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_current = abs(@m.xrt.msky130_fd_pr__pfet_01v8_lvt[id])
let vthn_v = abs(@m.xr5.msky130_fd_pr__nfet_01v8_lvt[vth])
let vthp_v = abs(@m.xr3.msky130_fd_pr__pfet_01v8_lvt[vth])
set vsupply = $&vsupply
set vtail = $&vtail
set vswitch = $&vswitch
set unbalance = $&unbalance
set tail_vsd = $&tail_vsd
set tail_vdsat = $&tail_vdsat
set tail_current = $&tail_current
set vthn = $&vthn_v
set vthp = $&vthp_v

* convergence check
* A failed operating point would leave the figures above unchecked, so we settle the same circuit
* from all-zero initial conditions and require its tail voltage to agree.
tran 1n 3u uic
let vtail_settled = v(xcmp.tail)[length(v(xcmp.tail)) - 1]
let settle_error = abs(vtail_settled - $vtail)

let tail_drop_v = $vsupply - $vtail
let switch_drop_v = $vswitch - $vtail
let tail_sat_margin_v = $tail_vsd - $tail_vdsat
let headroom_v = $vsupply - tail_drop_v - $vthn - $vthp
* the same sum with the tail source at the edge of saturation
let headroom_saturated_v = $vsupply - switch_drop_v - $tail_vdsat - $vthn - $vthp
let tail_current_ua = 1e6 * $tail_current
let settle_error_mv = 1e3 * settle_error
let unbalance_mv = 1e3 * $unbalance
echo "settle_error_mv = $&settle_error_mv"
echo "unbalance_mv = $&unbalance_mv"
if settle_error < 5m
  if $unbalance < 1m
    echo "tail_drop_v = $&tail_drop_v"
    echo "switch_drop_v = $&switch_drop_v"
    echo "tail_sat_margin_v = $&tail_sat_margin_v"
    echo "tail_current_ua = $&tail_current_ua"
    echo "vthn_v = $vthn"
    echo "vthp_v = $vthp"
    echo "headroom_v = $&headroom_v"
    echo "headroom_saturated_v = $&headroom_saturated_v"
  else
    echo "error: the latch left its balanced point"
  end
else
  echo "error: the operating point disagrees with the settled transient"
end
.endc
.end
