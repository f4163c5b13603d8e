Design review
=============

The plan went through a design review before design work began, and a second reading of
the plan later added DR-9 to DR-13. Each finding below has its failing case, its severity,
the fix that went into the plan or the design, and the test or run that checks it. Where
that part of the design does not exist yet, the last column says so, and the finding is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A two-level npn13G2 CML latch does not fit under vdd_rf. With Vbe near 0.9 V the clock
       pair's collector-emitter voltage goes negative at every corner, so there is no divider
       and no band search, helper or count.
     - blocks the design
     - ``cml_div2`` and ``cml_buffer`` are sg13_lv NMOS CML with rppd loads. The npn13G2
       stays in the oscillator core and the sampler's followers.
     - bench ``divider``, rows ``dr1_toggle_*`` (each stage divides by 2 at slow) and
       ``dr1_bias_*`` (each tail node at fast)
   * - DR-2
     - The reference filter (below 20 kHz) holds vdd_rf at a fifth of its value when BIAS
       ends. The oscillator gives no edges, the search counts zero and ends in FAIL at every
       corner.
     - blocks the design
     - The filter's resistor is shorted while ``filt_short`` is high. BIAS ends on ``rf_good``
       and 128 cycles, with a time-out to FAIL, and the regulator's soft start ends within
       2 us at slow.
     - bench ``startup``, rows ``dr2_rf_good`` (time from ``bias_en``, filter shorted) and
       ``dr2_rf_good_level`` (``vdd_rf`` when ``rf_good`` rises, open at fast)
   * - DR-3
     - A successive-approximation search can end one band off, so the helper never goes
       quiet and the sequencer hangs with neither ``lock`` nor ``cal_fail``.
     - blocks the design
     - A WINDOW state steps one band toward the middle when ``vctrl`` ends outside 0.35 to
       0.85 V, with a 512-cycle helper time-out and FAIL past band 0 or 15.
     - bench ``logic``, case ``window_step``, and every ``cold_start`` run, which at
       typical ends the search on band 8 and is mended to band 9 in WINDOW
   * - DR-4
     - With the first filter the zero sits at a quarter of the crossover, and peaking misses
       1.5 dB at the fast corner with the trim at reset.
     - misses a limit
     - Filter R 10 kOhm, C1 40 pF, C2 1.5 pF, pulse width from a bias current into a
       cap_cmim, gm from rppd degeneration.
     - bench ``model``, rows ``bandwidth`` and ``peaking`` at every corner
   * - DR-5
     - Followers with 0.4 mA slew at a third of the tank's crossing rate, so the sampled gain
       drops to about 0.3 V/rad.
     - misses a limit
     - Hold capacitors about 30 fF a side, followers sized from C dV/dt with 1.5 times margin
       (about 1.2 mA each).
     - bench ``detector``, row ``dr5_sampled_gain`` at typical and slow (open: 0.285 and
       0.249 V/rad)
   * - DR-6
     - With a bank of 70 MHz steps the lowest band at the fast corner reaches only 7.81 GHz.
     - misses a limit
     - Band step about 80 MHz and span about 150 MHz, typical coverage 7.40 to 8.78 GHz.
     - bench ``tuning`` at every corner and both temperature ends (rows ``tuning_low``,
       ``tuning_high``, ``tuning_overlap``)
   * - DR-7
     - A stopped reference freezes the sequencer with ``lock`` high while the oscillator
       drifts.
     - misses a requirement
     - A watchdog clocked by div/4 clears ``lock`` and sets loss of lock within 8 of its
       cycles.
     - bench ``logic``, case ``watchdog``
   * - DR-8
     - The whole-loop run needs 160,000 to 270,000 time points, 13 to 40 minutes a corner.
     - weakens a margin
     - The deck is timed at each corner before the lock rows are settled, and the split form
       serves where a corner projects over 30 minutes.
     - ``make timing`` (bench ``loop_timing``); the figures are in the table below
   * - DR-9
     - With drift tracking off, the oscillator can slip continuously at up to about 31 MHz
       off while a per-window count with a tolerance of one still reads in range, so
       ``lock`` stays high. HANDOVER also raises ``lock`` after 32 cycles without a check.
     - misses a requirement
     - In LOCKED the running div/4 and ``clk_reg`` counts are compared from handover on, and
       loss of lock is flagged once their difference has moved by more than one. HANDOVER
       raises ``lock`` only after such a check.
     - bench ``logic``, case ``slip``
   * - DR-10
     - The sticky ``fll_busy`` flag had no clear. Once set it stays high through FLL, the
       quiet test never passes, and every start ends in ``cal_fail``.
     - blocks the design
     - ``fll_pump`` has a ``fll_clr`` input from the sequencer. Set wins over clear.
     - bench ``helper``, rows ``dr10_busy_set`` and ``dr10_busy_clear``; bench ``logic``,
       case ``busy_clear``
   * - DR-11
     - The tuning rows judge the schematic bank, but about 20 fF of extracted wiring lowers
       the slow corner's top band by 1.5%, below 8.2 GHz.
     - misses a limit
     - The bank is drawn by script (``layout/bank.py``) and extracted with capacitance only
       (``layout/extract.py``, ``doc/layout.rst``). Every bench that holds the bank
       simulates the extracted netlist. Extraction raised the bank's capacitance by 50 to
       87 fF and cut its step and varactor range, so the units, the fixed capacitors and
       both varactor pairs were resized in schematic and layout together
       (``doc/design_failures.rst``, Drawn bank).
     - rows ``tuning_low``, ``tuning_high`` and ``tuning_overlap`` (bench ``tuning``), the
       model's Kv (bench ``model``) and the lock rows (bench ``loop``) of
       ``signoff/pll.toml`` on the extracted bank, and ``bank_overlap`` of
       ``signoff/bank.toml``
   * - DR-12
     - A band override has no defined effect. From FAIL it is cleared by the reset that
       leaves FAIL, and while locked WINDOW can step away from the band written.
     - misses a requirement
     - Enabling the override or writing BAND, also in FAIL, loads that band and restarts at
       FLL. While the override is enabled, SEARCH, WINDOW and DRIFT never change the band,
       and an out-of-window ``vctrl`` is only flagged.
     - bench ``logic``, cases ``override_locked`` and ``override_fail``
   * - DR-13
     - Loop gain is checked at one Kv a corner, but lock is accepted anywhere in the window,
       where the varactor's slope can be half of its mid-window value. At the low end of the
       budget the loop gain falls below the 0.5 that keeps peaking within 1.5 dB.
     - misses a limit
     - At each corner the local Kv is measured at 0.35 V, mid-window and 0.85 V in the bands
       that reach 8.0 GHz, and the worst bandwidth, peaking and spur over them are reported.
     - bench ``model`` prints bandwidth and peaking at each of the three local values of Kv,
       and rows ``bandwidth`` and ``peaking`` take the worst

