Crossings
=========

The specification's four corners pair slow transistors with low supply and fast transistors with
high supply, and they move the resistors and capacitors with the transistors. The crossings pair
the ends of those ranges the other way. Before the corners count as closed, each block's shortest
bench runs once at every crossing, outside CI. We use these five:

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

Supply and temperature crossings move a locked corner with ``--at``, so they follow the locked file
if it changes. The two passives crossings need corners that the locked file does not list.
records/crossings.toml includes signoff/cinsar.toml and adds only those two corners. It lives
outside signoff/ because CI runs every ``signoff/*.toml``, and ``signoff validate`` and ``signoff lock``
both pass with it in place.

Running
-------

``make crossings`` runs records/crossings.py. It calls ``signoff sim`` once per crossing with the
benches below, two crossings at a time on one core each, and writes build/crossings/crossings.md.
``python3 records/crossings.py --table-only`` writes the table again from the last run's folders,
and ``--benches`` runs a subset. A whole run takes about 34 CPU minutes (20.5 minutes on two cores),
and the convert bench is about two thirds of that. The script exits non-zero when a bench gives no
figure. A missed row does not make it fail.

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

Note that ``--corner`` makes signoff judge every row of a bench at the crossing, also the rows that
the specification sets at other corners (marked "set at" below). A miss of such a row is a finding
of this record and does not fail CI. Mismatch is left out (``--samples 0``).

Results
-------

The figures below come from the schematic, from one ``make crossings`` run on commit 1561fde (the
design files are the same at 8f4a761). The comparator, the trim array and the tail bias are being
redesigned, so the table will be made again by ``make crossings``.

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
     - 0.1156 missed
     - 0.713
     - 0.768
     - 0.7833
     - 0.4245
   * - noise.noise_est_mv (mV)
     - comparator_noise, at most 0.6 (stretch)
     - 0.0847
     - 0.1928
     - 0.1063
     - 0.144
     - 0.117
   * - decision.t_dec_ns (ns)
     - decision_time, at most 2.5 (set at ss_cold, ss_hot)
     - 1.938
     - 1.478
     - 1.24
     - 1.476
     - 1.638
   * - decision.hold_errors
     - latch_hold, at most 0 (set at ss_cold, ss_hot)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_range.up_mv (mV)
     - trim_range_up, at least 25
     - 26.95
     - 39.5
     - 42.82
     - 39.7
     - 36.82
   * - trim_range.down_mv (mV)
     - trim_range_down, at least 25
     - 26.9
     - 40.72
     - 44.14
     - 40.92
     - 38.04
   * - convert.code_error_lsb (LSB)
     - code_error_typical, at most 1 (set at tt); code_error, at most 2
     - 0.455
     - 0.599
     - 0.314
     - 0.555
     - 0.004
   * - trim step, mean of 63 (mV)
     - 
     - 0.855
     - 1.273
     - 1.380
     - 1.280
     - 1.188

What the crossings show:

* The sampling switch misses switch_stress at the fast, cold crossing with 2.002 V (pgate to vdda as
  the gate charges at the start of tracking). This is the same overshoot as the open row at ff_hot
  (1.997 V, signoff/pending), a little larger when cold, so the row's ff_hot corner is not its worst
  case. Ron stays under 50 ohm over the input range everywhere.
* The latch headroom misses at slow and cold with 0.116 V against 0.2 V. That is the known open
  latch_headroom row, and decisions there still take 1.94 ns. Every other crossing leaves at least
  0.42 V.
* The trim range holds at every crossing (26.9 mV at least). The strongest crossing is fast, cold
  and 1.98 V, where the mean step is 1.38 mV, above the architecture's 1.3 mV target for the
  strongest corner. Strongest over weakest range is 44.1 / 26.9 = 1.64 against a budget of 1.5. The
  trimmed offset was not run at the crossings, because that needs the 40-sample trim bench, so the
  effect of the larger step on the residual is not measured.
* Decision time, latch hold, noise and code error meet their rows at every crossing.

Not run at the crossings: the trim bench (offset_mv, shift_mv), the ripple bench, and every
mismatch sample. The sndr and model rows have no bench yet.
