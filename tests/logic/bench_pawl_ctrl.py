"""Self-checking cases of pawl_ctrl around the loop model, on one corner's band table."""

import random
import re

import cocotb
from cocotb import Param
from cocotb.triggers import RisingEdge

from harness import LOCK_LIMIT, Bench, table_from_environment
from pawl import model
from pawl.logic import BEYOND
from plant import DIV_RATIO

TABLE = table_from_environment()
TARGET_LOW, TARGET_HIGH = 2.5e9, 5.0e9
SWEEP = [2.5e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9]
BOUNDARY_STEPS = range(-3, 4)
BOUNDARY_STEP = 0.005
MIDDLE = 4.0e9
WATCHDOG_LIMIT = 8
STALE_PERIODS = 150
LOSS_LIMIT = 16
RETRY_LIMIT = 2
TRACK_LIMIT = 192
STATES = ["bias", "coarse", "fine", "capture", "pull_in", "lock"]


def trial_fine_codes():
    """Fine code of each coarse trial: the top level's OVERLAP_FINE parameter where it has one, else code 4."""
    try:
        packed = int(cocotb.top.OVERLAP_FINE.value)
    except AttributeError:
        return {coarse: 4 for coarse in range(1, 4)}
    return {coarse: packed >> (3 * coarse) & 7 for coarse in range(1, 4)}


def coarse_boundaries(table):
    """Where the coarse search flips: each coarse code's trial fine code at mid-range."""
    return {coarse: table.frequency(coarse, fine, table.v_mid) for coarse, fine in trial_fine_codes().items()}


def overlap_centres(table):
    """Middle of the overlap of each coarse code with the next slower one, where an ideal search would flip."""
    ranges = {coarse: (min(table.reach(coarse, fine)[0] for fine in range(8)),
                       max(table.reach(coarse, fine)[1] for fine in range(8))) for coarse in range(4)}
    return {coarse: (ranges[coarse][0] * ranges[coarse - 1][1]) ** 0.5 for coarse in range(1, 4)}


def target_cases(table):
    targets = [Param(target, f"sweep_{target / 1e9:.2f}GHz") for target in SWEEP]
    for kind, boundaries in (("decision", coarse_boundaries(table)), ("overlap", overlap_centres(table))):
        for coarse, boundary in boundaries.items():
            for step in BOUNDARY_STEPS:
                target = boundary * (1 + BOUNDARY_STEP * step)
                if TARGET_LOW <= target <= TARGET_HIGH:
                    name = f"{kind}{coarse}_{step * BOUNDARY_STEP * 100:+.1f}pct"
                    targets.append(Param(target, name))
    return targets


def end_code_targets(table, ends=(7, 0)):
    """Targets for which the search should keep an end fine code: fine 7 near a coarse code's top, or fine 0."""
    targets = []
    if 7 in ends:
        for coarse in (2, 1, 0):
            low = table.frequency(coarse, 6, table.v_fast) * 64 / 66
            high = table.frequency(coarse, 7, table.v_fast) * 64 / 66
            targets.append((low + high) / 2)
    if 0 in ends:
        for coarse in (1, 2, 3):
            target = 0.99 * table.frequency(coarse, 0, table.v_fast) * 64 / 66
            if table.reach(coarse, 0)[0] * 1.01 < target:
                targets.append(target)
    return [target for target in targets if TARGET_LOW <= target <= TARGET_HIGH]


def beyond_end(target, coarse, fine, margin):
    """Ring scale at which the kept end band no longer reaches the target."""
    if fine == 7:
        return (1 - margin) * target / TABLE.frequency(coarse, 7, TABLE.vlo)
    return (1 + margin) * target / TABLE.frequency(coarse, 0, TABLE.vhi)


