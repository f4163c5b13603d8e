* Behavioural sub-sampling loop

* loop numbers
.param f0=8g kv=300meg v0=0.6 asamp=0.5 gm=24u gain=1
.param tref=4n tedge=30p tpulse=0.4n
* The first reference edge comes 25 ps ahead of the oscillator's 32nd rising
* crossing, so the run starts with the oscillator 25 ps late.
.param tfirst={tref - 25p}

* reference, 250 MHz
vref ref 0 pulse(0 1.2 {tfirst - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})

* oscillator as a phase integrator
* Only the excess phase is integrated, and the 8 GHz ramp is added in closed
* form, because a node holding 30000 rad would lose the phase error to reltol.
bphase 0 excess i = 2*pi*kv*(v(vctrl) - v0)
cphase excess 0 1
bosc osc 0 v = asamp*sin(2*pi*f0*time + v(excess))

* track and hold, tracking while the reference is low
shold osc hold 0 ref track
.model track sw vt=-0.6 vh=0 ron=50 roff=1e12
chold hold 0 20f

* pump gated for 0.4 ns after each edge
vgate gate 0 pulse(0 1 {tfirst + 20p} 20p 20p {tpulse - 20p} {tref})
bpump 0 vctrl i = -gain*gm*v(hold)*v(gate)

* loop filter
rzero vctrl zero 10k
cone zero 0 40p
ctwo vctrl 0 1.5p

.ic v(vctrl)={v0} v(zero)={v0} v(excess)=0
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(osc)

* run at typical, half and double the loop gain
* The long run finds the final phase error, because the filter's zero at
* 0.4 MHz leaves a tail that is still moving at 600 ns.
foreach scale 1 0.5 2
  alterparam gain=$scale
  reset
  echo "running gain $scale for 600 ns"
  tran 0.5p 600n 0 2.5p uic
  wrdata loop_gain_{$scale}.txt v(ref) v(osc)
  destroy

  echo "running gain $scale for 2.4 us"
  tran 5p 2.4u 0 2.5p uic
  linearize v(ref) v(osc)
  wrdata loop_long_gain_{$scale}.txt v(ref) v(osc)
  destroy
  destroy
end
.endc
.end
