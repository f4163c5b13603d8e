# Logic bench cases

import math

from model.parameters import FREF_HZ, RATIO

import checks
from closure import ADDR_BAND, ADDR_CTRL, ADDR_STATUS, ADDR_TRIM, Closure

LOCK_LIMIT_S = 80e-6
LONGEST_LIMIT_S = 50e-6
RELOCK_LIMIT_S = 60e-6
FAIL_LIMIT_S = 120e-6
WATCHDOG_CYCLES = 8
QUIET_CYCLES = 128
FLL_MAX_CYCLES = 512
CTRL_OVERRIDE = 0x01
CTRL_DRIFT_TRACK = 0x02
CTRL_OUT_DIV2 = 0x04
MODE_HOLD_S = 3e-6

# Outputs to the analog top level and the pins, all but out_div2 and reg_rdata
HELD_OUTPUTS = ("bias_en", "filt_short", "band", "fll_en", "fll_clr", "sspd_en", "preset", "trim", "lock",
                "cal_fail")


def reach_v(loop, share=0.5):
    """vctrl range over which the curve keeps at least share of its end slopes."""
    curve = loop.curve
    low = curve.knots[0] - (1 - share) * (curve.knots[0] - curve.low_v)
    high = curve.knots[-1] + (1 - share) * (curve.high_v - curve.knots[-1])
    return low, high


def count_hz(fref_hz):
    """Output frequency of one search count."""
    return RATIO * fref_hz / checks.TARGET_COUNT


class Result:
    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.misses = []
        self.figures = {}
        self.calibration_fail = False

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.log(f"  miss: {message}")
        return bool(condition)


def lock_band(closure, fref_hz=FREF_HZ):
    """Band whose lock voltage lies nearest the middle of the window."""
    loop = closure.loop
    target = RATIO * fref_hz
    middle = 0.5 * (loop.window_low_v + loop.window_high_v)
    best = None
    for band in range(16):
        voltage = checks.solve_voltage(lambda v: loop.frequency_hz(band, v), target, *loop.rails_v)
        if voltage is not None and (best is None or abs(voltage - middle) < abs(best[1] - middle)):
            best = (band, voltage)
    return best


def override_band(closure, band):
    """A neighbour of band that still locks within the pump's range, the one furthest from
    the middle of the window, with its lock voltage. Falls back to band itself."""
    loop = closure.loop
    target = RATIO / closure.period_s
    middle = 0.5 * (loop.window_low_v + loop.window_high_v)
    options = []
    for other in (band - 1, band, band + 1):
        if 0 <= other <= 15:
            voltage = checks.solve_voltage(lambda v: loop.frequency_hz(other, v), target, *reach_v(loop))
            if voltage is not None:
                options.append((other != band, abs(voltage - middle), other, voltage))
    _, _, other, voltage = max(options)
    return other, voltage


async def start_and_lock(closure, result):
    await closure.reset()
    took = await closure.run_until(closure.locked, LOCK_LIMIT_S)
    result.check(took is not None, f"no lock within {LOCK_LIMIT_S * 1e6:.0f} us of reset")
    return took is not None


def lock_falls(closure, since_s):
    return [time for time, value in closure.changes("lock", since_s) if value == 0]


# Cases