async def end_code_bench(dut, ends=(7, 0)):
    """A bench at capture whose search kept fine 7 below coarse 3 or fine 0 above coarse 0, with its band."""
    for target in end_code_targets(TABLE, ends):
        bench = locked_bench(dut, target)
        await bench.start()
        if await bench.wait_for("inj_en", 1, LOCK_LIMIT):
            await bench.periods(1)
            coarse, fine = bench.out("coarse"), bench.out("fine")
            if (fine == 7 and coarse < 3 and 7 in ends) or (fine == 0 and coarse > 0 and 0 in ends):
                return bench, coarse, fine
        bench.stop()
    raise AssertionError(f"no target in {TABLE.corner}'s table made the search keep an end fine code")


def locked_bench(dut, target=MIDDLE, **options):
    return Bench(dut, TABLE, target, phase=random.uniform(0, DIV_RATIO), **options)


async def locked(bench):
    await bench.start()
    return await bench.expect_lock()


@cocotb.test()
@cocotb.parametrize(case=target_cases(TABLE))
async def lock_target(dut, case):
    """Reset to lock for a target, and a random count phase."""
    bench = locked_bench(dut, case)
    await locked(bench)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(side=["above", "below"])
async def unreachable(dut, side):
    """No band reaches the target: search_fail rises and lock stays low."""
    target = TABLE.highest() * BEYOND if side == "above" else TABLE.lowest() / BEYOND
    bench = locked_bench(dut, target)
    # no band can start fast on a target below the slowest
    bench.starts_unchecked_from = 0.0
    await bench.start()
    failed = await bench.wait_for("search_fail", 1, 2 * LOCK_LIMIT)
    bench.check(failed, f"search_fail did not rise within {2 * LOCK_LIMIT} periods")
    await bench.periods(200)
    bench.check(not bench.ever("lock", 1), "lock rose")
    bench.check(bench.out("oe") == 0, "the output gate opened")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(phase=[Param(index / 2, f"half_cycle_{index}") for index in range(16)])
async def div8_phase(dut, phase):
    """Sixteen div8 phases as injection starts (S2, F6)."""
    bench = Bench(dut, TABLE, MIDDLE, phase=phase)
    await locked(bench)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(offset=[2.0, -2.0], gain=[0.1, 0.38], ripple=[3, 5])
async def static_error(dut, offset, gain, ripple):
    """A one-sided settle onto a static error locks without a retry, ripple pole 3 or 5 times above crossover (R1)."""
    bench = locked_bench(dut, static_error_ps=offset, period_gain=gain, ripple_ratio=ripple)
    await locked(bench)
    await bench.periods(200)
    captures = len(bench.rises("inj_en"))
    bench.check(captures == 1, f"{captures - 1} retries")
    bench.check(bench.out("lock") == 1, "lock fell while settled")
    settled = [period.error for period in bench.plant.periods[-20:]]
    bench.check(max(abs(error - offset) for error in settled) < 0.3,
                f"the loop settled at {min(settled):.2f} to {max(settled):.2f} ps, not {offset} ps")
    bench.finish()


async def in_window_run(bench, count=20):
    """Wait until the last `count` periods were all in window, or LOCK_LIMIT periods."""
    for _ in range(LOCK_LIMIT):
        if sum(period.good for period in bench.plant.periods[-count:]) == count:
            return
        await bench.periods(1)