Review of the model, logic and first loop
-----------------------------------------

DR-14 to DR-18 came from a reading of the plan's model, logic, layout and flow sections,
and DR-19 to DR-25 from a reading of the first closed loop on transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-14
     - The frequency-domain model took Kd from the pump's charge slope (1.10 uA/rad) and the
       time-domain model from A gm tau / Tref (0.41 uA/rad), so the two disagreed by 47% of a
       25 ps step.
     - misses a requirement
     - The measured charge per reference cycle against phase, Q(phi), over a whole
       oscillator cycle, is the model's only description of the detector. Kd is its slope
       at the lock point, and A, gm and tau are printed as diagnostics.
     - bench ``model`` (``q_*`` and ``kd_a_per_rad``); ``tests/test_characterise.py`` (Q and
       Kd of a known curve); ``tests/test_model_stepping.py``, test
       ``test_step_bandwidth_agrees_with_the_transfer_function`` (5%)
   * - DR-15
     - The loop gain sat off centre, 1.34 or 0.50 of the plan depending on Kd, and the
       window ends' local Kv (0.38 to 0.56 of mid-window) multiplied the spread.
     - misses a limit
     - The pump's degeneration resistor was bypassed by its own capacitance during the
       pulse. It was redrawn and every mirror cascoded, which brings the charge slope to
       0.85 uA/rad at typical (slow 0.66, fast 1.04). The upper varactor pair sits in an
       isolated well so that the local Kv at the window ends is 0.74 to 1.1 of
       mid-window at the three corners.
     - bench ``model``, rows ``bandwidth`` and ``peaking`` at every corner, at the three
       local values of Kv
   * - DR-16
     - At 10 ms a point a settled step costs 18 to 73 minutes, and the loop bench's own
       parameter runs add 10 more.
     - misses a requirement
     - The loop bench measures only Q(phi), the lock band's curve, the filter and the delay,
       and the model sets the run's length. It presets the node between R and C1 so that
       the slow mode is cancelled, and the run only needs the fast poles' settling.
     - bench ``loop`` prints the form it took, the predicted count and its CPU time
   * - DR-17
     - A frequency mismatch of 1 MHz between decks adds 17 to 37% of the step at the
       comparison's peak.
     - misses a requirement
     - The model's frequency curve is anchored at the run's final mean ``vctrl`` and its lock
       phase at the run's final mean phase. Only the local Kv comes from the oscillator
       runs, made at the lock deck's step and method.
     - bench ``loop``, row ``agreement``; ``tests/test_model_stepping.py``, test
       ``test_anchor_moves_frequency_and_lock_point``
   * - DR-18
     - The hold figures are measured against the run's own last 16 cycles, so a run that
       ends before its slow pole has settled reads well.
     - misses a requirement
     - The bench prints the model's predicted remaining error beside ``hold_error_ps``.
     - bench ``loop``, figure ``model_remaining_error_ps``
   * - DR-19
     - The tuning bench read the frequency 1.5 ns after the start while it still drifted
       about 0.3 MHz/ns.
     - weakens a margin
     - Every figure the model takes comes from a settled run, read at 80 to 85 ns, whose
       drift is printed and must stay below 0.05 MHz/ns. Settled, the local Kv at typical
       moves from 379, 429 and 285 MHz/V to 351, 398 and 322 MHz/V, and the tuning rows'
       ends move by 5 and 15 MHz.
     - bench ``model`` and bench ``loop`` print each settled run's drift, and the run fails
       above the bound
   * - DR-20
     - The spur bench drives the sampler from a sine in place of the tank, so the sampler's
       kickback into the real tank is not in its figure.
     - weakens a margin
     - The lock run's hold window gives the closed-loop spur from the 250 MHz phase
       modulation of the tank's zero crossings.
     - bench ``loop``, row ``dr20_closed_loop_spur`` at every corner (-52.7, -49.7 and
       -56.9 dBc); ``tests/test_measure.py`` (a known modulation)
   * - DR-21
     - The loop held 8 to 12 ps past the detector's zero.
     - misses a limit
     - The pump's output resistance let its zero-input current move with ``vctrl`` (+5.6,
       +0.9 and -3.0 uA at 0.35, 0.6 and 0.85 V at typical). Cascoded mirrors bring it to
       +0.4, 0.0 and -0.6 uA, and the offset at the held zero from -6.4 and +3.7 ps to -0.8
       and +1.6 ps at 0.4 and 0.8 V. The slow corner keeps +3.6 ps at 0.8 V from the
       remaining output resistance.
     - bench ``loop``, figure ``static_offset_ps`` (4.1, 3.9 and 7.8 ps at typical, slow and
       fast in the CI run of commit 133cd58); bench ``model`` carries the offset in Q(phi)
   * - DR-22
     - At the fast corner ``rf_good`` rose with ``vdd_rf`` at 0.735 V, because the
       comparator's reference was the rising bandgap itself.
     - misses a requirement
     - The regulator's reference is soft-started through 16 kOhm and 16 pF, the comparator's
       threshold sits about 60 mV below ``vbg``, and the bandgap's start-up device releases
       at 0.86 to 0.89 V.
     - bench ``startup``, row ``dr2_rf_good_level`` at every corner
   * - DR-23
     - Band 0 at slow and 125 C swings 0.27 V, and the first divider stage was benched only
       at larger swings.
     - misses a requirement
     - A second first stage in the divider bench is driven at 0.13 V a side through 100 Ohm
       and loaded by its next stage.
     - bench ``divider``, row ``dr23_smallest_swing`` at every corner
   * - DR-24
     - ``make test`` took 41 minutes, with the lock runs late in the queue.
     - weakens a margin
     - The locked rows put the lock rows first, and the loop bench reads the detector's zero
       from its probe run.
     - the CPU table below, from the CI run; still open (pending ``dr24_ci_time``)
   * - DR-25
     - At the fast corner the preset was a few MHz off, so the run began with a frequency
       step, slipped a cycle and was read as a phase step.
     - misses a requirement
     - The preset follows DR-17. The bench prints the preset's frequency error and the
       number of cycle slips, and a run that slips is reported as such.
     - bench ``loop``, figures ``preset_error_hz`` and ``cycle_slips`` (-1.3, -0.74 and
       -2.7 MHz, no slip, at typical, slow and fast in the CI run of commit 133cd58)

