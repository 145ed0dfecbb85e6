* Cinsar tail bias: current from VREF through poly, mirrored onto the comparator's PMOS gate line,
* and the comparator's corner-load rail
.subckt tail_bias vref vbias vload vtrim vdda vss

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

* PMOS diode, same device and L as the comparator tail, which is 36 times wider
XMP0 vbias vbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling to VDDA, so the tail's VSG rides the supply, 2.6 pF of MIM over 5 pF of PMOS
XC0 vbias vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1 vbias vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMCB vdda vbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=21.8 as=21.8 pd=150 ps=150

* corner-load rail, VREF less one pfet_01v8_lvt VSG at 1.9 uA
* vload sits at 0.46 V at ss_cold and 0.83 V at ff_hot, so the comparator's corner load turns on
* with both the PMOS and the NMOS threshold falling.
XMV0 vload vload vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV1 vload nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vload decoupling
* The corner load's gate charge kicks vload up in every decision and the diode only sources, so the
* rail needs a large capacitor to keep its value from the first decision to the last. The NMOS
* decoupling sits under the MIM.
XCV0 vload vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMCV vss vload vss vss sky130_fd_pr__nfet_01v8 w=400 l=4 ad=58 as=58 pd=400 ps=400

* trim driver supply, VDDA through 11 kohm into 40 pF (0.44 us)
* It carries no DC current, so the enabled trim units still see the whole supply. The capacitor is
* large because a trim write charges up to 63 gates from it (about 75 fC, 1.9 mV on 40 pF), and the
* rail must be back before the tester's read a few hundred ns later.
XRT0 vdda vtrim vss sky130_fd_pr__res_high_po_0p35 l=12
XMCT0 vss vtrim vss vss sky130_fd_pr__nfet_01v8 w=300 l=4 ad=43.5 as=43.5 pd=300 ps=300
XMCT1 vss vtrim vss vss sky130_fd_pr__nfet_01v8 w=300 l=4 ad=43.5 as=43.5 pd=300 ps=300
XMCT2 vss vtrim vss vss sky130_fd_pr__nfet_01v8 w=300 l=4 ad=43.5 as=43.5 pd=300 ps=300
XMCT3 vss vtrim vss vss sky130_fd_pr__nfet_01v8 w=300 l=4 ad=43.5 as=43.5 pd=300 ps=300

* wire estimates
Cw vbias vss 5f
Cwv vload vss 5f
.ends tail_bias
