Crossings of the corners
========================

The three corners of ``signoff/pll.toml`` move process, supply, temperature and the
passives together, so slow devices are always hot and fast devices always cold. The
specification's ranges also allow the crossings in the table below, and each block's
shortest bench is run once at each of them, outside CI. The runs take the circuits and
benches at a named commit, so later edits in the work tree do not enter them.

Crossings
---------

=============  =======  ======  =======  ======  ===========  =====
Crossing       Devices  vdd     vdd33    Temp    res and cap  hbt
=============  =======  ======  =======  ======  ===========  =====
slow_cold      ss       1.14 V  3.135 V  -40 C   wcs          wcs
fast_hot_low   ff       1.14 V  3.135 V  125 C   bcs          bcs
slow_bcs       ss       1.14 V  3.135 V  125 C   bcs          wcs
fast_wcs       ff       1.26 V  3.465 V  -40 C   wcs          bcs
=============  =======  ======  =======  ======  ===========  =====

The two crossings of passives against transistors keep the supply and temperature of the
locked corner with the same devices (slow at 1.14 V and 125 C, fast at 1.26 V and
-40 C) and swap only the resistor and capacitor corners. The bipolars follow the devices.
Each of these crossings therefore differs from a corner that CI runs in one respect only.

Running the crossings
---------------------

You run every bench at every crossing with::

    python3 benches/crossings/run.py

The script copies the circuits and the benches at ``git HEAD`` into
``build/crossings/circuits`` and ``build/crossings/benches``, writes the commit to
``build/crossings/commit.txt``, and then calls ``signoff sim
benches/crossings/crossings.toml BENCH --corner CROSSING`` for one bench at one crossing at
a time. ``--bench`` and ``--corner`` (both repeatable) narrow the set. Each run's log,
deck, row table and values are kept in ``build/crossings/runs/BENCH.CROSSING``, and
``build/crossings/results.json`` records the command, commit and exit code of each run.
The script exits non-zero when a run gave no figures or a row was missed.

The configuration includes the locked limits, so the specification's rows (``ripple``
and ``regulated``) are judged wherever a bench prints their figures. The project's own
rows are added as ``crossing_*`` rows. They repeat the design review's rows for the
divider, the helper flag, the start-up and the sampled gain, and the block targets of the
plan (oscillator and buffer swing, base-collector bias, dead zone, converter duty).

The copy of the detector bench runs its phase points one at a time instead of two, to
keep to one core. The figures do not depend on the order.

The bank's coverage is checked by ``benches/crossings/band_ends.py`` (bench
``band_ends``), which runs bands 0 and 15 at ``vctrl`` 0.35 and 0.85 V through
``benches/oscillator.measure_frequency``. The rows hold band 0 at 0.35 V to the
specification's 7.8 GHz and band 15 at 0.85 V to its 8.2 GHz. Slow-cold puts the top band
at risk and fast-hot the bottom band, and both bands are run at all four crossings.

Where a bench finds no operating point, ``benches/crossings/op_probe.py BENCH CROSSING``
reruns that deck's operating point with one change at a time (a 1 TOhm shunt on every
node, -20 C, 0 C, typical resistors, typical capacitors, typical MOS devices, and no
``.ic`` lines where the deck has them). It prints the result of each and keeps it in
``build/crossings/debug/BENCH.CROSSING/probe.txt``.

The helper bench is ``benches/helper_pulses.py``, as in CI, and its copy runs one pulse
deck at a time. The oscillator bench reads its tail knee with ``benches/tail_knee.py``.

Results
-------

The vco, ldo, startup, band_ends and detector benches took the circuits and benches of
commit ``e52489b``. The helper, divider, window and buffer benches took those of commit
``124e698``, a branch whose circuits differ only in the sampler and the pump, which none
of those four benches holds. Every run was made one bench at one crossing at a time
through ``python3 benches/crossings/run.py``, with the bank extracted by ``make layout``.
Every figure is from the schematic with estimated wire loads. A row marked *miss* failed
its limit, and *failed* means that the bench gave no figure.

=============================  ==============  =========  ============  =========  =========
Row (figure)                   Limit           slow_cold  fast_hot_low  slow_bcs   fast_wcs
=============================  ==============  =========  ============  =========  =========
crossing_vco_amplitude (V)     at least 0.5    0.423      0.915         0.823      0.484
                                               *miss*                              *miss*
crossing_vco_tail_margin (V)   at least 0.03   0.023      0.119         0.040      0.061
                                               *miss*
crossing_vco_tail_current      0.95 to 1.05    0.891      1.078         0.999      0.963
                                               *miss*     *miss*