@cocotb.test()
@cocotb.parametrize(stage=["pull_in", "lock"])
async def stale_in_window(dut, stage):
    """Every window ends on selgen's time-out with in_window left high: lock neither rises nor holds (F7, G7).

    The pfd keeps in_window at a lone eighth edge here. The reference is then
    slowed to the ring's period with its time-out hold, 7.5 ring cycles and
    the select time-out, and placed 3 ring cycles after each release, so it
    never meets a window while div8 still makes one edge a period.
    """
    bench = locked_bench(dut, stale_window=True)
    await bench.start()
    if stage == "lock":
        await bench.expect_lock()
    else:
        await bench.wait_state("pull_in")
        await in_window_run(bench)
        bench.check(bench.out("lock") == 0, "lock before the reference slowed; the case lost its point")
    await RisingEdge(dut.ref_clk)
    ring = bench.plant.ring_period()
    period = 7.5 * ring + bench.plant.timeout
    bench.plant.retime_reference(period, bench.plant.now + period + 3 * ring)
    slowed = bench.now()
    bench.starts_unchecked_from = slowed
    await bench.periods(STALE_PERIODS)
    after = [kind for edge, kind in bench.period_kinds() if edge > slowed + 2 * period]
    bench.check(after and all(kind == "bad" for kind in after), "a period after the slowdown did not time out")
    bench.check(dut.in_window.value == 1, "in_window is not stale high; the case lost its point")
    if stage == "lock":
        fell = [when for when, value in bench.plant.outputs.history["lock"] if when > slowed and value == 0]
        bench.check(fell and fell[0] - slowed < LOSS_LIMIT * period, f"lock held {LOSS_LIMIT} periods after "
                                                                      f"every window began to time out")
        slowed = fell[0] if fell else slowed
    bench.check(all(value != 1 for when, value in bench.plant.outputs.history["lock"] if when > slowed),
                "lock rose with every window timed out and in_window stale high")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(target=[Param(2.5e9, "312MHz"), Param(3.6e9, "450MHz"), Param(5.0e9, "625MHz")])
async def missing_pulse(dut, target):
    """One reference pulse goes missing in lock: lock holds, its window is one miss and the next is not counted (G1)."""
    bench = locked_bench(dut, target)
    await locked(bench)
    await bench.periods(80)
    gap = bench.now()
    bench.plant.drop_pulse()
    await bench.periods(14)
    bench.check(all(value == 1 for when, value in bench.plant.outputs.history["lock"] if when > gap),
                "lock fell after one missing reference pulse")
    kinds = [kind for edge, kind in bench.period_kinds() if edge > gap]
    # At low reference frequencies the ring is released before the late edge, and its next window
    # can time out too.
    pattern = re.fullmatch(r"g*b+sg*", "".join(kind[0] for kind in kinds))
    bench.check(pattern is not None, f"periods after the gap were {' '.join(kinds)}, not timed-out ones, "
                                     f"one skipped and good ones")
    bench.check(len(bench.rises("inj_en")) == 1, "injection restarted after one missing pulse")
    expected, taken = bench.expected_misses()
    misses = int(dut.u_lock_detect.misses.value)
    bench.check(misses == expected, f"pawl_ctrl holds {misses} misses, the lock rule gives {expected}")
    bench.finish()


@cocotb.test()
async def static_error_beyond_window(dut):
    """A reachable target whose band settles 8 ps off: three captures 192 periods apart, search_fail, no lock (G7)."""
    bench = locked_bench(dut, static_error_ps=8.0)
    await bench.start()
    failed = await bench.wait_for("search_fail", 1, 3 * LOCK_LIMIT)
    bench.check(failed, f"search_fail did not rise within {3 * LOCK_LIMIT} periods")
    await bench.periods(50)
    captures = len(bench.rises("inj_en"))
    bench.check(captures == RETRY_LIMIT + 1, f"{captures} captures, not {RETRY_LIMIT + 1}")
    bench.check(not bench.ever("lock", 1), "lock rose")
    history = bench.plant.outputs.history["cp_en"]
    falls = [when for (_, old), (when, new) in zip(history, history[1:])
             if old == 1 and new == 0 and when > bench.releases[0]]
    for rise, fall in zip(bench.rises("cp_en"), falls):
        tracked = bench.edges_between(rise, fall)
        bench.check(TRACK_LIMIT < tracked <= TRACK_LIMIT + 4, f"tracking lasted {tracked} periods, not "
                                                            f"{TRACK_LIMIT} and the gate")
    bench.check(len(falls) == RETRY_LIMIT + 1, f"the pump was turned off {len(falls)} times, not {RETRY_LIMIT + 1}")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(state=STATES, level=[0, 1])
