* Capacitor bank and varactors
.subckt bank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss

* switch drive
* A high bit turns its switch off and lifts both switch nodes to vlift, half of
* vdd, through the bias resistors, which reverse-biases the junctions and removes
* the capacitance. An off switch node carries 0.69 of the tank swing, about
* 0.55 V at fast in band 15 with vctrl at vdd. Lifted to vdd it reached 1.72 V
* to the bulk, and lifted to 0.6 of vdd 1.31 V, so the lift is half of vdd.
xi0g g0 b0 vdd vss sg13g2_inv_1
xi0d d0 g0 vlift vss sg13g2_inv_1
xi1g g1 b1 vdd vss sg13g2_inv_1
xi1d d1 g1 vlift vss sg13g2_inv_1
xi2g g2 b2 vdd vss sg13g2_inv_1
xi2d d2 g2 vlift vss sg13g2_inv_1
xi3g g3 b3 vdd vss sg13g2_inv_1
xi3d d3 g3 vlift vss sg13g2_inv_1

* lift divider, six 10 um segments, about 45 uA at fast
xrl1 vdd vl1 vss rppd w=0.5u l=10u b=0
xrl2 vl1 vl2 vss rppd w=0.5u l=10u b=0
xrl3 vl2 vlift vss rppd w=0.5u l=10u b=0
xrl4 vlift vl3 vss rppd w=0.5u l=10u b=0
xrl5 vl3 vl4 vss rppd w=0.5u l=10u b=0
xrl6 vl4 vss vss rppd w=0.5u l=10u b=0

* bit 0, unit cell: 43 fF a side, 20 um switch (about 33 Ohm, Q 30 at 8 GHz)
* The unit is sized to restore the step per unit after extraction.
xc0p tank_p s0p cap_cmim w=5.3u l=5.3u
xc0n tank_n s0n cap_cmim w=5.3u l=5.3u
xm0 s0p g0 s0n vss sg13_lv_nmos w=20u l=0.13u ng=8
xr0p s0p d0 vss rppd w=0.5u l=20u b=0
xr0n s0n d0 vss rppd w=0.5u l=20u b=0

* bit 1, two units
xc1p tank_p s1p cap_cmim w=5.3u l=5.3u m=2
xc1n tank_n s1n cap_cmim w=5.3u l=5.3u m=2
xm1 s1p g1 s1n vss sg13_lv_nmos w=20u l=0.13u ng=8 m=2
xr1p s1p d1 vss rppd w=0.5u l=20u b=0
xr1n s1n d1 vss rppd w=0.5u l=20u b=0

* bit 2, four units
xc2p tank_p s2p cap_cmim w=5.3u l=5.3u m=4
xc2n tank_n s2n cap_cmim w=5.3u l=5.3u m=4
xm2 s2p g2 s2n vss sg13_lv_nmos w=20u l=0.13u ng=8 m=4
xr2p s2p d2 vss rppd w=0.5u l=20u b=0
xr2n s2n d2 vss rppd w=0.5u l=20u b=0

* bit 3, eight units
xc3p tank_p s3p cap_cmim w=5.3u l=5.3u m=8
xc3n tank_n s3n cap_cmim w=5.3u l=5.3u m=8
xm3 s3p g3 s3n vss sg13_lv_nmos w=20u l=0.13u ng=8 m=8
xr3p s3p d3 vss rppd w=0.5u l=20u b=0
xr3n s3n d3 vss rppd w=0.5u l=20u b=0

* fixed capacitance, 0.2 pF across the tank
* Sized to restore the bank's range after extraction, which adds the wiring's
* and bottom plates' fixed part. 0.24 pF served until the buffer's 4 GHz path
* (its idle twin pair and neutralising caps) added about 0.04 pF across the tank,
* which left the top band at 8.18 GHz at slow and 125 C against 8.2 GHz.
* Two halves, one each way, so that each tank node carries one bottom plate's
* substrate capacitance.
xcf1 tank_p tank_n cap_cmim w=8.1u l=8.1u
xcf2 tank_n tank_p cap_cmim w=8.1u l=8.1u

* varactor pairs, inversion mode
* A higher vctrl lowers the capacitance. The upper pair sits in an isolated
* p-well held at 0.45 V, which removes most of the body effect that would
* otherwise flatten its slope toward 0.85 V. The lower pair's gates sit at
* 0.85 V, so the two slopes overlap into one curve. Its local gain stays within
* 0.56 to 1.15 of mid-window over the corners, the low end at -40 C near
* vctrl 0.85 V. At 0.80 V the extracted bank's gain dipped to 0.7 of its ends
* at mid-window at slow and 125 C.
* Both pairs are a quarter wider than the schematic alone needs, because the
* extracted wiring on the gate nodes cuts their range by about a tenth.
xcap tank_p vga_p cap_cmim w=16u l=16u
xcan tank_n vga_n cap_cmim w=16u l=16u
xvap vsd vga_p vsd vbody sg13_lv_nmos w=24.4u l=0.3u ng=20 rfmode=1
xvan vsd vga_n vsd vbody sg13_lv_nmos w=24.4u l=0.3u ng=20 rfmode=1
xrgap vdd_rf vga_p vss rppd w=0.5u l=40u b=0
xrgan vdd_rf vga_n vss rppd w=0.5u l=40u b=0
* isolation box around the upper pair, as drawn
xiso vbody vdd_rf vss isolbox w=36.3u l=7u

xcbp tank_p vgb_p cap_cmim w=16u l=16u
xcbn tank_n vgb_n cap_cmim w=16u l=16u
xvbp vsd vgb_p vsd vss sg13_lv_nmos w=21.25u l=0.3u ng=17 rfmode=1
xvbn vsd vgb_n vsd vss sg13_lv_nmos w=21.25u l=0.3u ng=17 rfmode=1
xrgbp vgate vgb_p vss rppd w=0.5u l=40u b=0
xrgbn vgate vgb_n vss rppd w=0.5u l=40u b=0

* varactor feed, at least 10 kOhm at every corner
xrs vctrl vsd vss rppd w=0.5u l=30u b=0

* gate bias of the lower pair, 0.85 V, and the upper pair's well, 0.45 V
* The well is forward biased by at most 0.1 V inside the window, which adds
* less than 2 nA to the varactors' own leakage into vctrl (fast, 125 C, 0.35 V).
xrv1 vdd_rf vgate vss rppd w=0.5u l=17.7u b=0
xrv2 vgate vbody vss rppd w=0.5u l=20.2u b=0
xrv3 vbody vss vss rppd w=0.5u l=22.7u b=0
xcvg vgate vss cap_cmim w=10u l=10u
xcvb vbody vss cap_cmim w=10u l=10u

.ends bank
