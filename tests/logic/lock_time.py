"""Reset to lock through pawl_ctrl around the loop model, for pawl.logic.lock_figures."""

import os

import cocotb
from cocotb import Param

from harness import Bench, table_from_environment
from pawl.logic import read_lock_targets

WAIT_PERIODS = 2000
TABLE = table_from_environment()
TARGETS = read_lock_targets(os.environ["PAWL_LOCK_TARGETS"])


@cocotb.test()
@cocotb.parametrize(case=[Param(case, f"{case[0] / 1e9:.4f}GHz_phase{case[1]:g}") for case in TARGETS])
async def reset_to_lock(dut, case):
    """Reset to lock, or to search_fail, which ends the run early."""
    target, phase, reachable = case
    bench = Bench(dut, TABLE, target, phase=phase)
    await bench.start()
    for _ in range(WAIT_PERIODS // 10):
        if bench.out("lock") == 1 or bench.out("search_fail") == 1:
            break
        await bench.periods(10)
    rises = bench.rises("lock")
    periods = bench.edges_between(bench.releases[-1], rises[0]) if rises else None
    bench.stop()
    with open(os.environ["PAWL_LOCK_RECORDS"], "a") as records:
        records.write(f"{target:.6e} {phase:g} {int(reachable)} {'none' if periods is None else periods}\n")
