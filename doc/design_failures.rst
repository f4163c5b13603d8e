Design failures
===============

Each entry is a design that did not work on the way, with its cause and the fix that
replaced it.

Oscillator and bank
-------------------

No fixed capacitance
   The first bank tuned 9.5 to 13.9 GHz, because the tank held only 0.47 pF a side in
   the top band against about 1.1 pF needed. A fixed 0.32 pF cap_cmim across the tank
   brought the bands down.

One varactor pair
   A single pair with its gates at 0.9 V gave 145 MHz over ``vctrl`` 0.35 to 0.6 V but
   only 35 MHz over 0.6 to 0.85 V, because its threshold region sat near 0.45 V. The
   gates cannot go above ``vdd_rf``. Two pairs with their gates at ``vdd_rf`` and 0.95 V
   straighten the curve.

Tail mirror pumping
   At fast-cold the tail device's drain-gate capacitance, large in triode, carried the
   emitters' second harmonic into the mirror. The diode rectified it and the tail rose
   from 4.3 to 5.2 mA. An RC filter (10 kOhm, 2.4 pF) on the mirror gate reduces this, and
   the ``vco`` bench runs 20 ns so that the filter has settled.

Amplitude spread
   With 5 mA and a tap of 0.28 the slow-hot corner had a loop gain of only 1.08 (0.41 V),
   while fast-cold swung 1.30 V with 0.69 V of base-collector forward bias. A tap of about
   0.5, the base bias at 0.83 of ``vdd_rf`` and a 1:70 tail (3.5 mA) give 0.55 V at slow
   and 0.365 V of forward bias at fast. The lowest bands at slow-hot are still below
   0.5 V.

Tail on its knee
   The first tail (10 um fingers at l = 1 um, 1:70) saturated near 0.16 V at typical and
   0.19 V at slow, while its drain's 2f troughs fell to 0.16 and 0.19 V. Its diode's drain
   sat at its gate voltage (0.41 V) against the tail's 0.21 V, and at l = 1 um that cost
   about 5% of current per 0.1 V, so the tail carried 93% of its design current at typical
   and 91% at slow (``vco`` bench under the regulator, on a trial revision). The tail now
   has 20 um fingers at 1:64, and ``xrs`` drops the diode's drain by about 50 mV.

Tail four times wider
   40 um fingers left 0.09 V over the knee, but the typical swing rose from 0.617 to
   0.708 V for 6% more current, the fast corner swung 0.97 V with 0.52 V of base-collector
   forward bias, and band 8 fell 77 MHz at typical (trial revision). The tail node's
   capacitance at 2f, not the current alone, set the swing, so the width stops at twice.

Shorter tail
   l = 0.5 um at the first width lowered the knee to 0.14 V at typical, but the channel
   length modulation cut the tail to 89% of its design current at every corner (trial
   revision).

Slow swing with the tail off its knee
   Holding the tail's design current did not bring the slow corner to 0.5 V. Under the
   regulator band 8 swings 0.424 V at slow (0.437 V before) and 0.615 V at typical
   (``signoff sim signoff/pll.toml vco`` at commit 7440911). The bias current is 44.7 uA
   at slow against 50.6 uA at typical, because it is ``vbg`` across rppd, and the hot tank
   gives 0.153 V per mA of tail current against 0.195 V at typical. With the typical swing
   held within 5%, no tail ratio reaches 0.5 V at slow. Half of ``ib_vco`` now comes from
   a PTAT share in the bias block, and the base tap is 0.85 of ``vdd_rf`` (see the next two
   entries).

Larger oscillator bias at every temperature
   Widening xmo1 alone, the mirror that feeds ``ib_vco``, raised the slow swing but pushed
   the tail onto its knee. At 27.2 um (60.7 uA at slow, 20% over typical) band 8 swung
   0.638 V at slow with the tail 4.6 mV over its knee. At 23.2 um (51.8 uA) it swung
   0.520 V with 25.5 mV (``signoff sim signoff/pll.toml vco --corner slow`` on commit
   92ee292 with only that width changed). About 52 uA at slow, a few percent over
   typical, is enough for 0.5 V, and more current only takes the tail onto its knee.

PTAT share at the old base tap
   With ``ib_vco`` taken half from ``pm`` and half from the PTAT share, and the base tap
   still at 0.83, the current was 51.5, 53.0 and 51.8 uA at typical, slow and fast. Slow
   swung 0.536 V with the tail only 22.6 mV over its knee (``signoff sim signoff/pll.toml
   vco`` at each corner, trial revision of commit 9f3f6e0 with xrd2 at 30 um). Raising the
   tap to 0.85 lifts the tail node by about 20 mV, and commit 9f3f6e0 gives the figures
   below.

   ======================  ========  ========  ========
   Figure (``vco`` bench)  typ       slow      fast
   ======================  ========  ========  ========
   ``ib_vco`` (uA)         51.5      53.0      51.8
   swing (V)               0.634     0.542     0.715
   tail over knee (mV)     67.7      39.4      73.9
   tail share              1.005     0.983     1.025
   base-collector (V)      0.271     0.156     0.345
   ======================  ========  ========  ========

   The PTAT share lowers the current at the cold crossing and raises it at the hot one.
   At slow_cold ``ib_vco`` is 42.0 uA (46.4 uA before), and band 8 swings 0.423 V (0.479 V
   before) with 23.4 mV over the knee and a tail share of 0.891. At fast_hot_low it is
   64.8 uA (54.8 uA before), and band 8 swings 0.915 V with 0.471 V of base-collector
   forward bias (0.333 V before) and a tail share of 1.078 (``python3 benches/crossings/run.py --bench vco
   --corner slow_cold --corner fast_hot_low`` at commit 9f3f6e0).

Overlap at the top bands
   The overlap was 29.6% between bands 13 and 14 at typical and -40 C, because the
   amplitude rises with the band code and flattens the varactor curve. Wider varactors, a
   5.1 um unit capacitor and a retrimmed fixed capacitor raise it to 37% or more. The
   drawn bank later moved the unit to 5.3 um (see Drawn bank).

Varactor slope at the window ends
   With both varactor pairs in the substrate the local Kv at 0.35 and 0.85 V was 0.38 to
   0.56 of its mid-window value, because body effect flattened the upper pair's curve. The
   upper pair now sits in an isolated well held at 0.45 V, and the ends are 0.74 to 1.1 of
   mid-window at the three corners (0.54 at slow and -40 C). Holding the well at the
   source and drain voltage made ngspice stop with a time step too small at slow.

Drawn bank
----------

Bank after extraction
   Extraction raised the bank's differential capacitance at typical and -40 C from 400 to
   673 fF (schematic without wire loads) to 487 to 722 fF, and cut the step per unit from
   15.6 to 13.1 fF (bench ``bank``, fingers extracted one by one). Each off switch's
   interleaved source and drain metal couples about 2.3 fF across it, and each switch node
   carries about 1.6 fF to the substrate, so an off unit keeps about 2.5 fF more than the
   schematic gave it. The tank buses, the fixed capacitors' crossing and the varactor gate
   nodes add the fixed part, and the gate nodes' wiring (about 25 fF each) also cuts the
   varactors' range by about a tenth, because it sits in series with the coupling
   capacitors. The units went from 5.1 to 5.3 um, the two fixed capacitors from 10.1 to
   8.9 um and both varactor pairs a quarter wider, which brings the extracted bank to 405
   to 674 fF with a 38 fF varactor range, as the schematic had.

Fingers simulated one by one
   The first extraction wrote each varactor finger as an RF transistor of one finger. The
   kit's RF model lengthens the gate charge of devices with fewer than three fingers, so
   the varactors' range came out about 10% high, and a bank re-centred on that netlist
   (units 5.45 um, fixed capacitors 8.5 um) fell to 31% overlap at slow and -40 C once the
   fingers were joined. ``layout/extract.py`` now joins the fingers of each transistor
   into one device of ng fingers, as the schematic has them.

