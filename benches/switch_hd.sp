* Cinsar sampling switch tracking a tone into one DAC array
.include $HEADER
.include $NETLIST
.include $KIT
$PARAMETERS

* supplies, VREF through 10 ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* tone through 100 ohm
Vsrc src 0 sin({tone_dc} {tone_amplitude} {tone_frequency})
Rsrc src vin 100

* sample through the kit buffer, low at the operating point to charge the boost capacitor
Vsample sample_src 0 pwl(0 0 {tsample} 0 {tsample+100p} {vdd})
Xbsample sample_src 0 0 vdda vdda sample sky130_fd_sc_hd__buf_2

* switch and array, every bottom plate at VREF through its driver
Xswitch vin top sample vdda 0 bootstrap_switch
Xdac top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vdda 0 cdac

.options num_threads=1 $OPTIONS
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save top vin
run
wrdata switch_hd.txt v(top) v(vin)
.endc
.end
