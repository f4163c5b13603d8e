* Helper loop testbench
.include ../circuits/pfd.spice
.include ../circuits/fll_pump.spice
.include ../circuits/loop_filter.spice

* Add a 1 TOhm shunt on every node because the operating point fails to
* converge at slow devices and -40 C without it.
.options rshunt=1e12

* one detector, pump and filter
.subckt channel ref_source div_source enable_source clear_source pump_out vctrl busy vmid preset vdd vss ib
rref ref_source ref 50
rdiv div_source div 50
ren enable_source fll_en 50
rclr clear_source fll_clr 50
xc_ref ref vss cparasitic c=5f
xc_div div vss cparasitic c=5f
xc_en fll_en vss cparasitic c=5f
xc_clr fll_clr vss cparasitic c=5f
xpfd ref div up dn vdd vss pfd
xpump up dn fll_en fll_clr pump_out busy vdd vss ib fll_pump
xfilter vctrl vmid preset vdd vss loop_filter
xc_vctrl vctrl vss cparasitic c=20f
xbusy_load busy_sampled busy vdd vss sg13g2_inv_1
xc_busy busy vss cparasitic c=5f
.ends channel

* supplies and shared controls
vdd vdd 0 {vdd}
vmid vmid_source 0 0.6
rmid vmid_source vmid 20k
cmid vmid 0 2p
vpreset preset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
rpreset preset_source preset 50
vhold hold_source 0 {vdd}
rhold hold_source preset_hold 50
vmid_off vmid_off_source 0 0.6
rmid_off vmid_off_source vmid_off 20k
cmid_off vmid_off 0 2p
ven_on en_on 0 {vdd}
ven_off en_off 0 0
vclr_start clr_start 0 pwl(0 0 0.5n 0 0.53n {vdd} 1.5n {vdd} 1.53n 0)

* 250 MHz reference, edges at 2 ns + 4k ns
vref ref 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)

* divider edges, offset positive when the reference leads
vdiv_m500 div_m500 0 pulse(0 {vdd} 1.5n 30p 30p 1.97n 4n)
vdiv_m300 div_m300 0 pulse(0 {vdd} 1.7n 30p 30p 1.97n 4n)
vdiv_m200 div_m200 0 pulse(0 {vdd} 1.8n 30p 30p 1.97n 4n)
vdiv_m100 div_m100 0 pulse(0 {vdd} 1.9n 30p 30p 1.97n 4n)
vdiv_0 div_0 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
vdiv_p100 div_p100 0 pulse(0 {vdd} 2.1n 30p 30p 1.97n 4n)
vdiv_p200 div_p200 0 pulse(0 {vdd} 2.2n 30p 30p 1.97n 4n)
vdiv_p300 div_p300 0 pulse(0 {vdd} 2.3n 30p 30p 1.97n 4n)
vdiv_p500 div_p500 0 pulse(0 {vdd} 2.5n 30p 30p 1.97n 4n)

* flag channel: reference leads by 300 ps for three cycles, then none
vdiv_flag div_flag 0 pwl(0 0 2.285n 0 2.315n {vdd} 4.285n {vdd} 4.315n 0
+ 6.285n 0 6.315n {vdd} 8.285n {vdd} 8.315n 0
+ 10.285n 0 10.315n {vdd} 12.285n {vdd} 12.315n 0
+ 13.985n 0 14.015n {vdd} 15.985n {vdd} 16.015n 0
+ 17.985n 0 18.015n {vdd} 19.985n {vdd} 20.015n 0
+ 21.985n 0 22.015n {vdd} 23.985n {vdd} 24.015n 0
+ 25.985n 0 26.015n {vdd} 27.985n {vdd} 28.015n 0)

* flag clears: start-up, one 16 ns clk_reg cycle across a pulse, and after the pulses stop
vclr_flag clr_flag 0 pwl(0 0 0.5n 0 0.53n {vdd} 1.5n {vdd} 1.53n 0
+ 8n 0 8.03n {vdd} 24n {vdd} 24.03n 0
+ 25n 0 25.03n {vdd} 26n {vdd} 26.03n 0)

