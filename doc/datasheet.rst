Cinsar datasheet
================

Cinsar is a 10-bit, 5 MS/s differential SAR ADC hard macro on SKY130 for the I/Q baseband of a
low-IF receiver. Each input is sampled by a bootstrapped NMOS switch onto a capacitor array of 512
MIM units, and a PMOS-input StrongARM comparator makes ten decisions per conversion, all of them at
the input common mode. The comparator's offset is trimmed in production through a signed 6-bit
TRIM input. The macro runs from one 1.8 V supply shared with the modem's logic, a 1.2 V reference
and an 80 MHz clock.

Unless a row says otherwise, figures come from the clean-clone CI run on commit b448501
(``signoff run signoff/cinsar.toml``), in which the comparator with its trim arrays is simulated
from its Magic extraction and the other analog blocks from their schematics with estimated wire
loads. Rows marked *model* come from the real-number model (model/cinsar_model.sv) with parameters
from block runs at the same corner and mismatch sample. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors
moved with the process.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Description
   * - VINP, VINN
     - in
     - analog
     - input, 0 to 1.2 V each around a 0.6 V common mode, through the source's own impedance (benches use 100 ohm)
   * - VREF
     - in
     - analog
     - 1.2 V reference, supply of the array drivers and the comparator's bias; decoupled inside the macro by about 56 pF of MOS capacitance to VSS, and characterised from a source of 10 ohm
   * - VDDA
     - supply
     - power
     - 1.8 V for the analog blocks
   * - VDDD
     - supply
     - power
     - 1.8 V for the controller, tied to VDDA outside the macro
   * - VSS
     - supply
     - ground
     - common ground
   * - CLK
     - in
     - digital
     - 80 MHz clock, 16 cycles per conversion
   * - RST_N
     - in
     - digital
     - asynchronous reset, active low, held low over at least two rising CLK edges
   * - TRIM[5:0]
     - in
     - digital
     - signed trim code, two's complement, -32 to +31, asynchronous to CLK
   * - TRACK
     - in
     - digital
     - high runs the background trim tracking loop, low keeps the TRIM code; asynchronous to CLK
   * - DOUT[9:0]
     - out
     - digital
     - result, offset binary, 512 at zero input
   * - DVALID
     - out
     - digital
     - high for one CLK cycle when DOUT changes
   * - TRIM_OUT[5:0]
     - out
     - digital
     - signed trim code in force, two's complement, changed only at the edge into cycle 2

Timing
------

The macro converts continuously. Cycle 0 of each conversion starts on a rising CLK edge.

.. list-table::
   :header-rows: 1

   * - Cycles
     - What happens
   * - 0 to 3
     - the inputs are tracked, 50 ns
   * - edge into 4
     - the inputs are held (sampling instant)
   * - 4 to 13
     - ten decisions, MSB first, one in the second half of each cycle
   * - edge into 14
     - the last decision is captured, both arrays return to reset and the top plates are shorted
   * - edge into 15
     - DOUT is loaded and DVALID rises for one cycle, 11 cycles (137.5 ns) after the sampling instant
   * - 15
     - the comparator decides once more on the shorted plates (the shorted decision)
   * - edge into 0
     - the short opens as the inputs start to track again

