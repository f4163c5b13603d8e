# Sequencer closed around the loop model

import heapq
import math

from cocotb.triggers import Timer

from model import stepping
from model.parameters import FREF_HZ, RATIO

GRID_PS = 4000
TSPC_DELAY_PS = 250
WRITE_HOLD_PS = 1000

STATES = ("BIAS", "SEARCH", "FLL", "WINDOW", "HANDOVER", "LOCKED", "DRIFT", "FAIL")

ADDR_CTRL, ADDR_BAND, ADDR_TRIM, ADDR_STATUS = range(4)


class Unknown(Exception):
    """An output of the sequencer read as X or Z."""


class Closure:
    def __init__(self, dut, params, fref_hz=FREF_HZ, phase_rad=1.0, log=print):
        self.dut = dut
        self.params = params
        self.log = log
        self.loop = stepping.Loop(params, band=8, vctrl=0.0, phase_rad=phase_rad)
        self.loop.running = False
        self.base_offset_hz = self.loop.offset_hz

        # Time and pending events
        self.now_ps = 0
        self.events = []
        self.sequence = 0

        # Reference
        self.period_s = 1.0 / fref_hz
        self.reference_on = True
        self.next_edge_index = 0
        self.reference_edges = 0

        # Clocks into the sequencer
        self.clk_reg = 0
        self.cnt_clk = 0
        self.clk_reg_rises = []
        self.cnt_toggles = []
        self.writes_done = 0

        # Frequency ramp, and a curve shift seen only while the search counts
        self.ramp_hz_per_s = 0.0
        self.ramp_offset_hz = 0.0
        self.search_offset_hz = 0.0

        # Bench-driven helper flag, used in place of the model's
        self.busy_override = None
        self.busy_pulse = False
        self.pulse_with_clear = False

        # Observed outputs
        self.released_s = None
        self.state = None
        self.history = {"state": [], "band": [], "lock": [], "cal_fail": [], "fll_clr": [], "out_div2": []}
        self.watchers = []

    # Time

    @property
    def time_s(self):
        return self.now_ps * 1e-12

    def _push(self, time_ps, kind):
        self.sequence += 1
        heapq.heappush(self.events, (time_ps, self.sequence, kind))

    async def _wait_to(self, time_ps):
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, "ps")
            self.now_ps = time_ps

    # Reference

    def set_reference(self, fref_hz):
        """Change the reference frequency from the next edge on."""
        next_edge = self.next_edge_index * self.period_s
        self.period_s = 1.0 / fref_hz
        self.next_edge_index = math.ceil(next_edge / self.period_s - 1e-9)

    def stop_reference(self):
        self.reference_on = False

    def start_reference(self):
        self.reference_on = True

    def _edges_until(self, until_s):
        edges = []
        while self.next_edge_index * self.period_s <= until_s * (1 + 1e-12):
            edge = self.next_edge_index * self.period_s
            self.next_edge_index += 1
            if self.reference_on and edge >= self.loop.time_s:
                edges.append(edge)
        return edges

    # Signals

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise Unknown(f"output {name} reads {value} at {self.time_s * 1e6:.3f} us")
        return int(value.to_unsigned()) if hasattr(value, "to_unsigned") else int(value)

    def _controls(self):
        loop = self.loop
        loop.running = bool(self.read("bias_en"))
        loop.band = self.read("band")
        loop.trim = self.read("trim")
        loop.fll_en = bool(self.read("fll_en"))
        loop.fll_clr = bool(self.read("fll_clr"))
        loop.sspd_en = bool(self.read("sspd_en"))
        loop.preset = bool(self.read("preset"))

    def _feedback(self):
        dut, loop = self.dut, self.loop
        dut.rf_good.value = int(loop.rf_good)
        dut.drift_lo.value = int(loop.drift_low)
        dut.drift_hi.value = int(loop.drift_high)
        if self.busy_override is None:
            dut.fll_busy.value = int(loop.fll_busy)
        else:
            clear = bool(self.read("fll_clr"))
            pulse = self.busy_pulse
            if self.pulse_with_clear and clear and not self.busy_override.clear_last:
                pulse = True
                self.pulse_with_clear = False
            flag = self.busy_override.step(clear, pulse)
            self.busy_pulse = False
            dut.fll_busy.value = int(flag)

    def _observe(self):
        time = self.time_s
        state = STATES[self.read("state")]
        for name, value in (("state", state), ("band", self.read("band")), ("lock", self.read("lock")),
                            ("cal_fail", self.read("cal_fail")), ("fll_clr", self.read("fll_clr")),
                            ("out_div2", self.read("out_div2"))):
            history = self.history[name]
            if not history or history[-1][1] != value:
                history.append((time, value))
        for watcher in self.watchers:
            watcher()
        if state != self.state:
            self.log(f"  {time * 1e6:9.3f} us  {state:<8}  band {self.read('band'):2d}  "
                     f"vctrl {self.loop.vctrl_v:.3f} V")
            self.state = state

    # Stepping

    async def reset(self, hold_s=100e-9):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_reg.value = 0
        dut.cnt_clk.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.rf_good.value = 0
        dut.fll_busy.value = 0
        dut.drift_lo.value = 0
        dut.drift_hi.value = 0
        await self._wait_to(1)
        await self.run_for(hold_s)
        dut.rst_n.value = 1
        self.released_s = self.time_s
        self.log(f"  {self.time_s * 1e6:9.3f} us  reset released")

    async def step(self):
        loop = self.loop
        end_ps = (self.now_ps // GRID_PS + 1) * GRID_PS
        self._controls()

        # Move the oscillator's curve along the ramp
        if self.ramp_hz_per_s:
            self.ramp_offset_hz += self.ramp_hz_per_s * (end_ps - self.now_ps) * 1e-12
        loop.offset_hz = self.base_offset_hz + self.ramp_offset_hz
        if loop.preset:
            loop.offset_hz += self.search_offset_hz

        # Step the model and queue the clocks it gives
        edges = self._edges_until(end_ps * 1e-12)
        toggles = loop.advance(end_ps * 1e-12, edges)
        for edge in edges:
            self.reference_edges += 1
            if self.reference_edges % 2 == 0:
                time_ps = round(edge * 1e12) + TSPC_DELAY_PS
                if time_ps % GRID_PS == 0:
                    time_ps += 1
                self._push(time_ps, "clk_reg")
        for toggle in toggles:
            self._push(round(toggle * 1e12), "cnt_clk")

        # Apply every event before the end of the step
        while self.events and self.events[0][0] < end_ps:
            time_ps, _, kind = heapq.heappop(self.events)
            await self._wait_to(time_ps)
            if kind == "clk_reg":
                self.clk_reg ^= 1
                self.dut.clk_reg.value = self.clk_reg
                if self.clk_reg:
                    self.clk_reg_rises.append(self.time_s)
                    if self.dut.reg_we.value == 1:
                        self._push(self.now_ps + WRITE_HOLD_PS, "write_done")
            elif kind == "cnt_clk":
                self.cnt_clk ^= 1
                self.dut.cnt_clk.value = self.cnt_clk
                self.cnt_toggles.append(self.time_s)
            elif kind == "write_done":
                self.dut.reg_we.value = 0
                self.writes_done += 1
        await self._wait_to(end_ps)

        self._feedback()
        self._observe()

    async def run_for(self, seconds):
        end = self.time_s + seconds
        while self.time_s < end - 1e-15:
            await self.step()

    async def run_until(self, predicate, limit_s):
        """Step until predicate() holds; return the time it took, or None at the limit."""
        start = self.time_s
        while self.time_s - start < limit_s:
            await self.step()
            if predicate():
                return self.time_s - start
        return None

    async def cycles(self, count):
        """Step until count more clk_reg rising edges have passed."""
        target = len(self.clk_reg_rises) + count
        while len(self.clk_reg_rises) < target:
            await self.step()

    # Registers

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        done = self.writes_done
        while self.writes_done == done:
            await self.step()
        dut.reg_addr.value = ADDR_STATUS
        await self.step()

    async def read_register(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        value = self.read("reg_rdata")
        self.dut.reg_addr.value = ADDR_STATUS
        await self.step()
        return value

    def status(self):
        """STATUS as read now, with reg_addr left on STATUS between accesses."""
        value = self.read("reg_rdata")
        return {"lock": value & 1, "loss_of_lock": (value >> 1) & 1, "cal_fail": (value >> 2) & 1,
                "drift": (value >> 3) & 1, "band": value >> 4}

    # Scenario helpers

    def ramp(self, hz_per_s):
        self.ramp_hz_per_s = hz_per_s

    def tracking_rate_hz_per_s(self, share=0.2):
        """A curve drift that the detector follows using share of its largest current."""
        loop = self.loop
        largest_a = max(abs(q) for q in loop.q_charge) * (4 + loop.trim) / 8 / self.period_s
        slew_v_per_s = largest_a / (loop.c1_f + loop.c2_f)
        return share * slew_v_per_s * loop.curve.slope(loop.vctrl_v)

    def locked(self):
        return self.read("lock") == 1

    def oscillator_period_s(self):
        """The oscillator's period in lock at the present reference."""
        return self.period_s / RATIO

    def lock_error_s(self):
        """Phase error at the detector's lock point, folded into one oscillator period."""
        period = self.oscillator_period_s()
        phase = self.loop.lock_phase_rad + self.loop.q_shift_rad
        return ((phase / (2 * math.pi)) % 1.0) * period

    def changes(self, name, since_s=0.0):
        return [(time, value) for time, value in self.history[name] if time >= since_s]