async def registers(dut, params, fref_hz, result):
    closure = Closure(dut, params, fref_hz, log=result.log)
    await closure.reset()
    await closure.cycles(4)
    check = result.check

    # Read the reset values
    check(await closure.read_register(ADDR_CTRL) == 0x00, "CTRL does not reset to 0")
    check(await closure.read_register(ADDR_BAND) == 0x08, "BAND does not reset to 8")
    check(await closure.read_register(ADDR_TRIM) == 0x04, "TRIM does not reset to 4")
    check(closure.read("trim") == 4, "the trim outputs do not reset to 4")
    check(closure.read("out_div2") == 0, "out_div2 does not reset to 0")
    status = closure.status()
    check(status["lock"] == 0 and status["loss_of_lock"] == 0 and status["cal_fail"] == 0,
          f"STATUS flags are not clear after reset: {status}")
    check(status["band"] == 8, f"STATUS band in use reads {status['band']} after reset, not 8")
    check(status["drift"] == int(closure.loop.drift_low or closure.loop.drift_high),
          "STATUS drift does not follow the window comparator")

    # Write and read back each register
    await closure.write(ADDR_CTRL, 0x02)
    check(await closure.read_register(ADDR_CTRL) == 0x02, "CTRL does not hold drift tracking enable")
    check(closure.read("out_div2") == 0, "out_div2 follows CTRL bit 1")
    await closure.write(ADDR_CTRL, 0x04)
    check(await closure.read_register(ADDR_CTRL) == 0x04, "CTRL does not hold out_div2")
    check(closure.read("out_div2") == 1, "the out_div2 output does not follow CTRL bit 2")
    await closure.write(ADDR_CTRL, 0xF8)
    check(await closure.read_register(ADDR_CTRL) == 0x00, "CTRL stores bits other than 2:0")
    check(closure.read("out_div2") == 0, "out_div2 does not clear with CTRL bit 2")
    await closure.write(ADDR_BAND, 0xF3)
    check(await closure.read_register(ADDR_BAND) == 0x03, "BAND does not read back 3 after writing 0xF3")
    check(closure.read("band") == 8, "writing BAND moved the bank with the override disabled")
    await closure.write(ADDR_TRIM, 0xFD)
    check(await closure.read_register(ADDR_TRIM) == 0x05, "TRIM does not read back 5 after writing 0xFD")
    check(closure.read("trim") == 5, "the trim outputs do not follow TRIM")

    # Load the override and move it
    await closure.write(ADDR_CTRL, CTRL_OVERRIDE)
    await closure.cycles(2)
    check(closure.read("band") == 3, "enabling the override did not load BAND into the bank")
    await closure.write(ADDR_BAND, 0x0C)
    await closure.cycles(2)
    check(closure.read("band") == 12, "writing BAND with the override enabled did not load it")
    check(closure.status()["band"] == 12, "STATUS band in use does not follow the override")

    # Check that STATUS ignores writes other than the loss-of-lock clear
    await closure.write(ADDR_STATUS, 0xFF)
    status = closure.status()
    check(status["band"] == 12 and status["lock"] == 0 and status["cal_fail"] == 0,
          f"writing STATUS changed a read-only field: {status}")

    await closure.write(ADDR_CTRL, 0x00)
    await closure.write(ADDR_TRIM, 0x04)
    check(await closure.read_register(ADDR_CTRL) == 0x00, "CTRL does not clear")
    check(await closure.read_register(ADDR_TRIM) == 0x04, "TRIM does not return to 4")


async def cold_start(dut, params, fref_hz, result):
    closure = Closure(dut, params, fref_hz, log=result.log)
    if not await start_and_lock(closure, result):
        return
    locked_at = closure.time_s
    await closure.run_for(3e-6)
    check = result.check
    status = closure.status()
    check(not lock_falls(closure, locked_at), "lock fell after it was raised")
    check(not any(value for _, value in closure.history["cal_fail"]), "cal_fail was raised")
    check(status["cal_fail"] == 0 and status["loss_of_lock"] == 0, f"unexpected STATUS flags {status}")

    # Measure the settling from reset release, in periods of the oscillator at this reference
    period = closure.oscillator_period_s()
    lock_error = closure.lock_error_s()
    try:
        settle = checks.settling_time_s(closure.loop.edges, closure.released_s, lock_error,
                                        period, band_s=5e-12, settled_s=2e-6)
    except ValueError as error:
        check(False, f"cold start not measured: {error}")
        return
    error_s = checks.wrap(closure.loop.edges[-1][1] - lock_error, period)
    result.figures.update(cold_start_us=settle * 1e6, band=closure.read("band"), vctrl_v=closure.loop.vctrl_v,
                          phase_error_ps=error_s * 1e12)
    result.log(f"  lock raised {(locked_at - closure.released_s) * 1e6:.2f} us, "
               f"within 5 ps {settle * 1e6:.2f} us after reset release")
    result.log(f"  band {closure.read('band')}, vctrl {closure.loop.vctrl_v:.4f} V, phase error "
               f"{error_s * 1e12:.3f} ps from the lock point in a {period * 1e12:.2f} ps period")