Gain dip at mid-window
   On the extracted bank at slow and 125 C, band 11 (the band nearest 8.0 GHz at
   mid-window) had a local gain of 433, 307 and 356 MHz/V at the low end, the middle and
   the high end, and the model gave a bandwidth of 2.25 MHz at the middle's gain, against
   2.5 MHz. Raising the lower pair's gates from 0.80 to 0.85 V (the divider's top two
   resistors swapped) moves that pair's slope toward the middle and gives 381, 369 and
   356 MHz/V, while the fast corner's ends stay where they were (oscillator runs at
   vctrl 0.03 V either side of 0.35, 0.6 and 0.85 V).

One fixed capacitor across the tank
   A single cap_cmim across the tank gave ``tank_n`` its bottom plate's substrate
   capacitance and ``tank_p`` none. It is drawn as two halves, one each way.

Floating resistor bodies
   Magic gives each rppd body a node of its own that only capacitors reach, so the first
   extracted bank had no DC path on 16 nodes and ngspice found its operating point only
   by its transient fallback. ``layout/extract.py`` now shares each body's capacitance
   between the resistor's two ends.

Closed tie ring
   A closed ring of substrate ties round the bank made the kit's LVS deck take every
   transistor inside it for an RF transistor. The ring is open at its corners in Activ,
   and its Metal1 stays closed.

Standard-cell labels
   The labels inside the copied ``sg13g2_inv_1`` merged with the port names in the kit's
   flat LVS ("A,b0", "VSS,vss"). They are deleted from the copy, whose geometry is kept.

Switch nodes lifted to vdd
   An off switch's nodes were lifted to ``vdd`` and carry 0.69 of the tank swing, so at
   fast in band 15 with ``vctrl`` at ``vdd`` the extracted switch saw 1.72 V from drain to
   bulk, against the 1.32 V that a thin-oxide device may see. A first lower lift at 0.6 of
   ``vdd`` still gave 1.31 V on the schematic bank. The second inverter of each bit now
   runs from ``vlift``, half of ``vdd`` from a divider in the bank, and the off switch sees
   at most 1.08 V (bench ``bank_stress``).

Isolation ring taken on trust
   ``layout/extract.py`` wrote the isolation box's ring as the constant ``vdd_rf``, and the
   kit-deck test gave the box's buried layer a net of its own, so a ring left open still
   passed both. The extraction now asks Magic for the net on the buried layer at each box's
   centre, and the kit's deck also compares that extraction with the schematic as written
   (planted case ``tests/faults/bank_isolation_ring_open.patch``).

Varactor stress
---------------

The varactors are still over the 1.32 V that a thin-oxide device may see. On the drawn
bank at fast the upper pair sees 1.51 V from gate to drain with ``vctrl`` at 0 V and the
lower pair 1.42 V from gate to bulk with ``vctrl`` at ``vdd`` (bench ``bank_stress`` at
fast, commit 9649ff5). The same bank's high end is already 0.56 of mid-window at slow
and -40 C (band 11, bench ``tuning`` at slow, same circuits). The three designs below
were run on the schematic bank outside signoff, with the corner's model header, the
bench's oscillator deck and its real loads. On that bank the present design gives 1.53
and 1.50 V, and at typical band 8 has a local gain of 0.86 and 0.68 of mid-window at the
low and high ends.

Note that an inversion varactor whose capacitance turns at a control voltage V sees
about V plus its threshold plus the gate's share of the swing once ``vctrl`` sits
at 0 V. The upper pair turns near 0.8 V, so it sees about 1.2 V plus 0.3 V of swing, and
a gate low enough for 1.32 V moves its turn down the window.

Lower gate bias
   The upper pair's gates were taken from a 0.98 V tap of the divider instead of
   ``vdd_rf`` and the lower pair's lowered to 0.66 V. At fast the largest gate to drain
   voltage fell to 1.30 V, and the lower pair's drain to bulk reached 1.335 V in band 15
   with ``vctrl`` at ``vdd``, because ``vsd`` carries about 75 mV of ripple. At typical
   the high end of band 8 fell to 0.44 of mid-window and the spans of bands 0 and 15
   shrank by 15 and 17%, because both pairs now turn about 0.2 V lower in the window.

Forward-biased upper well
   With the gates as above, the upper pair's well was raised from 0.45 to 0.60 V to
   lower its threshold. The high end of band 8 rose only to 0.47 of mid-window at
   typical, because the body moves the threshold by a few tens of millivolts, and the
   well is then forward biased by 0.25 V at ``vctrl`` 0.35 V.

Thick-oxide varactors
   A thick-oxide inversion pair (``sg13_hv_nmos``) with its gate at 1.2 V turns near
   ``vctrl`` 0.5 V at typical (small-signal C-V), where the lower pair turns already. It
   would need a gate bias of about 1.5 V to take the upper pair's place, and the bank
   has no supply above ``vdd_rf``. Both pairs were then replaced by two of the kit's
   accumulation varactors (``sg13_hv_svaricap``, w 9.74 um, l 0.8 um, Nx 10), with each
   gate coupled by a 1.5 pF capacitor (31.6 um) and biased at 0.3 V, the well on ``vsd``
   and the fixed capacitors cut to 4.4 um. At fast the gates see at most 1.52 V to the
   well, against the 3.63 V of thick oxide, and the switches 1.30 V. The local gain at
   the low and high ends was 0.91 and 0.81 of mid-window at typical (band 8), 0.86 and
   0.74 at slow and -40 C and 0.91 and 0.77 at fast and -40 C (band 4). Both 125 C
   corners stopped with a time step too small at the first point. A lone svaricap driven
   by a sine does the same from between 45 and 60 C, and ngspice names the well's
   substrate diode (its model has a junction potential of only 0.1 V), so the kit's
   varactor cannot be run at the hot end here. Band 0 starts at 7.79 GHz at fast and
   -40 C, above the 7.64 GHz that a 2% margin under 7.8 GHz allows before extraction. This
   form is not drawn, because ``layout/bank.py`` and ``layout/extract.py`` have no
   svaricap and bench ``bank_stress`` reads MOS devices only.

Dividers
--------

Floating gates
   The master latch's data pair was wired to nets that do not exist inside the
   subcircuit, so no stage toggled. The gates now take ``outp`` and ``outn``.

Stack did not fit
   With 0.4 V loads and 16 um data devices the tail sat at 0.12 to 0.2 V and the chain
   stayed balanced. A 0.6 V swing a side, 32 um data and 24 um clock devices make all three
   stages toggle.

Mirror ran low
   The tails sit near 0.25 V against the diode's 0.5 V, so the mirror gave about 90% of
   ``itail``. The tail devices are drawn 8% wider than the ratio.

Narrower clock pair
   A 12 um clock pair halved the input capacitance and raised the top frequency at slow
   to 11 GHz, but stage 1 then sat in its balanced state at 5 to 6 GHz. The change was
   dropped.

Stage 3 balanced at fast-hot
   At ff, 125 C and 1.14 V the third stage settled into its balanced state. The hold pair
   now widens only for the smaller stages, and every corner toggles.

Symmetric start
   A noiseless symmetric divider stays balanced in simulation, so benches start it with
   ``.ic`` on its outputs.

Clock gates on the tank, coupled trial
   The first stage's clock pairs and the output buffer's input pair take the tank at
   ``vdd_rf`` plus its swing with their bulk on ``vss``, and see 1.825 V from gate to
   bulk at fast in band 15 with ``vctrl`` at ``vdd`` (bench ``soa`` at fast, commit
   3e095b1). Their tails and drains stay near 0.3 V, so an isolated p-well with the bulk
   on the tail still left about 1.47 V from gate to source (both cells driven with 0.62 V
   a side at fast, ngspice outside signoff). A trial then AC-coupled each input to 0.82
   (divider) or 0.9 (buffer) of ``vdd_rf`` and put each pair in an isolated p-well on its
   own tail (branch commit 20f384d). Those devices saw at most 1.252 V and every divider
   row held, but the coupling caps' bottom plates loaded the tank, so ``tuning_high`` at
   slow and 125 C fell from 8.4525 to 8.2504 GHz and the lowest band's swing at slow from
   0.224 to 0.196 V (benches ``soa``, ``divider`` and ``tuning``). The trial was not taken,
   because the bank must first be re-centred about 150 MHz higher, in schematic and
   layout together.