async def stopped_reference(dut, state, level):
    """The reference stops high or low: the watchdog drops lock, cp_en and inj_en, and lock returns (R8, F8).

    The watchdog counts 4 div8 periods without a reference edge, and its
    synchroniser and the edge's phase may add up to 4 more.
    """
    bench = locked_bench(dut)
    await bench.start()
    if not await bench.wait_state(state):
        bench.finish()
        return
    await bench.periods(3)
    bench.plant.stop_reference(level)
    await bench.periods(1.5)
    last = bench.plant.edges[-1]
    for _ in range(200):
        if sum(when > last for when in bench.plant.q_rises) >= WATCHDOG_LIMIT + 2:
            break
        await bench.periods(1)
    else:
        bench.miss("div8 stopped with the reference")
        bench.finish()
        return
    limit = [when for when in bench.plant.q_rises if when > last][WATCHDOG_LIMIT - 1]
    for name in ("lock", "cp_en", "inj_en"):
        value = bench.value_at(name, limit + 1)
        bench.check(value == 0, f"{name} is {value} at the {WATCHDOG_LIMIT}th div8 edge after the last reference edge")
    bench.plant.resume_reference()
    await bench.expect_lock(since=bench.now())
    bench.finish()


@cocotb.test()
@cocotb.parametrize(state=STATES)
async def reset_in_state(dut, state):
    """rst_n in every state, then lock again."""
    bench = locked_bench(dut)
    await bench.start()
    if await bench.wait_state(state):
        await bench.periods(3)
        await bench.reset()
        await bench.expect_lock()
    bench.finish()


@cocotb.test()
async def reset_in_lock(dut):
    """rst_n in lock on a band other than the reset band: the ring keeps its band until the gate has closed (H5)."""
    bench = locked_bench(dut, TARGET_LOW)
    await locked(bench)
    locked_band = bench.plant.band
    reset_band = (2, trial_fine_codes()[2])
    bench.check(locked_band != reset_band, f"locked on the reset band {locked_band}, so the case shows nothing")
    await bench.periods(3)
    start = bench.now()
    ring_period = bench.plant.ring_period()
    await bench.reset()

    closed = [when for when, level in bench.plant.gate_history if when > start and level == 0]
    moved = [(when, band) for when, band in bench.plant.band_history if when >= start]
    codes = bench.value_at("coarse", start + 1), bench.value_at("fine", start + 1)
    bench.check(codes == reset_band, f"the codes read {codes} just after rst_n fell, not the reset band {reset_band}")
    if bench.check(closed, "the output gate never closed in reset") and bench.check(moved, "the ring never left its band"):
        bench.check(closed[0] - start <= 2 * ring_period,
                    f"the gate closed {(closed[0] - start) / 1000:.2f} ns into rst_n, after two ring cycles")
        bench.check(moved[0][0] >= closed[0], f"the ring left band {locked_band} {(closed[0] - moved[0][0]) / 1000:.2f} ns "
                                              f"before the gate closed")
        bench.check(moved[0][1] == reset_band, f"the ring moved to {moved[0][1]}, not to the reset band {reset_band}")
    await bench.expect_lock()
    bench.finish()


@cocotb.test()
async def slow_drift(dut):
    """After lock on an end fine code the ring drifts 0.01% a period until only the next coarse code holds it (S4)."""
    bench, coarse, fine = await end_code_bench(dut)
    await bench.expect_lock()
    await drift(bench, beyond_end(bench.target, coarse, fine, 0.03))
    await bench.expect_lock(since=bench.now())
    expected = coarse + 1 if fine == 7 else coarse - 1
    bench.check(bench.out("coarse") == expected, f"coarse went from {coarse} to {bench.out('coarse')}, not {expected}")
    bench.check(not bench.ever("search_fail", 1), "search_fail rose")
    bench.finish()


@cocotb.test()
async def coarse_retry(dut):
    """The search keeps an end fine code, then the ring moves 2% past it: one coarse retry, lock within 3 us (F10)."""
    bench, coarse, fine = await end_code_bench(dut)
    bench.plant.ring_scale = beyond_end(bench.target, coarse, fine, 0.02)
    await bench.expect_lock()
    expected = coarse + 1 if fine == 7 else coarse - 1
    bench.check(bench.out("coarse") == expected, f"lock on coarse {bench.out('coarse')}, not {expected}")
    bench.finish()


