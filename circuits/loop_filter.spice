* Loop filter
.subckt loop_filter vctrl vmid preset vdd vss

* series zero, 10 kOhm and 40 pF
xr1 vctrl nz vss rppd w=2u l=77u b=0
xc1 nz vss cap_cmim w=163.3u l=163.3u

* ripple pole, 1.5 pF
xc2 vctrl vss cap_cmim w=31.6u l=31.6u

* preset gate to vmid
xi1 presetb preset vdd vss sg13g2_inv_1
xn1 vctrl preset vmid vss sg13_lv_nmos w=2u l=0.13u
xp1 vctrl presetb vmid vdd sg13_lv_pmos w=4u l=0.13u

* wiring
xw1 vctrl vss cparasitic c=20f
xw2 nz vss cparasitic c=30f
xw3 presetb vss cparasitic c=2f
.ends loop_filter
