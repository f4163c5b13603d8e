* Capacitor bank overlap at 8 GHz
.include ../circuits/bank.spice

* feed the supplies
vdd vdd 0 dc {vdd}
vrf vdd_rf 0 dc 1.2

* start at code 0
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0

* set the control voltage
vctl vctrl 0 dc 0.6

* drive the tank balanced at 1.2 V
* The two sources hold the common mode still and their own currents give the
* admittance, so no DC feed sits across the bank and none has to be subtracted.
vtp tank_p 0 dc 1.2 ac 0.5
vtn tank_n 0 dc 1.2 ac 0.5 180

xdut tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf 0 bank

.control
set num_threads=1

* read the logic-high level
op
let high = v(vdd)
set high = "$&high"
destroy
setplot const

let codes = 16
let points = 11
let c_low = vector(16) * 0
let c_high = vector(16) * 0

* sweep every code over the control window
let code = 0
while code lt codes
  * set the bits
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter @vb0[dc] = bit0 * $high
  alter @vb1[dc] = bit1 * $high
  alter @vb2[dc] = bit2 * $high
  alter @vb3[dc] = bit3 * $high

  * step vctrl from 0.35 to 0.85 V
  let point = 0
  while point lt points
    alter @vctl[dc] = 0.35 + 0.5 * point / (points - 1)
    ac lin 1 8g 8g

    * take C from the differential admittance
    * The value leaves as a variable because destroy drops the plot, which keeps
    * 176 runs from piling up in memory.
    let y = (i(vtn) - i(vtp)) / 2 / (v(tank_p) - v(tank_n))
    let c_ff = real(1e15 * imag(y) / (2 * pi * real(frequency)))
    set c_ff = "$&c_ff"
    destroy
    setplot const

    * keep the range
    if point eq 0
      let c_low[code] = $c_ff
      let c_high[code] = $c_ff
    end
    if $c_ff lt c_low[code]
      let c_low[code] = $c_ff
    end
    if $c_ff gt c_high[code]
      let c_high[code] = $c_ff
    end
    let point = point + 1
  end

  * report the code's range
  let low_ff = c_low[code]
  let high_ff = c_high[code]
  echo "code $&code: $&low_ff to $&high_ff fF"
  let code = code + 1
end

* compare neighbouring codes
let overlap_pct = 1e9
let worst_pair = 0
let pair = 0
while pair lt codes - 1
  let top = c_high[pair]
  if c_high[pair + 1] lt top
    let top = c_high[pair + 1]
  end
  let bottom = c_low[pair]
  if c_low[pair + 1] gt bottom
    let bottom = c_low[pair + 1]
  end
  let span = c_high[pair] - c_low[pair]
  if c_high[pair + 1] - c_low[pair + 1] lt span
    let span = c_high[pair + 1] - c_low[pair + 1]
  end
  let share = 100 * (top - bottom) / span
  echo "pair $&pair: $&share %"
  if share lt overlap_pct
    let overlap_pct = share
    let worst_pair = pair
  end
  let pair = pair + 1
end

* report the figures
let c_min_ff = vecmin(c_low)
let c_max_ff = vecmax(c_high)
echo "overlap_pct = $&overlap_pct"
echo "worst_pair = $&worst_pair"
echo "c_min_ff = $&c_min_ff"
echo "c_max_ff = $&c_max_ff"
.endc
.end
