Crossings
=========

The specification's four corners pair slow transistors with low supply and fast transistors with
high supply, and they move the resistors and capacitors with the transistors. The crossings pair
the ends of those ranges the other way, and the kit's two skewed process corners (sf and fs) move
the NMOS and the PMOS apart. Before the corners count as closed, each block's shortest bench runs
once at every crossing, outside CI. We use these seven:

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 10 10 34

   * - Crossing
     - Process
     - Passives
     - Supply
     - Temp
     - How it is run
   * - Slow, cold
     - ss
     - high
     - 1.62 V
     - -40 C
     - the locked ss_cold corner
   * - Fast, hot, 1.62 V
     - ff
     - low
     - 1.62 V
     - 85 C
     - ff_hot with ``--at vdd=1.62``
   * - Fast, cold, 1.98 V
     - ff
     - low
     - 1.98 V
     - -40 C
     - ff_hot with ``--at temp=-40``
   * - Fast, passives high
     - ff
     - high
     - 1.8 V
     - 27 C
     - ff_passives_high in records/crossings.toml
   * - Slow, passives low
     - ss
     - low
     - 1.8 V
     - 27 C
     - ss_passives_low in records/crossings.toml
   * - Skew sf
     - sf
     - typical
     - 1.8 V
     - 27 C
     - sf in records/crossings.toml, array_kick only
   * - Skew fs
     - fs
     - typical
     - 1.8 V
     - 27 C
     - fs in records/crossings.toml, array_kick only

