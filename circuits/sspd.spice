* Sub-sampling phase detector
.subckt sspd tank_p tank_n ref hold_p hold_n pulse pulse_b sspd_en vdd vdd_rf vss ib

* bias mirror, 25 uA a unit
xnd ib ib vss vss sg13_lv_nmos w=1u l=0.2u m=2
xie enb sspd_en vdd vss sg13g2_inv_1
xne ib sspd_en nbf vss sg13_lv_nmos w=2u l=0.13u
xnoff nbf enb vss vss sg13_lv_nmos w=1u l=0.13u
xcbf nbf vss cap_cmim w=10u l=10u

* capacitive tap, 0.7 of the tank swing
xcc_p tank_p base_p cap_cmim w=6.8u l=6.8u
xcb_p base_p vss cap_cmim w=3.6u l=3.6u
xrb_p vdd_rf base_p vss rppd w=0.5u l=40u b=0
xcc_n tank_n base_n cap_cmim w=6.8u l=6.8u
xcb_n base_n vss cap_cmim w=3.6u l=3.6u
xrb_n vdd_rf base_n vss rppd w=0.5u l=40u b=0

* emitter followers, 1.2 mA each
xq_p vdd_rf base_p emit_p vss npn13G2 Nx=2
xq_n vdd_rf base_n emit_n vss npn13G2 Nx=2
xt_p emit_p nbf vss vss sg13_lv_nmos w=1u l=0.2u m=58
xt_n emit_n nbf vss vss sg13_lv_nmos w=1u l=0.2u m=58

* reference sharpener
xi1 ref1 ref vdd vss sg13g2_inv_1
xi2 ref2 ref1 vdd vss sg13g2_inv_2
* track driver of devices, the kit's inv_8 with a half-size pMOS
* The full pMOS raised track fast enough to push hold 65 mV past vdd through xi4. The
* sampling edge is the falling one and keeps the full nMOS.
xi3_n track ref2 vss vss sg13_lv_nmos w=5.92u l=0.13u ng=8
xi3_p track ref2 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4
xi4 hold track vdd vss sg13g2_inv_4

* sampling switches with half-size dummies
xs_p emit_p track hold_p vss sg13_lv_nmos w=10u l=0.13u
xd_p hold_p hold hold_p vss sg13_lv_nmos w=5u l=0.13u
xch_p hold_p vss cap_cmim w=4.5u l=4.5u
xs_n emit_n track hold_n vss sg13_lv_nmos w=10u l=0.13u
xd_n hold_n hold hold_n vss sg13_lv_nmos w=5u l=0.13u
xch_n hold_n vss cap_cmim w=4.5u l=4.5u

* start delay: 150 uA into about 25 fF lets the pump settle first
xna delay_src ib vss vss sg13_lv_nmos w=1u l=0.2u m=6
xsa delay hold delay_on vss sg13_lv_nmos w=2u l=0.13u
xse delay_on sspd_en delay_src vss sg13_lv_nmos w=2u l=0.13u
xpa delay hold vdd vdd sg13_lv_pmos w=1u l=0.13u
* Half-size dummy on track: xsa's channel charge took delay 70 mV below ground as hold fell.
xda delay track delay vss sg13_lv_nmos w=1u l=0.13u
xca delay vss cap_cmim w=3.2u l=3.2u
xia started delay vdd vss sg13g2_inv_1
* x2: the end of the pulse kicks started_b through the NOR's inner devices, and an x1
* driver let it dip 60 mV below ground
xib started_b started vdd vss sg13g2_inv_2

* pulse width: 150 uA into about 70 fF, started by the delay
xnr ramp_src ib vss vss sg13_lv_nmos w=1u l=0.2u m=6
xsr ramp started ramp_src vss sg13_lv_nmos w=2u l=0.13u
xpr ramp hold vdd vdd sg13_lv_pmos w=1u l=0.13u
* 6.3u: ended on the outer pMOS and the x2 started_b driver lengthen the pulse, and the
* smaller ramp takes it back
xcr ramp vss cap_cmim w=6.3u l=6.3u
xir ended ramp vdd vss sg13g2_inv_1

* pulse NOR of devices, sized as the kit's nor2_2
* The kit cell leaves its stack node floating whenever the inner input is high, and an
* edge on the outer input then kicks that node past a rail. Here ended is the outer
* input, and xno_keep holds the stack node at vdd while started_b is high. The keeper
* takes its gate from started, because a load on ended moves the end of the pulse.
xno_n0 pulse ended vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xno_n1 pulse started_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xno_p0 pulse_stack ended vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xno_p1 pulse started_b pulse_stack vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
* 0.5u: holds the node through an edge without slowing started much
xno_keep pulse_stack started vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xip pulse_b pulse vdd vss sg13g2_inv_2

* Hold the delay ramp high while disabled, so the pump never opens on stale samples.
xpd delay sspd_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* wiring
xw1 base_p vss cparasitic c=3f
xw2 base_n vss cparasitic c=3f
xw3 emit_p vss cparasitic c=5f
xw4 emit_n vss cparasitic c=5f
xw5 hold_p vss cparasitic c=5f
xw6 hold_n vss cparasitic c=5f
xw7 track vss cparasitic c=5f
xw8 hold vss cparasitic c=5f
xw9 ramp vss cparasitic c=2f
xw14 ended vss cparasitic c=2f
xw15 delay vss cparasitic c=2f
xw16 started vss cparasitic c=2f
xw17 started_b vss cparasitic c=2f
xw10 pulse vss cparasitic c=5f
xw11 pulse_b vss cparasitic c=5f
* 5f: the reference's 30 ps edges pushed a 2f ref1 past vdd
xw12 ref1 vss cparasitic c=5f
xw13 ref2 vss cparasitic c=2f
.ends sspd
