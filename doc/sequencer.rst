Sequencer
=========

The sequencer brings the PLL from reset to lock and then watches the lock. It is
synthesisable SystemVerilog in ``rtl/`` (``sequencer`` is the top module) and runs on
``clk_reg``, the reference divided by 4 (62.5 MHz). A second clock, ``cnt_clk``, is the
divider output divided by 4 (the oscillator divided by 128). It drives a Gray-coded cycle
counter and a watchdog, so the sequencer can count the oscillator and notice a stopped
reference while the loop is unlocked.

Start-up
--------

After reset the sequencer steps through the states below. All times are in ``clk_reg``
cycles (16 ns).

==========  =====================================================  ==========================================================
State       Outputs                                                Leaves when
==========  =====================================================  ==========================================================
BIAS        ``bias_en``, ``filt_short``                            ``rf_good`` after at least 128 cycles (SEARCH), or 1024 cycles (FAIL)
SEARCH      ``bias_en``, ``preset``                                four decisions and the band choice, with a fifth count on band 0 (FLL)
FLL         ``bias_en``, ``fll_en``, ``fll_clr`` pulses            one quiet window of 128 cycles, or 512 cycles (WINDOW)
WINDOW      ``bias_en``, ``fll_en``                                one cycle: see below
HANDOVER    ``bias_en``, ``sspd_en``                               32 cycles with a clean count check (LOCKED), or a slip (FLL)
LOCKED      ``bias_en``, ``sspd_en``, ``lock``                     a count slip (FLL), or drift with tracking enabled (DRIFT)
DRIFT       ``bias_en``, ``sspd_en``                               one cycle, after one band step (FLL)
FAIL        ``bias_en``, ``cal_fail``                              reset, or a band override (FLL)
==========  =====================================================  ==========================================================

The band search is a successive approximation from the MSB, starting from band 8. For
each trial bit the sequencer waits 16 cycles for the oscillator to settle at ``vmid`` and
then counts ``cnt_clk`` over 256 cycles. At exactly 32 times the reference the count is
256, and one count is 31.25 MHz at the output. A count of 256 or more means the oscillator
is too fast and the trial bit is dropped, since a higher band code gives a higher
frequency.

A plain successive approximation ends on band b, the band just below the target, and its
lock then sits near the window's top. The search has already counted both bands around
the target, because its last trial kept is band b and its last trial dropped is band
b + 1. The sequencer keeps both counts and chooses the band whose count lies nearer 256.
A tie keeps band b, and band 15 is kept when no trial was dropped. A search that ends on
band 0 has dropped every trial and never counted band 0, so it counts band 0 once more
(another 272 cycles) before it chooses. Each count reads the floor or the ceiling of its
true value, so lock lands up to half a band step plus about two counts from the middle of
the window rather than exactly on it.

In FLL the helper pump runs. ``fll_clr`` is high for one cycle at the start of each quiet
window, and ``fll_busy`` is sampled 129 cycles later, when its synchronised copy covers
about 128 cycles after the clear. A window with no helper pulse between the clear and the
sample is quiet. The helper sets its flag only for a net-error pulse that passes its dead
zone by the busy threshold, so the small pulses of a helper parked on its dead zone's edge
do not keep it busy. A pulse that arrives with the clear sets the flag, so such a window is
not quiet. A quiet window of 128 cycles (512 reference cycles) bounds the frequency error
at handover to both sides of the dead zone plus the threshold over 2.05 us, about 1.7 MHz
at 8 GHz for a dead zone of 200 ps a side and a 40 ps threshold.

WINDOW reads the window comparator once:

- ``vctrl`` inside the window after a quiet window: HANDOVER.
- ``drift_hi`` (``vctrl`` above 0.85 V, so the band is too low): band + 1 and FLL again.
- ``drift_lo`` (``vctrl`` below 0.35 V): band - 1 and FLL again.
- A step past band 15 or band 0: FAIL.
- Inside the window but never quiet: FAIL.

BIAS takes at least 128 cycles and SEARCH takes 1088 (four decisions of 272), or 1360
when it counts band 0 again. The helper's time and 32 cycles of HANDOVER follow, and each
WINDOW step adds one helper run. The longest path is a search that ends on band 0, a
helper that times out after 512 cycles, one WINDOW step and a second helper run, about
41 us in all.

Lock detection
--------------

At the start of HANDOVER the sequencer records the difference between the ``cnt_clk``
count and a ``clk_reg`` count. It keeps both counts running from then on and compares the
difference with the recorded one in every cycle. A move of more than one count is a slip,
because the synchronised count can read one either side of its true value. A slow slip
therefore adds up until it is caught, however small the frequency error. HANDOVER raises
``lock`` only after 32 cycles without a slip. A slip in LOCKED clears ``lock``, sets
``loss_of_lock`` and restarts at FLL.