async def out_of_range(dut, params, fref_hz, result, side, given):
    probe = Closure(dut, params, fref_hz, log=result.log)
    loop = probe.loop
    if side == "low":
        fref = 0.97 * loop.frequency_hz(0, loop.rails_v[0]) / RATIO
        end_band = 0
    else:
        fref = 1.03 * loop.frequency_hz(15, loop.rails_v[1]) / RATIO
        end_band = 15
    if given:
        fref = fref_hz
    result.log(f"  reference {fref / 1e6:.2f} MHz")
    closure = Closure(dut, params, fref, log=result.log)
    await closure.reset()
    took = await closure.run_until(lambda: closure.read("cal_fail") == 1, FAIL_LIMIT_S)
    check = result.check
    if not check(took is not None, f"no cal_fail within {FAIL_LIMIT_S * 1e6:.0f} us"):
        return
    await closure.cycles(8)
    status = closure.status()
    check(status["cal_fail"] == 1, "STATUS cal_fail is not set in FAIL")
    check(closure.state == "FAIL", f"the sequencer sits in {closure.state}, not FAIL")
    check(not any(value for _, value in closure.history["lock"]), "lock was raised")
    check(closure.read("band") == end_band, f"FAIL on band {closure.read('band')}, not {end_band}")
    check(closure.read("fll_en") == 0 and closure.read("sspd_en") == 0, "a pump is still on in FAIL")
    result.calibration_fail = status["cal_fail"] == 1 and closure.state == "FAIL" and closure.read("cal_fail") == 1


async def fref_low(dut, params, fref_hz, result, given=False):
    await out_of_range(dut, params, fref_hz, result, "low", given)


async def fref_high(dut, params, fref_hz, result, given=False):
    await out_of_range(dut, params, fref_hz, result, "high", given)


async def window_step(dut, params, fref_hz, result):
    probe = Closure(dut, params, fref_hz, log=result.log)
    loop = probe.loop

    # Count a curve one band step fast, as if it had moved between the search and the lock
    shift = loop.band_step_hz
    candidates = checks.offband_references(loop.frequency_hz, loop.vmid_v, (loop.window_low_v, loop.window_high_v),
                                           reach_v(loop), fref_hz, search_offset_hz=shift)
    if not result.check(candidates, "no reference within 6% of the nominal lets the search end below the "
                                    "band that locks"):
        return

    # Try references until a search ends one band low
    for fref, searched, certain in candidates:
        result.log(f"  reference {fref / 1e6:.3f} MHz, curve {shift / 1e6:.1f} MHz fast during the search, "
                   f"search {'ends' if certain else 'can end'} on band {searched}")
        closure = Closure(dut, params, fref, log=result.log)
        closure.search_offset_hz = shift
        await closure.reset()
        took = await closure.run_until(lambda: closure.state == "FLL", LOCK_LIMIT_S)
        if not result.check(took is not None, "the search never finished"):
            return
        if closure.read("band") == searched:
            break
        result.log(f"  the search ended on band {closure.read('band')}")
    else:
        result.check(False, f"none of {len(candidates)} references ended the search one band low")
        return

    took = await closure.run_until(closure.locked, LOCK_LIMIT_S)
    check = result.check
    if not check(took is not None, f"no lock within {LOCK_LIMIT_S * 1e6:.0f} us of the search"):
        return

    # Check that WINDOW stepped the band once
    states = closure.history["state"]
    first_fll = next(time for time, state in states if state == "FLL")
    bands_after = [change for change in closure.changes("band", first_fll) if change[0] > first_fll]
    check(any(state == "WINDOW" for _, state in states), "the sequencer never reached WINDOW")
    check(closure.read("band") == searched + 1, f"locked on band {closure.read('band')}, not {searched + 1}")
    check(len(bands_after) == 1, f"the band moved {len(bands_after)} times after the search, not once")
    check(loop.window_low_v < closure.loop.vctrl_v < loop.window_high_v, "vctrl is outside the window at lock")
    check(closure.status()["cal_fail"] == 0, "cal_fail is set")


