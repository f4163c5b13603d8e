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
``build/crossings/debug/BENCH.CROSSING/probe.txt``. Two benches
with a simulator workaround, ``divider_kicked`` and ``helper_shunted``, are then run at
the crossing where the plain bench failed. They are described under the findings.

Results
-------

The runs used the circuits of commit ``a30f628`` (helper and detector) and ``bdcb671``
(all others). No circuit and none of the copied benches differ between the two commits.
Every figure is from the schematic with estimated wire loads. A row marked *miss* failed
its limit, and *no OP* means that ngspice found no operating point.

====================  ==============================  ==============  =========  ============  =========  =========
Bench                 Row (figure)                    Limit           slow_cold  fast_hot_low  slow_bcs   fast_wcs
====================  ==============================  ==============  =========  ============  =========  =========
vco                   crossing_vco_amplitude          at least 0.5 V  0.614      0.713         0.671      0.643
vco                   crossing_vco_base_collector     at most 0.4 V   0.239      0.310         0.237      0.275
vco                   frequency at band 8, 0.6 V      none            7.633 GHz  8.211 GHz     8.218 GHz  7.636 GHz
band_ends             crossing_bottom_band            at most 7.8     6.894      7.510         7.494      6.910
                      (band 0 at 0.35 V, GHz)
band_ends             crossing_top_band               at least 8.2    8.451      9.037         9.034      8.472
                      (band 15 at 0.85 V, GHz)
band_ends             crossing_bottom_band_amplitude  at least 0.5 V  0.396      0.619         0.570      0.439
                                                                      *miss*                              *miss*
band_ends             crossing_top_band_amplitude     at least 0.5 V  0.678      0.956         0.922      0.696
buffer                crossing_buffer_swing           at least 0.4 V  0.485      0.409         0.430      0.470
divider               crossing_div1/2/3_toggle        0.499 to 0.501  0.500      0.500         0.500      *no OP*
divider               crossing_div1_tail              at least 0.2 V  0.163      0.300         0.228      *no OP*
                                                                      *miss*
divider               crossing_div2_tail              at least 0.2 V  0.100      0.238         0.171      *no OP*
                                                                      *miss*                   *miss*
divider               crossing_div3_tail              at least 0.2 V  0.125      0.249         0.185      *no OP*
                                                                      *miss*                   *miss*
divider               crossing_converter_duty         45 to 55%       50.0       49.7          50.1       *no OP*
divider_kicked        crossing_kicked_div1/3_toggle   0.499 to 0.501  not run    not run       not run    0.500
divider_kicked        crossing_kicked_div2_tail       at least 0.2 V  not run    not run       not run    0.238
                      (tails 1 and 3: 0.322, 0.263)
detector              crossing_sampled_gain           at least 0.425  0.286      0.276         0.246      0.332
                      (V/rad)                                         *miss*     *miss*        *miss*     *miss*
helper                crossing_dead_zone              at least 100    *no OP*    89.7          192.3      128.1
                      (ps)                                                       *miss*
helper                crossing_busy_set and _clear    1 and 0         *no OP*    1 and 0       1 and 0    1 and 0
helper_shunted        crossing_shunted_dead_zone      at least 100    300.0      not run       not run    not run
                      (ps)                                            (floor)
helper_shunted        crossing_shunted_busy_set and   1 and 0         0 and 0    not run       not run    not run
                      _clear                                          *miss*
window                crossing_window_quiet, _low,    0, 1, 1         met        met           met        met
                      _high
ldo                   ripple (dB)                     at least 30     41.9       41.0          39.8       42.8
ldo                   regulated (V)                   1.14 to 1.26    1.198      1.192         1.203      1.197
startup               crossing_rf_good (us)           at most 2       0.379      0.243         0.295      0.333
startup               crossing_rf_good_level (V)      at least 1.10   1.113      1.126         1.136      0.734
                                                                                                          *miss*
====================  ==============================  ==============  =========  ============  =========  =========

The figures without a row that the findings below refer to are these.

=========================================  ===========  ============  ============  =============
Figure                                     slow_cold    fast_hot_low  slow_bcs      fast_wcs
=========================================  ===========  ============  ============  =============
Divider tails, mA (3.0, 2.0, 1.5 planned)  2.76, 1.66,  3.17, 2.01,   2.92, 1.78,   3.16, 2.01,
                                           1.31         1.52          1.36          1.54 (kicked)
Helper pump current, uA (200 planned)      *no OP*      183           174           213
Helper dead zone, up and down sides, ps    *no OP*      89.7, 113.0   192.3, 200.3  128.1, 141.5
Pump gm at trim 4 and 0.6 V, uS            4.33         23.1          16.8          14.9
Kd from gm, uA/rad                         0.155        0.487         0.376         0.519
Kd from the held charge, uA/rad            0.696        1.021         0.570         1.695
Window hysteresis, low and high, mV        23.9, 18.8   11.3, 18.7    20.9, 21.2    18.5, 18.9
=========================================  ===========  ============  ============  =============

Findings
--------