Stopped reference
-----------------

When the reference stops, ``clk_reg`` stops with it. The watchdog runs on ``cnt_clk`` and
counts its cycles since ``clk_reg`` last toggled a beat flop. Within 6 ``cnt_clk`` cycles
of the last ``clk_reg`` edge, or 7 when its first synchroniser flop resolves late, it clears
the ``lock`` output and shows ``loss_of_lock`` in STATUS without any ``clk_reg`` edge. The
requirement is 8 cycles. It holds its stall flag for 8 beats after the
reference returns, so that the ``clk_reg`` domain sees the stall, records
``loss_of_lock`` and reacquires through FLL. A stall seen in SEARCH restarts the search.

Note that ``lock`` and STATUS bit 1 are combinational paths from the watchdog's flop in
the ``cnt_clk`` domain. Timing analysis must treat them as asynchronous.

Registers
---------

The register port is synchronous to ``clk_reg``. A write takes effect on the rising edge of
``clk_reg`` with ``reg_we`` high, and ``reg_rdata`` shows the register at ``reg_addr``
without a clock. Bits not listed read 0 and ignore writes.

=======  ========  ====  ========================================================  =====
Address  Register  Bits  Function                                                  Reset
=======  ========  ====  ========================================================  =====
0        CTRL      0     band override enable                                      0
0        CTRL      1     drift tracking enable                                     0
0        CTRL      2     ``out_div2``, 4.0 GHz output, driven on ``out_div2``      0
1        BAND      3:0   band override code                                        8
2        TRIM      2:0   pump-current trim, driven on ``trim[2:0]``                 4
3        STATUS    0     lock (read only)                                          0
3        STATUS    1     loss of lock, sticky, write 1 to clear                    0
3        STATUS    2     cal_fail (read only)                                      0
3        STATUS    3     drift, ``vctrl`` outside the window (read only)           0
3        STATUS    7:4   band in use (read only)                                   8
=======  ========  ====  ========================================================  =====

To clear ``loss_of_lock`` you write STATUS with bit 1 set. A slip in the same cycle wins
over the clear. The drift bit follows the synchronised comparator outputs and is not
sticky.

Output mode
-----------

CTRL bit 2 selects what ``clk_out`` carries: the oscillator at 8.0 GHz when it is 0 (after
reset), or the first divider stage's 4.0 GHz when it is 1, for the ADC's 4 GHz modes. The bit
leaves the sequencer on ``out_div2``, straight from its flop in the ``clk_reg`` domain, so it
changes once, on the ``clk_reg`` edge of the write, and never glitches. The loop locks the
oscillator at 8.0 GHz in both modes and the first divider stage runs in both, so the mode
moves no count. The sequencer takes no part in the switch. It stays in LOCKED, and
``lock``, the band and STATUS hold. Because CTRL also holds the override and tracking
enables, you write the mode with their present values (read CTRL first) to leave them as
they are.

In the analog top level ``out_div2`` drives the output buffer's mode inverters
(``circuits/cml_buffer.spice``), which steer pair A's tail to its twin and pair B's
cascodes to ``clk_out``. The datasheet gives the output in both modes. The switch's own
transient and the phase error that it leaves in the locked loop are not simulated yet
(row ``mode_switch``, pending).

Band override
-------------

You load a band by writing BAND and then setting CTRL bit 0, or by writing BAND while the
override is enabled. Either write loads the code into the bank and restarts the loop at
FLL, from any state including FAIL. During BIAS the code is loaded and the sequence goes
on. While the override is enabled, SEARCH, WINDOW and DRIFT never change the band, and a
``vctrl`` outside the window is only flagged in STATUS. Clearing the enable keeps the band
in use until the next search, WINDOW step or drift step.

Drift tracking
--------------

With CTRL bit 1 set and the override disabled, a drift flag in LOCKED steps the bank one
code toward the middle of the window (``drift_hi`` up, ``drift_lo`` down) and reacquires
through FLL and WINDOW. ``lock`` is low during the reacquisition, and ``loss_of_lock`` is
not set. With tracking disabled the drift is only flagged, and the loop stays locked until
the running count check sees a slip.

Reset and clocks
----------------

``rst_n`` resets every flop asynchronously. Each clock domain has its own reset
synchroniser, so the release is synchronous to ``clk_reg`` and ``cnt_clk`` separately. The
``cnt_clk`` domain stays in reset until the oscillator runs. Every register has a reset
value, and every output is known after reset with all inputs unknown during it.

