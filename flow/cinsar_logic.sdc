# Cinsar controller, 80 MHz

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name CLK -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# cmp_clk is compare_en & ~clk, a gated copy of the inverted clock that strobes the comparator. We time it as a
# clock on its own port, so that the decision on cmp counts from the real strobe edge. It has no output delay.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The SoC pins (clk, rst_n, trim, track, dout, dvalid, trim_out) see a buf_4 and 10 fF. The analog pins sit next to
# the blocks they drive, so their loads are the blocks' own gates: the comparator's clock inverter and trim drivers
# (10 fF), the MSB DAC driver with the other array's rising-half inverter (115 fF, charge of a 0 to 1.8 V step at tt),
# both sampling switches with their edge-slowing capacitors (2 x 150 fF) and the plate short's gate with its wire.
set soc_inputs [get_ports {rst_n trim[*] track}]
set soc_outputs [get_ports {dout[*] dvalid trim_out[*]}]
set analog_outputs [get_ports {sample plate_short dac_p[*] dac_n[*] trim_p[*] trim_n[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $soc_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_load 0.01 $soc_outputs
set_load 0.01 [get_ports {trim_p[*] trim_n[*] cmp_clk}]
set_load 0.12 [get_ports {dac_p[*] dac_n[*]}]
set_load 0.3 [get_ports sample]

# The short's 8/0.15 nfet gate is about 12 fF (1.2 um2 of 4.15 nm oxide and its overlap), and its wire from the macro
# edge is taken as up to 100 um of met2 at the platform's 0.136 fF/um, so 30 fF in all.
set_load 0.03 [get_ports plate_short]

# Port budgets
# Budgets count from the registers' mean clock arrival, so they hold whatever insertion delay the tree ends with.
# rst_n is released by the integrator's reset synchroniser on CLK, and dout and dvalid go to SoC registers on CLK,
# each with 30% of the period outside.
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 3.75 [get_ports rst_n]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]
set_output_delay {*}$outside -max 3.75 $soc_outputs
set_output_delay {*}$outside -min 0.0 $soc_outputs

# The DAC drivers and the sampling switch need their inputs within 2 ns of the edge, so that the array settles in the
# rest of the high phase before the comparator fires at the falling edge.
set_output_delay {*}$outside -max 10.5 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# The comparator decides within 2.5 ns of the cmp_clk edge at slow process, and the NAND latch adds up to 0.5 ns. The
# earliest change is a large input at the fast corner. cmp is captured at the next rising CLK edge.
set_input_delay -clock cmp_clk -max 3.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.2 [get_ports cmp]

# TRIM and TRACK are written by the tester or the SoC with no relation to CLK and enter two-flop synchronisers. Their
# wires to the first stage are bounded, and hold is not checked because the second stage takes any late change. The
# zero input delay only names the clock.
set async_inputs [get_ports {trim[*] track}]
set_input_delay -clock CLK 0.0 $async_inputs
set_max_delay -ignore_clock_latency 2.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# Comparator clock gate
# OpenSTA infers no clock-gating check where the gate takes the clock uninverted and the enable inverted (nor2b), so
# the enable is checked against the gate's clock pin by hand. It must settle before the falling CLK edge opens the
# gate and change only after the rising edge has closed it. A data check counts from the edge before the launch, so
# the multicycle moves setup onto the next falling edge and hold onto the launching edge itself.
set enable_pin [get_pins -of_objects [get_nets compare_en] -filter "direction == input"]
set gate [get_cells -of_objects $enable_pin]
if {[llength $enable_pin] != 1 || ![string match *nor2b* [get_property $gate ref_name]]} {
  error "compare_en no longer drives one nor2b, so the gate check below would check the wrong edges"
}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {[get_full_name $pin] ne [get_full_name $enable_pin]} { set gate_clock_pin $pin }
}
set_data_check -fall_from $gate_clock_pin -to $enable_pin -setup 0.1
set_data_check -rise_from $gate_clock_pin -to $enable_pin -hold 0.1
set_multicycle_path -setup 1 -through $enable_pin
set_multicycle_path -hold -1 -through $enable_pin