async def landing_sweep(dut, params, fref_hz, result):
    probe = Closure(dut, params, fref_hz, log=result.log)
    loop = probe.loop
    check = result.check

    # Step the output by a quarter count over two band steps about the reference's own
    step_hz = count_hz(fref_hz) / 4
    points = math.ceil(2 * loop.band_step_hz / step_hz)
    centre = RATIO * fref_hz
    result.log(f"  {points + 1} references, {step_hz / 1e6:.3f} MHz apart at the output, "
               f"band step {loop.band_step_hz / 1e6:.1f} MHz")
    result.log(f"  {'reference MHz':>14} {'output GHz':>11} {'counts':>7} {'search':>7} {'band':>5} {'vctrl V':>8} "
               f"{'lock us':>8}")
    landed = []
    for index in range(points + 1):
        output = centre + (index - points / 2) * step_hz
        fref = output / RATIO
        closure = Closure(dut, params, fref, log=lambda text: None)
        await closure.reset()
        took = await closure.run_until(closure.locked, LOCK_LIMIT_S)
        counts = (output - centre) / count_hz(fref_hz)
        if not check(took is not None, f"no lock at {fref / 1e6:.4f} MHz"):
            result.log(f"  {fref / 1e6:14.4f} {output / 1e9:11.5f} {counts:+7.2f}   no lock")
            continue

        # Check the search's band against the rule, over every reading of its counts
        first_fll = next(time for time, state in closure.changes("state") if state == "FLL")
        searched = [band for time, band in closure.changes("band") if time <= first_fll][-1]
        expected = checks.search_outcomes(lambda band: loop.frequency_hz(band, loop.vmid_v), fref)
        check(searched in expected, f"the search at {fref / 1e6:.4f} MHz ended on band {searched}, "
                                    f"not on {sorted(expected)}")

        # Let the detector settle before reading vctrl
        await closure.run_for(2e-6)
        band, vctrl = closure.read("band"), closure.loop.vctrl_v
        landed.append(vctrl)
        result.log(f"  {fref / 1e6:14.4f} {output / 1e9:11.5f} {counts:+7.2f} {searched:7d} {band:5d} {vctrl:8.4f} "
                   f"{took * 1e6:8.2f}")
        check(closure.locked() and closure.read("cal_fail") == 0, f"lock did not hold at {fref / 1e6:.4f} MHz")
        check(loop.window_low_v < vctrl < loop.window_high_v,
              f"lock at {fref / 1e6:.4f} MHz lands at {vctrl:.4f} V, outside the window")
    if landed:
        middle = 0.5 * (loop.window_low_v + loop.window_high_v)
        farthest = max(abs(v - middle) for v in landed)
        result.figures.update(landing_low_v=min(landed), landing_high_v=max(landed), landing_offset_v=farthest)
        result.log(f"  lock lands at {min(landed):.4f} to {max(landed):.4f} V, at most {farthest * 1e3:.0f} mV "
                   f"from the window's middle ({middle:.4f} V)")


async def longest_path(dut, params, fref_hz, result):
    probe = Closure(dut, params, fref_hz, log=result.log)
    loop = probe.loop
    check = result.check
    margin_v = 0.03

    # Pick an output that band 0 misses even at the rail and band 1 locks inside the window
    lowest = max(loop.frequency_hz(0, loop.rails_v[1]), loop.frequency_hz(1, loop.window_low_v + margin_v))
    highest = loop.frequency_hz(1, loop.window_high_v - margin_v)
    if not check(lowest < highest, "no output lies beyond band 0's reach and inside band 1's window"):
        return
    output = 0.5 * (lowest + highest)
    fref = output / RATIO

    # Count band 0 a quarter count under the target, so that the search ends on it
    shift = output - 0.25 * count_hz(fref) - loop.frequency_hz(0, loop.vmid_v)
    result.log(f"  reference {fref / 1e6:.3f} MHz, curve {shift / 1e6:.1f} MHz fast during the search")
    closure = Closure(dut, params, fref, log=result.log)
    closure.search_offset_hz = shift
    await closure.reset()
    took = await closure.run_until(closure.locked, LOCK_LIMIT_S)
    if not check(took is not None, f"no lock within {LOCK_LIMIT_S * 1e6:.0f} us of reset"):
        return
    result.figures["longest_path_us"] = took * 1e6
    result.log(f"  lock raised {took * 1e6:.2f} us after reset release")

    # Check the path: search to band 0, helper time-out, one WINDOW step, second helper run
    states = [state for _, state in closure.changes("state")]
    bands = [band for time, band in closure.changes("band")]
    fll = [time for time, state in closure.changes("state") if state == "FLL"]
    window = [time for time, state in closure.changes("state") if state == "WINDOW"]
    check(states.count("SEARCH") == 1, f"the search ran {states.count('SEARCH')} times")
    check(bands[-2:] == [0, 1], f"the band went {bands}, not from the search's band 0 to band 1")
    check(len(fll) == 2 and len(window) == 2, f"{len(fll)} helper runs and {len(window)} WINDOW visits, not 2 each")
    if fll and window:
        spent = round((window[0] - fll[0]) / (4 * closure.period_s))
        result.log(f"  first helper run {spent} cycles")
        check(FLL_MAX_CYCLES - 1 <= spent <= FLL_MAX_CYCLES + 2, f"the first helper run took {spent} cycles, "
                                                                 "not the time-out")
    check(closure.read("band") == 1 and loop.window_low_v < closure.loop.vctrl_v < loop.window_high_v,
          f"locked on band {closure.read('band')} at {closure.loop.vctrl_v:.3f} V")
    check(not any(value for _, value in closure.history["cal_fail"]), "cal_fail was raised")
    check(took <= LONGEST_LIMIT_S, f"lock took {took * 1e6:.2f} us, over {LONGEST_LIMIT_S * 1e6:.0f} us")


