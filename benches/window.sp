* Window comparator testbench
.include ../circuits/window_comp.spice
.include ../circuits/loop_filter.spice

* supplies and bias
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ib bias_supply ib 50u
rhalf_top bias_supply half 100k
rhalf_bottom half 0 100k

* thresholds from the bias ladder, about 20 kOhm each
vlo lo_source 0 0.35
rlo lo_source vlo 20k
clo vlo 0 1p
vhi hi_source 0 0.85
rhi hi_source vhi 20k
chi vhi 0 1p

* control node: slow triangle through 10 kOhm onto the loop filter
vramp ramp 0 pwl(0 0.2 2u 0.2 42u 1.0 44u 1.0 84u 0.2)
rramp ramp vctrl 10k
vmid vmid 0 0.6
vpreset preset 0 0
xfilter vctrl vmid preset vdd 0 loop_filter
vsense vctrl vctrl_in 0
xc_vctrl vctrl_in 0 cparasitic c=10f

* comparator and its logic loads
xdut vctrl_in vlo vhi drift_lo drift_hi vdd 0 ib window_comp
xlo_load lo_sampled drift_lo vdd 0 sg13g2_inv_1
xhi_load hi_sampled drift_hi vdd 0 sg13g2_inv_1
xc_lo drift_lo 0 cparasitic c=10f
xc_hi drift_hi 0 cparasitic c=10f

.tran 1n 84u 0 10n

.control
set num_threads=1
option method=trap
run

* switching points on the way up, then down
meas tran lo_fall_v find v(vctrl_in) when v(drift_lo)=v(half) fall=1
meas tran hi_rise_v find v(vctrl_in) when v(drift_hi)=v(half) rise=1
meas tran hi_fall_v find v(vctrl_in) when v(drift_hi)=v(half) fall=1
meas tran lo_rise_v find v(vctrl_in) when v(drift_lo)=v(half) rise=1
echo "lo_fall_v = $&lo_fall_v"
echo "lo_rise_v = $&lo_rise_v"
echo "hi_rise_v = $&hi_rise_v"
echo "hi_fall_v = $&hi_fall_v"

* hysteresis and centre against the thresholds
let lo_hysteresis_mv = 1e3 * (lo_fall_v - lo_rise_v)
let hi_hysteresis_mv = 1e3 * (hi_rise_v - hi_fall_v)
let lo_offset_mv = 1e3 * ((lo_fall_v + lo_rise_v) / 2 - 0.35)
let hi_offset_mv = 1e3 * ((hi_rise_v + hi_fall_v) / 2 - 0.85)
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
echo "lo_offset_mv = $&lo_offset_mv"
echo "hi_offset_mv = $&hi_offset_mv"

* levels inside the window and outside it
meas tran lo_in_window find v(drift_lo) at=22u
meas tran hi_in_window find v(drift_hi) at=22u
meas tran lo_below find v(drift_lo) at=2u
meas tran hi_above find v(drift_hi) at=43u
meas tran vdd_level avg v(vdd) from=0 to=84u
let flags_in_window = (lo_in_window gt vdd_level / 2) + (hi_in_window gt vdd_level / 2)
let lo_flag_below = lo_below gt vdd_level / 2
let hi_flag_above = hi_above gt vdd_level / 2
echo "flags_in_window = $&flags_in_window"
echo "lo_flag_below = $&lo_flag_below"
echo "hi_flag_above = $&hi_flag_above"

* load on the control node
meas tran input_avg avg i(vsense) from=2u to=84u
meas tran input_max max i(vsense) from=2u to=84u
meas tran input_min min i(vsense) from=2u to=84u
let input_avg_na = abs(input_avg) * 1e9
let input_peak_na = abs(input_max) * 1e9
if abs(input_min) gt abs(input_max)
  let input_peak_na = abs(input_min) * 1e9
end
echo "input_avg_na = $&input_avg_na"
echo "input_peak_na = $&input_peak_na"

* supply current
meas tran idd avg i(vdd) from=2u to=84u
let idd_ua = abs(idd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