Review of the drawn bank, the model and the sequencer
-----------------------------------------------------

DR-26 to DR-35 came from a reading of the landed loop with the drawn bank, and DR-36 to
DR-40 from a check of the plan's fixes for them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-26
     - The logic bench set ``fll_busy`` only for a pulse at least 5 ps past the dead zone,
       a figure no bench measured. With any excess setting the flag, every in-range cold
       start at typical ended in FAIL, because the helper sits on its dead zone's edge and
       fires a small pulse in every quiet window.
     - blocks the design
     - ``fll_pump`` has a busy threshold of its own: two timers, copies of the pump's
       sides discharging their own cap_cmim, let the flag set only once a pulse has
       passed the dead zone by about 20 ps. The model takes the measured threshold from
       the corner's parameters, and the bench's gate is gone from ``tb/closure.py``.
     - bench ``helper``, rows ``dr26_busy_threshold_up`` and ``dr26_busy_threshold_down``
       (10 to 40 ps) at every corner; bench ``model``, row ``cold_start``
   * - DR-27
     - The search ended on the band below the target, so lock landed 46 to 80 mV under
       the window's top and a small warming drift left the window.
     - weakens a margin
     - The sequencer keeps whichever of the last kept and last dropped bands counts nearer
       256 (DR-36, DR-37).
     - bench ``logic``, case ``landing_sweep``
   * - DR-28
     - The regulator's thin-oxide ``xmnr`` has its drain on a 3.3 V PMOS diode and sees
       1.77 to 2.21 V.
     - blocks the design (reliability)
     - A thick-oxide cascode with its gate on ``vdd`` takes the drop, so ``xmnr`` sees at
       most 0.84 V with either supply first.
     - bench ``soa``, rows ``soa_lv_max`` and ``soa_hv_max`` at every corner.
       ``soa_hv_max`` is missed at the fall of ``filt_short``, where the bias block's
       filter-short level shifter's ``xmpf2`` exceeds 3.63 V gate-source at typical and
       fast, a state that bench ``soa`` does not run. ``soa_lv_max`` is pending, because
       the varactors, the divider's and buffer's tank-driven inputs and kit-cell nodes
       still exceed 1.32 V
   * - DR-29
     - The CML dividers' tail rows are judged only at fast, where the tails have the most
       room. Slow leaves 0.25 V, slow at -40 C 0.21 V and the crossings 0.10 to 0.16 V.
     - weakens a margin
     - No fix yet. The rows now run at every corner (DR-43).
     - rows ``dr1_bias_*`` at every corner; pending ``pll:spec:dr1_bias_4g`` (0.199 V at
       typical, 0.142 V at slow) and ``pll:spec:dr1_bias_2g`` (0.169 V at slow), bench
       ``divider`` at commit 968892b, and ``crossings_divider_tail``
   * - DR-30
     - The bank's off switches see about 1.48 V drain-gate at fast, and 1.72 V drain to bulk
       in band 15 with ``vctrl`` at ``vdd``.
     - weakens a margin (reliability)
     - The off switch nodes are lifted to ``vlift``, half of ``vdd`` from a divider drawn in
       the bank, which powers the second inverter of each bit. The extracted switch sees at
       most 1.29 V (its gate to bulk when on), and 1.08 V when off, at fast.
     - bench ``bank_stress`` (bands 0 and 15, ``vctrl`` at each rail) and bench ``soa``
       (row ``soa_lv_max``)
   * - DR-31
     - The oscillator's tail mirror sits on its knee, so Vbe and the triode tail set the
       swing (0.47 V at slow).
     - weakens a margin
     - The tail has 20 um fingers at 1:64 and its diode's drain is dropped to near the
       tail node, so it holds 97 to 102% of its design current with 44 mV or more over its
       knee. Half of ``ib_vco`` is a PTAT share, so the tail carries more current at slow
       than at typical, and the base tap at 0.85 of ``vdd_rf`` keeps the slow tail 39 mV
       over its knee. Band 8 swings 0.542 V at slow, 0.634 V at typical and 0.715 V at
       fast (commit 9f3f6e0). It still swings 0.423 V at the slow_cold crossing (crossings run of commit e52489b).
     - bench ``vco`` under the regulator, rows ``dr31_tail_margin``,
       ``dr31_tail_current``, ``dr31_swing`` and ``dr31_base_collector``, met at every
       corner; the slow_cold crossing is pending ``crossings_vco_tail``
   * - DR-32
     - At slow the lock run ended 173.6 kHz off, because the loop's slow mode outlived
       the 80-cycle run and the C1 preset rested on a probe 41 ps from lock.
     - misses a limit
     - The bench takes the split form wherever the model's count for a plain step does not
       fit the 80 cycles that a whole deck runs in 30 minutes, which is every corner. The
       settling run (behavioural oscillator and dividers, every other block transistors)
       runs that count and gives the hold and frequency rows, ten whole-deck cycles from
       lock check the count and the correction's sign and give the hold, and a 30-cycle
       whole-deck step placed from that hold gives the start error and the agreement.
     - bench ``loop``, rows ``lock_start``, ``lock_hold``, ``lock_frequency`` and
       ``agreement`` at every corner
   * - DR-33
     - The project's extraction writes the isolation box's well terminal as the constant
       ``vdd_rf``, so a box with its ring unconnected would pass.
     - weakens a margin
     - ``layout/extract.py`` takes the ring's net from Magic at the box's buried layer, and
       the kit-deck test also compares that extraction with the schematic as written.
     - ``tests/test_bank_layout.py`` with the planted open ring
       (``tests/faults/bank_isolation_ring_open.patch``); row ``bank:lvs:bank`` stays a
       ``tool:`` row
   * - DR-34
     - The regulator fault's slow deck did not converge, so the fault counted as an error.
     - misses a requirement
     - The fault now aims at a row of its own on the start-up deck, the rail 4 us after
       ``bias_en`` under a 20 mA resistive load (32 mA since the 4 GHz path), with the rf_good measures allowed to fail
       there. The faulted rail stays near 0 V at every corner. The design is unchanged.
     - bench ``rail``, row ``dr34_rail_after_start``; fault ``ldo_inputs_swapped``
   * - DR-35
     - CI took 70 to 81 minutes on 8 cores. The model bench ran again for the filter fault
       at every corner, and each lock run spent about 5 minutes on 50 ns quiet starts.
     - weakens a margin (CI time)
     - The jitter moved to its own bench ``noise``, so the filter fault reruns only bench
       ``model``. The lock run's quiet start and probe are shorter. The model bench is
       still above its 5-minute aim (see the table below).
     - the CPU table below; pending ``dr24_ci_time``
   * - DR-36
     - Comparing rounded counts of a fifth trial still kept the far band for some targets.
     - weakens a margin
     - The search compares the two counts it already holds, and the logic bench sweeps the
       reference in quarter counts and prints where lock lands.
     - bench ``logic``, case ``landing_sweep`` (lock at 0.481 to 0.746 V at typical)
   * - DR-37
     - A search ending on band 0 had never counted band 0, and the longest path was not
       budgeted.
     - weakens a margin
     - Only a search that ends on band 0 counts it once more. The longest path (band 0,
       helper time-out, WINDOW step, second helper run) is a case.
     - bench ``logic``, case ``longest_path`` (``longest_path_us``)
   * - DR-38
     - With the helper parked on its dead zone's edge, a phase could cross both sides and
       the threshold unseen in a 64-cycle window, above the detector loop's lock-in.
     - weakens a margin
     - The quiet window is 128 cycles. The dead zone is measured where charge starts to
       flow and the threshold on the same pulses, by bisection, and bench ``model``
       prints the quiet test's bound beside the lock-in at both window ends.
     - bench ``helper``, rows ``dr38_dead_zone_up`` and ``dr38_dead_zone_down`` (100 to
       200 ps); bench ``model``, row ``dr38_quiet_bound`` (lock-in over bound at least 1)
   * - DR-39
     - The plan's split left the locked model rows without a bench, and the noise bench
       without a loop gain.
     - misses a limit
     - The short bench keeps the name ``model``. Bench ``noise`` measures its own Kv,
       Q(phi), filter and delay, and runs at every corner through an own row.
     - bench ``noise``, rows ``jitter`` and ``noise_corners``
   * - DR-40
     - Device voltages from locked cycles miss FAIL with ``vctrl`` at a rail, band 15 and
       the supply order.
     - misses a requirement (reliability)
     - Supply order: the bias block reads off without ``vdd``, ``rf_good`` reads a bad
       rail without ``vdd33``, and the bias and regulator devices stay within their
       ratings with either supply first. FAIL and band 15 have no fix yet, since the
       varactors exceed 1.32 V with ``vctrl`` at a rail and three varactor designs did
       not hold (``doc/design_failures.rst``, Varactor stress).
     - bench ``soa`` (lock at every corner, bands 0 and 15 with ``vctrl`` at each rail at
       fast, start-up with each supply first at every corner), rows ``soa_lv_max``,
       ``soa_hv_max`` and ``soa_npn_vcb``; pending ``dr28_bank_varactors``

