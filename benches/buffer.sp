* CML buffer into 150 fF a side
.include ../circuits/cml_buffer.spice

* supplies and bias
vrf vdd_rf 0 {vdd}
vcore vdd 0 {vdd}
ibias vdd ib dc 50u

* tank-like drive through 100 Ohm a side
* The open-circuit amplitude is 0.265 V, so the pins see about 0.24 V against
* the tank's least swing of 0.25 V once the buffer's input loads the source.
vsp sp 0 dc {vdd} ac 0.5 sin({vdd} 0.265 8g 0 0 0)
vsn sn 0 dc {vdd} ac 0.5 180 sin({vdd} 0.265 8g 0 0 180)
rsp sp gp 100
rsn sn gn 100
vmp gp inp 0
vmn gn inn 0

xdut inp inn outp outn vdd_rf 0 ib cml_buffer

* clock-tree driver input
xcp outp 0 cap_cmim w=10u l=9.9u
xcn outn 0 cap_cmim w=10u l=9.9u

.option method=trap

.control
set num_threads=1

* measure input capacitance at the bias point
ac lin 1 8g 8g
let cin = imag(i(vmp)/v(inp))/(2*pi*frequency)
let cin_ff = real(cin)*1e15
print cin_ff

* run 24 cycles, measure the last 8
tran 0.5p 3n 0 2.5p
let diff = v(outp) - v(outn)
let din = v(inp) - v(inn)
meas tran vmax max diff from=2n to=3n
meas tran vmin min diff from=2n to=3n
meas tran inmax max din from=2n to=3n
meas tran inmin min din from=2n to=3n
meas tran irf avg i(vrf) from=2n to=3n
let swing_vpk = (vmax - vmin)/2
let vin_vpk = (inmax - inmin)/4
let itail_ma = -irf*1e3
print swing_vpk vin_vpk itail_ma
.endc
.end
