"""Sequences and checks of the pawl_ctrl bench."""

import bisect
import os

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from plant import DIV_RATIO, Plant, read_table

LOCK_LIMIT = 937
COUNT_PERIODS = 64
FAST_COUNT = 66
GATE_LEAD_PS = 1000
# in_window and the div8 and timeout counts reach the lock flop 3 reference edges after the
# edge that ends their period
SYNC_PERIODS = 3
HISTORY_PERIODS = 64


def table_from_environment():
    """The band table of the corner that the runner named in PAWL_MODEL_JSON."""
    path = os.environ.get("PAWL_MODEL_JSON")
    if not path:
        raise RuntimeError("PAWL_MODEL_JSON is not set")
    return read_table(path)


class Bench:
    """One case: pawl_ctrl, the plant at one target frequency, and the checks that every case shares."""

    def __init__(self, dut, table, target, phase=0.0, static_error_ps=None, period_gain=None, ripple_ratio=None,
                 stale_window=False):
        self.dut = dut
        self.table = table
        self.target = target
        self.fref = target / DIV_RATIO
        self.plant = Plant(dut, table, self.fref, phase=phase, static_error_ps=static_error_ps,
                           period_gain=period_gain, ripple_ratio=ripple_ratio, stale_window=stale_window)
        self.misses = []
        self.repeats = {}
        self.resets = []
        self.releases = []
        self.starts_unchecked_from = None
        self.lock_count = COUNT_PERIODS
        self.tasks = []

    # setup

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.resets.append(0.0)
        self.tasks.append(cocotb.start_soon(self.plant.run()))
        for name in Plant.NAMES:
            self.tasks.append(cocotb.start_soon(self.plant.monitor(name)))
        await self.periods(4)
        await self.release()

    async def release(self):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        self.releases.append(self.now())

    async def reset(self, periods=3):
        self.dut.rst_n.value = 0
        self.resets.append(self.now())
        await Timer(100, unit="ps")
        expected = {"oe": 0, "lock": 0, "inj_en": 0, "cp_en": 0, "preset": 1, "fast": 0, "search_fail": 0}
        for name, value in expected.items():
            self.check(self.plant.output(name, None) == value,
                       f"{name} is {self.plant.output(name, None)} 100 ps into rst_n, not {value}")
        await self.periods(periods)
        await self.release()

    def stop(self):
        for task in self.tasks:
            task.cancel()

    # time

    def now(self):
        return get_sim_time("ps")

    @property
    def reference_period(self):
        return self.plant.reference_period

    async def periods(self, count):
        await Timer(round(count * self.reference_period), unit="ps")

    async def wait_ps(self, time):
        await Timer(round(time), unit="ps")

    def edges_since(self, time):
        return len(self.plant.edges) - bisect.bisect_right(self.plant.edges, time)

    def edges_between(self, start, end):
        """Reference edges after simulator time `start` up to and including `end`, both in integer ps."""
        edges = [period.edge for period in self.plant.periods]
        return bisect.bisect_right(edges, end) - bisect.bisect_right(edges, start)

    async def wait_for(self, name, value, periods):
        """Wait until an output takes a value; False if it has not within so many reference periods."""
        deadline = self.now() + periods * self.reference_period
        while self.plant.output(name, None) != value:
            left = round(deadline - self.now())
            if left <= 0:
                return False
            event = self.plant.outputs.changed[name]
            await First(event.wait(), Timer(left, unit="ps"))
        return True

    async def wait_state(self, state, periods=3000):
        """Wait for one of the sequencer's states, as the outputs show it."""
        tests = {
            "bias": lambda: True,
            "coarse": lambda: self.out("preset") == 1 and self.out("fast") == 0 and self.out("inj_en") == 0,
            "fine": lambda: self.out("preset") == 1 and self.out("fast") == 1 and self.out("inj_en") == 0,
            "capture": lambda: self.out("inj_en") == 1 and self.out("cp_en") == 0,
            "pull_in": lambda: self.out("cp_en") == 1 and self.out("lock") == 0,
            "lock": lambda: self.out("lock") == 1,
        }
        if state == "coarse":
            await self.periods(40)
        deadline = self.now() + periods * self.reference_period
        while not tests[state]():
            if self.now() >= deadline:
                self.miss(f"the sequencer never reached the {state} state")
                return False
            await self.periods(1)
        return True

    def out(self, name):
        return self.plant.output(name, None)

    # registers

    async def write(self, address, data):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_we.value = 1
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        await RisingEdge(self.dut.ref_clk)
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_we.value = 0

    # checks

    def check(self, condition, message, kind=None):
        if not condition:
            self.miss(message, kind)
        return condition

    def miss(self, message, kind=None):
        """Record a missed check; past three of one kind only the count grows."""
        kind = kind or message
        self.repeats[kind] = self.repeats.get(kind, 0) + 1
        if self.repeats[kind] <= 3:
            self.misses.append(f"{self.now() / 1000:.1f} ns: {message}")
            self.dut._log.warning("miss: %s", message)

    async def expect_lock(self, periods=LOCK_LIMIT, since=None):
        """Lock within so many reference periods of the last rst_n release (or of `since`)."""
        start = self.releases[-1] if since is None else since
        left = periods - self.edges_since(start)
        locked = await self.wait_for("lock", 1, max(left, 0) + 0.5)
        if not self.check(locked, f"no lock within {periods} reference periods"):
            return None
        taken = self.edges_since(start)
        await self.periods(4)
        coarse, fine = self.out("coarse"), self.out("fine")
        band = None if None in (coarse, fine) else coarse << 3 | fine
        self.check(self.out("band") == band, f"band reads {self.out('band')}, the codes are {band}")
        self.check(self.out("oe") == 1, "the output gate is still closed 4 periods after lock")
        self.check(self.out("search_fail") == 0, "search_fail is high in lock")
        return taken

    async def relock(self):
        """After a write that reacquires: lock must fall within 8 periods, then return within the lock limit."""
        written = self.now()
        fell = await self.wait_for("lock", 0, 8)
        self.check(fell, "lock did not fall after a write that changes the band or the mode")
        return await self.expect_lock(since=written)

    def ever(self, name, value):
        """The output took this value at some time after the first rst_n release."""
        return any(level == value for when, level in self.plant.outputs.history[name] if when > self.releases[0])

    def rises(self, name):
        """Times at which the output went from 0 to 1 after the first rst_n release."""
        history = self.plant.outputs.history[name]
        return [when for (_, old), (when, new) in zip(history, history[1:])
                if old == 0 and new == 1 and when > self.releases[0]]

    def value_at(self, name, time):
        """The output's value just before `time`."""
        history = self.plant.outputs.history.get(name, [])
        value = None
        for when, level in history:
            if when >= time:
                break
            value = level
        return value

    def in_reset(self, time):
        """rst_n was low at this time."""
        low = [when for when in self.resets if when <= time]
        high = [when for when in self.releases if when <= time]
        return bool(low) and (not high or high[-1] < low[-1])

    def finish(self):
        self.check_unknowns()
        self.check_gate()
        self.check_lock_rises()
        self.check_fail_and_lock()
        self.check_starts()
        self.stop()
        extra = [f"{count - 3} more like: {kind}" for kind, count in self.repeats.items() if count > 3]
        assert not self.misses, f"{sum(self.repeats.values())} missed checks:\n" + "\n".join(self.misses + extra)

    def check_unknowns(self):
        first = self.releases[0]
        for name, history in self.plant.outputs.history.items():
            late = [when for when, value in history if value is None and when > first]
            if self.value_at(name, first + 1) is None:
                late.insert(0, first)
            self.check(not late, f"{name} is unknown at {late[0] / 1000:.1f} ns after reset" if late else "")

    def check_gate(self):
        """Codes change and injection starts only behind a closed output gate (R3).

        rst_n loads the reset band as it drops oe, so a change in reset needs
        oe low at the same instant, and bandhold keeps the ring on the old band
        until outbuf's gate has closed (H5).
        """
        events = []
        for name in ("coarse", "fine"):
            history = self.plant.outputs.history[name]
            events += [(when, f"{name} {old} to {new}") for (_, old), (when, new) in zip(history, history[1:])
                       if old is not None and new != old]
        history = self.plant.outputs.history["inj_en"]
        events += [(when, "inj_en rising") for (_, old), (when, new) in zip(history, history[1:])
                   if old == 0 and new == 1]
        oe = self.plant.outputs.history["oe"]
        for when, what in events:
            if when <= self.releases[0]:
                continue
            if self.in_reset(when):
                self.check(self.value_at("oe", when + 1) == 0, f"{what} at {when / 1000:.1f} ns in reset with oe high",
                           "change in reset with oe high")
                continue
            opened = [time for time, value in oe if time <= when and value == 1]
            closed = [time for time, value in oe if time <= when and value == 0]
            if not opened:
                continue
            gate_closed = closed and closed[-1] >= opened[-1] and closed[-1] <= when - GATE_LEAD_PS
            self.check(gate_closed, f"{what} at {when / 1000:.1f} ns with the output gate open or closed less than "
                                    f"{GATE_LEAD_PS} ps before", "change behind an open gate")
        self.check_band_seen()

    def check_band_seen(self):
        """The band that the ring runs on moves only while outbuf's gate is closed (H5)."""
        gates = self.plant.gate_history
        for when, band in self.plant.band_history[1:]:
            level = [value for time, value in gates if time <= when][-1]
            self.check(level == 0, f"the ring moved to band {band} at {when / 1000:.1f} ns with the output gate open",
                       "band behind an open gate")

    def period_kinds(self):
        """(edge, kind) for every reference edge, by the lock rule (F7, G1).

        A period ends at a reference edge and holds that edge's comparison,
        the div8 rises since the edge before and the timeout rises since then
        (one at the same ps as an edge belongs to the period that edge begins,
        as the logic samples at the edge).
        kind is "skip" for the period after one whose window timed out, "bad"
        for a timed-out period or one with one div8 rise and no in-window
        comparison, "good" for one div8 rise and an in-window comparison, and
        "pass" for any other count of div8 rises. Times are the simulator's
        integer ps, so no edge is placed by a rounded plant time.
        """
        rises, timeouts = self.plant.q_rise_edges, self.plant.timeout_rises
        kinds, last, expired_before = [], None, False
        for period in self.plant.periods:
            low = -1 if last is None else last
            count = bisect.bisect_left(rises, period.edge) - bisect.bisect_left(rises, low)
            expired = bisect.bisect_left(timeouts, period.edge) > bisect.bisect_left(timeouts, low)
            if expired_before and not expired:
                kind = "skip"
            elif expired:
                kind = "bad"
            elif count == 1:
                kind = "good" if period.compared and period.good else "bad"
            else:
                kind = "pass"
            kinds.append((period.edge, kind))
            last, expired_before = period.edge, expired
        return kinds

    def counted_before(self, when):
        """Period kinds that pawl_ctrl has taken in by the reference edge at `when`."""
        return [kind for edge, kind in self.period_kinds() if edge <= when][:-SYNC_PERIODS]

    def check_lock_rises(self):
        """Every lock follows lock_count good periods in a row, skips and passes passed over (F7, G1)."""
        for when in self.rises("lock"):
            run = 0
            for kind in reversed(self.counted_before(when)):
                if kind == "bad":
                    break
                run += kind == "good"
            self.check(run >= self.lock_count,
                       f"lock rose at {when / 1000:.1f} ns after {run} in-window periods in a row", "early lock")

    def expected_misses(self):
        """Misses that pawl_ctrl should hold now, by the lock rule, since lock last rose."""
        rise = self.rises("lock")[-1]
        edges = [period.edge for period in self.plant.periods]
        index = bisect.bisect_right(edges, rise) - 1
        kinds = self.counted_before(self.plant.periods[-1].edge)
        taken = kinds[index - SYNC_PERIODS + 1:][-HISTORY_PERIODS:]
        return sum(kind in ("bad", "pass") for kind in taken), taken

    def check_fail_and_lock(self):
        times = sorted({when for name in ("lock", "search_fail") for when, _ in self.plant.outputs.history[name]
                        if when > self.releases[0]})
        for when in times:
            both = self.value_at("lock", when + 1) == 1 and self.value_at("search_fail", when + 1) == 1
            if not self.check(not both, f"lock and search_fail both high at {when / 1000:.1f} ns"):
                break

    def check_starts(self):
        """Every capture starts with the ring fast, by less than the 11% that fits a ninth edge (F7, R3)."""
        firsts = {min((start.time for start in self.plant.starts if start.time > release), default=None)
                  for release in self.releases}
        for start in self.plant.starts:
            if self.starts_unchecked_from is not None and start.time >= self.starts_unchecked_from:
                continue
            if start.time in firsts and start.fine > 0:
                slower = COUNT_PERIODS * start.ring_scale * self.table.frequency(start.coarse, start.fine - 1,
                                                                                 start.vctrl) / self.target
                self.check(slower < FAST_COUNT + 1, f"the search kept fine {start.fine} at {start.time / 1000:.1f} ns "
                                                    f"although fine {start.fine - 1} counts {slower:.1f}")
            fast_pct = 100 * (start.frequency / self.target - 1)
            self.check(0 < fast_pct < 11, f"capture at {start.time / 1000:.1f} ns starts {fast_pct:+.2f}% off the "
                                          f"target on band {start.coarse},{start.fine}", "capture not fast")
