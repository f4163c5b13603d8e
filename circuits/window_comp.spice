* Control voltage window comparator
.subckt window_comp vctrl vlo vhi drift_lo drift_hi vdd vss ib

* bias, 10 uA units from the 50 uA input
xbias_n ib ib vss vss sg13_lv_nmos w=2u l=1u m=5
xfeed_p bias_p ib vss vss sg13_lv_nmos w=2u l=1u
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=4u l=1u

* low comparator, PMOS pair for inputs near 0.35 V
xlo_tail lo_tail bias_p vdd vdd sg13_lv_pmos w=4u l=1u
xlo_in lo_a vctrl lo_tail vdd sg13_lv_pmos w=4u l=0.5u
xlo_ref lo_b vlo lo_tail vdd sg13_lv_pmos w=4u l=0.5u
xlo_load_a lo_a lo_a vss vss sg13_lv_nmos w=1u l=0.5u
xlo_load_b lo_b lo_b vss vss sg13_lv_nmos w=1u l=0.5u
xlo_cross_a lo_a lo_b vss vss sg13_lv_nmos w=1.3u l=0.5u
xlo_cross_b lo_b lo_a vss vss sg13_lv_nmos w=1.3u l=0.5u

* low output stage, high while vctrl is below vlo
xlo_drive_a lo_m lo_a vss vss sg13_lv_nmos w=1u l=0.5u
xlo_drive_b lo_out lo_b vss vss sg13_lv_nmos w=1u l=0.5u
xlo_mirror_a lo_m lo_m vdd vdd sg13_lv_pmos w=2u l=0.5u
xlo_mirror_b lo_out lo_m vdd vdd sg13_lv_pmos w=2u l=0.5u
xlo_buf1 lo_out_b lo_out vdd vss sg13g2_inv_1
xlo_buf2 drift_lo lo_out_b vdd vss sg13g2_inv_1

* high comparator, NMOS pair for inputs near 0.85 V
xhi_tail hi_tail ib vss vss sg13_lv_nmos w=2u l=1u
xhi_in hi_a vctrl hi_tail vss sg13_lv_nmos w=2u l=0.5u
xhi_ref hi_b vhi hi_tail vss sg13_lv_nmos w=2u l=0.5u
xhi_load_a hi_a hi_a vdd vdd sg13_lv_pmos w=2u l=0.5u
xhi_load_b hi_b hi_b vdd vdd sg13_lv_pmos w=2u l=0.5u
xhi_cross_a hi_a hi_b vdd vdd sg13_lv_pmos w=2.95u l=0.5u
xhi_cross_b hi_b hi_a vdd vdd sg13_lv_pmos w=2.95u l=0.5u

* high output stage, high while vctrl is above vhi
xhi_drive_a hi_m hi_a vdd vdd sg13_lv_pmos w=2u l=0.5u
xhi_drive_b hi_out hi_b vdd vdd sg13_lv_pmos w=2u l=0.5u
xhi_mirror_a hi_m hi_m vss vss sg13_lv_nmos w=1u l=0.5u
xhi_mirror_b hi_out hi_m vss vss sg13_lv_nmos w=1u l=0.5u
xhi_buf1 drift_hi hi_out vdd vss sg13g2_inv_1

* wire loads
xc_vctrl vctrl vss cparasitic c=5f
xc_vlo vlo vss cparasitic c=3f
xc_vhi vhi vss cparasitic c=3f
xc_lo_out lo_out vss cparasitic c=1f
xc_hi_out hi_out vss cparasitic c=1f
xc_drift_lo drift_lo vss cparasitic c=2f
xc_drift_hi drift_hi vss cparasitic c=2f
.ends window_comp
