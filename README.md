# Cinsar

Cinsar is a 10-bit, 5 MS/s differential SAR ADC hard macro on SKY130 for the I/Q baseband of a
low-IF receiver. Each input is sampled by a bootstrapped NMOS switch onto the top plate of a binary
array of 512 cap_mim_m3_1 units. Every bit above the LSB is split in two halves: after each
decision the higher side's falling half drops from VREF to ground and the lower side's rising half
goes from ground to VREF, so the arrays resolve as monotonic switching does while the comparator
sees the input common mode at every decision. A PMOS-input StrongARM comparator with a NAND SR latch makes the ten decisions, and a SystemVerilog controller
runs each conversion in 16 clocks of 80 MHz. Comparator offset is trimmed in production by a signed
6-bit imbalance of switched nfet_01v8 gate capacitors on the comparator's integration nodes.

```
 VINP -[100R]- bootstrap_switch -+- top_p ---+-> comparator -> sr_latch -> cmp --+
                                 |  cdac     |      ^ cmp_clk   ^ trim_p/trim_n   |
      plate_short -> short_switch|           |      ^ vbias, vload, vtrim         |
                                 |  cdac     |      ^ tail_bias <- VREF, VDDA     |
 VINN -[100R]- bootstrap_switch -+- top_n ---+                                    v
      sample, cmp_clk, plate_short, dac_p/dac_n[8:0], trim_p/trim_n  <-  cinsar_logic <- CLK, RST_N, TRIM[5:0], TRACK
                                                                                  -> DOUT[9:0], DVALID, TRIM_OUT[5:0]
```

The split came from the model's first block runs. With plain monotonic switching the last decisions
are taken near 0 V common mode, where the comparator's input pair has lost its gain and the latch's
own mismatch moved the trip point by up to 39 mV from the one at 0.6 V (doc/failures/common_mode_offset.rst).

The trim units are held in strong inversion, so each one's capacitance is set by its geometry, and
a matched MOS load on each integration node, biased from VREF, dilutes the trim at the fast and hot
corners so that the range stays within 1.28 over the corners (extracted). Trim that holds every
sample (in doc/) tells how we got there.

The comparator with its trim arrays is drawn by a gdstk script, checked in Magic and netgen, and
every bench simulates its extracted netlist. The other analog blocks are transistor-level schematics
with estimated wire loads and junction areas, and the logic runs inside ngspice through d_cosim
(Icarus).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | input, 0 to 1.2 V each around a 0.6 V common mode |
| VREF | analog in | 1.2 V reference for the DAC drivers and the tail bias |
| VDDA, VDDD | supply | 1.8 V analog and logic supplies, tied together outside the macro |
| VSS | ground | common ground |
| CLK | in | 80 MHz clock, 16 clocks per conversion |
| RST_N | in | asynchronous reset, active low, held over at least two clock edges |
| TRIM[5:0] | in | signed trim code, -32 to +31, loaded at cycle 2 of each conversion |
| TRACK | in | high runs the background trim tracking loop, low keeps the TRIM pins' code |
| DOUT[9:0] | out | result, offset binary (512 at zero input) |
| DVALID | out | high for one clock when DOUT changes, from the second conversion after reset |
| TRIM_OUT[5:0] | out | signed trim code in force, which changes only at cycle 2 |

## Results

