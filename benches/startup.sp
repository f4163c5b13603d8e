* Supply start-up from bias_en

.include ../circuits/bias.spice
.include ../circuits/ldo.spice

* supplies already up
v33 vdd33 0 {vdd33}
vcore vdd 0 {vdd}

* bias_en rises at 0 with a 30 ps edge, filt_short held high, both through 50 Ohm
ven ensrc 0 pwl(0 0 30p {vdd})
ren ensrc bias_en 50
vfs fssrc 0 {vdd}
rfs fssrc filt_short 50

* supply blocks
xbias vdd33 vdd 0 bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias
xldo vdd33 vdd 0 en33 vbg ib_ldo vdd_rf rf_good ldo

* rail load of 32 mA at 1.2 V, about the 28.0, 24.5 and 31.9 mA that the blocks draw at
* typical, slow and fast (bench ldo)
* A resistor stands in for the CML tails here, because running the 8 GHz
* blocks through 3 us of start-up would take hours.
xrl vdd_rf 0 0 rppd w=20u l=2.88u b=0

* bias outputs into their consumers' diodes
xn1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u m=5
xn2 ib_sspd ib_sspd 0 0 sg13_lv_nmos w=2u l=1u m=5
xn3 ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u m=5
xn4 ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u m=5
xn5 ib_div1 ib_div1 0 0 sg13_lv_nmos w=2u l=1u m=5
xn6 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u m=5
xn7 ib_div3 ib_div3 0 0 sg13_lv_nmos w=2u l=1u m=5
xn8 ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
xn9 ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5
xn10 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u m=5

* vmid preset load, the loop filter's 40 pF
xcm vmid 0 cap_cmim w=163u l=163u

.option method=trap

.control
set num_threads=1
tran 1n 4u 0 2n
* A failed meas leaves its vector as it was, so a missing rf_good edge gives a negative time.
let t_good = -1
meas tran t_en when v(bias_en)=0.6 rise=1
meas tran t_good when v(rf_good)=0.6 rise=1
meas tran vdd_rf_at_good_v find v(vdd_rf) when v(rf_good)=0.6 rise=1
meas tran vdd_rf_final_v find v(vdd_rf) at=4u
meas tran vbg_final_v find v(vbg) at=4u
meas tran vmid_final_v find v(vmid) at=4u
let rf_good_us = (t_good - t_en)*1e6
print rf_good_us
.endc
.end
