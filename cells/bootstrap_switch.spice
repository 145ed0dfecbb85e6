* Bootstrapped NMOS sampling switch, tracks while sample is high

.subckt bootstrap_switch vin vout sample vdda vss

* sample input load
* Every phase inverter couples its input edge into its output through the gate-drain overlap, so
* a kit buffer's 100 ps edge lifts the phases 20 to 60 mV beyond the rails at ff_hot. This load
* slows the sample edge to about 0.5 ns there and also damps the buffer's own overshoot.
Xpin_cap vss sample vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 150 fF in inversion

* hold phase
Xhold_n hold sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast gate discharge start
Xhold_p hold sample vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast hold rise

* The bottom plate is released late because it would float while the gate
* charges from the boost capacitor, and pgate would follow it below ground.
Xlate_n hold_late sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall behind the slowed sample edge, less channel charge than l=0.6
Xlate_p hold_late sample vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ prompt clamp at hold

* boost capacitor
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF, boost 0.91 VDDA
Xcharge vdda gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges top within hold
Xbottom bottom hold_late vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bottom and pgate dip under 20 mV at ff_hot

* gate drive
Xtop gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rise 0.5 ns, limits dip
Xpgate_up pgate sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds top switch off
Xpgate_down pgate sample bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pgate follows bottom plate
Xfollow vin gate bottom bottom sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom plate tracks vin

* gate discharge
Xcascode gate vdda cascode cascode sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stronger than the discharge, so gate to cascode stays under 1.75 V at ss_cold
Xdischarge cascode hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds gate within 20 mV of ground under the input step

* sampling device, body in deep n-well on the bottom plate
Xswitch vin gate vout bottom sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ Ron under 55 ohm at every corner

* deep n-well junction estimates
Cwell_switch bottom vdda 60f
Cwell_cascode cascode vdda 35f $ well of the 12 um cascode

* wire estimates
Cwire_gate gate vss 6f
Cwire_pgate pgate vss 4f
Cwire_top top vss 8f
Cwire_bottom bottom vss 15f

.ends bootstrap_switch