All figures are from `signoff run signoff/cinsar.toml` and `signoff run signoff/comparator.toml`
in the clean-clone CI run on commit b448501, the first with the tracking mode. The comparator, with
its trim arrays, is simulated from its extraction (Magic, capacitance only); the sampling switch,
the arrays, the plate short, the tail bias, the SR latch and the logic's buffers are schematics.
Rows marked model come from the real-number model with parameters from block runs at that corner
and sample. The limits are the specification's, and the project's own rows say so. Rows still open
are listed in signoff/pending with their reasons, and doc/datasheet.rst gives the figures as an
integrator needs them.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| Trimmed offset, 40 samples (mV) | within ±1.5 | -1.129 to 0.004 | -0.934 to 0.004 | -1.012 to 0.004 | -1.012 to -0.035 | met |
| Trim range up / down (mV) | at least 25 | 36.8 / 38.0 | 29.7 / 30.6 | 30.8 / 31.9 | 32.7 / 33.8 | met |
| Supply shift, 40 samples (mV) | at most 5 | 0.09 to 2.50 | | | | met |
| Decision time, 1 mV, trim fully loaded (ns) | at most 2.5 | | 2.17 | 2.33 | | met |
| Decision time, comparator alone (ns) | at most 2.5 | | 2.17 | 2.32 | | met |
| Code error from best-fit line (LSB) | 1 at tt, 2 elsewhere | 0.41 | 0.47 | 0.59 | 0.42 | met |
| Analog power at 5 MS/s (uW) | at most 250 | 176.5 | | | | met |
| Model against transistors, eight DC inputs (LSB) | at most 1 | 1 | 1 | 1 | 1 | met |
| Trip-point move, one array at VREF and the other at ground (mV) | ±0.3 (project row) | -0.16 / +0.18 | -0.14 / +0.12 | +0.10 / -0.06 | +0.02 / -0.02 | met |
| Plate difference at the shorted decision, after -1.08 / +1.08 V (uV) | ±23 (project row) | +0.03 / -0.06 | -2.40 / +2.57 | -6.32 / +6.46 | -0.40 / -0.37 | met |
| Conversions until TRIM_OUT is within one code, from two above, 2 samples | at most 12 (project row) | 9, 9 | | | | met |
| SNDR, 10 samples, model (dB) | at least 55 | | 60.31 to 61.06 | 60.08 to 60.97 | | met |
| Logic bench failures, 3,000 conversions with TRACK low and 4,742 with TRACK high | 0 | 0 | | | | met |
| Unknown outputs after reset, TRACK low and high (Icarus) | 0 | 0 | | | | met |
| Setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.107 / 0.146 | | | | met |
| Route violations | 0 | 0 | | | | met |
| Logic power at 80 MHz (uW) | reported | 821 (fast corner) | | | | stretch |
| Comparator noise, .noise estimate (mV rms) | at most 0.6 (stretch) | 0.100 | 0.072 | 0.102 | 0.128 | stretch |
| Output spread, 50 mV square ripple (LSB) | at most 2 (stretch) | 0 (model 0) | 0 (model 0) | 0 (model 0) | 1 (model 0) | stretch |

The comparator runs in configuration signoff/comparator.toml (kind analog) for DRC, LVS,
extraction and its own decision time, and in signoff/cinsar.toml (kind models) from that
extraction, together with every other row. The strongest over weakest trim range is 38.0 / 29.7 =
1.28 over the four corners. The worst residual, -1.129 mV at tt, is one local step of a transfer
whose mean step there is 1.19 mV. The drawn comparator alone passes DRC in Magic and KLayout,
matches its schematic in netgen and occupies 4,565 um2 (doc/layout.rst). The four planted faults
of this configuration are caught: a sign slip of the trim (trim_range_up, -0.034 mV), a DAC bit
drawn with half its falling units (model_dnl, 16.6 LSB), a controller that switches the DAC bit of
the wrong cycle (logic_bench, 7,168 failures) and a tracking loop that steps the wrong way
(logic_bench, 4,040 failures). A drawing slip of the layout is caught by LVS in
signoff/comparator.toml.

The project also holds its own rows from the design review (doc/design_review.rst), each at its
corners: decisions kept by the SR latch through every comparator reset (hold_errors, 0 at ss_cold
and ss_hot); vload and vbias within 2 mV from the first to the last decision of a conversion
(at most 1.01 and 0.66 mV, ff_hot); the sampling switch's HD3 tracking 2.4 MHz (-114.8 dBc at
worst, ss_cold); the largest terminal-pair voltage of the sampling switch at ff_hot (1.997 V
against 1.98 V, open); the latch headroom at ss_cold (0.111 V against 0.2 V, open); and the
model's DNL and INL at tt from a code-density ramp of 32,768 conversions on two samples' own block
runs (-0.141 to +0.145 LSB and -0.380 to +0.372 LSB, within ±0.5 and ±1 LSB).

