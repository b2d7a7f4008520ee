"""Reset to lock through pawl_ctrl around the loop model, for pawl.logic.lock_figures."""

import os
from pathlib import Path

import cocotb
from cocotb import Param

from harness import Bench, table_from_environment
from pawl.logic import lock_targets

WAIT_PERIODS = 2000
TABLE = table_from_environment()


@cocotb.test()
@cocotb.parametrize(case=[Param(case, f"{case[0] / 1e9:.3f}GHz")
                          for case in lock_targets(TABLE.lowest(), TABLE.highest())])
async def reset_to_lock(dut, case):
    target, reachable = case
    bench = Bench(dut, TABLE, target, phase=0.0)
    await bench.start()
    locked = await bench.wait_for("lock", 1, WAIT_PERIODS)
    periods = bench.edges_since(bench.releases[-1]) if locked else None
    bench.stop()
    with open(Path(os.environ["PAWL_LOCK_RECORDS"]), "a") as records:
        records.write(f"{target:.6e} {int(reachable)} {'none' if periods is None else periods}\n")