* channels
xm500 ref div_m500 en_on clr_start out_m500 vctrl_m500 busy_m500 vmid preset vdd 0 ib_m500 channel
xm300 ref div_m300 en_on clr_start out_m300 vctrl_m300 busy_m300 vmid preset vdd 0 ib_m300 channel
xm200 ref div_m200 en_on clr_start out_m200 vctrl_m200 busy_m200 vmid preset vdd 0 ib_m200 channel
xm100 ref div_m100 en_on clr_start out_m100 vctrl_m100 busy_m100 vmid preset vdd 0 ib_m100 channel
x0 ref div_0 en_on clr_start out_0 vctrl_0 busy_0 vmid preset vdd 0 ib_0 channel
xp100 ref div_p100 en_on clr_start out_p100 vctrl_p100 busy_p100 vmid preset vdd 0 ib_p100 channel
xp200 ref div_p200 en_on clr_start out_p200 vctrl_p200 busy_p200 vmid preset vdd 0 ib_p200 channel
xp300 ref div_p300 en_on clr_start out_p300 vctrl_p300 busy_p300 vmid preset vdd 0 ib_p300 channel
xp500 ref div_p500 en_on clr_start out_p500 vctrl_p500 busy_p500 vmid preset vdd 0 ib_p500 channel
* The disabled channel keeps its filter preset to a vmid of its own, so the probe does
* not read the current of the pump's drain capacitance while vctrl settles.
xoff ref div_p500 en_off clr_start out_off vctrl_off busy_off vmid_off preset_hold vdd 0 ib_off channel
xflag ref div_flag en_on clr_flag out_flag vctrl_flag busy_flag vmid preset vdd 0 ib_flag channel

* pump current probes
vq_m500 out_m500 vctrl_m500 0
vq_m300 out_m300 vctrl_m300 0
vq_m200 out_m200 vctrl_m200 0
vq_m100 out_m100 vctrl_m100 0
vq_0 out_0 vctrl_0 0
vq_p100 out_p100 vctrl_p100 0
vq_p200 out_p200 vctrl_p200 0
vq_p300 out_p300 vctrl_p300 0
vq_p500 out_p500 vctrl_p500 0
vq_off out_off vctrl_off 0
vq_flag out_flag vctrl_flag 0

* 50 uA bias currents
ib_m500 vdd ib_m500 50u
ib_m300 vdd ib_m300 50u
ib_m200 vdd ib_m200 50u
ib_m100 vdd ib_m100 50u
ib_0 vdd ib_0 50u
ib_p100 vdd ib_p100 50u
ib_p200 vdd ib_p200 50u
ib_p300 vdd ib_p300 50u
ib_p500 vdd ib_p500 50u
ib_off vdd ib_off 50u
ib_flag vdd ib_flag 50u

.save vq_m500#branch vq_m300#branch vq_m200#branch vq_m100#branch vq_0#branch vq_p100#branch vq_p200#branch vq_p300#branch vq_p500#branch
.save vq_off#branch v(busy_flag) v(busy_0) v(vdd) v(vctrl_p300) v(vctrl_off)
.tran 1p 28n 0 5p

.control
set num_threads=1
option method=trap
run