def drift_offset_hz(closure, voltage):
    """Extra curve offset that moves the present band's lock voltage to voltage."""
    loop = closure.loop
    return RATIO / closure.period_s - loop.frequency_hz(loop.band, voltage)


async def slip(dut, params, fref_hz, result):
    closure = Closure(dut, params, fref_hz, log=result.log)
    if not await start_and_lock(closure, result):
        return
    check = result.check
    band = closure.read("band")
    ramp_at = closure.time_s

    # Ramp the oscillator down until the detector runs out of range
    rate = closure.tracking_rate_hz_per_s()
    reach_hz = closure.loop.frequency_hz(band, closure.loop.rails_v[1]) - RATIO / closure.period_s
    slip_cycles = 2 * 4 * RATIO
    slip_s = math.sqrt(2 * slip_cycles / rate)
    limit_s = 1.5 * (reach_hz / rate + slip_s) + 10e-6
    result.log(f"  ramp {-rate / 1e12:.2f} MHz/us, {reach_hz / 1e6:.1f} MHz to the curve's top at the rail")
    closure.ramp(-rate)
    took = await closure.run_until(lambda: closure.status()["loss_of_lock"] == 1, limit_s)
    closure.ramp(0.0)
    if not check(took is not None, f"loss_of_lock was not raised within {limit_s * 1e6:.0f} us of the ramp"):
        return
    result.log(f"  loss of lock {took * 1e6:.2f} us into the ramp, vctrl {closure.loop.vctrl_v:.3f} V")
    check(closure.read("lock") == 0, "lock is still high with loss_of_lock set")
    slipped_at = closure.time_s
    bands = [value for time, value in closure.changes("band", ramp_at) if time < slipped_at - 1e-7]
    check(all(value == band for value in bands), "the band moved before loss of lock with tracking off")
    drift_seen = closure.loop.vctrl_v > closure.loop.window_high_v
    check(drift_seen, "vctrl had not left the window when lock was lost")

    # Reacquire and clear the flag
    took = await closure.run_until(closure.locked, RELOCK_LIMIT_S)
    if not check(took is not None, "no relock after loss of lock"):
        return
    check(closure.status()["loss_of_lock"] == 1, "loss_of_lock did not stay set through the relock")
    await closure.write(ADDR_STATUS, 0x02)
    await closure.cycles(2)
    check(closure.status()["loss_of_lock"] == 0, "writing 1 to STATUS bit 1 did not clear loss_of_lock")
    check(closure.status()["lock"] == 1, "clearing loss_of_lock dropped lock")