Review of the finished loop and the 4 GHz output plan
------------------------------------------------------

DR-41 to DR-44 came from a reading of the finished loop, and DR-45 to DR-47 from a reading
of the plan's output modes, which the plan took before the 4 GHz path was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-41
     - The spur rows read the detector and pump bench (-87.2 dBc worst), while the whole
       deck's tank carries -49.4 dBc at slow, -52.2 dBc at typical and -56.4 dBc at fast.
       ``vctrl``'s ripple accounts for only about -73 dBc, so the spur is the sampler's
       kick on the tank each reference cycle.
     - weakens a margin
     - The README and the datasheet give the closed-loop spur beside the bench figure, as
       the figure that ``clk_out`` carries, with its mechanism. The design aim of -60 dBc
       on the tank has no circuit fix yet.
     - bench ``loop``, row ``dr20_closed_loop_spur`` (-40 dBc) at every corner
   * - DR-42
     - Run ``lock`` at fast started 18.4 ps from its hold against at least 20 ps, because
       its step was placed from the probe's detector zero and the run held 10.3 ps away
       from it.
     - misses a limit
     - Run ``check`` runs first and measures where the whole deck holds, the phase error
       at which the filter takes no charge. Run ``lock`` places its step 30 ps before that
       hold and runs 30 reference cycles. At fast the step started 29.77 ps from the hold
       in the clean-clone CI run of commit 6684cc7.
     - bench ``loop``, row ``lock_start`` at every corner
   * - DR-43
     - The divider's tail rows ran at fast only, and the slow corner's 0.142 V stood under
       a key of the project's own.
     - weakens a margin
     - Rows ``dr1_bias_8g``, ``dr1_bias_4g`` and ``dr1_bias_2g`` run at every corner. Their
       misses stand under the rows' own keys with their best figures.
     - bench ``divider``; pending ``pll:spec:dr1_bias_4g`` and ``pll:spec:dr1_bias_2g``
   * - DR-44
     - Run ``check`` counted tank crossings between reference edges, so a locked crossing
       that drifts across the reference edge read 31 or 33 in one cycle and failed.
     - misses a requirement
     - Run ``check`` counts cycles from the tank's phase unwrapped from its first edge,
       read between crossings at each reference edge, rounded and differenced.
     - ``tests/test_split.py`` (a lock drifting across the reference edge, a slip either
       way, a missing crossing) and bench ``loop`` at every corner
   * - DR-45
     - Cascode switches on the tank-driven pair's drains leave it no headroom.
     - misses a limit
     - Nothing is stacked on pair A. Pair A and its twin A' share one 7 mA tail, steered
       by a switch at each pair's tail (A in 8 GHz mode, A' in 4 GHz mode), and A' drives
       a dummy load that copies the output's, 150 fF included. The pairs take the tank
       directly in isolated p-wells with their bulk on their sources; gates coupled to
       0.75 of ``vdd_rf`` starved the tail (Coupled gates on pair A).
     - bench ``output``, rows ``out8_swing`` and ``out4_swing`` at every corner; bench
       ``soa``, its ``lock4`` state
   * - DR-46
     - An idle pair B with its gates on ``d4g`` and its drains on ``clk_out`` passes 4 GHz
       onto the 8 GHz output, and switching its tail steps ``d4g``'s load and the
       ``vdd_rf`` current.
     - misses a requirement
     - Pair B, behind two pre-amplifiers on ``d4g``, is biased and switching in both
       modes, and cascode switches steer its drains to ``clk_out`` or to the dummy load.
       In 8 GHz mode the dummy's 4 GHz still reached ``clk_out`` through the idle pair A'
       (its gate-drain capacitance) and the tank; caps from each load node to the opposite
       gate cancel it. Keeping B quiet in 8 GHz mode instead moved the tank 2.5 to
       5.7 MHz between the modes (Quiet pair B in 8 GHz mode).
     - bench ``output``, rows ``out8_subharmonic`` and ``mode_step`` at every corner;
       planted fault ``output_cascode_decode`` (pair B's cascode decode inverted on one
       side), caught by ``out8_subharmonic``
   * - DR-47
     - A mode-switch figure from two settled runs reads a difference that the design
       removes and misses the switch's own transient.
     - misses a requirement
     - No fix yet. The switch transient and ``model.mode_switch_ps`` are not built.
     - none yet; pending ``pll:spec:mode_switch``
   * - DR-48
     - The MIM dummy load follows the capacitor corner, and a gate load does not.
     - misses a requirement
     - No fix yet. With a fixed 150 fF a side the mode step misses 1 MHz at slow.
     - bench ``output``, MIM loads only

