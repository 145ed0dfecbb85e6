* Cinsar DAC driver: inverter between VREF and VSS, input high grounds the bottom plate
.subckt dac_driver in out vref vss wn=0.42 wp=0.84

* lvt pull-up, since VREF leaves a pfet_01v8 only 0.3 V of overdrive at ss_cold
XMP out in vref vref sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dac_driver