The analog inputs ``rf_good``, ``fll_busy``, ``drift_lo`` and ``drift_hi`` pass through
two-flop synchronisers into ``clk_reg``, and so does the Gray count.

Implementation
--------------

The sequencer is placed and routed by the kit's stock OpenROAD flow on ihp-sg13g2.
``flow/config.mk`` and ``flow/constraint.sdc`` hold its configuration. You run it with
``make flow`` (``python3 flow/implement.py``), which takes the RTL to GDS in ``build/flow/``, runs
the flow's KLayout DRC deck on the GDS and prints ``setup_slack_ns``, ``hold_slack_ns`` and
``violations``. A step that stops or a report that is missing ends the script with an error
and no figure. Bench ``flow`` of ``signoff/pll.toml`` runs the same script.

==============================  ================================================================
Constraint                      Value
==============================  ================================================================
``clk_reg``                     16 ns
``cnt_clk``                     13 ns (div/4 of 9.8 GHz, above the highest band at fast)
Clock relation                  asynchronous
Derate                          0.95 early, 1.05 late, on every cell and net
Inputs                          3.2 ns after ``clk_reg``, driven by ``sg13g2_buf_2``
Outputs                         3.2 ns before ``clk_reg``, 10 fF load
False paths                     into the first flops of ``sync_count``, ``sync_status`` and
                                the watchdog's beat synchroniser, and from ``rst_n``
==============================  ================================================================

The slack is the worst over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, both loaded in one session, with the parasitics that OpenRCX extracts from the
routed layout. Note that one extraction serves both corners. Setup slack includes recovery,
and hold slack includes removal. ``violations`` counts the detailed router's violations
after its last pass and the markers of the KLayout deck, except the deck's global density
and coverage rules. Those are met by the chip's fill, not by a 250 um block, and the script
prints their count beside the figures. ``lock`` and STATUS bit 1, which come from the
watchdog's flop, are not timed, because the clock groups cut every ``cnt_clk`` path into
the ``clk_reg`` ports.

The routing tracks are put on the cells' grid (``flow/tracks.tcl``), and the global router
leaves 30% of every layer to the detailed router (``flow/fastroute.tcl``). With the
platform's tracks a trial run up to the GDS (``make finish`` of the stock flow, before
commit f3c6066) took 12.4 CPU minutes, most of it in routing, and the bench run below
takes 6.6 with the DRC deck.

=========================================  ==============================================
Result                                     Value
=========================================  ==============================================
``setup_slack_ns``                         7.37 ns (``clk_reg`` at slow)
``hold_slack_ns``                          0.10 ns (``clk_reg`` at fast)
``violations``                             0
Density markers left to the chip's fill    15
Block                                      250 um x 250 um, core 210 um x 210 um
Standard-cell area                         22,137 um² (52% of the core)
Cells, without fill                        1,534, of which 164 flip-flops and 62 clock buffers and inverters
Run time                                   6.6 CPU minutes (user and system), 4.7 minutes on 2 cores
=========================================  ==============================================

These figures come from ``signoff sim signoff/pll.toml flow`` on the RTL of commit 4ca6fac,
which added ``out_div2``. The image below is the routed GDS of that run, made by ``make
flow-plot``.

.. image:: plots/sequencer_layout.png
   :width: 480

Verification
------------

You run the bench with ``python3 tb/logic.py``. It runs the reset test and then every case
below under cocotb on Icarus, with the RTL closed around the time-domain model
(``model.stepping``). The bench steps the model every 4 ns, derives ``clk_reg`` from the
reference edges, drives ``cnt_clk`` from the model's toggles and feeds ``rf_good``,
``fll_busy``, ``drift_lo`` and ``drift_hi`` back. It prints ``failures``,
``calibration_fail_cases`` and ``unknown_outputs``.

================  ==============================================================================
Case              Passes when
================  ==============================================================================
registers         every register resets, writes and reads back as in the table
cold_start        lock is raised and held, and the phase error settles within 5 ps
fref_low          a reference below the bank's reach ends in FAIL with ``cal_fail`` on band 0
fref_high         a reference above the bank's reach ends in FAIL with ``cal_fail`` on band 15
window_step       a search that ends one band low is mended by one WINDOW step and locks
slip              with tracking off a drift to the curve's top raises ``loss_of_lock``
drift_on          a drift with tracking on steps the band once and relocks without loss of lock
drift_off         a drift with tracking off is flagged while lock and band hold
watchdog          a stopped reference clears ``lock`` within 8 ``cnt_clk`` cycles, and the loop relocks
override_locked   an override while locked loads a neighbouring band, holds it and relocks, twice
output_mode       ``out_div2`` written to 1 and back to 0 while locked follows CTRL, and for 3 us after
                  each write ``lock`` holds, the state stays LOCKED, no other output moves and
                  STATUS reads as before
