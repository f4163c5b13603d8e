* Helper charge pump with dead zone
.subckt fll_pump up dn fll_en fll_clr vctrl fll_busy vdd vss ib

* bias mirrors
xbias_n ib ib vss vss sg13_lv_nmos w=2u l=0.5u
xfeed_p bias_p ib vss vss sg13_lv_nmos w=2u l=0.5u
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=0.5u
xc_bias_p bias_p vss cparasitic c=5f
xc_bias_n ib vss cparasitic c=5f

* enable
xen_inv fll_en_b fll_en vdd vss sg13g2_inv_1

* pump gate bias, tied to the rails when disabled
* Both pump sources are cut at the gate as well as switched, so with fll_en low every
* path from vdd or vss to vctrl holds two off devices in series.
xpass_pn pump_p fll_en bias_p vss sg13_lv_nmos w=1u l=0.13u
xpass_pp pump_p fll_en_b bias_p vdd sg13_lv_pmos w=1u l=0.13u
xoff_p pump_p fll_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdecap_p pump_p vdd cap_cmim w=10u l=10u
xpass_nn pump_n fll_en ib vss sg13_lv_nmos w=1u l=0.13u
xpass_np pump_n fll_en_b ib vdd sg13_lv_pmos w=1u l=0.13u
xoff_n pump_n fll_en_b vss vss sg13_lv_nmos w=1u l=0.13u
xdecap_n pump_n vss cap_cmim w=10u l=10u

* net phase error only
* The PFD pulses both outputs for its reset width even at zero error, so only the
* part of up without dn (and dn without up) is timed against the dead zone.
xup_inv up_b up vdd vss sg13g2_inv_1
xdn_inv dn_b dn vdd vss sg13g2_inv_1
* lead NAND of devices, sized as the kit's nand2_2
* With up low the kit cell's stack node floats at ground, and dn_b falling kicks it
* 0.23 V below ground. xlead_keep holds the node at ground while up is low.
xlead_n0 lead_stack dn_b vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2
xlead_n1 lead_b up lead_stack vss sg13_lv_nmos w=1.44u l=0.13u ng=2
xlead_p0 lead_b dn_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlead_p1 lead_b up vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlead_keep lead_stack up_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* lag NAND of devices, built as the lead NAND with dn inside and held while dn is low
xlag_n0 lag_stack up_b vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2
xlag_n1 lag_b dn lag_stack vss sg13_lv_nmos w=1.44u l=0.13u ng=2
xlag_p0 lag_b up_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlag_p1 lag_b dn vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlag_keep lag_stack dn_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* dead zone ramps, sized for about 150 ps of net error at typ
* The ramp sources run all the time into the reset devices, because a source switched
* on with each pulse has to charge its own gate and source first and starts late. The
* lag source is wider because its pump switch sits one inverter further down.
xlead_source lead_ramp bias_p vdd vdd sg13_lv_pmos w=4.2u l=0.13u
xlead_reset lead_ramp lead_b vss vss sg13_lv_nmos w=2u l=0.13u
xlead_cap lead_ramp vss cap_cmim w=1u l=1u
xlag_source lag_ramp bias_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xlag_reset lag_ramp lag_b vss vss sg13_lv_nmos w=2u l=0.13u
xlag_cap lag_ramp vss cap_cmim w=1u l=1u

* pass what outlasts the ramp
xlead_sense lead_late_b lead_ramp vdd vss sg13g2_inv_1
xlag_sense lag_late_b lag_ramp vdd vss sg13g2_inv_1
* lag gate NOR of devices, sized as the kit's nor2_2
* At the end of a passed dn pulse lag_b rises first and cuts off the stack node, and the
* rising lag_late_b then kicks it 0.25 V past vdd. The keepers hold the node at vdd while
* dn is low or up is high, which is exactly when lag_b is high.
xlag_gate_n0 pass_dn lag_late_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xlag_gate_n1 pass_dn lag_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xlag_gate_p0 lag_gate_stack lag_late_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlag_gate_p1 pass_dn lag_b lag_gate_stack vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlag_gate_keep_dn lag_gate_stack dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* 0.8u: it holds the node through the kick, where 0.3u let it reach 1.33 V at fast
xlag_gate_keep_up lag_gate_stack up_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* lead gate NOR of devices, built as the lag gate with up and dn swapped
xlead_gate_n0 pass_up lead_late_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xlead_gate_n1 pass_up lead_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xlead_gate_p0 lead_gate_stack lead_late_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlead_gate_p1 pass_up lead_b lead_gate_stack vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xlead_gate_keep_up lead_gate_stack up vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlead_gate_keep_dn lead_gate_stack dn_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* switch drive
xup_drive up_switch_b pass_up fll_en vdd vss sg13g2_nand2_2
xdn_drive dn_switch_b pass_dn fll_en vdd vss sg13g2_nand2_2
xdn_drive_inv dn_switch dn_switch_b vdd vss sg13g2_inv_2

* 200 uA pump, 1:4 copies of the bias devices, switched at the drain
* The switches sit next to vctrl because a source-switched copy keeps discharging its
* gate and source capacitance into vctrl after the switch opens, about 20 fC a pulse.
xup_source up_drain pump_p vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xup_switch vctrl up_switch_b up_drain vdd sg13_lv_pmos w=4u l=0.13u
xdn_switch vctrl dn_switch dn_drain vss sg13_lv_nmos w=2u l=0.13u
xdn_source dn_drain pump_n vss vss sg13_lv_nmos w=2u l=0.5u m=4