async def temperature_ramp(dut, params, fref_hz, result, tracking):
    closure = Closure(dut, params, fref_hz, log=result.log)
    if not await start_and_lock(closure, result):
        return
    check = result.check
    loop = closure.loop
    band = closure.read("band")
    if tracking:
        await closure.write(ADDR_CTRL, CTRL_DRIFT_TRACK)
    started = closure.time_s

    # Ramp the curve so that lock needs a vctrl above the window and where the curve still tunes
    target_v = 0.5 * (loop.window_high_v + reach_v(loop)[1]) + 0.01
    offset = drift_offset_hz(closure, target_v)
    rate = closure.tracking_rate_hz_per_s()
    ramp_s = abs(offset) / rate
    result.log(f"  ramp {offset / 1e6:.1f} MHz over {ramp_s * 1e6:.1f} us")
    closure.ramp(-rate)
    await closure.run_for(ramp_s)
    closure.ramp(0.0)
    await closure.run_for(2e-6)

    if tracking:
        took = await closure.run_until(closure.locked, RELOCK_LIMIT_S)
        if not check(took is not None, "no relock after the drift step"):
            return
        await closure.run_for(1e-6)
        status = closure.status()
        moves = [value for _, value in closure.changes("band", started)]
        check(moves == [band + 1], f"tracking moved the band {band} through {moves}, not one step to {band + 1}")
        check(any(state == "DRIFT" for time, state in closure.changes("state", started)),
              "the sequencer never entered DRIFT")
        check(status["drift"] == 0, "drift is still flagged after the band step")
        check(status["loss_of_lock"] == 0, "a drift step raised loss_of_lock")
        check(status["lock"] == 1, "lock is low after the drift step")
    else:
        status = closure.status()
        check(status["drift"] == 1, f"drift is not flagged with vctrl at {loop.vctrl_v:.3f} V")
        check(status["lock"] == 1 and not lock_falls(closure, started), "lock fell under the ramp")
        check(closure.read("band") == band, "the band moved with drift tracking off")
        check(status["loss_of_lock"] == 0, "loss_of_lock was raised where the curve still tunes")


async def drift_on(dut, params, fref_hz, result):
    await temperature_ramp(dut, params, fref_hz, result, tracking=True)


async def drift_off(dut, params, fref_hz, result):
    await temperature_ramp(dut, params, fref_hz, result, tracking=False)


async def watchdog(dut, params, fref_hz, result):
    closure = Closure(dut, params, fref_hz, log=result.log)
    if not await start_and_lock(closure, result):
        return
    check = result.check
    await closure.run_for(1e-6)

    # Stop the reference
    closure.stop_reference()
    stopped = closure.time_s
    await closure.run_for(2e-6)
    last_rise = max(time for time in closure.clk_reg_rises if time <= stopped + 20e-9)
    recent = [time for time in closure.cnt_toggles if time > stopped - 1e-6]
    period = checks.cnt_periods(recent)
    falls = lock_falls(closure, stopped - 20e-9)
    if check(falls, "lock did not fall with the reference stopped"):
        delay = falls[0] - last_rise
        result.log(f"  lock fell {delay * 1e9:.1f} ns after the last clk_reg edge "
                   f"({delay / period:.2f} count clock cycles)")
        check(delay <= WATCHDOG_CYCLES * period,
              f"lock fell {delay / period:.2f} count clock cycles after the last clk_reg edge")
    check(closure.status()["loss_of_lock"] == 1, "STATUS loss_of_lock is not set with the reference stopped")

    # Restart and reacquire
    closure.start_reference()
    took = await closure.run_until(closure.locked, RELOCK_LIMIT_S)
    if not check(took is not None, "no relock after the reference returned"):
        return
    result.log(f"  relocked {took * 1e6:.2f} us after the reference returned")
    check(closure.status()["loss_of_lock"] == 1, "loss_of_lock did not stay set")
    check(any(state == "FLL" for _, state in closure.changes("state", stopped)),
          "the sequencer did not reacquire through FLL")
    await closure.write(ADDR_STATUS, 0x02)
    await closure.cycles(2)
    check(closure.status()["loss_of_lock"] == 0, "loss_of_lock did not clear")


