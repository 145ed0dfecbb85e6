* Cinsar tail bias: current from VREF through poly, mirrored onto the comparator's PMOS gate line
.subckt tail_bias vref vbias vdda vss

* reference, 3.8 uA at tt: (VREF - VGS) / 111 kohm
XR1 vref r1 vss sky130_fd_pr__res_high_po_0p35 l=40
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=40
XR3 r2 nbias vss sky130_fd_pr__res_high_po_0p35 l=40
XMN0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 2 for output resistance and matching

* NMOS mirror, 1:4
XMN1 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, same device and L as the comparator tail, which is 24 times wider
XMP0 vbias vbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling to VDDA, so the tail's VSG rides the supply, 2.6 pF
XC0 vbias vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1 vbias vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* wire estimate
Cw vbias vss 5f
.ends tail_bias