The ripple bench converts six inputs with a 50 mV square ripple on the shared supply, and its post
script runs the model with the same ripple and the trip point's supply slope measured at that
corner (0.17 to 0.52 mV/V). The model's codes do not move (spread 0 at every corner), since that
slope moves the trip point by at most 26 uV. The transistors' spread was 1 LSB at every corner in
the runs before the tracking mode (CI on e5cecc0) and is now 0 at tt, ss_cold and ss_hot and 1 LSB
at ff_hot. The arrays now return to reset and the plates are shorted before each sample phase
rather than at its start, which is the one change in that path, but no run has traced the spread
to it.

## Quick start

Two commands do everything on a fresh machine of this kind, from the checkout:

```
make convert     # converts the eight DC inputs at tt and prints the codes and the code error
make test        # unit tests, then signoff on every configuration, then the pending list
```

Both first run `make deps`, which sets up build/venv (see Requirements). `make convert` then draws
the comparator, converts, runs the model's block runs and ends with the transistors' codes, the
model's codes and the code error. In a fresh clone of b448501 with an empty HOME and only the
system folders on PATH (Debian's python3) it took 348 s and 5.8 CPU minutes, and printed codes 24
163 302 442 581 720 859 999, code error 0.409 LSB and a model difference of 1 LSB at tt (296 s on
21c9f6f, before the tracking mode). `make test` is what CI runs (`.ci/run`),
which prints the run's wall time and the CPU time of every process it waited for. Its clean-clone
run on commit b448501, with an empty HOME and only the system folders on PATH, took 2,149 s on 8
cores and 252 CPU minutes. The trim bench's 160 mismatch samples took 137 of them, sndr 25, convert
25, ripple 22 and the new track_step row 11. A second clean-clone run, on c8b0838 with the same
benches and the same setting, took 2,015 s and 232 CPU minutes (the trim bench 123) and gave the
same values in every row. A third, on 15f2ca1, gave the same values again in 2,439 s and 281 CPU
minutes, on a host where the unchanged sndr bench took 32 CPU minutes against 24 before, while a
4.7 CPU-minute record ran beside it for its first minutes. The run on e5cecc0, before the tracking mode, took
1,919 s and 229 CPU minutes, with the trim bench at 131, and two later runs of those benches took
1,861 s and 217 CPU minutes (b831d45) and 2,130 s and 253 (95f45d3, on a host whose processes each
took about a fifth more CPU). The tracking mode's rows cost about 15 CPU minutes by bench (track_step
10.8, the convert bench 2.9 with its shorted decisions, the flow 0.9 and the logic bench 0.3). All
of these are over the 30 minutes and 160 CPU minutes aimed at (ci_cpu in signoff/pending).

## Requirements

The project needs these tools, which machines of this kind carry: `signoff` (the sign-off command),
ngspice 45 with its shared library libngspice, Icarus Verilog 13, GNU make, Python 3.11 or later
with its venv module, the sky130A PDK under $PDK_ROOT, and the OpenROAD flow scripts with their
OpenROAD and Yosys under $FLOW_HOME (/opt/orfs/flow when it is unset), which the flow bench runs.
Where make, Icarus or the venv module is missing, `.ci/run` installs Debian's packages (make,
iverilog, python3-venv) first. Note that Debian's iverilog is 12.0, which compiles the logic, but
ngspice's d_cosim runs it through libvvp 13 and refuses a .vvp file from 12.0, so the co-simulated
benches need Icarus 13 all the same.

A stock Debian python3 is externally managed and refuses pip, so `make deps` creates a virtual
environment in build/venv with the python3 first on PATH and installs NumPy, pytest and gdstk
there. The Makefile puts build/venv/bin first on PATH for every target, and so every bench that
signoff runs as `python3` gets the same interpreter. Scripts run by hand outside make need
build/venv/bin/python3 (or that folder on PATH).

