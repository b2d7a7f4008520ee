"""Ring, div8, pfd and pump around pawl_ctrl, on one corner's band table and the loop model."""

from dataclasses import dataclass, field, replace

from cocotb.triggers import Event, Timer
from cocotb.utils import get_sim_time

from pawl import model

DIV_RATIO = 8
WINDOW_PS = 5.0
SEL_PHASE = 7.5
PFD_DELAY_PS = 100

# outbuf retimes oe through a flop on the ring's rising edge and a latch that
# passes on its falling edge, so its gate follows oe within half a cycle to
# one and a half cycles. We take the latest.
GATE_CYCLES = 1.5

# Select time-out of the schematic selgen (benches/div8_selgen.sp): how long the
# ring waits at the multiplexer for a reference edge before it runs on by itself.
SELECT_TIMEOUT_PS = {"tt": 3260.0, "ss": 4870.0, "ff": 2050.0}

# Comparison limit of the schematic selgen, as a share of the reference period
# (benches/div8_selgen.sp, void_share, at icp_trim 10): a window still open
# this long after sel rose raises timeout, which resets the pfd and makes the
# pump throw its comparison away. The timer runs on biasgen's untrimmed unit,
# so icp_trim does not move it.
VOID_SHARE = {"tt": 0.392, "ss": 0.408, "ff": 0.401}


class Table:
    """One corner's bands, control range, presets, pump and filter, from the blocks bench's model.json."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.corner = parameters.corner
        self.vlo, self.vhi = parameters.vlo, parameters.vhi
        self.v_mid, self.v_fast = parameters.preset_middle, parameters.preset_fast
        self.curves = {code: model.band_curve(parameters, code) for code in parameters.bands}
        self.spans = {code: (float(voltage[0]), float(voltage[-1])) for code, (voltage, _) in parameters.bands.items()}
        self.cache = {}
        if self.corner not in SELECT_TIMEOUT_PS or self.corner not in VOID_SHARE:
            raise model.ModelError(f"no select time-out or comparison limit known for corner {self.corner}")
        if not self.vlo < self.v_fast < self.v_mid < self.vhi:
            raise model.ModelError(f"expected vlo < fast tap < mid-range < vhi at {self.corner}")

    def frequency(self, coarse, fine, vctrl):
        """Ring frequency in Hz; beyond the tuning points the band stops tuning."""
        key = coarse, fine, vctrl
        if key not in self.cache:
            low, high = self.spans[coarse, fine]
            if len(self.cache) > 100000:
                self.cache.clear()
            self.cache[key] = float(self.curves[coarse, fine](min(max(vctrl, low), high)))
        return self.cache[key]

    def vctrl_for(self, coarse, fine, frequency):
        """The control voltage at which a band runs at this frequency, held to its tuning points."""
        low, high = self.spans[coarse, fine]
        for _ in range(40):
            middle = (low + high) / 2
            if self.frequency(coarse, fine, middle) > frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def reach(self, coarse, fine):
        """Slowest and fastest frequency of a band over the control range."""
        return self.frequency(coarse, fine, self.vhi), self.frequency(coarse, fine, self.vlo)

    def lowest(self):
        return min(self.reach(*code)[0] for code in self.curves)

    def highest(self):
        return max(self.reach(*code)[1] for code in self.curves)

    def loop(self, fref, coarse, fine, period_gain=None, static_error_ps=None, ripple_ratio=None):
        """The loop model where the band runs at 8 fref.

        period_gain scales the pump and its charge curve to that G,
        static_error_ps sets the pump's charge at zero error so that the loop
        settles on that error, and ripple_ratio sets the filter's R so that
        the ripple pole lies that many times above the crossover, G fref / 2 pi.
        """
        vctrl = self.vctrl_for(coarse, fine, DIV_RATIO * fref)
        loop = model.loop_at(self.parameters, (coarse, fine), vctrl, fref=fref, ratio=DIV_RATIO)
        if period_gain is not None:
            factor = period_gain / model.period_gain(loop)
            curve = loop.charge_curve and (loop.charge_curve[0],
                                           tuple(factor * charge for charge in loop.charge_curve[1]))
            loop = replace(loop, icp=loop.icp * factor, source_minus_sink=loop.source_minus_sink * factor,
                           charge_curve=curve)
        if ripple_ratio is not None:
            series = loop.c_ripple * loop.c_main / (loop.c_ripple + loop.c_main)
            loop = replace(loop, r_filter=1 / (ripple_ratio * series * model.period_gain(loop) * fref))
        if static_error_ps is not None:
            error = static_error_ps * 1e-12
            if loop.charge_curve is None:
                source, sink = model.pump_currents(loop)
                charge = error * (source if error > 0 else sink)
            else:
                charge = model.curve_charge(error, *loop.charge_curve)
            loop = replace(loop, offset_charge=-charge)
        return loop


def read_table(path):
    return Table(model.read_parameters(path))


@dataclass
class Period:
    """One reference rising edge as the pfd saw it, at its plant time and at the simulator's ps."""
    time: float
    edge: int
    injected: bool
    compared: bool
    error: float
    good: bool
    pumped: bool
    vctrl: float