Open rows
---------

Every row below is on ``signoff/pending`` and is printed by each ``signoff run``. None of
them has yet been shown out of reach by analysis and three recorded attempts, so none is
marked ``out_of_reach``. The table gives each row's best figure, its attempts with the
entry of ``doc/design_failures.rst`` that records each in parentheses, and the step that
is still open.

.. list-table::
   :header-rows: 1
   :widths: 14 20 40 26

   * - Row
     - Best figure
     - Attempts on record
     - Still open
   * - ``dr5_sampled_gain``
     - 0.290 V/rad at typical, 0.259 V/rad at slow, against 0.425 V/rad, on the landed
       circuits
     - 3 um sampling switches (0.23 V/rad); 10 um switches with 5 um dummies and a
       stronger driver (0.285 V/rad); wider switches, which gave no more (Sampling
       switch); a tapered sharpener with the dummies driven from ``ref1`` (0.358 V/rad);
       a skewed sharpener with the dummies dropped and the pump re-centred, 0.513, 0.432
       and 0.520 V/rad at typical, slow and fast on branch commit 557ca08 (Slow track edge
       and dummies), which with smaller hold caps held 0.439 V/rad at slow but missed the
       agreement row at fast in its CI run (Sampler that missed the agreement)
     - a sampler whose gain holds without moving the loop's step response off the model
   * - ``soa_lv_max``
     - 1.7845 V at fast on the first divider stage's and the buffer's tank-driven inputs
       (band 15, ``vctrl`` at ``vdd``), 1.518 V at typical and 1.435 V at slow, before
       the 4 GHz path; with it the buffer's pairs sit in isolated p-wells, and the first
       divider stage reads 1.580 V at typical on a tank that swings 0.76 V
     - an isolated p-well on the tail, and inputs coupled to a lower common mode (Clock
       gates on the tank, coupled trial), then with smaller caps and a lower coil
       (Coupling caps on the tank, not landed: the lock deck at typical found no
       operating point); a static divide-by-2 cell (Static divide-by-2 trial); PFD
       flip-flops with tied stack nodes, then rebuilt from the kit cells' devices with
       stack-node keepers, which landed (1.419 V at fast); keepers in the TSPC cells
       (1.343 V), the helper (1.355 V) and the sampler (1.321 V), which landed; three
       varactor designs (Varactor stress)
     - the coupled inputs with an operating point at every corner; the helper's lag
       edges and the TSPC cells' last 25 mV; the varactors, where analysis shows that a
       thin-oxide inversion pair cannot hold 1.32 V and the kit's thick-oxide varactor
       stops ngspice above about 50 C
   * - ``dr1_bias_4g``
     - 0.142 V at slow, 0.199 V at typical, 0.283 V at fast, against at least 0.2 V
     - stage couplers that held 0.2 V, which broke the whole deck's operating point at
       slow (Slow operating point after the supply and oscillator mends)
     - a stage whose input common mode leaves the tail 0.2 V at slow without moving the
       whole deck's operating point
   * - ``dr1_bias_2g``
     - 0.169 V at slow, 0.221 V at typical, 0.305 V at fast, against at least 0.2 V
     - as for ``dr1_bias_4g``
     - as for ``dr1_bias_4g``
   * - ``bank:lvs:bank``
     - the kit's deck matches its own extraction in ``tests/test_bank_layout.py``
     - a ``tool:`` row: signoff refuses the isolation box in every form the kit writes it
     - a signoff that reads the kit's isolbox