async def override_locked(dut, params, fref_hz, result):
    closure = Closure(dut, params, fref_hz, log=result.log)
    if not await start_and_lock(closure, result):
        return
    check = result.check
    band = closure.read("band")
    moved, voltage = override_band(closure, band)
    result.log(f"  override band {moved}, lock expected at {voltage:.3f} V")

    # Write BAND first, then enable the override
    await closure.write(ADDR_BAND, moved)
    await closure.cycles(2)
    check(closure.read("band") == band, "writing BAND moved the bank before the override was enabled")
    await closure.write(ADDR_CTRL, CTRL_OVERRIDE)
    await closure.cycles(2)
    loaded = closure.time_s
    check(closure.read("band") == moved, f"the override did not load band {moved}")
    check(closure.read("lock") == 0, "lock stayed high after the override restarted the loop")
    took = await closure.run_until(closure.locked, RELOCK_LIMIT_S)
    if check(took is not None, f"no lock on override band {moved}"):
        await closure.run_for(1e-6)
        check(all(value == moved for _, value in closure.changes("band", loaded)),
              "the band moved while the override was enabled")
        check(closure.status()["band"] == moved, "STATUS band in use is not the override band")
        if voltage > closure.loop.window_high_v + 0.03 or voltage < closure.loop.window_low_v - 0.03:
            check(closure.status()["drift"] == 1, "a lock outside the window is not flagged as drift")

    # Write BAND again while enabled
    await closure.write(ADDR_BAND, band)
    await closure.cycles(2)
    check(closure.read("band") == band, "writing BAND with the override enabled did not load it")
    took = await closure.run_until(closure.locked, RELOCK_LIMIT_S)
    check(took is not None, f"no lock after returning to band {band}")
    check(closure.status()["loss_of_lock"] == 0, "an override raised loss_of_lock")


async def output_mode(dut, params, fref_hz, result):
    closure = Closure(dut, params, fref_hz, log=result.log)
    if not await start_and_lock(closure, result):
        return
    check = result.check
    await closure.run_for(1e-6)
    held = {name: closure.read(name) for name in HELD_OUTPUTS}
    status = closure.status()
    result.log(f"  locked on band {held['band']}, STATUS 0x{closure.read('reg_rdata'):02x}")

    # Watch every other output at every step from the write on
    moved = set()

    def watch():
        moved.update(name for name in HELD_OUTPUTS if closure.read(name) != held[name])

    closure.watchers.append(watch)

    # Switch to 4 GHz and back, each while locked
    for mode in (1, 0):
        moved.clear()
        switched = closure.time_s
        await closure.write(ADDR_CTRL, CTRL_OUT_DIV2 * mode)
        check(closure.read("out_div2") == mode, f"out_div2 did not go to {mode}")
        check(await closure.read_register(ADDR_CTRL) == CTRL_OUT_DIV2 * mode,
              f"CTRL does not read back with out_div2 at {mode}")
        settled = closure.time_s
        await closure.run_for(MODE_HOLD_S)
        check(all(value == mode for _, value in closure.changes("out_div2", settled)),
              f"out_div2 did not hold at {mode}")
        result.log(f"  out_div2 at {mode} for {MODE_HOLD_S * 1e6:.0f} us, "
                   f"{'no output moved' if not moved else 'moved: ' + ', '.join(sorted(moved))}")
        check(not moved, f"with out_div2 at {mode} these outputs moved: {', '.join(sorted(moved))}")
        check(not lock_falls(closure, switched), f"lock fell after out_div2 went to {mode}")
        check(all(state == "LOCKED" for _, state in closure.changes("state", switched)),
              f"the sequencer left LOCKED after out_div2 went to {mode}")
        check(closure.status() == status, f"STATUS reads {closure.status()} with out_div2 at {mode}, "
                                          f"not {status}")


async def override_fail(dut, params, fref_hz, result):
    probe = Closure(dut, params, fref_hz, log=result.log)
    fref = 1.03 * probe.loop.frequency_hz(15, probe.loop.rails_v[1]) / RATIO
    good = lock_band(probe, fref_hz)
    if not result.check(good is not None, "no band reaches the nominal reference"):
        return
    check = result.check
    closure = Closure(dut, params, fref, log=result.log)
    await closure.reset()
    took = await closure.run_until(lambda: closure.read("cal_fail") == 1, FAIL_LIMIT_S)
    if not check(took is not None, "the out-of-range start did not reach FAIL"):
        return

    # Restore the reference and override from FAIL
    closure.set_reference(fref_hz)
    await closure.run_for(1e-6)
    check(closure.state == "FAIL", "the sequencer left FAIL without an override")
    await closure.write(ADDR_BAND, good[0])
    await closure.write(ADDR_CTRL, CTRL_OVERRIDE)
    await closure.cycles(2)
    loaded = closure.time_s
    check(closure.read("cal_fail") == 0, "cal_fail stayed high after the override")
    check(closure.read("band") == good[0], f"the override did not load band {good[0]} from FAIL")
    took = await closure.run_until(closure.locked, RELOCK_LIMIT_S)
    if check(took is not None, f"no lock on band {good[0]} after the override from FAIL"):
        check(all(value == good[0] for _, value in closure.changes("band", loaded)),
              "the band moved while the override was enabled")