Coupling caps on the tank
   The coupled trial's 26 um (divider) and 28 um (buffer) caps load the tank through
   their gate side. At 18 and 20 um with the bottom plate on the gate (branch commit
   bd0cbc3), ``tuning_high`` at slow and 125 C came back to 8.4031 GHz, and with the
   coil's halves lowered from 0.2 to 0.1976 nH, their resistance scaled to hold Q (branch
   commit 1c8e8b6), the bands reached 7.5437 and 8.4539 GHz. The coupled devices then saw
   at most 1.237 V at fast in band 15 with ``vctrl`` at ``vdd`` (``xbuf.xm1``, gate to
   source). At 15 um the divider chain stopped dividing at slow. The trial was not taken:
   the first stage's tail at slow fell from 0.203 to 0.177 V (bench ``divider``), and the
   lock deck of bench ``soa`` at typical found no operating point at ``vctrl`` 0.72, 0.73
   and 0.74 V, so the bench gave no figure there. Each figure is from ``signoff sim
   signoff/pll.toml BENCH`` on those branch commits, before the keepers and the
   oscillator's PTAT bias landed.

Static divide-by-2 trial
   The TSPC cells' floating nodes are pushed past the rail by the clock edge, and at fast
   the six cells see 1.49 to 1.50 V in the lock state (bench ``soa``, commit 3e095b1).
   Moving each stack's clocked device to the rail side gave 1.58 V in a block deck,
   because the node between the two devices still floats. A static master-slave cell with
   pass-gate latches and a MIM load on each internal node saw at most 1.318 V (bench
   ``soa`` at fast, branch commit a5588ac), but its clock-to-output delay at slow rose
   from 226 to 385 ps, about 200 ps more through ``xdiv4`` and ``xdiv5`` ahead of the
   PFD. In the same soa run the helper's lead gate in ``fll_pump`` rose from 1.286 to
   1.784 V in the lock state. The trial was not taken, because the PFD's divided edge
   sits inside the helper's dead zone by design and the added delay was not budgeted
   there.

Stack-node keepers in the TSPC cell
   Keepers on a1, b1, b and d, MIM loads on a and b1, a 0.35 um precharge device and a
   wider first output inverter brought the cells from 1.489 to 1.501 V down to 1.332 to
   1.343 V in lock at fast (``signoff sim signoff/pll.toml soa --corner fast`` at commit
   ca51579), still over 1.32 V. At typical and slow they stay under the limit, at 1.284
   and 1.227 V at most (same bench and commit), against 1.434 and 1.365 V in the CI run
   of 6109df9. Every dynamic node of the cell floats for part of the cycle, not only the
   stack nodes. What remains is d falling 80 mV under ``vss`` at the
   falling clock edge while d is low (``xpd1`` gate-source), a and b lifted 60 to 70 mV
   over ``vdd`` at the rising edge, and qb lifted 70 mV by the rise of d. A keeper strong
   enough to hold d through the edge costs delay, because the high side meets the
   clocked pull-down and the low side loads qb. In a block deck of the six instances
   (ngspice outside signoff, the soa decks' corner headers) the clock-to-output delay at
   slow rose from 228.9 to 238.2 ps on ``xdiv4`` and from 258.5 to 268.6 ps on
   ``xdiv5``, and every cell still divided with a 2 GHz clock at fast. Two forms were
   dropped on the way. A clocked pMOS keeper on d floated its own stack node at ``vdd``,
   and the clock took it to 1.48 V. A 0.5 um keeper from d to c1 gated from qb added
   14 ps at slow.

   In the same soa run the divider chain started in another phase, so in lock ``div``
   rose 0.63 ns after ``ref_in`` in place of 1.62 ns (CI run of 6109df9). The helper's
   lead gate then passed the long PFD pulse in place of the lag gate, and the stack node
   of its kit NOR fell 0.52 V under ``vss`` (1.784 V drain-source on
   ``xlead_gate.xp0``, against 1.506 V on ``xlag_gate.xp1`` before). The static
   divide-by-2 trial above met the same figure on the same gate.

Sampling detector and pump
--------------------------

Pulse threshold
   The pulse ended on a slow ramp into a three-input NAND whose switching point sat near
   0.3 V, so the pulse was 0.6 ns. The ramp now feeds its own inverter and the pulse comes
   from a NOR.

Sampling switch
   3 um sampling switches held only half the follower swing (0.23 V/rad). 10 um switches
   with 5 um dummies and a stronger driver give 0.285 V/rad. Wider switches did not help,
   and the held amplitude still misses the 0.5 V/rad target.

Pump settling
   With the pulse opening right after the hold, the charge gain was about 60% of the DC
   gm, because the PMOS mirror's pole sits near 175 ps. A second current-into-capacitor
   ramp delays the pulse start by about 400 ps.

Pump gm too high
   A 77 kOhm degeneration gave 38 uS, because of channel-length modulation in the short
   mirrors. 120 kOhm gives 29 uS, still above the 24 uS target.

Degeneration bypassed during the pulse
   The pump's charge slope read 1.10 uA/rad at typical where its DC gm predicted
   0.41 uA/rad, and it spread 2.3 times from slow to fast. The 122 kOhm degeneration
   resistor carried about 20 fF at each end, which bypassed it during the 0.4 ns pulse and
   raised the gain from 14.6 uS at DC to about 42 uS at 300 MHz. A narrower 86 kOhm
   resistor with cascoded mirrors gives 0.85 uA/rad at typical, and a spread of 1.6.

Offset from the pump's output resistance
   The loop held 8 to 12 ps past the detector's zero. The output devices' low output
   resistance let the pump's zero-input current follow ``vctrl``, from +5.6 uA at 0.35 V
   to -3.0 uA at 0.85 V at typical. Cascoding every mirror and the trim segments brings it
   to +0.4 and -0.6 uA. Widening the steering switches to cut their resistance added
   offset, so they stay at 0.5 um.

Pulse NOR stack node
   The kit's ``sg13g2_nor2_2`` leaves its series pMOS node floating whenever its inner
   input is high. With ``started_b`` on the outer device, the reset edge of ``started_b``
   kicked that node 0.22 V above ``vdd``, and the inner pMOS saw 1.482 V drain-source at
   fast in lock (``signoff sim signoff/pll.toml soa --corner fast`` at commit 3e095b1).
   Swapping the inputs alone gave 1.32 V at fast in an earlier trial. The NOR is now built
   from devices of the kit cell's sizes, with ``ended`` outside and a 0.5 um pMOS that
   holds the node at ``vdd`` while ``started_b`` is high. A keeper driven from an inverter
   on ``ended`` lengthened the pulse by 30 ps at fast in a block deck of the sampler, so
   the keeper takes its gate from ``started``. The end of the pulse also pulled
   ``started_b`` 60 mV below ground through the inner devices, so ``started_b`` now has an
   x2 driver. The ramp capacitor is 6.3 um in place of 6.6 um to take back the longer
   pulse. Bench ``detector`` gives 0.345, 0.399 and 0.454 ns at fast, typical and slow
   against 0.351, 0.399 and 0.440 ns before (commit e8597ec against 3e095b1), and the NOR's
   worst in lock at fast is 1.309 V gate-source on ``xno_n0``, from ``ended`` overshooting
   ``vdd`` (bench ``soa`` at commit 1216148).

Start-delay node below ground
   As ``hold`` fell, the channel charge of ``xsa`` took ``delay`` 73 mV below ground, and
   ``xpa`` saw 1.333 V drain-source at fast in lock (bench ``soa`` in the clean-clone CI
   run of commit 6109df9). A 1 um nMOS dummy with its source and drain on ``delay`` and
   its gate on ``track`` takes that charge back, and ``xpa`` now sees 1.312 V. The
   reference edges also pushed ``hold`` 67 mV and ``ref1`` 64 mV past ``vdd`` there. A
   9 fF load on ``hold`` in place of 5 fF moved its peak by 2 mV only, because the kick
   comes from ``hold_p`` and ``hold_n`` through the sampling dummies' gates as the
   switches open. ``xi3`` is therefore built from devices with the kit inv_8's nMOS and
   half its pMOS, which slows the rising edge of ``track`` and leaves the sampling edge
   alone, and ``ref1`` carries 5 fF. The worst sampler device in lock at fast is then
   1.316 V on ``xi4`` (bench ``soa`` at commit 644fd9f, lock deck held at 0.580 V). In
   the run of commit 0dc07dc, whose sampler is the same, the lock deck converged at
   0.570 V, and ``hold`` dipped 61 mV below ground as ``track`` rose, which gives
   1.321 V on ``xi4``'s pMOS. Bench ``detector`` gives a pulse
   of 0.345, 0.399 and 0.454 ns at fast, typical and slow as before, a start delay of
   414, 536 and 711 ps against 414, 536 and 708 ps, and a sampled gain of 0.290 V/rad at
   typical and 0.259 V/rad at slow against 0.284 and 0.249 V/rad (commit 644fd9f against
   92ee292).

Sampler that missed the agreement
   The skewed sharpener of branch commit 557ca08, merged with the landed keepers, was
   given 2.5 um hold caps (about a third of the earlier capacitance) and a 9 um over
   2.4 um tap, which held 0.523, 0.439 and 0.526 V/rad at typical, slow and fast (bench
   ``detector``) and 0.430 to 0.578 V/rad at the four crossings. Its clean-clone CI run
   (commit 124e698) met every other specification row that it measured, but the model
   followed the whole deck's phase step within 17.5% at typical and 23.5% at fast, against
   the specification's 20% and 8.2% at typical with the landed sampler (CI run of
   a24b713). The lock bench also failed at slow there, because its check fitted the
   correction over the first cycle after the release (the fit now starts at the third
   cycle on that branch). Over the first nine cycles of run ``lock`` the whole deck's
   error moved 0.60 to 0.66 of the model's distance at every corner, and the check's
   correction read 0.23 of the detector curve's Kd at typical against 0.65 with the landed
   sampler, so the loop's gain around the whole deck sits well below what bench
   ``detector`` measures for that sampler. Its cause was not isolated. The model's
   bandwidth (3.31 MHz at slow) would then overstate the loop's, so the landed sampler
   stays, and row ``dr5_sampled_gain`` stays open.