The clean-clone CI run of commit 2d78c91, the first with the 4 GHz path, ended SIGNOFF
FAIL on regressions that now stand in ``signoff/pending`` under their rows' own keys: at
fast the characterisation's Kv run in the new lock band (band 6, ``vctrl`` 0.32 V) drifted
0.0787 MHz/ns against 0.050 MHz/ns, so benches ``loop`` and ``model`` gave no figure there
(rows ``lock_start`` to ``dr38_quiet_bound``); ``dr31_base_collector`` read 0.418 V at
fast against 0.4 V; and the 4 GHz lock state of bench ``soa`` found no operating point at
slow (rows ``soa_hv_max`` and ``soa_npn_vcb``). None of them has an attempt yet.

The output rows of bench ``output`` are judged at every corner. Rows ``mode_switch``,
``power_mode4`` and ``jitter_mode4`` stand in ``signoff/pending`` as not built yet: the
switch's transient, the whole deck's power in 4 GHz mode and the 4 GHz output's jitter
have no bench yet.

The project's own items without a signoff row (CI time, the varactor stress, the divider
tails at the crossings, the acquisition state missing from bench ``soa`` and the crossings) are listed with their figures in
``signoff/pending``.

Simulation time (DR-8)
----------------------

The whole-loop deck holds about 830 transistors, most of them PSP devices, and runs with
a 2.5 ps step ceiling. ``make timing`` runs it for 3 ns at each corner (bench
``loop_timing``). The figures below come from that bench on an earlier revision of the
deck, which started the tank with ``.ic`` instead of a current pulse. The projection
multiplies the cost of a time point by the points of a settled run at the step ceiling:
280 ns of settling at typical gain, or 600 ns at half of it, and the 64 ns hold window.