override_fail     an override from FAIL leaves FAIL and locks on the written band
busy_clear        ``fll_clr`` lasts one cycle, a pulse mid-window or with the clear is seen, 512-cycle limit
landing_sweep     every reference of the sweep locks, inside the window
longest_path      a search that ends on band 0, a helper time-out, one WINDOW step and a second
                  helper run lock on band 1 within 50 us
================  ==============================================================================

The options are ``--fref HZ``, ``--params FILE`` and ``--case NAME``. The default
parameters are ``tests/cases/logic_typ.toml``. The fref_low and fref_high cases pick a
reference beyond the bank's reach themselves, or take ``--fref`` when you give it. With
``--case cold_start`` the bench also prints ``cold_start_us``, the time from the release
of ``rst_n`` to the first reference edge after which the phase error stays within 5 ps of
the detector's lock point, and beside it the band, the lock ``vctrl`` and the final phase
error from the lock point. The phase error is folded into the oscillator's period at the
reference in use, not at 8.0 GHz. The longest_path case prints ``longest_path_us``.

The bench runs the model as it is. The model holds ``vctrl`` between ground and the
pumps' supply, bends its curve flat toward the rails past its measured knots, and sets
``fll_busy`` only past the dead zone plus the busy threshold (see the model's
description). A parameter file without ``busy_threshold_s`` lets any pulse past the dead
zone set the flag, and then every cold start ends in FAIL, because the helper parks on
its dead zone's edge and a small pulse lands in every quiet window.

The drift cases ramp the curve at the rate that the detector follows with a fifth of its
largest current. A faster ramp makes the loop slip inside the window. The override_locked
case picks the neighbour whose lock voltage lies furthest from the middle of the window
but where the curve keeps at least half its end slopes, and it expects the drift flag when
that voltage is outside the window.

The nearer-band choice puts every lock inside the window at typical, so count quantisation
alone no longer ends a search one band off. The window_step and longest_path cases
therefore shift the oscillator's curve while ``preset`` is high, as a curve that moved
between the search and the lock would. window_step counts it one band step fast and tries
references near the nominal at which the search then ends one band low, in turn, until
one does. longest_path picks an output that band 0 cannot reach even at the rail and that
band 1 locks inside the window, and it counts band 0 a quarter count under the target, so
that the search ends on band 0 and the helper on band 0 runs into its time-out.

The landing_sweep case starts the loop from reset at references a quarter count apart
(7.8 MHz at the output) over two band steps about the nominal reference and prints the
band and ``vctrl`` at which each lock lands, 2 us after ``lock`` rises. It also checks
that each search ends on a band that the nearer-band rule allows for some reading of its
counts. The table gives the sweep at each corner (26 references at typical, 27 at slow and
25 at fast, every one locked inside the window with no WINDOW step) and the longest path.

======  ============  ================  ====================  ==========  ============
Corner  Bands locked  Lock ``vctrl``    Farthest from middle  Cold start  Longest path
======  ============  ================  ====================  ==========  ============
typ     8, 9, 10      0.481 to 0.746 V  147 mV                23.97 us    40.15 us
slow    10, 11, 12    0.511 to 0.737 V  142 mV                24.08 us    41.76 us
fast    4, 5, 6       0.458 to 0.734 V  144 mV                23.76 us    38.21 us
======  ============  ================  ====================  ==========  ============

These figures come from ``python3 tb/logic.py --case NAME --params FILE`` on the RTL of
commit 0dc1368. The typical file is ``tests/cases/logic_typ.toml``, and the slow and fast
files are those of ``signoff sim signoff/pll.toml model --corner slow`` and ``--corner
fast`` on the circuits of commit 91309f2, with the corner's supply and the per-side dead
zones that the same run printed. No bench had measured the busy threshold yet, so every
file carried a provisional ``busy_threshold_s`` of 20 ps. The cold start did not change
with thresholds of 10 and 40 ps at any corner, and it ends in FAIL at every corner
without one.

The reset test is ``tb/reset_tb.sv``. It holds every input at X while ``rst_n`` is low,
then drives known inputs, releases reset and samples every output bit on both edges of 64
``clk_reg`` cycles, stepping ``reg_addr`` through all four registers. An output bit that
is X or Z at any sample counts in ``unknown_outputs``. The register outputs, which nothing
writes in this test, must also hold their reset values at every sample (``out_div2`` at 0,
``trim`` at 4). A miss there counts as one more failure in ``failures``.

The planted fault ``tests/faults/logic_watchdog_clock.patch`` clocks the watchdog with
``clk_reg``, so the watchdog case fails.