Helper and window
-----------------

Late dead-zone ramp
   The ramp source was switched on with each pulse and first had to charge its own nodes,
   so the ramp reached only 0.35 V inside a 250 ps pulse. The source now runs all the time
   into a reset device.

Gate chain too long
   Minimum-size cells in the net-error path pushed the dead zone to about 300 ps. The
   net-error pulse now comes straight from a NAND, and loaded nodes use x2 cells.

Source-switched pump
   The large source devices discharged about 20 fC into ``vctrl`` after each pulse, so
   the charge slope read 100 uA instead of 200 uA. The switches now sit at the drains next
   to ``vctrl``.

No hysteresis
   With the cross-coupled load smaller than the diode load the comparator had 0.5 mV of
   hysteresis. The positive-feedback load must be larger than the diode load (1.3 and
   1.475 times).

Dead zone set by gate thresholds
   The crossings showed the helper's dead zone at 90 ps at fast and hot at low supply and
   above 300 ps at slow and cold. A ramp charged through an rppd resistor in place of the
   current source still gave 95 ps at fast, because at slow the gates and the pump's switch
   drive swallow short pulses whatever the ramp does. The circuit was left as it was, and
   the crossing stays open.

Busy flag timed by the gates
   With ``fll_busy`` set by the same pass signal as the pump, a pulse had to pass the
   dead zone by 21 ps on the up side and 5 ps on the down side before the flag set (trial
   runs of ``benches/helper_pulses.py`` at typical), a figure made only by the latch and
   the switch drivers. A second dead-zone ramp with a larger capacitor, sensed like the
   first, came out 80 ps early with equal capacitors, because the pump's drive swallows
   that much of a short pulse and the latch does not, so the threshold would have been the
   difference of two large and differently scaling delays. The flag now comes from two
   timers switched by the pump's own switches, which hold their charge until the detector
   is idle.

Up timer spread over the corners
   The down timer held 21 to 23 ps at every corner, while the up side read 19 ps at fast
   and 41 ps at slow with a PMOS timer on the switch's gate or an NMOS one behind an
   inverter. A wider up timer source moved the slow corner from 41 ps at 4 um to 37 ps at
   6.5 um and no further at 9 um, so the rest is the up switch drive at slow. The up side
   stays at 37.2 ps at slow, inside the 40 ps limit with little margin.

Busy and idle NOR stack nodes
   With ``dn`` high at the operating point, both busy timers rest discharged, so both
   inputs of the set NOR are high and its stack node rests near ground. At the first reset
   both inputs fall together and pull that node 0.35 V below ground, which put 1.614 V
   across the outer pMOS at fast in lock (bench ``soa`` at commit 3e095b1). The idle NOR's
   node was kicked above ``vdd`` by an edge on one input while the other was high. Both
   NORs are now built from devices of the kit's nor2_1 sizes, with a 0.5 um pMOS that
   holds the stack node at ``vdd`` while the inner input is high, driven from a new
   inverter on ``dn_late`` (its output loaded with 3 fF so that it does not dip below
   ground) and from ``up_b``. A keeper on ``dn_b`` instead brought the up dead zone from
   177 to 171 ps at slow and the up busy threshold from 37.2 to 38.4 ps, so the idle NOR
   takes ``up`` as its inner input. Bench ``helper`` at slow then gives 177 ps and 36.0 ps
   (commit 1216148). In lock at fast the set NOR's worst is now 1.374 V drain-bulk on
   ``xset_p1``, because ``set_b`` still dips 0.11 V below ground as both inputs fall, and
   the idle NOR's is 1.312 V (bench ``soa`` at commit 1216148).

Lead and lag stack nodes
   In the lock state the PFD's outputs overlap for most of each cycle, so the net-error
   pulses pass the dead zone every cycle. At the end of a passed dn pulse ``lag_b`` rose
   first and cut off the kit NOR's stack node in the lag gate, and the rising
   ``lag_late_b`` then kicked it to 1.506 V at fast. In the lead NAND the stack node
   floated at ground with ``up`` low, and a falling ``dn_b`` took it 0.233 V below ground
   (1.493 V on the inner nMOS). At slow, where ``up`` leads in lock, the lead gate and the
   lag NAND showed the same kicks at 1.338 and 1.328 V (bench ``soa`` in the clean-clone
   CI run of commit 6109df9). All four gates are now built from devices of the kit
   cells' sizes. Each NAND has a 0.3 um nMOS that holds its stack node at ground while
   its inner input is low, and each NOR has two pMOS keepers, driven from ``dn`` and
   ``up_b`` on the lag side, that hold the node at ``vdd`` exactly while the inner input
   is high. A single 0.5 um keeper on ``up_b`` turned off at the reset while ``lag_b``
   stayed high, which left the node at 1.348 V and let a later edge take it to 1.361 V.
   With a 0.3 um keeper on ``up_b`` the kick still reached 1.334 V, so the keeper that
   holds through the kick is 0.8 um (the CI run's lock deck at fast, rerun on trial
   revisions with ``vctrl`` held at 0.58 V).
   The four gates' worst in lock is then 1.309 V at fast and 1.182 V at slow (bench
   ``soa`` at commit 0dc07dc).

