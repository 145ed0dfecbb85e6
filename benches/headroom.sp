* Cinsar comparator latch headroom, DC in evaluation

Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}
Rinp inp_src vinp 100
Rinn inn_src vinn 100

Vhigh high_src 0 {vdd}
Xbclk high_src 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
Xbtrim high_src 0 0 vdda vdda trim_on sky130_fd_sc_hd__buf_2

Xbias vref vbias vdda 0 tail_bias
Xcmp vinp vinn cmp_clk outp outn vbias trim_on trim_on trim_on trim_on trim_on trim_on
+ trim_on trim_on trim_on trim_on trim_on trim_on vdda 0 comparator
Rbalance xcmp.x xcmp.y 1

.options num_threads=1

.control
set num_threads=1
op
print v(xcmp.tail) v(xcmp.ts) v(xcmp.p) v(xcmp.q) v(xcmp.x) v(xcmp.y) v(vbias) i(vdda)
show m.xcmp.xmt.msky130_fd_pr__pfet_01v8_lvt : vth vdsat vds vgs id
show m.xcmp.xm5.msky130_fd_pr__nfet_01v8_lvt : vth vdsat vds vgs id
show m.xcmp.xm3.msky130_fd_pr__pfet_01v8_lvt : vth vdsat vds vgs id
.endc
.end
