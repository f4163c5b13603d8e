# Behavioural bring-up loop

`loop_behavioural.sp` closes the sub-sampling loop on behavioural stand-ins at the
plan's numbers. You can use it to check the loop's polarity, gain and settling before
any transistor block is in the loop, and to get the settling time to expect from the
transistor lock run. It is not a sign-off bench, and no signoff configuration runs it.

## Loop

| Stand-in | Model | Value |
|---|---|---|
| oscillator | phase integrator, output 0.5 sin(phase) | 8.0 GHz at `vctrl` 0.6 V, Kv 300 MHz/V |
| sampler | switch and 20 fF hold, tracks while `ref` is low, holds from its rising edge | 0.5 V/rad |
| pulser | 0.4 ns window starting 20 ps after each rising edge | |
| pump | current gm times the held sample into `vctrl`, gated by the window | gm 24 uS, Kd 1.2 uA/rad |
| filter | plain R in series with C1, C2 in parallel | 10 kOhm, 40 pF, 1.5 pF |
| reference | pulse with 30 ps edges | 250 MHz, 32 oscillator cycles a period |

The oscillator integrates only its excess phase, 2 pi Kv (`vctrl` - 0.6 V), and adds the
8 GHz ramp in closed form. A node holding the whole phase would reach 30000 rad in
600 ns, and reltol would then hide the picoseconds being measured.

`vctrl` starts at the lock voltage and the first reference edge comes 25 ps before the
oscillator's rising crossing, so the run starts with the oscillator 25 ps late. A late
oscillator samples a negative value, the pump raises `vctrl`, and the error falls. This is
the polarity given in the block interfaces.

The track-and-hold lags the oscillator by its 1 ps time constant (50 Ohm into 20 fF), so
the loop locks with a static error of -1.36 ps. The figures below are taken against the
mean error, so that offset drops out.

## Running it

The deck writes its waveforms into the folder it runs in, so run it from a scratch folder:

```
mkdir -p build/bringup && cd build/bringup
ngspice -b ../../benches/bringup/loop_behavioural.sp
python3 ../../benches/bringup/phase_error.py loop_gain_*.txt loop_long_gain_*.txt
```

The deck runs each loop gain (1, 0.5 and 2 times typical, set by the parameter `gain`)
twice: for 600 ns (`loop_gain_G.txt`) and for 2.4 us (`loop_long_gain_G.txt`). Both use
trap integration, a 2.5 ps step ceiling and one thread. The six runs take about 30 s.

`phase_error.py` finds the reference edges and the oscillator's rising zero crossings
with `benches/measure.py`, and writes the phase error at each reference edge to
`NAME_phase_error.txt` (edge time, error, and error less the hold mean). It prints the
figures of `measure.loop_figures` and exits non-zero if a run is still outside the 2 ps
band at its last edge.

## Results

The settling time runs from the first reference edge to the edge after which the error
stays within 2 ps of the mean over the last 16 reference cycles.

| Loop gain | Settling, 2.4 us run | Settling, 600 ns run | Largest overshoot | Hold error, 600 ns run |
|---|---|---|---|---|
| 0.5 | 644 ns | 196 ns | -3.8 ps at 356 ns | 0.22 ps |
| 1 | 284 ns | 96 ns | -2.6 ps at 180 ns | 0.08 ps |
| 2 | 116 ns | 108 ns | -3.4 ps at 84 ns | 0.03 ps |

The overshoot is taken from the 2.4 us run against the final error. The start error is
26.4 ps in every 2.4 us run.

The 2.4 us runs give the true settling time, because their hold mean is the final error.
The filter's zero at 0.4 MHz leaves a tail of about 2.6 ps that decays over several
hundred nanoseconds, so at 600 ns the error is still moving (by about 0.16 ps over the
last 16 cycles at typical gain). The hold mean of a 600 ns run therefore sits on that tail, and its
settling time reads short. Note that the lock rows are judged the same way, against the
hold mean of the run that was made, so a transistor run of 600 ns will report a hold
error well inside 2 ps while its phase is still 0.8 ps from final at typical gain and
2.3 ps at half gain. At half gain the loop needs about 650 ns to settle within 2 ps of
its final error.