Busy timer reset kick
   The 1 um reset devices of the busy timers kicked both timers 0.10 V past ``vdd`` as
   ``idle_b`` rose, and in lock the timers float there until the detector is idle again
   (1.364 V at fast, bench ``soa`` in the clean-clone CI run of commit 6109df9). With
   0.4 um reset devices the timers reach 1.312 V. A weak pull-up in the idle inverter,
   which slows the rise of ``idle_b``, left the kick at 1.346 V with 1 um reset devices
   (the helper bench's flag deck at fast), and 0.5 um reset devices gave 1.325 V there.
   The smaller reset devices recharge the timers more slowly, so at slow ``set_b``
   released too late for the second ``fll_clr`` edge of bench ``helper``, and the flag
   stayed set (``busy_after_clear`` = 1). Loads of 3 fF on ``set_b`` and 2 fF on
   ``up_late``, meant for the ``set_b`` dip below ground, made this worse and were taken
   out. The set NOR's pMOS now have the kit nor2_2's sizes, which release ``set_b``
   about 10 ps sooner, and the flag clears at every corner. At slow ``set_b`` still
   crosses mid-rail about 50 ps later than with 1 um reset devices, inside the
   130 ps clear pulse.

Edges on the lag side
   The fast rise of ``lag_b`` pushes ``pass_dn`` 0.09 V past ``vdd``, and the ramp reset
   that follows it takes ``lag_late_b`` 0.095 V below ground, which gives 1.346 and
   1.355 V at fast in lock (bench ``soa`` at commit 0dc07dc). Loads of 5 fF on
   ``pass_dn`` and 3 fF on ``lag_late_b`` brought these only to 1.341 and 1.336 V, and
   moved the down dead zone at slow from 180.6 to 209.4 ps. A 0.74 um pull-up on
   ``up_b`` in the lag NAND, which slows the rise of ``lag_b``, brought every helper
   device under 1.313 V in lock at fast, but the down busy threshold at fast fell to
   7.2 ps (bench ``helper`` at fast on trial revisions of branch ``fllkeep``). Both
   were taken out, and these two edges remain over the limit.

Helper pulse bench
   A deck of 17 channels took 92 s where one channel takes about 2 s, because every
   channel's edges set the step for all, and gmin stepping failed on every operating
   point before source stepping found one. The bench now runs three channels a deck and
   goes straight to source stepping. A channel whose detector left the operating point
   with ``up`` high charged C1 to 0.88 V through the 1 kOhm ``vmid`` source, and its wide
   pulse then read less charge than a narrower one at slow. ``vmid`` is now fed through
   50 Ohm and the filter is preset until the detectors are idle.

Supply
------

Bandgap stuck near 0.8 V
   With only a weak start-up current the core crept up at 0.08 V/us, and below about
   0.6 V the emitters do not conduct and the amplifier has no gain. A start-up device that
   pulls the core up hard and turns off once it lifts makes ``vbg`` reach 1.1 V in 0.8 us.

Ripple rejection near 38 dB
   Neither a longer pass device nor more gain at 1 MHz helped, because the error
   amplifier's PMOS mirror carried ``vdd33`` onto the pass gate. A longer, wider pair and
   loads with a 200 uA tail raise the loop gain to about 44 dB and the rejection to 40.6
   to 42.7 dB.

rf_good rose at 0.75 V
   The threshold follows ``vbg``, which lingered at 0.8 V for about 1 us. A faster
   bandgap loop settles ``vbg`` before the regulator, so ``vdd_rf`` is 1.12 V at the
   ``rf_good`` edge at slow.

rf_good rose with the rising bandgap
   At fast and -40 C the bandgap still paused at 0.8 V for about 0.3 us while ``vdd_rf``
   tracked it, and the comparator, referred to ``vbg`` itself, let ``rf_good`` rise at
   0.735 V. The regulator's reference is now soft-started through 16 kOhm and 16 pF, the
   threshold sits about 60 mV below ``vbg``, and the start-up device releases at 0.86 to
   0.89 V, so ``vdd_rf`` is 1.13 to 1.14 V at the edge at every corner. A 62 kOhm
   soft-start resistor cost 4 dB of ripple rejection and was dropped.

Thin sink under the 3.3 V diode
   The rf_good reference's thin-oxide sink ``xmnr`` had its drain on the PMOS diode
   ``xmpr``, about 2 V below ``vdd33``. It saw 1.98 V drain-source at the typical
   operating point and 2.80 V in the start-up bench before the bias current arrived,
   against 1.32 V. A thick-oxide cascode with its gate on ``vdd`` now takes that drop,
   and the sink sees at most 0.84 V at any corner and in either supply order.

Lift fell with the cascode
   At 2 V of drain the sink ran 28% more current than it does under the cascode, through
   channel-length modulation, and that excess was part of the lift. With the cascode the
   lift fell from 56 to 44 mV at typical and the ``rf_good`` level rose by 12 mV. The
   output mirror is now 5 um wide instead of 4 um, which restores a lift of 55 mV.

Edge kicks in the trapezoidal start-up run
   The start-up bench integrates with the trapezoidal rule, and at fast ``en33_b`` rang
   0.26 V below ``vss`` as ``en33`` rose, which put 3.8 V across ``xmne`` and ``xmpe``.
   A gear run of the same deck shows only 26 mV, so the ringing is numerical. A 40 fF
   plate on ``en33_b`` spreads its edge over several steps and ends it. The gear run also
   shows ``cmp`` falling to -0.12 V from the channel charge of ``xmco``, 3.58 V across
   ``xmng1`` and ``xmpc2``, which a 25 fF plate on ``cmp`` reduces to -0.04 V. Supply-order
   runs with a 2 ns step ceiling rang in the same way when the bias level shifter flipped,
   so they are run with gear and a 0.5 ns ceiling.

Start-up pull switched on en33_b
   The bandgap's start-up pull-up ``xmpsd`` had its gate on ``en33_b``. When the bias
   turned on, the channel that the 3.3 V gate edge formed drew ``ns`` 0.5 V below
   ``vss``, so ``xmnsu`` and ``xmpsd`` saw 3.85 V at typical and 4.0 V at fast in a gear
   run. The pull-up now copies ``pg`` at a quarter of ``xmpg`` (about 5 uA), and a 40 fF
   plate on ``ns`` takes the channel charge of ``xmnso``. ``ns`` stays within 34 mV of
   ``vss`` and both devices see at most 3.50 V.

Latched enable shifter without vdd
   The bias block's enable shifter was a cross-coupled latch. With ``vdd33`` up first
   and ``vdd`` at 0, neither input was driven and the latch came up enabled, so the
   regulator ran before ``bias_en`` was valid and dropped out as ``vdd`` rose. Its flips
   also kicked ``ls`` 0.3 V below ``vss``, 3.6 V across ``xmpl1`` and ``xmne1`` at typical.
   Only ``bias_en`` now pulls ``ls_b`` down, against a 5 uA pull-up, so the shifter reads
   off without ``vdd``. With the pull-up alone, ``ls_b`` lagged the ``vdd33`` ramp and
   ``en33`` followed ``vdd33`` to 0.86 V, and with the plate on ``en33_b`` tied to
   ``vss`` it still reached 0.37 V at slow. Plates from ``ls_b`` and ``en33_b`` to
   ``vdd33`` hold it below 0.17 V.

rf_good high without vdd33
   The stage that shifts ``rf_good`` down to ``vdd`` took ``cmp_b``, which is 0 while
   ``vdd33`` is absent and then reads as a good rail. With ``vdd`` first, ``rf_good`` rose
   0.5 us into the ``vdd`` ramp with ``vdd33`` still at 0. The stage now takes a buffered
   ``cmp``. With thin-oxide inverters behind it, ``good_b`` was left undriven while
   ``vdd`` was below the thick devices' threshold, and ``rf_good`` followed ``vdd`` to
   0.89 V. A plate from ``good_b`` to ``vdd`` and a weak pull-up end that. The
   trapezoidal start-up run then rang ``good_b`` 40 mV below ``vss``, which put 1.32 V
   across the thin output inverter at fast, and an 80 fF plate made the ring larger
   (1.36 V). The output inverter is now thick-oxide.

Amplifier turned off through g_core
   When the bias turned off, ``xmngo`` pulled ``g_core`` down at 0.5 mA and the
   compensation dragged ``d2`` 0.4 V below ``vss``, 3.70 V drain-body on ``xmpi2`` at
   typical. Holding ``d2`` at ``vdd33`` instead ran current from ``d2`` back through the
   input pair into ``xmnl3``, and the pair's channels pulled ``ea`` to -0.27 V as the
   bias turned on (3.74 V on ``xmpi2`` at fast). A long 0.5/10 um ``xmngo`` with a switch
   on ``d2`` kicked ``g_core`` to -0.5 V with its own channel charge (3.8 V on ``xmps``
   at typical).
   ``g_core`` is now let down by a 0.3/2 um device and ``d2`` held by a 1/0.45 um switch,
   with ``en33_b`` slowed to about 1 ns, so ``d2`` stays within 0.1 V of ``vss`` and
   ``xmpi2`` sees at most 3.56 V.

Filter-short latch at the start-up step ceiling
   Bench ``soa`` read 3.718 V drain-gate on ``xmpf1`` at fast, 2.6 us into the start-up
   with ``vdd33`` first, as the filter-short latch flipped on the ``vdd`` ramp. Its
   ``lf`` node rose 0.22 V above ``vdd33``, which is its only source. The start-up runs
   took a 2 ns step ceiling, and the trapezoidal steps rang on the flipping latch. A gear
   run of the same deck gave 3.504 V, and trapezoidal runs at 0.2 and 0.05 ns gave
   3.470 V, the supply. The start-up states now run at 0.2 ns, and the largest
   thick-oxide voltage in them is 3.570 V at fast, on ``xmps`` just after ``bias_en``
   rises.

Filter-short shifter at the fall of filt_short
   When ``filt_short`` falls at the end of BIAS, ``xmnf1`` of the bias block's
   filter-short level shifter turns off, and its channel charge and gate-drain
   capacitance pull ``lf_b`` below ``vss`` before ``xmpf1`` lifts it. ``xmpf2``, with its
   gate on ``lf_b`` and its source on ``vdd33``, then exceeds 3.63 V gate-source at
   typical and fast. Bench ``soa`` holds ``filt_short`` high in its start-up states and
   never runs that edge, so its 3.570 V at fast had been taken for the whole row, and no
   bench of the project gives the edge's figure. There is no fix yet (pending row
   ``soa_hv_max``).

