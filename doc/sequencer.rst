Sequencer
=========

The sequencer is synthesisable SystemVerilog clocked by ``clk_reg`` (the reference divided
by 4, 62.5 MHz). It is not written yet, and the lock run holds its outputs at the tracking
state. This page holds the rules that its RTL and its bench must follow.

States
------

=========  ======================================================================  ==========================================================
State      Action                                                                  Exit
=========  ======================================================================  ==========================================================
BIAS       ``bias_en`` and ``filt_short`` high                                     ``rf_good`` and at least 128 cycles; FAIL after 1024
SEARCH     ``preset`` high, pumps off, binary search of ``band`` from the MSB      four decisions
FLL        ``preset`` low, ``fll_en`` high                                         helper quiet for 64 cycles, or 512 cycles
WINDOW     ``vctrl`` read against the window                                       inside and quiet: HANDOVER; outside: one band toward the middle and FLL, or FAIL past band 0 or 15; never quiet: FAIL
HANDOVER   ``sspd_en`` high, ``fll_en`` low                                        32 cycles and a clean count check
LOCKED     ``lock`` high                                                           count slip: FLL, loss of lock set
DRIFT      with drift tracking, one band toward the middle of the window           FLL
FAIL       ``cal_fail`` high, pumps off                                            reset, or a band override
=========  ======================================================================  ==========================================================

Each search decision waits 16 cycles, then counts div/4 over 256 cycles of ``clk_reg``. At
8.0 GHz the count is 256, and one count is 31.25 MHz.

Helper flag
-----------

``fll_busy`` in ``fll_pump`` is set by any pulse that passes the dead zone and stays set
until ``fll_clr``. The sequencer raises ``fll_clr`` for one ``clk_reg`` cycle at the start
of each quiet window and reads ``fll_busy`` at its end, so a quiet window is one with no
pulse between the two. When a pulse and the clear arrive together, the flag is set. The
logic bench's behavioural helper must follow the same timing.

Lock detection
--------------

In LOCKED the sequencer does not restart its count each window. It keeps running counts of
div/4 and ``clk_reg`` edges from handover on and flags loss of lock once their difference
has moved by more than one count, so that slow slips add up instead of hiding inside a
one-count tolerance. HANDOVER raises ``lock`` only after one such check has passed. A
watchdog clocked by div/4 clears ``lock`` and sets loss of lock within 8 of its cycles of
the last ``clk_reg`` edge, so a stopped reference is flagged.

Band override
-------------

Setting the override enable, or writing BAND while it is set, loads that band into the
bank and restarts at FLL, also from FAIL. While the override is enabled, SEARCH, WINDOW and
DRIFT never change the band. A ``vctrl`` outside the window is then only flagged as drift.