## Sign-off

The project is signed off by `signoff`. It runs each bench at the four
corners of the specification, with fixed-seed mismatch where a row asks for samples, and holds each
figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failing item is on the pending list, which is the state of this revision.

## Blocks

| Block | File | Notes |
|---|---|---|
| bootstrap_switch | cells/bootstrap_switch.spice | 24/0.15 um sampling device in deep n-well, 0.81 pF boost capacitor, 150 fF load on sample to slow its edges |
| cdac | cells/cdac.spice | typed out by cells/gen_cdac.py, 512 units of 2 x 2 um; each bit above 0 split into a falling half on its own side's control and a rising half on the other side's; both halves' drivers 48 um lvt pull-up and 5.65 um NMOS for bit 8, so a plate is held as firmly at VREF as at ground; 3 x 300/4 um of MOS decoupling from VREF to VSS |
| dac_driver | cells/dac_driver.spice | inverter between VREF and VSS, lvt pull-up |
| tail_bias | cells/tail_bias.spice | 3.8 uA at tt (operating point, schematic) from VREF through res_high_po, mirrored to a PMOS diode; vload (VREF less a pfet_01v8_lvt VSG) for the corner load; vtrim, VDDA through 11 kohm into 40 pF, for the trim drivers |
| comparator | cells/comparator.spice, layout/comparator.py | StrongARM with lvt input pair, clock switch below the tail source, trim drivers on vtrim, 22/2 corner load on p and q; drawn (4,565 um2), simulated extracted |
| trim_array | cells/trim_array.spice | typed out by cells/gen_trim_array.py, 63 unit nfet_01v8 0.42/0.25 gate capacitors, drawn inside the comparator |
| sr_latch | cells/sr_latch.spice | NAND latch with active-low inputs |
| short_switch | cells/short_switch.spice | one 8/0.15 um nfet_01v8 between top_p and top_n, closed in cycles 14 and 15 for the shorted decision |
| cinsar_logic | rtl/cinsar_logic.sv, rtl/cinsar_logic.spice | controller with the tracking loop, and its d_cosim wrapper with a buf_2 on every output |
| cinsar | cells/cinsar.spice | top netlist, included by the decks |
| cinsar_model | model/cinsar_model.sv | real-number model of the switches, arrays and comparator around the unchanged controller, for Icarus |

The devices are sized from the gm/ID, delay and latch tables in sizing/, which `make sizing`
regenerates.

## Testbenches

CI runs the benches in benches/, which also holds the trim trials and block runs they share. The
records below are in records/, the generators of the pictures in doc/img are in plots/, and model/
holds the real-number model with its testbench and the code that runs it.

| Bench | File | Figures | CPU per run |
|---|---|---|---|
| trim | benches/trim.py | offset_mv, shift_mv (tt) | 34 to 53 s a sample, 68 to 93 s at tt with its two supply points |
| trim_range | benches/trim_range.py | up_mv, down_mv | about 60 s (37 trials) |
| array_kick | benches/array_kick.py | kick_p_vref_mv, kick_n_vref_mv: trip point with one array all at VREF and the other at ground, less the trials' own | about 70 s (39 trials) |
| decision | benches/decision.sp | t_dec_ns, hold_errors, vload_drift_mv, vbias_drift_mv | about 1 min |
| convert | benches/convert.sp, benches/model_agreement.py | code_error_lsb, power_uw, model_diff_lsb, settle_uv (plate difference at the shorted decision) | about 5.5 min with the model's block runs |
| track_step | benches/track_step.py, benches/whole_converter.py | track_step_conversions: the trim search on the trials, then the whole converter from two codes above with TRACK raised (tt, two samples) | about 5.5 min a sample |
| sndr | benches/sndr.py | sndr_db, full_scale_v, tone_v (model) | about 75 s a sample |
| linearity | benches/linearity.py | dnl_lsb, inl_lsb (model, code density of a 32,768-conversion ramp) | about 105 s a sample |
| switch_hd | benches/switch_hd.py | hd2_dbc, hd3_dbc of one side tracking 2.4 MHz | seconds |
| flow | benches/flow.py, flow/ | setup_slack_ns, hold_slack_ns, route_violations, logic_power_uw | about 3 min |
| ripple | benches/ripple.sp, benches/model_agreement.py | spread_lsb of six conversions; model_spread_lsb, the model's with the measured supply slope | about 4 min, and 1.4 min for the model's block runs |
| noise | benches/noise.sp | noise_est_mv (.noise estimate) | seconds |
| headroom | benches/headroom.sp | headroom_saturated_v and its parts | seconds |
| bootstrap_switch | benches/bootstrap_switch.sp | vpair_max_v, ron_ohm | seconds |
| logic | benches/logic.py, benches/logic_check.sv | unknown_outputs (Icarus reset test, TRACK low and high), failures (3,000 conversions with TRACK low and 4,742 with TRACK high, checked against the model) | about 50 s |
| decision (comparator alone) | benches/comparator_decision.sp | t_dec_ns on the extracted comparator, in signoff/comparator.toml | about 1 min |