@cocotb.test()
async def coarse_down_retry(dut):
    """The ring speeds up until its band runs out at fine 0: fine retries down, then one coarse step down and lock.

    The search can keep fine 0 above coarse 0 only for a few targets, so
    the case starts from the lowest fine code that a sweep target locks on
    and steps down to fine 0 by retries first. Stepping coarse down, the
    retry counts fine 7 first.
    """
    bands = model.band_table(TABLE.parameters)
    kept = {target: model.search(bands, target) for target in SWEEP}
    targets = [target for target, band in kept.items() if band is not None and band[0] >= 1]
    if not targets:
        raise AssertionError(f"no sweep target keeps a band above coarse 0 in {TABLE.corner}'s table")
    bench = locked_bench(dut, min(targets, key=lambda target: (kept[target][1], target)))
    await locked(bench)
    coarse = bench.out("coarse")
    for _ in range(8):
        if bench.out("coarse") != coarse:
            break
        band = bench.out("coarse"), bench.out("fine")
        await drift(bench, 1.02 * bench.target / TABLE.frequency(*band, TABLE.vhi))
        if await bench.expect_lock(since=bench.now()) is None:
            break
    bench.check(bench.out("coarse") == coarse - 1, f"coarse went from {coarse} to {bench.out('coarse')}, "
                                                   f"not {coarse - 1}")
    bench.check(not bench.ever("search_fail", 1), "search_fail rose")
    bench.finish()


async def middle_code_bench(dut, direction):
    """A locked bench whose band has a fine code beyond it in that direction (+1 faster, -1 slower)."""
    for target in SWEEP:
        bench = locked_bench(dut, target)
        await locked(bench)
        if bench.out("lock") == 1 and 0 <= bench.out("fine") + direction <= 7:
            return bench
        bench.stop()
    raise AssertionError(f"no sweep target locked on a band with a fine code beyond it in {TABLE.corner}'s table")


async def drift(bench, final):
    """Move the ring's speed 0.01% a reference period toward `final`."""
    step = 1e-4 if final > bench.plant.ring_scale else -1e-4
    while (bench.plant.ring_scale - final) * step < 0:
        bench.plant.ring_scale += step
        await bench.periods(1)


@cocotb.test()
@cocotb.parametrize(direction=[Param(1, "faster_code"), Param(-1, "slower_code")])
async def fine_retry(dut, direction):
    """After lock the ring drifts 2% past its band: exactly one retry, one fine code toward the limit (R1, S4)."""
    bench = await middle_code_bench(dut, direction)
    coarse, fine = bench.out("coarse"), bench.out("fine")
    captures = len(bench.rises("inj_en"))
    if direction > 0:
        await drift(bench, 0.98 * bench.target / TABLE.frequency(coarse, fine, TABLE.vlo))
    else:
        await drift(bench, 1.02 * bench.target / TABLE.frequency(coarse, fine, TABLE.vhi))
    await bench.expect_lock(since=bench.now())
    await bench.periods(100)
    bench.check((bench.out("coarse"), bench.out("fine")) == (coarse, fine + direction),
                f"band {bench.out('coarse')},{bench.out('fine')} after the retry from {coarse},{fine}")
    bench.check(len(bench.rises("inj_en")) == captures + 1, f"{len(bench.rises('inj_en')) - captures} captures after "
                                                            f"the ring moved, not one")
    bench.finish()


def shared_target(table, near=MIDDLE):
    """A target near `near` that two fine neighbours both reach with 2% to spare: the centre of their overlap."""
    centres = []
    for coarse, fine in table.curves:
        if (coarse, fine + 1) in table.curves:
            low = max(table.reach(coarse, fine)[0], table.reach(coarse, fine + 1)[0])
            high = min(table.reach(coarse, fine)[1], table.reach(coarse, fine + 1)[1])
            if low * 1.02 < high / 1.02:
                centres.append((low * high) ** 0.5)
    if not centres:
        raise RuntimeError("no two fine neighbours overlap by more than 4%")
    return min(centres, key=lambda centre: abs(centre - near))