Output buffer
-------------

Swing short at slow
   A 24 um pair gave 0.345 V at slow, because the pair's gates sit at ``vdd_rf`` and the
   tail node falls to about 0.24 V at 125 C. A 32 um pair, 120 Ohm loads and a 1:130 tail
   give 0.414 V, at the cost of input capacitance (62 fF a side).

Coupled gates on pair A
   The first form of the 4 GHz buffer coupled the tank to pairs A and A' through 0.3 pF
   and held the gates at 0.75 of ``vdd_rf`` through 50 kOhm, to keep the gates under
   1.32 V over a grounded bulk. The tail then sat at 0.11 V and the 8 GHz swing was
   0.33 V at typical (bench ``buffer``, a tank-like drive of 0.2 V a side). The pairs now
   take the tank directly, each in an isolated p-well with its bulk on its sources, so
   the oxide sees only the gate-source voltage and the tail keeps about 0.27 V.

Pair B driven from d4g alone
   The first divider stage swings 0.12 V a side at 4 GHz at slow, so pair B on ``d4g``
   steered only part of its tail. One 3 mA pre-amplifier on 200 Ohm gave B's gates only
   0.14 V a side at slow, because B's 48 um gates put the stage's pole near 5 GHz (bench
   ``buffer``). Two pre-amplifiers, P1 and P2, and pair B at 7 mA in isolated p-wells give
   0.433 V at slow on the oscillator (bench ``output``); B at 5 mA gave 0.354 V and at
   6 mA 0.407 V. Narrower cascodes (24 and 36 um) left B's tail at 0.12 V at slow and
   the 4 GHz swing at 0.33 and 0.38 V.

Top band short after the 4 GHz path
   The buffer's idle twin pair and its neutralising caps added about 0.04 pF across the
   tank, and the clean-clone CI run of commit f4580dd read the top band at 8.18 GHz at
   slow and 125 C against 8.2 GHz (bench ``tuning``, read from its log; the run was
   stopped there). The bank's two fixed capacitors went from 8.9 to 8.1 um in the same
   room of the layout, which gives 8.49 GHz there, 7.51 GHz for the lowest band at fast
   and -40 C and 41.6% overlap (``signoff sim signoff/pll.toml tuning --corner
   typ,slow,fast`` on the extracted bank).

Duty cycle spread by offsets
   With the pre-amplifiers DC-coupled from ``d4g``, the 4 GHz duty cycle over ten
   fixed-seed mismatch samples at typical spread with a sigma of 1.0% and one sample read
   52.5% against 52%, twice over (48.58 to 52.28% and 48.74 to 52.51%), since the
   divider's and P1's offsets move the crossings of a 4 GHz wave that rises at only about
   6 V/ns. Coupling P1's input alone left a sigma of 0.86% (52.16%); coupling both
   pre-amplifiers' inputs through caps to a common bias gives 0.24% (50.58 to 51.34%).
   Their first 0.3 pF caps at P2 cost the 4 GHz swing at slow 0.395 V; 0.6 pF and a
   430 Ohm load on P1 give 0.433 V (bench ``output``, trial revisions of branch output).

Quiet pair B in 8 GHz mode
   With pair B switching into the dummy load in 8 GHz mode, clk_out carried -46.7 dBc of
   4 GHz at typical against -50 dBc. Shorting B's inputs in 8 GHz mode with PMOS
   switches held -64 dBc, but the tank then stepped 2.5 to 5.7 MHz between the modes
   against 1 MHz, since the idle A' sat on a quiet dummy load in 8 GHz mode while the idle
   A sat on a 4 GHz output in 4 GHz mode, and the overlap capacitance of an idle pair
   follows its drain. Shorting only P2's outputs left 1.7 to 3.0 MHz. Sinks of 0.5 mA on
   B's drains, to keep the off cascodes from swinging, changed nothing (-46.1 dBc), which
   showed that the 4 GHz reached clk_out another way: through the gate-drain
   capacitance of the idle A' onto the tank, and through A. Caps from each load node to the opposite
   gate cancel that path and the idle A's 8 GHz onto the 4 GHz output. 2.0 to 3.6 um
   caps gave -46.2 to -50.4 dBc at typical, 4.2 um -54.1 dBc, and the tank's step fell to
   at most 88 kHz (all ``signoff sim signoff/pll.toml output`` at typical, slow and fast
   on trial revisions of branch output).

Dummy load that follows the capacitor corner
   The dummy load's 150 fF is a MIM cap, and bench ``output`` loads ``clk_out`` with MIM
   caps of the same size, so both move with the kit's capacitor corner and the tank's
   step between the modes reads 57, 86 and 28 kHz at typical, slow and fast (clean-clone
   CI run of commit 2d78c91). A clock-tree input is a gate, which does not follow that
   corner. With a fixed 150 fF a side the dummy is about 10% heavier at slow and 10%
   lighter at fast, and the step misses 1 MHz at slow, a load that bench ``output`` does
   not run. The datasheet gives the step for MIM loads only, and there is no fix yet.

Whole loop
----------

Operating point of the whole deck
   The whole-loop deck's operating point failed, and dropping one block or another
   sometimes made it converge. In one reduced deck the cause was a net with only a
   capacitor on it, which leaves the DC matrix singular. For the whole deck the cause was
   not isolated. A 1 GOhm shunt on every node (``rshunt``) makes it converge, and leaks
   about 0.6 nA from ``vctrl``.

Tank kick through .ic
   The first lock runs started the oscillator with ``.ic`` on the two tank nodes. The coil
   ties them to ``vdd_rf``, so the clamps held the rail at the operating point while the
   regulator's pass device carried no current. Once they were released the rail fell by
   70 mV at typical and to 0.76 V at slow, where the oscillator died. A differential
   80 fC current pulse into the tank now starts it, and the rail stays within 3 mV.

Preset from the oscillator bench
   A preset taken from the oscillator bench alone left the whole loop 7 MHz low at
   typical, beyond the detector loop's pull-in, and the phase slipped for the whole run.
   The whole deck runs below the oscillator bench because of the divider chain's loading,
   and the sampler's activity lowers it by several MHz more. The preset is now corrected
   from a short closed-loop probe of the whole deck.