DVALID first rises in the second conversion after reset, since the sampling switches' boost
capacitors charge during the first. TRIM passes two synchroniser flops and is loaded once per
conversion, at the edge into cycle 2. The code in force for a conversion is therefore the TRIM value
present at the rising edge into its cycle 0, and the first DVALID after a TRIM write can still carry
the old code. The trim procedure must discard it. The controller's flow requires the outputs that drive
the analog blocks to settle within 2 ns of the clock edge, and leaves 30% of the period outside the
macro on the pins that face the chip (doc/logic_flow.rst).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical (tt)
     - Max
     - Unit
     - Source
   * - Resolution
     -
     - 10
     -
     - bits
     -
   * - Full scale, differential peak
     - 1.142
     -
     - 1.143
     - V
     - model, array and sampling gain of each sndr sample at ss_cold and ss_hot (1)
   * - Code error from the best-fit line, eight DC inputs within 1.08 V
     - 0.41
     - 0.41
     - 0.59
     - LSB
     - convert, every corner
   * - SNDR, 2.3975 MHz at 1 dB below full scale
     - 60.08
     - 60.40
     - 61.06
     - dB
     - model, 10 samples each at ss_cold and ss_hot in CI; typical is the mean of two samples at tt (60.16 and 60.64, 16,384 points) from the held runs of make track-spectrum on 6066bfc, which gave 60.46 and 60.62 at ff_hot
   * - DNL / INL, ramp of 32,768 conversions
     - 
     - -0.141 to +0.145 / -0.380 to +0.372
     - 
     - LSB
     - model, linearity bench at tt, two samples; make model-records on 03def07 gives -0.08 to +0.08 / -0.38 to +0.33 over 65,536 conversions at tt sample 1
   * - Comparator offset after trim, 160 samples
     - -1.129
     - -0.57
     - 0.004
     - mV
     - trim bench, 40 samples at each corner; typical is the tt mean (2)
   * - Trim range up / down
     - 29.7 / 30.6
     - 36.8 / 38.0
     -
     - mV
     - trim_range, every corner; minimum at ss_cold
   * - Mean trim step
     - 0.96
     - 1.19
     - 1.19
     - mV per code
     - range up plus down over 63 codes; minimum at ss_cold, maximum at tt
   * - Largest local trim step
     -
     -
     - 1.172
     - mV
     - make trim-transfer, eight samples at ff_hot and ss_hot (3)
   * - Offset shift, 1.62 to 1.98 V, trimmed at 1.8 V
     -
     - 0.93
     - 2.50
     - mV
     - trim bench at tt, 40 samples (peak to peak over the three supplies); typical is their mean
   * - Offset shift per volt of supply
     - -6.9
     - +0.42
     - +5.7
     - mV/V
     - the same runs, (offset at 1.98 V less offset at 1.62 V) / 0.36 V, sigma 3.2 mV/V; typical is their mean
   * - Decision time, 1 mV input, trim array fully loaded
     -
     -
     - 2.33
     - ns
     - decision bench at ss_cold (2.17) and ss_hot (2.33)
   * - Comparator noise, input-referred
     - 0.072
     - 0.100
     - 0.128
     - mV rms
     - .noise estimate of the integration phase, not a periodic noise result
   * - Power from VDDA at 5 MS/s
     - 92.1
     - 139.5
     - 209.2
     - uW
     - convert; minimum at ss_cold, maximum at ff_hot
   * - Power from VREF at 5 MS/s
     - 33.3
     - 37.0
     - 42.4
     - uW
     - convert; minimum at ff_hot, maximum at ss_hot
   * - Controller power at 80 MHz
     - 548
     -
     - 821
     - uW
     - OpenROAD report_power of the routed controller at its slow and fast corners, 0.1 toggles per clock on the inputs
   * - Sampling switch HD3, one side tracking 2.4 MHz at 0.5 V peak
     -
     - -133
     - -115
     - dBc
     - switch_hd, every corner

(1) The tone of the sndr bench is 1.020 to 1.023 V peak. The full scale is the span of the sample's
own array, VREF times the switched capacitance over the total with the top-plate parasitic fitted
to the bit steps, referred back through the sampling gain (0.994 to 0.997) and its cubic term.
At every corner the model's codes for the convert bench's eight DC inputs agree with the
transistors' within 1 LSB, so the transistor converter spans the same to about that.

(2) The trim procedure is the production one (cinsar/trim.py): a binary search on DOUT[9] with the
inputs shorted, one conversion per code, keeping the highest code that still reads 1. The residual
therefore lies within one step below zero, which is why every figure is negative or near zero.