======  ================  ===============  ===============
Corner  CPU a time point  280 ns + 64 ns   600 ns + 64 ns
======  ================  ===============  ===============
typ     11.0 ms           25 min           49 min
slow    10.1 ms           23 min           45 min
fast    12.2 ms           28 min           54 min
======  ================  ===============  ===============

In the CI run of commit 133cd58 the lock decks ran the model's settling count at each
corner, with the reference low for 50 ns first. The table gives each deck's CPU time, from
its log. Each bench also spent about 35 minutes of wall time on its characterisation and
probe runs, on a machine loaded with the other benches, and the spec check took 66
minutes in all.

======  ======  ===========  ========  ================
Corner  Cycles  Time points  CPU       CPU a time point
======  ======  ===========  ========  ================
typ     70      132,879      1631 s    12.3 ms
slow    80      148,983      1696 s    11.4 ms
fast    59      115,167      1647 s    14.3 ms
======  ======  ===========  ========  ================

The slow corner's model asked for 93 cycles with the C1 preset, past the bench's cap of
80, so that corner's agreement is taken over the first 30 cycles. No corner's deck
exceeds 30 minutes.

In the CI run of commit 10ba5a6, with the drawn bank extracted and the filter held until
the first edge, the lock decks gave:

======  ======  ===========  ========  ================
Corner  Cycles  Time points  CPU       CPU a time point
======  ======  ===========  ========  ================
typ     72      135,955      1203 s    8.8 ms
slow    80      148,842      1264 s    8.5 ms
fast    72      136,007      1369 s    10.1 ms
======  ======  ===========  ========  ================

The spec check of ``signoff/pll.toml`` took 3130 s (52 minutes) in that run. The bank's
own bench (``benches/bank.sp``, an AC run of the extracted bank) took 6 s of wall time
for its six runs (three corners at both temperature ends) in the same CI run, about
0.1 CPU minutes in all.

In the CI run of commit 651dd37 (``.ci/run`` on a clean clone, with an empty HOME) the
whole of ``make test`` took 81 minutes of wall time and 435 CPU minutes (user and system,
from ``/usr/bin/time``), on a machine that ran other simulations on about three of its
cores for the first 25 minutes. The spec check of ``signoff/pll.toml`` took 65 minutes,
its three planted faults 15 and ``signoff/bank.toml`` under a minute. The lock decks gave:

======  ======  ===========  ========  ================
Corner  Cycles  Time points  CPU       CPU a time point
======  ======  ===========  ========  ================
typ     72      135,953      1622 s    11.9 ms
slow    80      148,839      1687 s    11.3 ms
fast    72      136,011      1728 s    12.7 ms
======  ======  ===========  ========  ================

The other benches' CPU minutes come from single ``signoff sim`` runs with ``/usr/bin/time``
on the revisions that built them, since signoff does not report a bench's CPU time. The
model bench's typical figure is from commit a117239, with the helper's bisection included,
and the slow and fast figures add the helper bench's 3.4 minutes to runs made before it.

=========  ======  ======  ======  =======================================================
Bench      typ     slow    fast    Note
=========  ======  ======  ======  =======================================================
loop       27.0    28.1    28.8    the deck alone; the characterisation and probe add about
                                   20 more a corner, not measured on their own
model      19.6    17.6    20.4    six settled Kv runs about 55%, the detector run 30%;
                                   run again at every corner for the filter fault
noise      12.4    12.5    14.4    its own Kv, Q(phi), filter and delay, then the noise runs
spur       26.7                    typical with 10 mismatch samples of 2.4 minutes each
tuning     10.5                    both temperature ends, about 5.2 minutes each
helper     3.4     3.4     3.5     bisection of the dead zone and busy threshold
detector   1.4
divider    0.8
logic      1.5                     no corner
others     0.5                     vco, ldo, rail, startup, window, buffer at typical
=========  ======  ======  ======  =======================================================

With the helper's bisection on a 60 ps grid and one point a bracket in each later round,
bench ``helper`` took 2.6 CPU minutes at typical against 4.2 for commit 411e7f5, and
bench ``model`` 13.6 against 19.9 (``signoff sim signoff/pll.toml helper --corner typ -j 2``
and ``signoff sim signoff/pll.toml model --corner typ -j 2`` on commit 5a5c6de, with
``/usr/bin/time``). Two runs of the same decks of bench ``model`` differed by a quarter in
CPU time on the shared machine, so its figure is the less certain of the two.

