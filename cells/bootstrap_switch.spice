* Bootstrapped NMOS sampling switch, tracks while sample is high

.subckt bootstrap_switch vin vout sample vdda vss

* hold phase
Xhold_n hold sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast gate discharge start
Xhold_p hold sample vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast hold rise

* The bottom plate is released late because it would float while the gate
* charges from the boost capacitor, and pgate would follow it below ground.
Xlate_n hold_late sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, 0.3 ns release
Xlate_p hold_late sample vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ prompt clamp at hold

* boost capacitor
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF, boost 0.91 VDDA
Xcharge vdda gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges top within hold
Xbottom bottom hold_late vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ bottom dip under 50 mV

* gate drive
Xtop gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rise 0.5 ns, limits dip
Xpgate_up pgate sample vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds top switch off
Xpgate_down pgate sample bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pgate follows bottom plate
Xfollow vin gate bottom bottom sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom plate tracks vin

* gate discharge
Xcascode gate vdda cascode cascode sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ splits boosted gate swing
Xdischarge cascode hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate off within 0.1 ns

* sampling device, body in deep n-well on the bottom plate
Xswitch vin gate vout bottom sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ Ron 40 ohm at ss_cold

* deep n-well junction estimates
Cwell_switch bottom vdda 60f
Cwell_cascode cascode vdda 20f

* wire estimates
Cwire_gate gate vss 6f
Cwire_pgate pgate vss 4f
Cwire_top top vss 8f
Cwire_bottom bottom vss 15f

.ends bootstrap_switch
