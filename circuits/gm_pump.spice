* Transconductance pump
.subckt gm_pump inp inn pulse pulse_b vctrl trim0 trim1 trim2 vdd vss ib

* bias, 10 uA a unit
xnb ib ib vss vss sg13_lv_nmos w=2u l=1u m=5
xnp pbias ib vss vss sg13_lv_nmos w=2u l=1u m=2
xpb pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u m=2

* cascode gate biases, 10 uA each
* Each bias diode runs at the current density of its cascodes and sits on 10 uA
* times 20 kOhm, so the mirror devices below keep about 0.2 V across them at
* every corner. The cascodes keep the pump's zero-input current below 1.3 uA
* over the 0.35 to 0.85 V window, where it reached 5.6 uA without them.
xpcn vcn pbias vdd vdd sg13_lv_pmos w=4u l=1u
xncd vcn vcn rcn vss sg13_lv_nmos w=2u l=0.5u
xrcn rcn vss vss rppd w=0.5u l=38u b=0
xncp vcp ib vss vss sg13_lv_nmos w=2u l=1u
xpcd vcp vcp rcp vdd sg13_lv_pmos w=2u l=0.26u
xrcp vdd rcp vss rppd w=0.5u l=38u b=0

* tails, 20 uA each
xpt_p src_p pbias vdd vdd sg13_lv_pmos w=4u l=1u m=2
xpt_n src_n pbias vdd vdd sg13_lv_pmos w=4u l=1u m=2

* degenerated pair, 86 kOhm between the sources
* The narrow resistor keeps its end capacitance small, so the degeneration still
* holds during the 0.4 ns pulse instead of being bypassed by the source nodes.
xm_p drn_p inp src_p src_p sg13_lv_pmos w=4u l=0.3u
xm_n drn_n inn src_n src_n sg13_lv_pmos w=4u l=0.3u
xrd src_p src_n vss rppd w=0.5u l=165u b=0

* cascoded diode loads, 8 units with their own always-on switches
xlc_p drn_p vcn lc_p vss sg13_lv_nmos w=4u l=0.5u
xld_p lc_p drn_p ld_p vss sg13_lv_nmos w=0.5u l=0.26u m=8
xsl_p ld_p vdd vss vss sg13_lv_nmos w=1u l=0.13u m=8
xlc_n drn_n vcn lc_n vss sg13_lv_nmos w=4u l=0.5u
xld_n lc_n drn_n ld_n vss sg13_lv_nmos w=0.5u l=0.26u m=8
xsl_n ld_n vdd vss vss sg13_lv_nmos w=1u l=0.13u m=8

* sink segments from the inp side, 4 fixed plus 1, 2, 4 trimmed
xkc out vcn kc vss sg13_lv_nmos w=4u l=0.5u
xk4 kc drn_p k4 vss sg13_lv_nmos w=0.5u l=0.26u m=4
xsk4 k4 vdd vss vss sg13_lv_nmos w=1u l=0.13u m=4
xk0 kc drn_p k0 vss sg13_lv_nmos w=0.5u l=0.26u m=1
xsk0 k0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u m=1
xk1 kc drn_p k1 vss sg13_lv_nmos w=0.5u l=0.26u m=2
xsk1 k1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u m=2
xk2 kc drn_p k2 vss sg13_lv_nmos w=0.5u l=0.26u m=4
xsk2 k2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u m=4

* source segments from the inn side, the same segments into a PMOS mirror
* The mirror is kept small (3 um) because its gate node is the slowest pole of
* the pump, and the source path must settle within the pulse like the sink path.
xjc mir vcn jc vss sg13_lv_nmos w=4u l=0.5u
xj4 jc drn_n j4 vss sg13_lv_nmos w=0.5u l=0.26u m=4
xsj4 j4 vdd vss vss sg13_lv_nmos w=1u l=0.13u m=4
xj0 jc drn_n j0 vss sg13_lv_nmos w=0.5u l=0.26u m=1
xsj0 j0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u m=1
xj1 jc drn_n j1 vss sg13_lv_nmos w=0.5u l=0.26u m=2
xsj1 j1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u m=2
xj2 jc drn_n j2 vss sg13_lv_nmos w=0.5u l=0.26u m=4
xsj2 j2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u m=4
xpmc mir vcp pm vdd sg13_lv_pmos w=4u l=0.26u
xpm pm mir vdd vdd sg13_lv_pmos w=3u l=0.26u
xpo po mir vdd vdd sg13_lv_pmos w=3u l=0.26u
xpoc out vcp po vdd sg13_lv_pmos w=4u l=0.26u

* output steering
xgn_c out pulse vctrl vss sg13_lv_nmos w=0.5u l=0.13u
xgp_c out pulse_b vctrl vdd sg13_lv_pmos w=0.5u l=0.13u
xgn_d out pulse_b dump vss sg13_lv_nmos w=0.5u l=0.13u
xgp_d out pulse dump vdd sg13_lv_pmos w=0.5u l=0.13u

* dump buffer, NMOS and PMOS input halves in parallel
xbn_t bn_s ib vss vss sg13_lv_nmos w=2u l=1u
xbn_a bn_a vctrl bn_s vss sg13_lv_nmos w=2u l=0.26u
xbn_b dump dump bn_s vss sg13_lv_nmos w=2u l=0.26u
xbn_la bn_a bn_a vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn_lb dump bn_a vdd vdd sg13_lv_pmos w=2u l=0.26u
xbp_t bp_s pbias vdd vdd sg13_lv_pmos w=4u l=1u
xbp_a bp_a vctrl bp_s bp_s sg13_lv_pmos w=4u l=0.26u
xbp_b dump dump bp_s bp_s sg13_lv_pmos w=4u l=0.26u
xbp_la bp_a bp_a vss vss sg13_lv_nmos w=1u l=0.26u
xbp_lb dump bp_a vss vss sg13_lv_nmos w=1u l=0.26u

* wiring
xw1 out vss cparasitic c=3f
xw2 dump vss cparasitic c=5f
xw3 mir vss cparasitic c=3f
xw4 drn_p vss cparasitic c=3f
xw5 drn_n vss cparasitic c=3f
xw6 src_p vss cparasitic c=3f
xw7 src_n vss cparasitic c=3f
xw8 vcn vss cparasitic c=2f
xw9 vcp vss cparasitic c=2f
xw10 kc vss cparasitic c=2f
xw11 jc vss cparasitic c=2f
xw12 pm vss cparasitic c=2f
xw13 po vss cparasitic c=2f
.ends gm_pump