Oscillator drift after start
   The free-running frequency still fell by about 0.3 MHz/ns 12 ns after the start, as the
   tail mirror's filter and the regulator settled. A lock run at fast that began at 15 ns
   slipped cycles for its whole length, and this ramp is the likely cause, although it was
   not isolated. The reference now stays low for 50 ns.

Tail filter's slow bleed
   On the drawn bank the lock runs still held 110 to 180 kHz of frequency error in their
   hold window (runs after commit 2a2e50a), and the probe fitted a drift of 1.6 MHz still
   to come after the 50 ns start. An oscillator deck of ``benches/oscillator.py`` with the
   regulator, run for 200 ns at typical in band 9 at 0.54 V (a scratch run, not a signoff
   bench), isolated it: as the oscillator starts, the emitters' swing through the tail's
   gate-drain capacitance lifts the tail gate's mean by 4 mV, and the gate (``xcf`` and the
   tail's own gate capacitance, about 7 pF) bleeds back through the 40-square filter
   resistor and the diode with a time constant of about 120 ns. The frequency was still
   falling 1.3 MHz between 55 and 195 ns. The loop carries such a drift on its proportional
   path first, and the integrator (10 kOhm and 40 pF, about 400 ns) takes it over slowly,
   so the hold window saw the phase still creeping. The resistor is now 4 squares: the same
   deck settles within 0.1 MHz by 95 ns. At fast and -40 C its swing and 3.3 V current
   settle at 0.741 V and 18.89 mA, where the old filter's run was still heading at 190 ns
   (0.760 V and 18.98 mA, falling): the settled state is the same, only reached sooner.

Pump gm read twice too high
   The detector bench stepped the pump's input by twice its step but divided by one, so
   it read gm and Kd at twice their value. The bench now divides by the whole step.

Slow operating point after the supply and oscillator mends
   With the regulator's cascode, the bias block's ratioed enable, the oscillator's wider
   tail, the bank's lowered lift and the dividers' couplers together, the whole deck's
   operating point failed at slow (timestep too small at the initial point, trouble at
   ``xvco.xq1``, a singular node inside the extracted bank) in the CI run of commit
   b9ddc51, at the probe's 0.585 V. Benches ``loop`` and ``soa`` could not run at slow,
   so the run failed. Raising gmin to 3e-11 or 1e-10, more gmin and source steps, a
   1e8 Ohm shunt and ``vctrl`` from 0.57 to 0.60 V all failed. The old bias block or the
   old regulator converged at 0.585 V but not at 0.590 or 0.600 V, and a ``.nodeset`` on
   the CML stages' outputs helped two of four decks. The same deck with the dividers as
   before (no couplers, the earlier ``cml_div2``) and every other new block converged at
   0.570, 0.585, 0.590 and 0.600 V. With the couplers and the earlier stages it failed at
   0.585, 0.590 and 0.600 V, and without the couplers but with the new stages it converged
   at two of the three, so the couplers are the main cause. They bias both clock inputs
   of stages 2 and 3 to one level, which leaves those latches with no clock at DC, but a
   25 mV offset between the two feeds failed at all six values tried. The dividers are back
   to their earlier stages, couplers removed, until the couplers get a bias that leaves
   the operating point defined.

Operating point at one held vctrl
   In the clean-clone CI run of commit 3cb895f the lock bench's probe at fast found no
   operating point with ``vctrl`` held at 0.5835 V in band 6 (time step too small at the
   initial point, trouble at ``xvco.xq1``), so the bench gave no figure there. The same
   deck's operating point, run alone, converged at 0.575, 0.5785, 0.580, 0.5885, 0.590
   and 0.595 V, and at 0.5835 V with gmin raised to 1e-10 or the node shunts lowered to
   100 MOhm. A whole-loop run whose operating point fails is now made once more with
   gmin at 1e-10, and the bench prints that it did.

Phase error near half a period
   In the clean-clone CI run of commit e52489b the lock bench stopped at fast on its
   settle run. At fast the probe put the detector's zero at -38.6 ps, so the step started
   near -68.6 ps, past half the oscillator period, and at one edge the nearest crossing
   lay 62.511 ps away. The measurement refused any error beyond half the median period
   (62.500 ps), although the local period there was slightly longer. It now takes the
   nearer of the two crossings around each edge and refuses only an edge that lies in a
   gap of more than 1.5 median periods. The run's own records, read again with that
   measurement, give every figure at fast, but run ``lock`` held 10.3 ps before the
   probe's zero, so its step started only 18.43 ps from the hold (row ``lock_start``).
   Run ``check`` now runs first and measures where the whole deck holds (the phase error
   at which the filter takes no charge), and run ``lock`` places its step 30 ps before
   that hold. At fast the check held at -52.17 ps, 13.56 ps before the probe's zero, and
   the step started 29.78 ps from it (``signoff sim signoff/pll.toml loop --corner
   fast`` on branch commit 726cb81).

Dead oscillator in the device-voltage lock state
   On the sampler branch (CI run of commit 124e698) the lock state of bench ``soa`` at
   fast judged a tank that never started. The transient operating point had left
   ``vbg`` near 0.65 V behind its 10 us filter, so ``vdd_rf`` sat at 0.64 V, and the
   state printed a swing of 0.0 V and a frequency 359 MHz off that nothing checked. The
   lock state now checks the tank's swing (at least 0.3 V) and its frequency (within
   50 MHz of 8.0 GHz), runs again with ``vctrl`` 10 mV higher when either misses, and
   fails when no attempt holds.

Model and its benches
---------------------

Reference walking through half the cycle
   The model bench places the detector run's reference edges at 32 and 1/16 periods of the
   band's predicted frequency, so that the edges walk through the oscillator cycle. On the
   extracted bank at slow the prediction, interpolated between the searched bands 9 and
   12, missed band 11 by 10 MHz, the edges covered only half the cycle, and Q(phi) could
   not be fitted (a gap of 3.10 rad). The bench now reruns the detector once at the
   frequency that the first run showed.

Helper flag never quiet
   In the model the helper nears the dead zone exponentially from above, so a flag set by
   any passing pulse kept being set until floating-point resolution ran out, past the
   512-cycle limit, and every start ended in FAIL. The logic bench first set ``fll_busy``
   only for a pulse 5 ps past the dead zone, a figure that no bench had measured. The
   helper now has a designed busy threshold, measured on the helper bench at every corner,
   and the model takes it from each corner's parameters (``busy_threshold_s``). Without it
   the cold start at typical still ends in FAIL.

Lock near the window's top
   The plain successive-approximation search ends on the band just below the target, so
   at typical the loop locked at 0.77 to 0.80 V, under 80 mV from the window's top. The
   sequencer now keeps the counts of its last trial kept and last trial dropped and
   chooses the nearer. Over a sweep of the reference in quarter counts lock lands at
   0.48 to 0.75 V at typical (logic bench, case landing_sweep, commit 0dc1368, with a
   provisional busy threshold of 20 ps).

Band 0 never counted
   A search that ends on band 0 has dropped every trial, so band 0 itself was never
   counted and a nearer-band choice there had nothing to compare. The sequencer counts
   band 0 once more in that case only.

Quiet window too short
   With the helper parked on its dead zone's edge, a phase could cross both sides of the
   dead zone unseen within one 64-cycle quiet window, leaving more frequency error at
   handover than the detector's lock-in. The window is now 128 cycles.

Model bench timed out
   The model bench at slow and fast ran past its 12-minute limit on a loaded machine, in
   its noise runs. Its limit is now 30 minutes, and its time against the plan's 10 minutes
   is on the pending list.

Oscillator still drifting in the lock run
   The model's step missed the transistors' by 42% at typical. The free-running frequency
   still falls about 1.2 MHz after the 50 ns start, with a 30 ns time constant, and
   ``vctrl`` climbs 3.5 to 5 mV in the run to follow it. Feeding the fitted drift into the
   model brought it to 35% at typical, still above the 20% row.


Lock point that never converged
   With the faster tail filter the fast corner's lock run chose band 5 and stopped at once:
   "no vctrl puts band 5 at 8e+09 Hz". The model's Newton search for the lock point asked
   for a miss below 1 uHz, finer than a float resolves at 8 GHz (about 2 uHz), and its last
   steps alternated between two floats either side of the target. The test is now 1 mHz,
   and ``tests/test_model_stepping.py`` holds that curve.