The clean-clone CI run of commit d979278, with the lock bench in its split form at every
corner, took 85 minutes and 477 CPU minutes (``/usr/bin/time``): 69 for the spec check of
``signoff/pll.toml``, 15 for its faults and under one for ``signoff/bank.toml``. The lock
bench's runs gave, from its log:

======  ===============  ==============  ===============  ==========
Corner  settle           lock (72)       check (10)       Wall time
======  ===============  ==============  ===============  ==========
typ     2166 s, 165 cyc  1794 s          612 s            57 min
slow    2945 s, 243 cyc  1742 s          527 s            68 min
fast    1910 s, 142 cyc  1864 s          762 s            56 min
======  ===============  ==============  ===============  ==========

The clean-clone CI run of commit 6109df9, which adds the stack-node keepers in the sampler
and the helper and the finer start-up step of bench ``soa``, took 100 minutes and 592 CPU
minutes: 84 for the spec check, 15 for its faults and under one for the bank. Its lock
decks ran the same time points as before (135,952 for run lock at typical against 135,953)
at about 20% more CPU a point, and bench ``soa`` took 9.7, 6.0 and 6.2 CPU minutes at fast,
typical and slow.

======  ===============  ==============  ===============  ==========
Corner  settle           lock (72)       check (10)       Wall time
======  ===============  ==============  ===============  ==========
typ     2570 s, 169 cyc  2138 s          866 s            73 min
slow    3299 s, 243 cyc  2142 s          806 s            84 min
fast    2154 s, 149 cyc  2111 s          972 s            72 min
======  ===============  ==============  ===============  ==========

The clean-clone CI run of commit e52489b, with the oscillator bias, the keepers of the
TSPC cells, the PFD and the helper, took 70 minutes and 424 CPU minutes: 56 for the spec
check, 14 for its three faults and under one for the bank. A single-core crossings run and
an offline read of the lock bench's records ran beside it for about 15 minutes. The lock
bench at fast stopped on its measurement after all three runs had finished, and its CPU
figures below come from their logs. Bench ``soa`` took 6.1, 5.9 and 8.9 CPU minutes at
typical, slow and fast.

======  ===============  ==============  ===============  ==========
Corner  settle           lock (72)       check (10)       Wall time
======  ===============  ==============  ===============  ==========
typ     1618 s, 160 cyc  2041 s          718 s            51 min
slow    1856 s, 209 cyc  2028 s          608 s            50 min
fast    1360 s, 119 cyc  2151 s          818 s            55 min
======  ===============  ==============  ===============  ==========

The clean-clone CI run of commit 6684cc7, where run ``lock`` follows run ``check``, starts
from its hold and runs 30 reference cycles, and the helper's bisection starts from a
coarser grid, took 78 minutes and 487 CPU minutes: 63 for the spec check, 14 for its three
faults and under one for the bank. Run ``lock`` fell from about 2,070 to 1,280 CPU seconds
a corner, but ``check`` and ``lock`` now run one after the other, so the lock bench's wall
time rose to about an hour. The CPU times below come from the runs' logs, and the wall
time from each bench's folder.

======  ===============  ==============  ===============  ==========
Corner  settle           lock (30)       check (10)       Wall time
======  ===============  ==============  ===============  ==========
typ     1814 s, 160 cyc  1289 s          631 s            60 min
slow    2076 s, 209 cyc  1307 s          578 s            62 min
fast    1543 s, 119 cyc  1246 s          768 s            63 min
======  ===============  ==============  ===============  ==========

Half of the 487 CPU minutes is 244, above the 100 that a 2-core machine needs to finish CI
within its 120 minutes, and the wall time is nearly twice the 40-minute aim. The lock runs and
bench ``model`` hold it there. A shorter quiet start for the lock runs and three faster
ways of measuring the model's Kv were tried and did not hold (``signoff/pending``, row
``dr24_ci_time``).

The 4 GHz output mode adds bench ``output`` and a second lock state to bench ``soa``. Bench
``output`` takes 5.2, 4.9 and 5.9 CPU minutes at typical, slow and fast, of which its
band search and lock point take about 1.5, and 0.6 to 0.8 a mismatch sample, so about
7 more at typical for row ``out4_duty_mismatch`` (the bench's ``cpu_min``, its children's
CPU time, in ``signoff sim signoff/pll.toml output --corner typ,slow,fast`` on the
circuits of commit 1621ae1). Its planted fault runs row ``out8_subharmonic`` again
at the three corners, about 16 CPU minutes. Bench ``soa`` took 11.6 CPU minutes at
typical with its ``lock4`` state (262 s of transient) against 5.9 before (``signoff sim
signoff/pll.toml soa --corner typ`` on a trial revision whose tank loads are those of
commit 1621ae1). No cut pays for them in this
release: run ``lock``'s cut to 30 cycles came in the previous one, and bench ``model``
is still at 13.6 CPU minutes at typical against its 5-minute aim. The clean-clone CI run of commit 2d78c91, the first
with them, took 92 minutes and 585 CPU minutes (34,935 s user, 145 s system), its spec
check 74 minutes and its four faults 17; it ended SIGNOFF FAIL (see Open rows).