def neighbour(bench):
    """The band nearest the locked one, other than it, that reaches the target with 2% to spare."""
    coarse, fine = bench.out("coarse"), bench.out("fine")
    reaching = [code for code in TABLE.curves if code != (coarse, fine)
                and TABLE.reach(*code)[0] * 1.02 < bench.target < TABLE.reach(*code)[1] / 1.02]
    if not reaching:
        raise RuntimeError(f"no band but {coarse},{fine} reaches the target")
    return min(reaching, key=lambda code: (abs(code[0] - coarse) * 8 + abs(code[1] - fine), code))


@cocotb.test()
async def write_band(dut):
    """Manual band writes in lock close the gate, change the band and lock again (R3)."""
    bench = locked_bench(dut, shared_target(TABLE))
    await locked(bench)
    coarse, fine = bench.out("coarse"), bench.out("fine")
    await bench.write(1, coarse << 3 | fine)
    bench.starts_unchecked_from = bench.now()
    await bench.write(0, 0b101)
    await bench.relock()
    new = neighbour(bench)
    await bench.write(1, new[0] << 3 | new[1])
    await bench.relock()
    bench.check((bench.out("coarse"), bench.out("fine")) == new, f"band {bench.out('coarse')},{bench.out('fine')} "
                                                                 f"after writing {new}")
    bench.finish()


@cocotb.test()
async def write_free_run(dut):
    """Free run in lock: injection and pump off, output on; leaving it locks again (R3)."""
    bench = locked_bench(dut)
    await locked(bench)
    await bench.write(0, 0b1001)
    await bench.periods(16)
    for name, value in {"inj_en": 0, "cp_en": 0, "oe": 1, "lock": 0}.items():
        bench.check(bench.out(name) == value, f"{name} is {bench.out(name)} in free run")
    await bench.write(0, 0b0001)
    await bench.expect_lock(since=bench.now())
    bench.finish()


@cocotb.test()
@cocotb.parametrize(mode=["restart", "disable"])
async def write_mode(dut, mode):
    """Restart, or enable off and on, in lock."""
    bench = locked_bench(dut)
    await locked(bench)
    if mode == "restart":
        await bench.write(0, 0b0011)
    else:
        await bench.write(0, 0b0000)
        await bench.periods(16)
        for name in ("inj_en", "cp_en", "oe", "lock"):
            bench.check(bench.out(name) == 0, f"{name} is {bench.out(name)} with enable off")
        await bench.write(0, 0b0001)
    await bench.periods(2)
    bench.check(bench.out("lock") == 0, f"lock still high after {mode}")
    await bench.expect_lock(since=bench.now())
    bench.finish()


@cocotb.test()
async def write_pump(dut):
    """An icp_trim write in lock reaches the pin and lock holds or returns."""
    bench = locked_bench(dut)
    await locked(bench)
    await bench.write(2, 0b01)
    await bench.periods(4)
    bench.check(bench.out("icp_trim") == 0b01, f"icp_trim is {bench.out('icp_trim')} after writing 1")
    await bench.expect_lock(since=bench.now())
    bench.finish()


@cocotb.test()
async def write_ignored(dut):
    """Writes to unused addresses and reserved bits change nothing."""
    bench = locked_bench(dut)
    await locked(bench)
    changes = {name: len(history) for name, history in bench.plant.outputs.history.items()}
    for address in range(4, 8):
        await bench.write(address, 0xFF)
    await bench.write(0, 0xF1)
    await bench.write(2, 0xFE)
    await bench.periods(100)
    moved = [name for name, history in bench.plant.outputs.history.items() if len(history) != changes[name]]
    bench.check(not moved, f"outputs moved after ignored writes: {moved}")
    bench.finish()


@cocotb.test()
async def write_lock_count(dut):
    """A lock count of 16 periods, then a restart."""
    bench = locked_bench(dut)
    await locked(bench)
    await bench.write(3, 0x71)
    bench.lock_count = 16
    await bench.write(0, 0b0011)
    await bench.relock()
    bench.finish()