Supply and temperature crossings move a locked corner with ``--at``, so they follow the locked file
if it changes. The two passives crossings and the two skews need corners that the locked file does
not list. records/crossings.toml includes signoff/cinsar.toml and adds only those four corners. It
lives outside signoff/ because CI runs every ``signoff/*.toml``, and ``signoff validate`` and
``signoff lock`` both pass with it in place. The skews run only the array_kick bench, because the
array drivers match an lvt PMOS pull-up against an NMOS pull-down, and a skew moves one against the
other.

Running
-------

``make crossings`` runs records/crossings.py. It calls ``signoff sim`` once per crossing with that
crossing's benches below, two crossings at a time on one core each, and writes
build/crossings/crossings.md. ``build/venv/bin/python3 records/crossings.py --table-only`` writes
the table again from the last run's folders. ``--benches`` and ``--crossings`` run a subset, which
make passes on as ``CROSSINGS_OPTIONS`` (``make crossings CROSSINGS_OPTIONS="--crossings sf fs"``
runs the skews alone). A whole run takes about 47 CPU minutes on the extracted comparator (34 on
the first cut's schematic), and the convert bench is about two thirds of that. The skews add 2.3.
The script exits non-zero when a bench gives no figure. A missed row does not make it fail.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Block
     - Bench
     - Figures
   * - bootstrap_switch
     - bootstrap_switch
     - vpair_max_v, ron_ohm, ron_max_ohm
   * - comparator, tail_bias
     - headroom, noise
     - headroom_saturated_v, noise_est_mv
   * - comparator, sr_latch
     - decision
     - t_dec_ns, hold_errors
   * - trim_array
     - trim_range
     - up_mv, down_mv, and the mean step (up_mv + down_mv) / 63
   * - whole converter
     - convert
     - code_error_lsb
   * - dac_driver, cdac (skews only)
     - array_kick
     - kick_p_vref_mv, kick_n_vref_mv

Note that ``--corner`` makes signoff judge every row of a bench at the crossing, also the rows that
the specification sets at other corners (marked "set at" below). A miss of such a row is a finding
of this record and does not fail CI. Mismatch is left out (``--samples 0``).

Results
-------

The figures below come from one ``make crossings`` run on commit 763dab1, the design of the
clean-clone CI runs on 79c549e and 763dab1 with the arrays split for switching that holds the
common mode. Its uncommitted changes were the convert bench's model agreement and power added to
the record's figures and a third worker for the trim transfer record, none of them in a netlist.
The comparator is as Magic extracted it and the other blocks are schematics. Mismatch is left out,
except in the last row: the trim bench's 40 samples at the fast, cold crossing (``signoff sim
signoff/cinsar.toml trim --corner ff_hot --at temp=-40 --samples 40``) and 20 at slow with passives
low (records/crossings.toml, the ss_passives_low corner), also on the extracted comparator, run on
commit fa6236d with the trim benches' present settings (1 ns step cap). The crossings run took
45.2 CPU minutes, 28.4 minutes wall, on a machine shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 20 24 11 11 11 11 11

   * - Figure
     - Row
     - Slow, cold
     - Fast, hot, 1.62 V
     - Fast, cold, 1.98 V
     - Fast, passives high
     - Slow, passives low
   * - bootstrap_switch.vpair_max_v (V)
     - switch_stress, at most 1.98 (set at ff_hot)
     - 1.75
     - 1.637
     - 2.002 missed
     - 1.818
     - 1.823
   * - bootstrap_switch.ron_ohm (ohm)
     - budget: under 100 ohm
     - 37.19
     - 48.74
     - 19.69
     - 30.93
     - 41.94
   * - bootstrap_switch.ron_max_ohm (ohm)
     - budget: under 100 ohm
     - 37.69
     - 49.55
     - 19.92
     - 31.13
     - 42.5
   * - headroom.headroom_saturated_v (V)
     - latch_headroom, at least 0.2 (set at ss_cold)
     - 0.1111 missed
     - 0.7011
     - 0.7517
     - 0.7701
     - 0.4144
   * - noise.noise_est_mv (mV)
     - comparator_noise, at most 0.6 (stretch)
     - 0.07186
     - 0.1232
     - 0.09225
     - 0.099
     - 0.09595
   * - decision.t_dec_ns (ns)
     - decision_time, at most 2.5 (set at ss_cold, ss_hot)
     - 2.168
     - 1.717
     - 1.284
     - 1.777
     - 1.721
   * - decision.hold_errors
     - latch_hold, at most 0 (set at ss_cold, ss_hot)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_range.up_mv (mV)
     - trim_range_up, at least 25
     - 29.74
     - 29.44
     - 43.63
     - 30.01
     - 42.62
   * - trim_range.down_mv (mV)
     - trim_range_down, at least 25
     - 30.58
     - 30.45
     - 45.08
     - 30.97
     - 43.94
   * - convert.code_error_lsb (LSB)
     - code_error_typical, at most 1 (set at tt); code_error, at most 2
     - 0.003
     - 0.401
     - 0.48
     - 0.455
     - 0.463
   * - convert.model_diff_lsb (LSB)
     - model_agreement, at most 1
     - 1
     - 1
     - 1
     - 0
     - 1
   * - convert.power_uw (uW)
     - power, at most 250 (set at tt)
     - 127.9
     - 168.0
     - 184.3
     - 179.7
     - 158.5
   * - trim step, mean of 63 (mV)
     - 
     - 0.958
     - 0.951
     - 1.408
     - 0.968
     - 1.374
   * - trim.offset_mv, worst of the samples (mV)
     - trimmed_offset, within 1.5
     - the locked corner, in the README
     - not run
     - -1.402 (40 samples)
     - not run
     - -1.402 (20 samples)

What the crossings show:

* The sampling switch misses switch_stress at the fast, cold crossing with 2.002 V, the same
  sample-edge overshoot as the open row at ff_hot (1.997 V, signoff/pending).
* The latch headroom misses at slow and cold with 0.111 V against 0.2 V, the open latch_headroom
  row (doc/failures/latch_headroom.rst). Decisions there take 2.17 ns. Every other crossing leaves
  at least 0.41 V.
* The trim range holds at every crossing (29.4 mV at least). It is strongest at the fast, cold,
  1.98 V crossing (45.1 mV, a mean step of 1.41 mV) and at slow with passives low (43.9 mV, 1.37
  mV), against the 1.2 mV step aimed at in the redesign. The corner load's rail is VREF less a PMOS
  VSG, and the load's own threshold rises when cold, so the load is off when cold at every process
  and the fast, cold crossing keeps the bare trim's strength. Low resistors raise the tail bias
  current, and with it the input pair's ID/gm and the trim. Strongest over weakest range at the
  crossings is 45.1 / 29.4 = 1.53, against 1.28 over the locked corners.
* The trimmed offset still meets its limit at both strong crossings: the worst of 40 samples at
  fast, cold, 1.98 V is -1.402 mV (-1.441 mV before the split), and the worst of 20 at slow with
  passives low is also -1.402 mV (-1.246 mV before the split, on other draws). Both exceed the 1.0
  mV aimed at, which stands in signoff/pending (trim_margin, crossing_trim_step). The samples took
  43 CPU seconds each on average, eight at a time.
* The whole converter meets code_error at every crossing (0.48 LSB at most), and the model agrees
  with the transistors to 1 LSB at each (model_agreement), with the model's block runs at the
  crossing. The analog power stays under the 250 uW that the specification sets at tt, 184.3 uW at
  the fast, cold, 1.98 V crossing at most.
* Decision time, latch hold and noise meet their rows at every crossing.
* Against the run before the arrays were split (ed3b5eb), the switch, headroom, noise and decision
  figures moved by 0.004 ns at most, and the trim ranges by 0.1 to 0.4 mV, the comparator's load
  now being the split arrays.

Not run at the crossings: the supply points of the trim bench (shift_mv), the ripple, sndr and
linearity benches, the array_kick bench at the five crossings above (it was run at three of them
outside this record, kick_crossings in signoff/pending), the trim bench at the three other
crossings, and the mismatch samples of every other bench.

Process skews
~~~~~~~~~~~~~

The skews come from ``make crossings CROSSINGS_OPTIONS="--crossings sf fs"`` on commit 21c9f6f,
whose netlists are those of 52738b6 and of the CI run on e5cecc0. The comparator is as Magic
extracted it and the other blocks are schematics, without mismatch. The run took 2.3 CPU minutes,
1.2 minutes wall, 39 trials at each skew.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Figure
     - Row
     - sf, 1.8 V, 27 C
     - fs, 1.8 V, 27 C
   * - array_kick.kick_p_vref_mv (mV)
     - kick_p_vref, within ±0.3
     - -0.469 missed
     - +0.059
   * - array_kick.kick_n_vref_mv (mV)
     - kick_n_vref, within ±0.3
     - +0.469 missed
     - -0.059

At sf both rows miss, with the trip point moved by 0.47 mV either way, against 0.18 mV at most over
the four corners in the CI run on e5cecc0. At fs it moves by 0.06 mV. The miss stands in
signoff/pending (kick_crossings).

Before the redesign
~~~~~~~~~~~~~~~~~~~

The first cut's run (schematic, commit 1561fde) gave trim ranges of 26.9 mV at slow and cold and
44.1 mV at fast, cold, 1.98 V (mean step 1.38 mV), a headroom of 0.116 V and decision times of
1.24 to 1.94 ns.