(3) From make trim-transfer on the split arrays (commit 763dab1's design, extracted comparator), in
the records of doc/trim_transfer.rst. The run before the split gave the same largest step.

.. figure:: img/residuals.png

   Offset after trim for the 160 samples of the CI run on e5cecc0, by corner (extracted comparator);
   the run on b448501 gave the same 160 values. Generated by plots/datasheet.py.

.. figure:: img/trim_transfer_after.png

   Trip point against trim code for the sample with the largest step error of a make trim-transfer
   run at ff_hot (extracted comparator, arrays before the split). Generated by plots/transfer.py.

.. figure:: img/spectrum_ss_cold.png

   Model spectrum of ss_cold sample 6, the lowest SNDR at ss_cold in the CI run on e5cecc0 (1,024
   points).
   The spur near 2.19 MHz is the third harmonic folded back, from charge injection at the
   sampling instant. Generated by plots/datasheet.py.

.. figure:: img/comparator_layout.png

   The comparator with its two trim arrays, 4,565 um2 (doc/layout.rst).

Trimming in production
----------------------

With the inputs shorted to the common mode, write TRIM, discard the next DVALID, and read DOUT[9]
of the one after. Search u = TRIM + 32 from its MSB down: keep a bit when DOUT[9] reads 1, since
the trip point is then still below zero. Six writes and twelve conversions finish the search. The
trim is taken at the part's own supply and temperature, and the shift row above gives what it
moves by when the supply later changes.

Background trim tracking
------------------------

With TRACK high the controller keeps the comparator at its own zero while the macro converts. In
every conversion, whatever TRACK is, both arrays return to reset and the top plates are shorted at
the edge into cycle 14, and the comparator decides once more in cycle 15 on the shorted plates.
With TRACK high that shorted decision is taken at a probe code, one above the code in force and one
below it in turn from one conversion to the next. A 1 at the code above means the code is too low,
and a 0 at the code below means it is too high. When four probes in a row on one side agree, the
code moves one step at the next cycle-2 load, and it stops at -32 and +31. Conversions go on
unchanged, with one code in force each, and TRIM_OUT shows that code so that the system can store
it.

.. list-table::
   :header-rows: 1

   * - Cycles
     - With TRACK high
   * - 0 to 13
     - as above, code k in force (loaded at the edge into cycle 2)
   * - edge into 14
     - last bit captured, arrays to reset, plates shorted, trim drivers to the probe (k+1 or k-1)
   * - 15
     - the shorted decision; DOUT loaded, DVALID high
   * - edge into 0
     - shorted decision captured, short opens, sample rises, trim drivers back to k

If TRACK is high at reset, conversion 0 is discarded as usual, conversions 1 to 6 search the code
from its MSB on their shorted decisions, and DVALID stays low until the searched code loads at
cycle 2 of conversion 7. The first DVALID then comes at the 128th rising CLK edge after reset, 1.6
us, against 0.4 us with TRACK low. If TRACK rises later, the loop starts from the code in force,
with no search. If TRACK falls, the TRIM code loads at the next cycle 2, and a search still running
is dropped. The loop follows a drifting zero by one code every seven or eight conversions, 0.12 to
0.17 mV per conversion (0.6 to 0.85 mV per us) at the mean trim steps of ss_cold and tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Plate difference at the shorted decision, after +1.08 and -1.08 V
     - -6.32 to +6.46 uV at ss_hot, within 2.6 uV at the other corners
     - convert, every corner, CI run on b448501 (project row, ±23 uV)
   * - Conversions to within one code of the production search, from two codes above
     - 9 and 9
     - track_step, tt, two mismatch samples, CI run on b448501 (project row, at most 12)
   * - The same from two codes below
     - 8, 8 at tt; 8 and 13 (missed) at ff_hot
     - make track-step-below on 2e7c06f, two samples at each corner
   * - Logic bench with TRACK high
     - 0 failures in 4,742 tracking conversions: searched code within one of the model's best at -20, 0 and +20 mV, code held at -32 and +31 for 2,000 conversions at +40 and -40 mV, DVALID low through conversion 6, every step one code toward the zero
     - logic, model, CI run on b448501
   * - Analog power at tt, with the shorted decision
     - 176.5 uW (167 uW before it)
     - convert; before from the CI run on e5cecc0
   * - Controller area and power
     - 6,212 um2 and 821 / 548 uW (3,797 um2 and 598 / 400 uW before the loop)
     - flow, fast / slow corner, on 172ad71 and 52738b6

The loop holds the comparator's own zero, but the production trim also trims the sampling switches'
offset, and the shorted plates cannot see it. The sampling instant leaves the plates apart by that
offset, with a standard deviation of 0.82 mV at tt and 1.91 mV at ff_hot over eight samples each
(make shorted-decision on beb79c1). On ff_hot sample 2 (1.85 mV) the loop settled two codes below
the production code, about -2.2 mV of offset (doc/failures/shorted_decision_offset.rst). Until that is fixed, a
part trimmed in production converts closest to its zero with TRACK low at the tester's conditions,
and TRACK high trades that for holding the comparator's own zero over supply and temperature. With
the loop running at the production code, the converter's zero-input transition stays within 0.05 mV
of the one with TRACK low, at the binary carry where the probes flip every trim driver (make
track-offset, unmismatched converter at tt and ff_hot). The tracked offset over supply and
temperature ramps (track_drift) and on mismatch samples has not been run.

Not specified
-------------

- Linearity over all codes (DNL and INL) comes only from the model, in CI's linearity row at tt and
  in make model-records, with no transistor run behind it.
- The arrays hold the comparator's kick alike at the four corners (within 0.18 mV of trip point
  with one array all at VREF and the other at ground), but not at every crossing of supply and
  temperature. At ff, -40 C, 1.98 V the same state moves the trip point by 0.59 mV, a quarter of an
  LSB, on the last decisions of a conversion near full scale (doc/failures/late_decisions.rst).
- The largest voltage across a sampling-switch terminal pair is 1.997 V at ff_hot, 17 mV above
  the 1.98 V held to elsewhere, and the latch's headroom at ss_cold is 0.111 V against 0.2 V
  (signoff/pending).
- Input bandwidth and SNDR against input frequency are not simulated. The sndr bench uses one tone.
- Noise is a .noise estimate, since the transient runs are noiseless.
- Output spread with a 50 mV square ripple on the shared supply is 1 LSB at every corner (stretch row) and
  was run at TRIM = 0 only. The model, given the trip point's measured supply slope (0.17 to 0.52
  mV/V) and the same ripple, shows no spread, so the transistors' spread comes from a path that the
  model does not carry.
- The arrays are schematics with an estimated top-plate wire and are not drawn.