Records that CI does not run are make targets:

| Target | What it runs | Record |
|---|---|---|
| make convergence | the trim trials against half their step and a tenth of their reltol, eight ff_hot samples | doc/bench_convergence.rst |
| make trim-transfer | the trip point at every trim code of a few samples | doc/trim_transfer.rst |
| make trim-shift | TRIM = 0, +31 and -32 through the whole converter against the trim trials | doc/trim_redesign.rst |
| make kick | the convert deck at ff_hot and tt with the top plates, comparator nodes, bottom plates and pull-up gates saved, and each comparator edge's kick and decision against the trim trials' trip point | doc/failures/late_decisions.rst |
| make converter-offset | the converter's zero-input transition with the production trim code against the trim residual, eight samples at tt and ff_hot | doc/converter_offset.rst |
| make crossings | each block's shortest bench at the crossings of supply, temperature and passives, and array_kick at the sf and fs process skews | doc/crossings.rst |
| make layout-offset | the extracted comparator's trip point with every trim unit on | doc/layout.rst |
| make model-records | code density over 2^16 conversions and a 16,384-point spectrum on the model, with the block runs of two sndr samples at each of MODEL_CORNERS | doc/model_records.rst |
| make flow | the controller through the stock OpenROAD flow alone | doc/logic_flow.rst |
| make track-step-below | track_step from two codes below the search's code, two samples at tt and ff_hot | doc/track_mode.rst |
| make short-timing | the short's gate against both sampling gates at each rise of sample, and the plates at the shorted decision, at ss_cold and ff_hot | doc/track_mode.rst |
| make shorted-decision | the plates, sampling gates and comparator nodes around the MSB and shorted decisions of a zero-input conversion, eight samples at tt and ff_hot | doc/failures/shorted_decision_offset.rst |
| make track-offset | the converter's zero-input transition at the production code with TRACK low and with the loop running, unmismatched, at tt and ff_hot | doc/track_mode.rst |
| make track-spectrum | the model's spectrum with the loop running against the production code held, two samples at each of TRACK_CORNERS | doc/track_mode.rst |

The trim and trim_range benches keep one ngspice alive through its shared library and pause the
transient between trials. Each trial samples the input for one clock and decides in the next, as
the converter's MSB is. The production search (cinsar/trim.py) runs on those trials as a tester
runs it, then the residual offset is found by bisection to 0.05 mV. At tt the offset with the kept
code is found again at 1.62 and 1.98 V, each in a new transient of the same ngspice that starts at
that supply, because the trim drivers' filtered supply would otherwise lag a step. The trials run
with reltol 1e-4, trtol 1 and steps of at most 1 ns, and make convergence shows that they
converge. The other benches that run trials keep a 200 ps cap.

## Real-number model

