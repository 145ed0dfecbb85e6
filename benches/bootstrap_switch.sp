bootstrap_switch: full-scale step, terminal-pair stress, on-resistance

.options num_threads=1
.param tcycle={1/fclk}
.param tframe={16*tcycle}
.param tstart=20n
.param rprobe=2k
.csparam tcycle={tcycle}
.csparam tframe={tframe}
.csparam tstart={tstart}
.csparam rprobe={rprobe}
.csparam vref={vref}
.csparam vcm={vcm}

* supplies and reference
Vss vss 0 0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref 0 {vref}
Vlow probe_low 0 {vcm-0.5}
Vhigh probe_high 0 {vcm+0.5}
Vmid probe_in 0 {vcm}
Vzero zero_in 0 0
Vfull full_in 0 {vref}
Vzero_load zero_load 0 0.5
Vfull_load full_load 0 {vref-0.5}

* sample clock, 4 of 16 cycles high
Vclk clk 0 pulse(0 {vdd} {tstart} 100p 100p {4*tcycle-100p} {tframe})
Xbuf clk 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
Xbuf_probe clk 0 0 vddd vddd sample_probe sky130_fd_sc_hd__buf_2

* input: 0 V in frame 1, steps to full scale at the start of frame 2 and back at frame 3
Vsrc src 0 pwl(0 0 {tstart+tframe} 0 {tstart+tframe+100p} {vref} {tstart+2*tframe} {vref} {tstart+2*tframe+100p} 0)
Rsrc src vin 100

* switch under test with the array top plate
X1 vin vout sample vdda vss bootstrap_switch
Xarray vout vref sky130_fd_pr__cap_mim_m3_1 w=48.33 l=48.33
Ctop vout 0 0.25p

* on-resistance probes at vcm, one sourcing and one sinking
X2 probe_in out_low sample_probe vdda 0 bootstrap_switch
Rlow out_low probe_low {rprobe}
X3 probe_in out_high sample_probe vdda 0 bootstrap_switch
Rhigh out_high probe_high {rprobe}

* on-resistance probes at the ends of the input range
X4 zero_in out_zero sample_probe vdda 0 bootstrap_switch
Rzero out_zero zero_load {rprobe}
X5 full_in out_full sample_probe vdda 0 bootstrap_switch
Rfull out_full full_load {rprobe}

.tran 10p {tstart+3*tframe} 0 20p

.control
set num_threads=1
save vss vin vout sample out_low out_high out_zero out_full x1.gate x1.top x1.bottom x1.pgate x1.hold x1.cascode x1.hold_late vdda
run

* values just before the end of tracking, read from the stored points
let index = vector(length(time))
let tstep_up = tstart + tframe
let tstep_down = tstart + 2*tframe
let tend_up = tstep_up + 4*tcycle
let tend_down = tstep_down + 4*tcycle
let kup = vecmax((time le tend_up)*index)
let kdown = vecmax((time le tend_down)*index)

* settling of the step up and the step down
let vend_up = v(vout)[kup]
let vend_down = v(vout)[kdown]
let settle_error_mv = 1000*max(abs(vref - vend_up), abs(vend_down))
echo "settle_error_mv = $&settle_error_mv"
let lsb_quarter = 2*vref/1024/4
let window = (time gt tstep_up)*(time lt tend_up)
let late = vecmax(window*(abs(v(vout) - vref) gt lsb_quarter)*time)
let t_settle_ns = 1e9*(late - tstep_up)
echo "t_settle_ns = $&t_settle_ns"

* on-resistance at vcm from the two probes
let ilow = (v(out_low)[kup] - (vcm - 0.5))/rprobe
let ihigh = ((vcm + 0.5) - v(out_high)[kup])/rprobe
let ron_ohm = (v(out_high)[kup] - v(out_low)[kup])/(ilow + ihigh)
echo "ron_ohm = $&ron_ohm"
let izero = (0.5 - v(out_zero)[kup])/rprobe
let ifull = (v(out_full)[kup] - (vref - 0.5))/rprobe
let ron_zero = v(out_zero)[kup]/izero
let ron_full = (vref - v(out_full)[kup])/ifull
let ron_max_ohm = max(ron_ohm, max(ron_zero, ron_full))
echo "ron_max_ohm = $&ron_max_ohm"
echo "on-resistance at 0 V and full scale: $&ron_zero and $&ron_full ohm"

* largest voltage across any terminal pair of any device of X1
set pairs = ( vin x1.gate  vin vout  vin x1.bottom  x1.gate vout  x1.gate x1.bottom  vout x1.bottom )
set pairs = ( $pairs x1.bottom x1.hold_late  x1.bottom vss  x1.hold_late vss  x1.hold_late vdda  x1.hold_late sample  x1.hold vss  x1.hold vdda  x1.hold sample  sample vss  sample vdda )
set pairs = ( $pairs x1.gate x1.pgate  x1.gate x1.top  x1.pgate x1.top  vdda x1.top  vdda x1.gate )
set pairs = ( $pairs x1.pgate sample  x1.pgate vdda  x1.pgate x1.bottom  x1.pgate vss  sample x1.bottom )
set pairs = ( $pairs x1.gate x1.cascode  vdda x1.cascode  x1.cascode x1.hold  x1.cascode vss  x1.top x1.bottom )
let count = 31
let vpair_max_v = 0
set worst = none
let n = 0
while n < count
  let first = 2*n + 1
  let second = 2*n + 2
  set a = $pairs[$&first]
  set b = $pairs[$&second]
  let difference = abs(v($a) - v($b))
  let peak = vecmax(difference)
  if peak > vpair_max_v
    let vpair_max_v = peak
    let tpeak = 1e9*vecmax((difference ge peak)*time)
    set worst = "$a to $b at $&tpeak ns"
  end
  let n = n + 1
end
echo "vpair_max_v = $&vpair_max_v"
echo "worst pair: $worst"
.endc
.end