Divider tail nodes at slow_cold and slow_bcs
   All three stages divide correctly and the converter's duty cycle is 50%, but the
   least tail voltage is 0.10 to 0.16 V at slow_cold and 0.17 to 0.19 V at slow_bcs,
   against the 0.2 V that keeps the tail device in saturation. The tail currents fall to
   8 to 17% below plan at slow_cold. Stages 2 and 3 take their clock at the previous
   stage's output common mode (0.84 to 0.87 V), and slow devices need most of that as
   gate-source voltage, the more so at -40 C. A proposed fix is to raise the gate common mode of the
   clock pairs in stages 2 and 3 (cap_cmim coupling and an rppd bias near ``vdd_rf``),
   and to widen the clock pair of stage 1, whose clock already sits at ``vdd_rf``, at some
   cost in input capacitance on the tank. The rows stay in ``crossings.toml``.

Divider at fast_wcs finds no operating point
   The transient's operating point fails and every node reads NaN. It converges with
   typical resistors, at -20 C, with typical MOS devices, or without the deck's ``.ic``
   line, but not with the 1 TOhm shunt or typical capacitors. This points to the ``.ic``
   line, which breaks the chain's symmetric start, rather than to the circuit. The
   bench ``divider_kicked`` replaces it by a 1 mA, 40 ps differential current pulse on each
   stage. With it every stage divides by 2 at fast_wcs, the tails sit at 0.24 to 0.32 V
   and the converter's duty cycle is 50.2%. The proposed fix for ``benches/divider.sp``
   is the same kick, which the oscillator bench already uses in place of ``.ic``.

Helper at slow_cold finds no operating point
   The transient's operating point fails (ngspice names ``vmid``). It converges with a
   1 TOhm shunt on every node, at -20 C and 0 C, or with typical MOS devices, and does not
   with typical resistors or capacitors. The divider bench carries the same shunt for the
   same reason at slow and -40 C. The bench ``helper_shunted`` adds it, and the proposed
   fix is to add ``.options rshunt=1e12`` to ``benches/helper.sp``. With the shunt the
   bench runs, and its figures are given under the dead zone below.

Helper dead zone spread
   The dead zone, fitted from the charge at 300 and 500 ps, is 89.7 ps on the up side at
   fast_hot_low, against at least 100 ps at every corner. A 100 ps error still passes no
   charge there (0.08 fC, the same as at zero error) and 200 ps passes 14.6 fC, so the
   gate opens between 100 and 200 ps, but the model takes the fitted figure and the miss
   stands. At slow_cold (``helper_shunted``) a 300 ps error passes no charge and 500 ps
   passes 42 to 46 fC, so the dead zone lies between 300 and 500 ps. The fit reads
   300 ps because it takes the 300 ps point to lie on the charge line. The flag test leads by 300 ps, so
   ``fll_busy`` is never set there (``crossing_shunted_busy_set`` misses) although the
   latch clears as it should.

   The ramp is a mirrored current into a 1 um by 1 um cap_cmim, compared with an
   inverter's threshold. The dead zone is shortest with fast devices and bcs capacitors
   (89.7 ps), 128 ps with fast devices and wcs capacitors, 192 ps with slow devices and
   bcs capacitors, and over 300 ps with slow devices, wcs capacitors and -40 C. The bench
   feeds an ideal 50 uA bias, while ``bias`` makes it from the bandgap across rppd, so the
   wcs resistors will lengthen the slow_cold dead zone further on the chip. A larger ramp
   capacitor alone cannot meet both ends. The proposed fix is to compare the ramp with a
   reference level made by the same current in an rppd resistor, so that the dead zone
   follows the R and C corners only, and then to set its typical value so that
   fast_hot_low keeps 100 ps while slow_cold stays inside the handover's frequency bound.

Oscillator amplitude in band 0
   Band 0 swings 0.396 V at slow_cold and 0.439 V at fast_wcs (differential peak), both
   with wcs capacitors, against the 0.5 V that the oscillator is designed for. Band 15 and
   the mid band (the ``vco`` bench) hold. The search visits band 0 at every cold start, so
   the first divider stage must count from about 0.2 V a side, while the divider bench
   drives it with 0.4 V a side. The proposed action is a divider run at slow_cold with the
   drive set to the band 0 amplitude, and, if it fails, more tail current in the low
   bands.

rf_good at fast_wcs
   ``rf_good`` rises at ``vdd_rf`` 0.734 V. This is the cause already listed for the fast
   corner in ``signoff/pending``: the comparator takes 11/12 of ``vbg`` while ``vbg`` is
   still rising. The crossing adds nothing new, and the two slow crossings pass by only
   13 and 36 mV.

Sampled gain
   The sampled gain is 0.246 to 0.332 V/rad, against 0.425 V/rad, as at the locked
   corners (listed in ``signoff/pending``). The pump's gm at 0.6 V is 4.33 uS at
   slow_cold, against 15.5 uS at 0.25 V and 15.2 uS at 0.95 V in the same run. This
   dip is not explained. The Kd read from the held charge, which does not use that gm,
   spans 0.57 to 1.69 uA/rad over the four crossings. A DC sweep of the pump output at
   slow_cold is proposed, and the model's bandwidth and peaking at the crossings were not
   computed.

Window hysteresis
   The low comparator's hysteresis is 11.3 mV at fast_hot_low, against about 20 mV
   designed. No row holds it, and the flags behave correctly at every crossing.

Not run
-------

The whole-loop, model, spur, tuning (all 16 bands and their overlap) and logic benches
were not run at the crossings, so the overlap row and the loop rows are not checked there.