model/cinsar_model.sv puts equations in place of the sampling switches, both arrays and the
comparator, and runs them around the controller's own RTL in Icarus. The held input goes through
each side's cubic, every top plate follows its charge balance with each half-bit's own capacitance
and the top-plate parasitic, and the comparator decides against a trip point that follows common
mode, trim code and supply, plus seeded Gaussian noise and kT/C on each sample. Each parameter is a
plusarg, and a missing one stops the run. So does a decision whose common mode lies more than 50 mV
outside the trip points that were measured. model/run.py compiles the model with its testbench
(model/model_tb.sv) and reads back one code per conversion.

The sndr, linearity, convert and ripple benches run their own block runs at their corner and
sample, and share nothing: the trim search (sndr and linearity) or TRIM = 0 (convert and ripple),
the trip point at the input common mode on the trim trials, every capacitor of the sample's draw as
ngspice drew it, the sampling gain, its cubic term and each array's top-plate parasitic from a run
that samples three levels and switches the five largest bits (benches/model_blocks.py), the
comparator's .noise estimate (sndr and linearity) and the switch's tracking distortion. The ripple
bench also measures the trip point at 1.62 and 1.98 V with its code kept, each in a transient that
starts at that supply, and gives the model that slope. It then runs the model with the deck's 50 mV
square ripple on its supply, in the same phase against the conversions, and prints the model's
spread beside the transistors'. The other benches hold the supply at the corner's, where the
model's supply term is zero.

## Trim procedure

A tester shorts the inputs, writes TRIM and reads DOUT[9]. The macro converts continuously and
loads TRIM once per conversion at the edge into cycle 2, so the first DVALID after a write can
still carry the previous code. The procedure discards that DVALID and reads the next one. It then
binary-searches u = TRIM + 32 from its MSB down and keeps the highest code that still reads 1, so
the residual lies within one trim step below zero.

```python
from cinsar.trim import run_trim
result = run_trim(write_trim=tester.set_trim, read_msb=tester.next_msb, n=1)
```

## Background trim tracking

With TRACK high the controller holds the comparator at its own zero in every conversion, without
losing one. At the edge into cycle 14 both arrays return to reset and short_switch joins the top
plates, the comparator decides once more in cycle 15 at a probe code one above or one below the
code in force, and four probes in a row on one side move the code one step at the next cycle-2
load. The code stops at -32 and +31, and TRIM_OUT shows it. With TRACK high at reset, conversions 1
to 6 search the code first, and DVALID waits for it. The short and the shorted decision run in
every conversion, so the convert bench's track_settle row (the plate difference at that decision,
±23 uV) covers them at every corner, and power at tt includes them. doc/track_mode.rst gives the
switch, the runs of the loop on transistors and the model's spectrum with the loop running, and
doc/logic_bench.rst the logic bench's tracking run.

The loop costs the controller 30 flip-flops. In the flow its cell area grew from 3,797 um2
(52738b6) to 6,212 um2 (172ad71), on a die of 115 x 115 um instead of 90 x 90 um, and its reported
power from 598 to 821 uW at the fast corner and from 400 to 548 uW at the slow one. Setup and hold
slack stay met.

The shorted decision sees the comparator alone, while the production trim, taken through the
sampling switches, also trims their injection mismatch. That mismatch splits the sampled plates
with a standard deviation of 0.82 mV at tt and 1.91 mV at ff_hot (eight samples each), and on
five of the eight ff_hot samples the split alone is beyond ±1.5 mV, so TRACK high cannot hold the
offset row there. On ff_hot sample 2 the
loop settled two codes below the production code (doc/failures/shorted_decision_offset.rst,
track_sampler_offset in signoff/pending).

## Documents

doc/datasheet.rst is the datasheet for an integrator, and doc/track_mode.rst describes the tracking mode's circuit and runs. doc/design_review.rst holds the review table with each finding, its fix and the run that covers
it. doc/failures/ holds a short note on each design failure met so far, with its cause and fix.
doc/crossings.rst holds the shortest benches at the crossings of the supply, temperature and
passives ranges and the array_kick bench at the process skews, which `make crossings` runs outside
CI.