* charge per reference cycle, four cycles
let cycles = 4
meas tran q_m500 integ i(vq_m500) from=8n to=24n
let charge_m500_fc = q_m500 / cycles * 1e15
echo "charge_m500_fc = $&charge_m500_fc"
meas tran q_m300 integ i(vq_m300) from=8n to=24n
let charge_m300_fc = q_m300 / cycles * 1e15
echo "charge_m300_fc = $&charge_m300_fc"
meas tran q_m200 integ i(vq_m200) from=8n to=24n
let charge_m200_fc = q_m200 / cycles * 1e15
echo "charge_m200_fc = $&charge_m200_fc"
meas tran q_m100 integ i(vq_m100) from=8n to=24n
let charge_m100_fc = q_m100 / cycles * 1e15
echo "charge_m100_fc = $&charge_m100_fc"
meas tran q_0 integ i(vq_0) from=8n to=24n
let charge_0_fc = q_0 / cycles * 1e15
echo "charge_0_fc = $&charge_0_fc"
meas tran q_p100 integ i(vq_p100) from=8n to=24n
let charge_p100_fc = q_p100 / cycles * 1e15
echo "charge_p100_fc = $&charge_p100_fc"
meas tran q_p200 integ i(vq_p200) from=8n to=24n
let charge_p200_fc = q_p200 / cycles * 1e15
echo "charge_p200_fc = $&charge_p200_fc"
meas tran q_p300 integ i(vq_p300) from=8n to=24n
let charge_p300_fc = q_p300 / cycles * 1e15
echo "charge_p300_fc = $&charge_p300_fc"
meas tran q_p500 integ i(vq_p500) from=8n to=24n
let charge_p500_fc = q_p500 / cycles * 1e15
echo "charge_p500_fc = $&charge_p500_fc"

* pump current from the slope between 300 and 500 ps
let up_ua = (charge_p500_fc - charge_p300_fc) / 200e-3
let dn_ua = (charge_m300_fc - charge_m500_fc) / 200e-3
let ipump_ua = (up_ua + dn_ua) / 2
let mismatch_pct = 100 * (up_ua - dn_ua) / ipump_ua
echo "ipump_up_ua = $&up_ua"
echo "ipump_dn_ua = $&dn_ua"
echo "ipump_ua = $&ipump_ua"
echo "ipump_mismatch_pct = $&mismatch_pct"

* dead zone where the 300 to 500 ps line reaches zero charge
let deadzone_up_ps = 300 - 1e3 * charge_p300_fc / up_ua
let deadzone_dn_ps = 300 + 1e3 * charge_m300_fc / dn_ua
let deadzone_ps = deadzone_up_ps
if deadzone_dn_ps lt deadzone_up_ps
  let deadzone_ps = deadzone_dn_ps
end
echo "deadzone_up_ps = $&deadzone_up_ps"
echo "deadzone_dn_ps = $&deadzone_dn_ps"
echo "deadzone_ps = $&deadzone_ps"

* largest charge inside the dead zone
let quiet = abs(charge_0_fc)
if abs(charge_p100_fc) gt quiet
  let quiet = abs(charge_p100_fc)
end
if abs(charge_m100_fc) gt quiet
  let quiet = abs(charge_m100_fc)
end
echo "quiet_max_fc = $&quiet"

* charge at 300 ps, each sign
echo "charge_300_fc = $&charge_p300_fc"
echo "charge_m300_fc = $&charge_m300_fc"

* disabled pump at 500 ps
meas tran q_off integ i(vq_off) from=8n to=24n
let leak_na = abs(q_off) / 16e-9 * 1e9
echo "leak_na = $&leak_na"

* flag
meas tran vdd_level avg v(vdd) from=0 to=28n
meas tran busy_reset find v(busy_flag) at=1.9n
meas tran busy_pulse find v(busy_flag) at=7.9n
meas tran busy_during find v(busy_flag) at=14n
meas tran busy_hold find v(busy_flag) at=24.9n
meas tran busy_clear find v(busy_flag) at=27.9n
let busy_after_reset = busy_reset gt vdd_level / 2
let busy_after_pulse = busy_pulse gt vdd_level / 2
let busy_set_during_clear = busy_during gt vdd_level / 2
let busy_held = busy_hold gt vdd_level / 2
let busy_after_clear = busy_clear gt vdd_level / 2
echo "busy_after_reset = $&busy_after_reset"
echo "busy_after_pulse = $&busy_after_pulse"
echo "busy_set_during_clear = $&busy_set_during_clear"
echo "busy_held = $&busy_held"
echo "busy_after_clear = $&busy_after_clear"
meas tran busy_quiet max v(busy_0) from=2n to=28n
let busy_at_zero_offset = busy_quiet gt vdd_level / 2
echo "busy_at_zero_offset = $&busy_at_zero_offset"
.endc
.end

