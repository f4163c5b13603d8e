* CML buffer into 150 fF a side, in both output modes (a design bench with no rows;
* bench output judges the buffer on the oscillator)
.include ../circuits/cml_buffer.spice
.include ../circuits/cml_div2.spice

* supplies and bias
vrf vdd_rf 0 {vdd}
vcore vdd 0 {vdd}
ibias8 vdd ib8 dc 50u
ibias4 vdd ib4 dc 50u
ibd8 vdd ibd8 dc 50u
ibd4 vdd ibd4 dc 50u

* tank-like drive through 100 Ohm a side
* The open-circuit amplitude is 0.265 V, so the pins see about 0.24 V against
* the tank's least swing of 0.25 V once the loads take their share.
vsp sp 0 dc {vdd} ac 0.5 sin({vdd} 0.265 8g 0 0 0)
vsn sn 0 dc {vdd} ac 0.5 180 sin({vdd} 0.265 8g 0 0 180)
rsp8 sp gp8 100
rsn8 sn gn8 100
rsp4 sp gp4 100
rsn4 sn gn4 100

* 8 GHz mode: out_div2 low; the first divider stage on the same drive feeds d4g
vm8 md8 0 dc 0
xdiv8 gp8 gn8 d8p d8n vdd_rf 0 ibd8 cml_div2 itail=3m
xd8 gp8 gn8 d8p d8n o8p o8n md8 vdd vdd_rf 0 ib8 cml_buffer

* 4 GHz mode: out_div2 high
vm4 md4 0 dc {vdd}
xdiv4 gp4 gn4 d4p d4n vdd_rf 0 ibd4 cml_div2 itail=3m
xd4 gp4 gn4 d4p d4n o4p o4n md4 vdd vdd_rf 0 ib4 cml_buffer

* the next divider stage's clock pairs on d4g, about 30 fF a side
xwd8p d8p 0 cparasitic c=30f
xwd8n d8n 0 cparasitic c=30f
xwd4p d4p 0 cparasitic c=30f
xwd4n d4n 0 cparasitic c=30f

* clock-tree driver input
xcp8 o8p 0 cap_cmim w=10u l=9.9u
xcn8 o8n 0 cap_cmim w=10u l=9.9u
xcp4 o4p 0 cap_cmim w=10u l=9.9u
xcn4 o4n 0 cap_cmim w=10u l=9.9u

.option method=trap

.control
set num_threads=1

* run 48 cycles of 8 GHz, measure the last 16 (8 cycles of 4 GHz; the duty cycle over
* the first 4 of them), after the divider's start
tran 0.5p 6n 0 2.5p
let diff8 = v(o8p) - v(o8n)
let diff4 = v(o4p) - v(o4n)
let din = v(gp8) - v(gn8)
let dd4 = v(d4p) - v(d4n)
meas tran vmax8 max diff8 from=4n to=6n
meas tran vmin8 min diff8 from=4n to=6n
meas tran vmax4 max diff4 from=4n to=6n
meas tran vmin4 min diff4 from=4n to=6n
meas tran inmax max din from=4n to=6n
meas tran inmin min din from=4n to=6n
meas tran dmax max dd4 from=4n to=6n
meas tran dmin min dd4 from=4n to=6n
meas tran ta when diff4=0 rise=1 td=4n
meas tran tb1 when diff4=0 fall=1 td=ta
meas tran tb2 when diff4=0 fall=2 td=ta
meas tran tb3 when diff4=0 fall=3 td=ta
meas tran tb4 when diff4=0 fall=4 td=ta
meas tran tr2 when diff4=0 rise=2 td=4n
meas tran tr3 when diff4=0 rise=3 td=4n
meas tran tr4 when diff4=0 rise=4 td=4n
* sum of the four high times, less the first rise
let tb = tb1+tb2+tb3+tb4-tr2-tr3-tr4
meas tran tc when diff4=0 rise=5 td=4n
meas tran cm8 avg v(o8p) from=4n to=6n
meas tran cm4 avg v(o4p) from=4n to=6n
meas tran vtb min v(xd4.tailb) from=4n to=6n
meas tran vta min v(xd8.tail) from=4n to=6n
meas tran irf avg i(vrf) from=4n to=6n
let swing8_vpk = (vmax8 - vmin8)/2
let swing4_vpk = (vmax4 - vmin4)/2
let vin_vpk = (inmax - inmin)/4
let d4g_vpk = (dmax - dmin)/2
let duty4_pct = 100*(tb - ta)/(tc - ta)
let irf_ma = -irf*1e3
meas tran bpmax max v(xd4.bp) from=4n to=6n
meas tran bpmin min v(xd4.bp) from=4n to=6n
print swing8_vpk swing4_vpk vin_vpk d4g_vpk duty4_pct cm8 cm4 vtb vta bpmax bpmin irf_ma
.endc
.end