crossing_vco_base_collector    at most 0.4 V   0.120      0.471         0.346      0.178
                                                          *miss*
crossing_bottom_band (GHz)     at most 7.8     6.928      7.492         7.485      6.919
crossing_top_band (GHz)        at least 8.2    8.484      8.932         8.965      8.463
crossing_bottom_band_amplitude at least 0.5 V  0.303      0.719         0.628      0.359
                                               *miss*                              *miss*
crossing_top_band_amplitude    at least 0.5 V  0.505      1.052         0.976      0.559
crossing_buffer_swing (V)      at least 0.4    0.485      0.409         0.430      0.470
crossing_div1/2/3_toggle       0.499 to 0.501  *failed*   0.500         0.500      *failed*
crossing_div1_tail (V)         at least 0.2    *failed*   0.300         0.228      *failed*
crossing_div2_tail (V)         at least 0.2    *failed*   0.238         0.171      *failed*
                                                                        *miss*
crossing_div3_tail (V)         at least 0.2    *failed*   0.249         0.185      *failed*
                                                                        *miss*
crossing_small_swing_toggle    0.499 to 0.501  *failed*   0.500         0.500      *failed*
crossing_converter_duty (%)    45 to 55        *failed*   49.9          50.2       *failed*
crossing_sampled_gain (V/rad)  at least 0.425  0.291      0.284         0.254      0.337
                                               *miss*     *miss*        *miss*     *miss*
crossing_dead_zone_up (ps)     100 to 200      *failed*   106.2         159.0      124.2
crossing_dead_zone_down (ps)   100 to 200      *failed*   112.2         163.8      126.6
crossing_busy_threshold_up     10 to 40 ps     *failed*   26.4          32.4       18.0
crossing_busy_threshold_down   10 to 40 ps     *failed*   19.2          19.2       22.8
crossing_busy_set and _clear   1 and 0         *failed*   1 and 0       1 and 0    1 and 0
crossing_window rows           0, 1, 1         met        met           met        met
ripple (dB)                    at least 30     41.8       41.0          39.8       42.6
regulated (V)                  1.14 to 1.26    1.198      1.192         1.203      1.197
crossing_rf_good (us)          at most 2       1.088      0.756         0.818      1.022
crossing_rf_good_level (V)     at least 1.10   1.144      1.132         1.151      1.131
=============================  ==============  =========  ============  =========  =========

Each run took at most 3.3 minutes (helper 2.9 to 3.3, detector 0.9 to 1.2, divider 0.6 to
0.7, vco and band_ends 0.3 to 0.5, the others 0.1 or less) on a machine shared with a CI
run.

Findings
--------

Helper at slow_cold
   The first pulse deck (up side, coarse grid) found no operating point: ngspice stopped
   with the time step too small at the initial point, with trouble at node ``vmid``. A
   second run of that bench alone (``signoff sim benches/crossings/crossings.toml helper
   --corner slow_cold``) failed the same way. The operating-point probe was not run on it.
   At the other three crossings both sides hold 100 to 200 ps, the least being 106.2 ps on
   the up side at fast_hot_low.

Divider at slow_cold and fast_wcs
   At both crossings the deck runs, but the first stage at the smallest swing gives too
   few rising edges (measure ``fs1b``), and every figure rests on it. In the earlier run
   the fast_wcs deck found no operating point. The operating-point probe was not run.

Divider tails at slow_bcs
   Stages 2 and 3 sit at 0.171 and 0.185 V against 0.2 V, as in the earlier runs.

Oscillator at slow_cold, fast_hot_low and fast_wcs
   With the PTAT share in the oscillator's bias, the tail at slow_cold carries 0.891 of
   its design current with 23 mV over its knee, and the swing is 0.423 V. At fast_hot_low
   the tail carries 8% over its design current and the pair's base-collector bias is
   0.471 V. At fast_wcs the swing is 0.484 V.

Band 0 amplitude
   Band 0 swings 0.303 V at slow_cold and 0.359 V at fast_wcs. The divider's small-swing
   row (0.26 V differential peak) holds where the divider ran.

Sampled gain
   The sampled gain is 0.254 to 0.337 V/rad at the crossings, against 0.425 V/rad, as
   at the corners (row ``dr5_sampled_gain``). The sampler of commit ``124e698`` gave
   0.430 to 0.578 V/rad at the same crossings but is not landed
   (``doc/design_failures.rst``, Sampler that missed the agreement).

Not run
-------

The whole-loop, model, noise, spur, tuning, bank stress, soa and logic benches were not
run at the crossings. The operating-point probe was not run on the failed runs.