@dataclass
class Start:
    """The ring as inj_en rises."""
    time: float
    coarse: int
    fine: int
    vctrl: float
    frequency: float
    ring_scale: float


@dataclass
class Outputs:
    """pawl_ctrl's outputs, cached from value changes, with their history."""
    values: dict = field(default_factory=dict)
    history: dict = field(default_factory=dict)
    changed: dict = field(default_factory=dict)


class Plant:
    """The analog blocks as seen by pawl_ctrl.

    The reference and the ring run in one event loop. The ring's phase counts
    ring cycles since its last start, div8's q rises at cycle 4 and falls at 8,
    and with injection on sel rises at cycle 7.5 and the ring waits at the
    multiplexer from cycle 8 until the reference edge or the select time-out.
    A compared window that has been open longer than the comparison limit
    when the reference rises is not pumped. The pfd's window samplers clear
    in_window at the held eighth edge when no reference edge lies within the
    window of it, and at a reference edge set it from the error.
    Times are in ps as floats and are rounded only where an edge is driven, so
    the detector error keeps its fractions of a ps.

    The ring sees the band codes through bandhold, which passes them only
    while outbuf's retimed gate is closed. The gate follows oe GATE_CYCLES
    ring cycles late, and the band that the ring runs on is recorded with
    each change (band_history), as is the gate (gate_history).

    selgen's timeout rises when a window has been open for the comparison
    limit, or for the select time-out if that is shorter, and falls when the
    window closes. Neither that window nor the next one is pumped. With
    stale_window set, the pfd keeps in_window at a held eighth edge with no
    reference edge, as a pfd without its fb-side clearing would, so in_window
    changes only at a compared reference edge.
    """

    NAMES = ("coarse", "fine", "inj_en", "cp_en", "preset", "fast", "oe", "icp_trim", "lock", "band", "search_fail")

    def __init__(self, dut, table, fref, phase=0.0, static_error_ps=None, period_gain=None, ripple_ratio=None,
                 stale_window=False):
        self.dut = dut
        self.table = table
        self.fref = fref
        self.reference_period = 1e12 / fref
        self.static_error = static_error_ps
        self.period_gain = period_gain
        self.ripple_ratio = ripple_ratio
        self.timeout = SELECT_TIMEOUT_PS[table.corner]
        self.void_share = VOID_SHARE[table.corner]
        self.stale_window = stale_window
        self.outputs = Outputs()
        self.ring_scale = 1.0
        self.now = 0.0

        # outbuf's gate and bandhold
        self.gate_open = False
        self.gate_target = 0
        self.gate_due = None
        self.band = (2, 4)
        self.band_history = [(0, self.band)]
        self.gate_history = [(0, 0)]

        # reference
        self.reference_level = 0
        self.next_rise = self.reference_period / 2
        self.next_fall = None
        self.stop_level = None
        self.rise_at = None
        self.edges = []
        self.simulated = 0

        # ring and div8
        self.phase = phase % 8
        self.phase_time = 0.0
        self.injected = False
        self.holding = False
        self.hold_start = None
        self.sel_rise = None
        self.armed_at = None
        self.first_window = False
        self.q = 1 if 4 <= self.phase < 8 else 0
        self.periods = []
        self.starts = []
        self.q_rises = []
        self.q_rise_edges = []

        # selgen's timeout
        self.timeout_level = 0
        self.window_expired = False
        self.last_window_expired = False
        self.timeout_rises = []

        # pump and filter
        self.vctrl = table.v_mid
        self.tracker = None
        self.pending = []

    # outputs of pawl_ctrl

    def output(self, name, default=0):
        value = self.outputs.values.get(name)
        return default if value is None else value

    async def monitor(self, name):
        signal = getattr(self.dut, name)
        event = self.outputs.changed.setdefault(name, Event())
        history = self.outputs.history.setdefault(name, [])
        self.record(name, signal, history)
        while True:
            await signal.value_change
            self.record(name, signal, history)
            event.set()
            event.clear()

    def record(self, name, signal, history):
        value = signal.value
        value = int(value) if value.is_resolvable else None
        self.outputs.values[name] = value
        history.append((get_sim_time("ps"), value))

    # ring

    def ring_period(self):
        return 1e12 / (self.ring_scale * self.table.frequency(*self.band, self.vctrl))

    def advance_ring(self, now):
        if not self.holding:
            self.phase = min(self.phase + (now - self.phase_time) / self.ring_period(), 8.0)
        self.phase_time = now

    def hold(self, now, sel_rise):
        self.holding = True
        self.hold_start = now
        self.sel_rise = sel_rise

    def timeout_time(self):
        """When the open window's timeout rises, or None."""
        if not self.holding or self.timeout_level:
            return None
        return self.sel_rise + min(self.comparison_limit(), self.timeout - 1.0)

    def close_window(self):
        """The window has closed: timeout falls, and the next window knows whether this one timed out."""
        self.last_window_expired = self.window_expired
        self.window_expired = False
        if self.timeout_level:
            self.timeout_level = 0
            self.dut.timeout.value = 0

    def raise_timeout(self):
        self.timeout_level = 1
        self.window_expired = True
        self.timeout_rises.append(self.simulated)
        self.dut.timeout.value = 1

    def next_ring_time(self):
        if self.holding:
            return self.sel_rise + self.timeout
        period = self.ring_period()
        if self.phase < 4:
            return self.phase_time + (4 - self.phase) * period
        return self.phase_time + (8 - self.phase) * period

    def ring_event(self, now):
        """q edge at cycle 4 or 8, or the end of a hold on the select time-out."""
        if self.holding:
            self.holding = False
            self.first_window = False
            self.close_window()
            self.phase, self.phase_time = 0.0, now
            self.drive_q(0)
            return
        self.phase_time = now
        if self.phase < 4:
            self.phase = 4.0
            self.drive_q(1)
            return
        self.phase = 0.0
        if self.injected and self.output("inj_en"):
            self.phase = 8.0
            self.hold(now, now - 0.5 * self.ring_period())
            self.pending.append((now + PFD_DELAY_PS, "eighth_edge", now))
        else:
            self.injected = False
        self.drive_q(0)

    def drive_q(self, level):
        if level != self.q:
            self.q = level
            self.dut.div_clk.value = level
            if level:
                self.q_rises.append(self.now)
                self.q_rise_edges.append(self.simulated)

    # reference, pfd and pump

    def reference_rise(self, now):
        self.edges.append(now)
        inj_en = self.output("inj_en")
        window_open = self.holding or (self.injected and self.phase >= SEL_PHASE)
        start = self.first_window or (self.injected and window_open)
        compared, error, good, pumped = False, 0.0, False, False
        after_timeout = self.last_window_expired

        if self.injected and window_open and not self.first_window:
            eighth = self.hold_start if self.holding else self.phase_time + (8 - self.phase) * self.ring_period()
            error = now - eighth
            compared = True
            good = abs(error) < WINDOW_PS
            self.pending.append((now + PFD_DELAY_PS, "in_window", int(good)))
            opened = self.sel_rise if self.holding else now - (self.phase - SEL_PHASE) * self.ring_period()
            pumped = (bool(self.output("cp_en")) and now - opened <= self.comparison_limit()
                      and not self.window_expired and not after_timeout)
        self.pump(error, pumped)

        if start:
            if window_open:
                self.close_window()
            self.holding = False
            self.phase, self.phase_time = 0.0, now
            self.drive_q(0)
            self.first_window = False
            self.injected = bool(inj_en)
        elif self.injected and not inj_en:
            self.injected = False
        self.periods.append(Period(now, self.simulated, start, compared, error, good, pumped, self.vctrl))

    def reference_fall(self, now):
        if self.output("inj_en") and not self.injected and not self.first_window:
            if self.armed_at is not None and now >= self.armed_at:
                # The first window holds the ring from here until the reference rises. The real
                # one waits for the next fb low phase, less than a ring cycle later.
                self.first_window = True
                self.advance_ring(now)
                self.hold(now, now)

    def comparison_limit(self):
        """How long after sel rose a window is still compared, in ps."""
        return self.void_share * self.reference_period

    def pump(self, error_ps, pumped):
        if self.output("preset", 1):
            self.tracker = None
            self.vctrl = self.table.v_fast if self.output("fast") else self.table.v_mid
        else:
            if self.tracker is None:
                loop = self.table.loop(self.fref, *self.band, self.period_gain, self.static_error, self.ripple_ratio)
                self.tracker = model.Tracker(loop, self.vctrl, rails=(0.0, self.table.parameters.vdd))
            self.vctrl = float(self.tracker.advance(error_ps * 1e-12, pumped))
        self.pending.append((self.now + PFD_DELAY_PS, "vc_lo", int(self.vctrl < self.table.vlo)))
        self.pending.append((self.now + PFD_DELAY_PS, "vc_hi", int(self.vctrl > self.table.vhi)))

    # outbuf's gate and bandhold

    def note_oe(self):
        """A new oe level moves the gate GATE_CYCLES ring cycles after the change."""
        history = self.outputs.history.get("oe")
        if not history:
            return
        changed, level = history[-1]
        level = level or 0
        if level == self.gate_target:
            return
        self.gate_target = level
        if level == int(self.gate_open):
            self.gate_due = None
        else:
            self.gate_due = changed + GATE_CYCLES * self.ring_period()

    def move_gate(self, now):
        # The ring keeps the old band up to here. Its next q edge was timed on
        # that band, so the phase stays short of it and the edge comes late.
        if not self.holding:
            boundary = 4.0 if self.phase < 4 else 8.0
            self.advance_ring(max(now, self.phase_time))
            self.phase = min(self.phase, boundary - 1e-9)
        self.gate_open = bool(self.gate_target)
        self.gate_due = None
        self.gate_history.append((round(now), int(self.gate_open)))

    def follow_codes(self):
        """bandhold passes pawl_ctrl's codes to the ring while the gate is closed.

        The ring takes the new band from here on, but the change is recorded
        when bandhold passed it: as the codes moved, or as the gate closed.
        """
        codes = self.output("coarse", 2), self.output("fine", 4)
        if not self.gate_open and codes != self.band:
            histories = [self.outputs.history.get(name) for name in ("coarse", "fine")]
            moved = max((history[-1][0] for history in histories if history), default=0)
            closed = self.gate_history[-1][0]
            self.band = codes
            self.band_history.append((max(moved, closed), codes))

    # reference control from the test

    def stop_reference(self, level):
        """No reference edge after the next one that leaves the input at this level."""
        self.stop_level = level

    def drop_pulse(self):
        """The next reference pulse goes missing: the input stays low for one more period."""
        if self.next_rise is not None:
            self.next_rise += self.reference_period
        else:
            self.rise_at = self.next_fall + 1.5 * self.reference_period

    def retime_reference(self, period, next_rise):
        """A new reference period from the next falling edge on, with the next rising edge at next_rise."""
        self.reference_period = period
        self.rise_at = next_rise

    def resume_reference(self):
        self.stop_level = None
        if self.next_rise is None and self.next_fall is None:
            if self.reference_level:
                self.next_fall = self.now + 1
            else:
                self.next_rise = self.now + 1

    # event loop

    async def run(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div_clk.value = self.q
        dut.in_window.value = 0
        dut.timeout.value = 0
        dut.vc_lo.value = int(self.vctrl < self.table.vlo)
        dut.vc_hi.value = int(self.vctrl > self.table.vhi)
        simulated = get_sim_time("ps")
        self.now = self.phase_time = float(simulated)
        self.next_rise += simulated
        self.follow_codes()
        while True:
            events = [(self.next_ring_time(), "ring")]
            if self.timeout_time() is not None:
                events.append((self.timeout_time(), "timeout"))
            if self.gate_due is not None:
                events.append((self.gate_due, "gate"))
            if self.next_rise is not None:
                events.append((self.next_rise, "rise"))
            if self.next_fall is not None:
                events.append((self.next_fall, "fall"))
            when, kind = min(events)
            when = max(when, self.now)
            step = max(1, round(when) - simulated)
            await Timer(step, unit="ps")
            simulated += step
            self.simulated = simulated

            # An oe change while we waited moves the gate at its own time, which may lie behind us.
            self.note_oe()
            due = self.gate_due
            if due is not None and due <= when:
                self.move_gate(due)
                self.follow_codes()
            if kind == "rise" and (self.next_rise is None or self.next_rise > when):
                # the test moved this edge while we waited for it
                continue
            self.now = when
            self.apply_pending(when)
            self.preset_level()

            if kind == "rise":
                self.advance_ring(when)
                self.reference_level = 1
                dut.ref_clk.value = 1
                self.reference_rise(when)
                self.next_rise = None
                self.next_fall = None if self.stop_level == 1 else when + self.reference_period / 2
            elif kind == "fall":
                self.advance_ring(when)
                self.reference_level = 0
                dut.ref_clk.value = 0
                self.reference_fall(when)
                self.next_fall = None
                self.next_rise = None if self.stop_level == 0 else when + self.reference_period / 2
                if self.rise_at is not None and self.next_rise is not None:
                    self.next_rise, self.rise_at = max(self.rise_at, when + 1), None
            elif kind == "timeout":
                self.raise_timeout()
            elif kind == "ring":
                self.ring_event(when)
            self.follow_codes()
            self.arm_injection()

    def preset_level(self):
        if self.output("preset", 1):
            level = self.table.v_fast if self.output("fast") else self.table.v_mid
            if level != self.vctrl:
                self.vctrl = level
                self.tracker = None

    def arm_injection(self):
        """inj_en reaches selgen through two ring-clocked flops."""
        if self.output("inj_en"):
            if self.armed_at is None:
                rise = self.outputs.history["inj_en"][-1][0]
                self.armed_at = rise + 2 * self.ring_period()
                self.starts.append(Start(rise, *self.band, self.vctrl, 1e12 / self.ring_period(), self.ring_scale))
        else:
            self.armed_at = None
            self.first_window = False

    def apply_pending(self, now):
        if not self.pending:
            return
        keep = []
        for when, name, value in self.pending:
            if when > now:
                keep.append((when, name, value))
            elif name == "eighth_edge":
                # fb's sampler reads the reference still low: in_window falls,
                # unless a reference edge came within the window of the eighth edge
                if not self.stale_window and not any(abs(edge - value) < WINDOW_PS for edge in self.edges[-2:]):
                    self.dut.in_window.value = 0
            else:
                getattr(self.dut, name).value = value
        self.pending = keep