Lock run started with the drift still to come
   With the tail filter mended, the lock run at typical still held 103 kHz of frequency
   error, and 203 kHz at slow (``signoff sim`` loop runs after commit bee84ea). The probe
   reads the preset's frequency about 4.5 cycles past the 50 ns start, while the oscillator
   still settles from the deck's start (1.1 MHz left at typical, 1.8 MHz at slow), so
   ``vctrl`` ended 1.4 mV above the preset and C1 had to follow it over the integrator's
   slow mode. The C1 preset was also planned for a fixed step (35 ps, then 30 ps) rather
   than the step the run makes. The bench now puts ``vlock`` and C1 where the drift ends and ``vctrl`` at
   the first edge lower by the drift still to come, and plans C1 for the step from the
   first edge to the model's lock point. At typical that gave 18.2 kHz and 0.12 ps of hold
   error, still with the relaxing split below. The plan now also runs the model with the
   drift still to come and corrects C1 so that the model's hold window sits on its lock
   point.

Start preset by a relaxing split
   The lock run set the split between ``vctrl`` and C1 with ``.ic`` and let it relax
   through the filter's 14.5 ns until the first edge, 50 ns later, so a split of a few
   millivolts there needed 30 times as much at the start. The oscillator ran far off
   frequency during the quiet time, and the placement of the first edge, which moves the
   probe's crossings by Kv times that difference, missed: by 5 ps at typical and 15 ps at
   fast (16.1 ps of start error against at least 20), and with the larger split of the
   drift-aware preset by 12 ps at typical (18.4 ps). The bench now holds ``vctrl`` and C1
   at their targets through two 10 Ohm switches, and releases them 0.5 ns before the first
   edge.

Lock rows read on the slow tail
   In the clean-clone CI run of commit 857c774 the plain lock run at typical held 0.50 ps
   but ended 106.7 kHz off, over the 80 kHz limit, while slow gave 34.0 kHz and fast
   42.7 kHz. The circuits of that commit move the oscillator's start-up drift, and the
   C1 preset, planned from the probe's drift fit, left 353 kHz of the step's slow mode,
   so the 72-cycle run ended near the model's own figure for a plain step (93.2 kHz). A
   frequency read that far up the slow tail moves by tens of kHz with any change of the
   deck. The rows are now read from the split form's settled run at every corner where
   the plain step does not fit 80 cycles, and the whole deck's 72-cycle run gives only
   the start error and the agreement.

Agreement folded about another run's lock point
   The first split form compared the model with a 30-cycle step of the whole deck, folded
   about the hold mean of the behavioural settling run. At fast that gave 24.0% against
   at most 20% (CI run of commit b9ddc51), while the whole deck's 72-cycle run, compared
   about its own hold mean, gave 10.4% (CI run of 857c774). The lock points of the two
   decks differ by a few picoseconds, which a 30 ps step reads as several percent. The
   agreement now comes from the whole deck's 72-cycle run alone.

Replica sweep after the oscillator's transient
   Bench ``vco`` sweeps a replica finger of the tail in DC after its transient. At fast in
   the CI run of commit 857c774 that sweep found no operating point ("trouble with
   xvco.xq1"), because it started from the transient's last, oscillating state, so the
   tail rows gave no figure there. The deck now resets the circuit before the sweep; the
   same deck then gives its figures at fast (0.801 V swing).

Reset NAND input order
   The PFD's reset NAND drives a stack whose middle node is cut off at a rail and then
   kicked past it as the second device turns off, 1.442 V drain-source at typical in lock
   (bench ``soa``). Swapping ``up`` and ``dn`` on its inputs gave 1.418 V, because both
   gates fall within about 20 ps of each other, before ``both_b`` has risen, so both couple
   into the cut-off node whatever the order. The swap was not kept. The same swap on the
   sampler's pulse NOR, whose inputs always switch in one order, brought it from 1.413 to
   1.249 V at typical (``signoff sim soa`` on a branch, not yet in a whole run).

PFD flip-flops with tied stack nodes
   In lock at fast the kit flip-flops of the PFD reached 1.704 V drain-source (``signoff
   sim soa --corner fast`` on the circuits of commit 3e095b1). Each reset turns off the
   nMOS feedback stack of the master latch while its middle nodes sit at ground, and the
   channel charge of the device that turns off after it carries them 0.47 to 0.49 V below
   ground, where they stay until the reset ends. A pMOS stack of the same latch is carried
   0.44 V below ground in the same way, and a dozen other cell nodes pass a rail by 50 to
   100 mV. A flip-flop of the project's own was tried, built from NOR gates whose stack
   node is tied to the output by an nMOS. Without further loading its nodes still passed
   the rails by 0.10 to 0.17 V (1.432 V at fast in a block deck with five phase errors
   from -1 to 0.3 ns and the helper pump as load), because the outputs of gates whose
   inputs switch together are left undriven for a moment. A 9 fF MIM capacitor on every
   node brought the block deck to 1.323 V and the lock run at fast to 1.359 V, where
   ``dn_b`` still fell 0.1 V below ground as both inputs of its NOR fell together
   (``signoff sim soa --corner fast`` on a trial revision). The capacitors also made the
   detector about twice as slow (410 ps from ``ref`` to ``up`` at fast, 925 ps at slow).
   The helper rows held at typical, but at slow bench ``helper`` read ``fll_busy`` clear
   after the passed pulse and set after the clear, because the pulse came too late for its
   windows (``signoff sim helper`` on a trial revision). The kit flip-flops stayed in place.

PFD flip-flop stack nodes
   The flip-flops are now the kit cell's own devices and sizes, written out in
   ``circuits/pfd.spice`` (subcircuit ``pfd_flop``) with a keeper on each of the five
   stack nodes that the cell leaves floating. The reset NAND is the kit's ``nand2_1`` in
   devices with a keeper on its stack node. Its 1.521 V at fast in lock, read from the CI
   run's lock waveforms, had been hidden behind the flip-flops. In lock at fast the PFD's
   worst is now 1.419 V drain-source on ``xref_flop.xp5``, because ``master_b`` still dips
   0.16 V below ground at the clock edge, against 1.704 V before (``signoff sim
   signoff/pll.toml soa --corner fast`` on the branch's circuits, against the clean-clone
   CI run of 6109df9). At typical it is 1.352 V against 1.593 V and at slow 1.278 V
   against 1.498 V. Bench ``helper`` moves by at most 1.2 ps at any corner. In a scratch
   deck of the PFD and the helper pump (not a signoff bench), the clock-to-output delay is
   3 to 7 ps shorter and the zero-error pulse 1 to 3 ps longer than with the kit cell at
   the three corners. Two keepers were tried first and dropped, both in that deck at
   typical: an nMOS to ground on ``master_p`` fought ``xp7`` through ``xp6`` and delayed
   the reset's output edge by 15 ps, and a keeper on the NAND's node to ``vdd`` or to
   ``both_b``, gated by ``dn``, left the node high at rest and widened the zero-error
   pulse by 8 to 10 ps. The node of ``master_p`` is now tied to ``master_b`` by a 0.15 um
   nMOS, and the NAND's node is held at ground while ``up`` is low.

Oscillator runs stopped on their drift
   To shorten bench ``model``, the curve's oscillator runs were made to pause every
   nanosecond from 30 ns on and stop once the frequency of the last half window differed
   from that of the half before by less than 0.8 of the drift limit. The in-run estimate
   moves in steps of about 0.016 MHz/ns, larger than the margin it was meant to keep, so
   three of six runs stopped at 44 to 46 ns, failed the fitted drift and ran again to the
   whole 60 ns. The curve runs then simulated 452 ns against 361 ns, and the two runs of a
   Kv pair, stopping at 48 and 60 ns, read mid-window Kv 1.5% low (391.3 against
   397.3 MHz/V, ``signoff sim signoff/pll.toml model --corner typ -j 2`` on a trial
   revision). The change was not landed. Reading both runs of a pair over the same window
   is the untried fix.