* busy timers
* Each timer is a small copy of a pump side, switched with the pump's own switch, that
* discharges its capacitor for as long as the pump is on. It holds until both detector
* outputs are low again, so the flag sees the pump's on-time and not how short a pulse
* the latch accepts. The flag sets 17 to 34 ps after charge starts (bench helper).
* idle NOR of devices, sized as the kit's nor2_1
* The kit cell's stack node floats at vdd while its inner input is high, and a rising
* edge on the outer input kicks it past vdd. xidle_keep holds the node at vdd for as long
* as up is high. Its gate sits on up_b rather than dn_b, because a load on dn_b brings
* the up dead zone earlier at slow and eats into the up busy threshold's margin.
xidle_n0 idle dn vss vss sg13_lv_nmos w=0.74u l=0.13u
xidle_n1 idle up vss vss sg13_lv_nmos w=0.74u l=0.13u
xidle_p0 idle_stack dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xidle_p1 idle up idle_stack vdd sg13_lv_pmos w=1.12u l=0.13u
* 0.5u: strong enough to hold the node through an edge, small against up_b's load
xidle_keep idle_stack up_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xidle_inv idle_b idle vdd vss sg13g2_inv_1
xup_timer_go up_timer_on up_switch_b vdd vss sg13g2_inv_1
* 9u source: the up timer starts one inverter after the up switch, so it runs faster.
* The slow corner's up threshold no longer moves with it (37 ps from 6.5u on).
xup_timer_source up_timer_drain pump_n vss vss sg13_lv_nmos w=9u l=0.5u
xup_timer_switch up_timer up_timer_on up_timer_drain vss sg13_lv_nmos w=1u l=0.13u
* 0.4u: a wider reset device kicks the timer 0.1 V past vdd as it turns off
xup_timer_reset up_timer idle_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xup_timer_cap up_timer vss cap_cmim w=1u l=1u
xup_timer_sense up_late up_timer vdd vss sg13g2_inv_1
* 3.2u source: about 22 ps at every corner
xdn_timer_source dn_timer_drain pump_n vss vss sg13_lv_nmos w=3.2u l=0.5u
xdn_timer_switch dn_timer dn_switch dn_timer_drain vss sg13_lv_nmos w=1u l=0.13u
xdn_timer_reset dn_timer idle_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xdn_timer_cap dn_timer vss cap_cmim w=1u l=1u
xdn_timer_sense dn_late dn_timer vdd vss sg13g2_inv_1

* busy flag
* The rising edge of fll_clr clears fll_busy with a pulse of about 130 ps, and the high
* level that follows does not clear. A timer past its threshold sets the flag until the
* detector is idle again, 0.3 to 0.7 ns after the pulse, and set wins over clear in that
* time. The flag is unknown until the first rising edge of fll_clr.
xclr_delay clr_late fll_clr vdd vss sg13g2_dlygate4sd1_1
xclr_inv clr_late_b clr_late vdd vss sg13g2_inv_1
xclr_edge clear_b fll_clr clr_late_b vdd vss sg13g2_nand2_1
* set NOR of devices, nMOS of the kit's nor2_1 and pMOS of its nor2_2 sizes
* With both timers low at the operating point, the kit cell's stack node rests near
* ground, and both inputs falling together at the first reset pull it below ground.
* xset_keep holds the node at vdd while dn_late is high.
xdn_late_inv dn_late_b dn_late vdd vss sg13g2_inv_1
xset_n0 set_b up_late vss vss sg13_lv_nmos w=0.74u l=0.13u
xset_n1 set_b dn_late vss vss sg13_lv_nmos w=0.74u l=0.13u
* 2.24u: with the 0.4u timer resets set_b releases late, and the wider pull-up lets a
* clear just after the detector goes idle still win at slow
xset_p0 set_stack up_late vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xset_p1 set_b dn_late set_stack vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
* 0.5u keeper, as on the idle NOR
xset_keep set_stack dn_late_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlatch_q busy set_b hold vdd vss sg13g2_nand2_1
xlatch_hold hold busy clear_b vdd vss sg13g2_nand2_1
xbusy_out fll_busy busy vdd vss sg13g2_buf_1

* wire loads
xc_lead lead_b vss cparasitic c=1f
xc_lag lag_b vss cparasitic c=1f
xc_lead_ramp lead_ramp vss cparasitic c=1f
xc_lag_ramp lag_ramp vss cparasitic c=1f
xc_up_timer up_timer vss cparasitic c=1f
xc_dn_timer dn_timer vss cparasitic c=1f
xc_idle idle vss cparasitic c=2f
xc_idle_b idle_b vss cparasitic c=1f
xc_pass_up pass_up vss cparasitic c=2f
xc_pass_dn pass_dn vss cparasitic c=2f
xc_up_switch up_switch_b vss cparasitic c=2f
xc_dn_switch dn_switch vss cparasitic c=2f
xc_up_drain up_drain vss cparasitic c=2f
xc_dn_drain dn_drain vss cparasitic c=2f
xc_pump_p pump_p vss cparasitic c=3f
xc_pump_n pump_n vss cparasitic c=3f
xc_vctrl vctrl vss cparasitic c=5f
xc_busy busy vss cparasitic c=1f
* 3f: the keeper gate alone lets the falling dn_late kick dn_late_b below ground
xc_dn_late_b dn_late_b vss cparasitic c=3f
.ends fll_pump