async def busy_clear(dut, params, fref_hz, result):
    check = result.check

    # Take over the helper flag once the sequencer reaches FLL
    closure = Closure(dut, params, fref_hz, log=result.log)
    await closure.reset()
    took = await closure.run_until(lambda: closure.state == "FLL", LOCK_LIMIT_S)
    if not check(took is not None, "FLL was never reached"):
        return
    closure.busy_override = checks.BusyFlag()
    clear_last = closure.read("fll_clr")
    closure.busy_override.clear_last = bool(clear_last)
    if not check(clear_last, "fll_clr is not high on entry to FLL"):
        return

    # Plant a pulse mid-window, then one with the clear, then none
    windows = [len(closure.clk_reg_rises)]
    pulse_at = windows[0] + 30
    deadline = closure.time_s + 20e-6
    while closure.state == "FLL" and closure.time_s < deadline:
        await closure.step()
        clear = closure.read("fll_clr")
        rises = len(closure.clk_reg_rises)
        if clear and not clear_last:
            windows.append(rises)
        if pulse_at is not None and rises >= pulse_at:
            closure.busy_pulse = True
            closure.pulse_with_clear = True
            pulse_at = None
        clear_last = clear
    widths = []
    history = closure.history["fll_clr"]
    for (rise, value), (fall, _) in zip(history, history[1:]):
        if value == 1:
            widths.append(fall - rise)
    clock = 4 * closure.period_s
    check(widths and all(abs(width - clock) <= 0.3 * clock for width in widths),
          f"fll_clr pulses last {[round(w * 1e9, 1) for w in widths]} ns, not one clk_reg cycle")
    check(len(windows) == 3, f"FLL ran {len(windows)} quiet windows, not 3 (pulse mid-window, pulse with "
                             "the clear, then none)")
    if len(windows) >= 2:
        spacing = windows[1] - windows[0]
        check(QUIET_CYCLES <= spacing <= QUIET_CYCLES + 3, f"quiet windows are {spacing} cycles apart")
    left = len(closure.clk_reg_rises) - windows[-1] if windows else None
    check(closure.state != "FLL" and left is not None and QUIET_CYCLES <= left <= QUIET_CYCLES + 4,
          f"FLL was left {left} cycles after the last clear, not after one quiet window")

    # Keep the flag set and time the FLL limit
    closure = Closure(dut, params, fref_hz, log=result.log)
    await closure.reset()
    closure.busy_override = checks.BusyFlag()
    closure.busy_override.value = True
    took = await closure.run_until(lambda: closure.state == "FLL", LOCK_LIMIT_S)
    if not check(took is not None, "FLL was never reached"):
        return
    entered = len(closure.clk_reg_rises)
    while closure.state == "FLL" and len(closure.clk_reg_rises) - entered < 2 * FLL_MAX_CYCLES:
        closure.busy_pulse = True
        await closure.step()
    spent = len(closure.clk_reg_rises) - entered
    result.log(f"  FLL with the flag held: {spent} cycles")
    check(FLL_MAX_CYCLES - 1 <= spent <= FLL_MAX_CYCLES + 2, f"FLL lasted {spent} cycles with the flag held")


CASES = {
    "registers": registers,
    "cold_start": cold_start,
    "fref_low": fref_low,
    "fref_high": fref_high,
    "window_step": window_step,
    "slip": slip,
    "drift_on": drift_on,
    "drift_off": drift_off,
    "watchdog": watchdog,
    "override_locked": override_locked,
    "output_mode": output_mode,
    "override_fail": override_fail,
    "busy_clear": busy_clear,
    "landing_sweep": landing_sweep,
    "longest_path": longest_path,
}

CALIBRATION_FAIL_CASES = ("fref_low", "fref_high")

# Cases that take the bench's --fref as their own reference when it is given
GIVEN_REFERENCE_CASES = ("fref_low", "fref_high")
