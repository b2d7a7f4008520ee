# pawl-tune

pawl-tune is a multiplying DLL that makes the 2.5 to 5.0 GHz forwarded clock of a die-to-die link
from a 312.5 to 625 MHz reference, at a fixed ratio of 8. A four-stage pseudo-differential inverter
ring runs at eight times the reference, and every reference rising edge replaces the ring's eighth
rising edge through a multiplexer in the first stage, so ring jitter cannot build up past eight
cycles. A tracking loop trims the ring so that its own eighth edge lands on the reference edge. The
ring is tuned the way a split-varactor LC oscillator is tuned: each stage output carries a MOS
capacitor load split 40/60, the 60% part switched by the fine band code and the 40% part on the
loop's control voltage, and a coarse code switches inverter fins. It is built on ASAP7
low-threshold FinFETs at 0.7 V, -40 to 125 C, as a pre-layout design on predictive models.

## Block diagram

```
ref_in -[refrx]-+- refp/refn ------------------------+------------------+
                |                                    v                  |
                |   +-[selgen]- sel, win ----->[mux_stage]->[delay_stage x3]-+-[outbuf]-- clk_out (10 fF)
                |   |     ^                          ^   (8 x varload)       |
                |   |     +---[div8]<-- fbp ---------+------- fbp/fbn -------+
                |   v           \- q                             ^
                +->[pfd]- up, dn ->[cpump]- vcp -[lfilter]- vctrl
                      \- in_window     \- vc_lo, vc_hi
[biasgen] -> vring (regulated ring supply), iref (switched-capacitor pump reference)

rst_n, reg_* --> [pawl_ctrl] --> coarse, fine, inj_en, cp_en, preset, fast, oe, icp_trim (to the analog blocks)
                  coarse, fine --> [bandhold] --> ring, passed only while outbuf's retimed gate is closed
   ref, q, in_window, vc_lo, vc_hi --^    \--> lock, band, search_fail
```

The ring's middle stage also takes ringstart, which releases one of its outputs whenever the
first two stages sit with their outputs equal, a stable state of the ring's common mode that a
power-up can leave it in. Every leaf block is a hand-written ngspice subcircuit in `circuits/`. `circuits/ring.sp` and
`circuits/pawl_tune.sp` are the levels above. The control logic, `pawl_ctrl`, is synthesisable
SystemVerilog in `rtl/` (`rtl/README.rst` describes its operation and its clock-domain crossings).
After reset it waits for the bias, searches the band by counting div8 edges over 64 reference
periods, captures with injection alone (vctrl preset at a fast tap, 16 injected periods), then
turns the pump on and declares lock after 64 periods inside the pfd's 5 ps window. A reference
watchdog clocked by div8 drops lock, the pump and injection when the reference stops.

## Pins

| pin | direction | use |
|---|---|---|
| ref_in | in | reference, 312.5 to 625 MHz, through a 50 ohm source with 20 ps edges |
| rst_n | in | asynchronous reset, low active, released synchronously to the reference |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register writes, synchronous to the reference |
| clk_out | out | 2.5 to 5.0 GHz into 10 fF, held low until lock |
| lock | out | high while locked |
| band[4:0] | out | band code in use, {coarse[1:0], fine[2:0]} |
| search_fail | out | high when no band reaches the target |

## Registers

There is no read port. A write to an unused address or a reserved bit is ignored.

| register | address | bits | reset |
|---|---|---|---|
| ctrl | 0 | [0] enable, [1] restart (self-clearing), [2] manual band, [3] free run (injection and pump off, output on) | enable 1, others 0 |
| band | 1 | [2:0] manual fine, [4:3] manual coarse | coarse 2, fine 4 |
| pump | 2 | [1:0] icp_trim | 2 |
| lockcfg | 3 | [3:0] lock count in 8-period units minus 1, [7:4] loss-of-lock count minus 1 | 7 and 7 (64 periods, 8 misses) |

A write that changes the band or the mode closes the output gate first, then applies the change and
acquires again.

## Results

Figures from the CI run of commit 2c4cbca (`signoff run signoff/pawl_tune.toml`). Each row says
which bench made it and whether it comes from the schematic (transistor netlists with ideal
passives and estimated wire loads) or from the loop model, whose parameters come from the same
bench's transistor decks at the same corner. The loop bench runs the whole IP on transistors at
5 GHz (625 MHz reference) through capture, lock and a 2% reference step.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest band frequency (GHz) | 1.67 | 1.52 | 1.81 | at most 2.5 | blocks, schematic |
| highest band frequency (GHz) | 7.25 | 5.94 | 8.63 | at least 5.0 | blocks, schematic |
| least overlap of neighbouring bands, across coarse codes (%) | 59.0 | 53.0 | 62.8 | at least 20 | blocks, schematic |
| worst fine-tune gain spread | 1.52 | 1.66 | withdrawn: read before vring settles | at most 2.5 | blocks, schematic |
| pushing, larger of +1% and -1% (%/%) | 0.040 | 0.100 | 0.108 | at most 0.6 | blocks, schematic |
| lowest tracking bandwidth (% of fref) | 2.72 | 2.55 | 3.03 | at least 1.667 | blocks, model |
| highest tracking bandwidth (% of fref) | 6.02 | 6.22 | 5.49 | at most 10 | blocks, model |
| lowest phase margin (deg) | 80.0 | 79.1 | 80.9 | at least 55 | blocks, model |
| reset to lock at 312.5 MHz, worst target (us) | 1.73 | 2.40 | 1.73 | at most 3 | blocks, model with pawl_ctrl |
| locks reported for unreachable targets | 0 | 0 | 0 | 0 | blocks, model with pawl_ctrl |
| periods not injected after inj_en | 0 | 0 | 0 | 0 | inject, schematic |
| largest detector error, last 32 periods (ps) | 0.39 | 0.22 | 0.87 | at most 3 | loop, schematic |
| detector error at pump turn-on (ps) | 111.4 | 120.3 | 108.0 | at least 20 | loop, schematic |
| periods without 8 ring edges | 0 | 0 | 0 | 0 | loop, schematic |
| wrong-way corrections, first 10 periods after pump turn-on and after the step | 0 | 0 | 0 | 0 | loop, schematic |
| supply power of the analog blocks (mW) | 0.387 |  |  | at most 6 | loop, schematic |
| reference spur on the band the loop bench locks on (dBc) | -50.9, band (3, 1) | -50.1, band (3, 5) | -47.0, band (2, 5) | at most -35 | loop, schematic |
| reference spur, worst of 10 mismatch seeds (dBc) | -38.7 |  |  | at most -35 | blocks, model from schematic decks |
| model against transistors after a 2% step (%) | 4.0 | 3.2 | 5.2 | at most 20 | loop, model and schematic |
| model's summed error after the step against the transistors' (%) | 4.0 | 6.1 | 3.6 | at most 20 | loop, model and schematic |
| failed checks of the logic bench | 0 |  |  | 0 | logic, model with pawl_ctrl |
| unknown outputs after reset | 0 |  |  | 0 | logic, Icarus |
| ring edges in 6 ns, 30 ns after a 100 ns power-up ramp from 0 V | 21 | 20 | 24 | at least 5 | power_up, schematic |
| largest detector error, last 32 of 72 periods after cp_en, manual band from the supply (ps) | 0.37 | 0.24 | 0.46 | at most 5 | pump_start_manual, schematic |
| the same, pump on 19 periods after the reference returns from the park (ps) | 0.57 | 3.66 | 0.46 | at most 5 | pump_start_recapture, schematic |
| clk_out duty cycle over 20 mismatch seeds (%) | 47.59 to 52.13 |  |  | 47 to 53 (stretch) | buffer, schematic |

Sign-off finds every row of the blocks, inject, loop, buffer, logic, power_up and pump_start benches
met at every corner, the ff gain spread on a reading withdrawn above (`doc/design_notes.rst`,
Tuning). The rows
whose benches are not built yet (jitter, glitch, the flow) stand in `signoff/pending`, with the
project's open items. Each spur figure is that of the one band the loop bench locks on at its
corner, and the spur moves with the band; the bench measures no other band. selgen drives sel and
selb from one latch node so that they cross together. The aim of -50 dBc is still missed at ff. cpump parks after the watchdog, so a stopped reference moves vctrl
by at most 8.9 mV/us (ss, `benches/pump_hold.sp`, schematic, hand run on commit 249856b). While the pump is disabled its up
source runs as a diode on the dn current, so the pump is balanced when it turns on, even before biasgen
and the balance loop have settled (pump_start benches). bandhold keeps the ring on
its band until outbuf's gate has closed, so a reset in lock ends clk_out on whole cycles
(`benches/reset_in_lock.sp`). The ring supply's set point still follows temperature and the
passives (H1): a new one met every blocks and inject row but made the model disagree with the loop
at ff, and is not in the design yet (`doc/failures.rst`). With one reference pulse missing in lock,
vctrl moves 3.9 to 8.5 mV against 10 mV at tt and ff from 312.5 to 625 MHz, with at most 7 periods
outside the 5 ps window and lock held (`benches/stopped_reference.sp`, schematic, hand runs outside
CI, before the pump's park). The CI run of 2c4cbca took 660 CPU-minutes and 119 minutes on 8 cores, far over its 150
CPU-minutes. The two pump_start benches added 247 of them, and every other bench took 1.3 to 2.1
times its CPU time of the CI run of 12d577d (172 CPU-minutes), so the machine ran slower under the
full load (`doc/design_notes.rst`, Time step and CPU). The power
figure covers the analog blocks only, as the logic's power comes from the flow, which is not run
yet. `doc/design_notes.rst` explains the capture sequence, the model and the runs.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock and reference step at tt](doc/plots/lock_tt.png)


## Using it

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog 13 and
`signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`.
`make lint` also needs Verilator and Yosys with `read_slang`.

On a fresh machine:

```
make loop     # the whole loop on transistors at tt, through signoff sim (about 25 minutes)
make test     # the unit tests of the measurement code, the model and the reset test
```

Both make a Python venv in `.venv` first. The loop bench took 55.0 minutes of wall time (49.1 CPU-minutes)
at tt in the CI run of 2c4cbca, with the other benches on the cores. `make loop` prints a line as each stage of the bench starts (window comparator, bias deck,
prep, band-search ramps, lock run, model), read from the bench's log, because `signoff sim` prints
the bench's figures only at its end. `make blocks`, `make inject`, `make power_up`, `make pump_start_manual` and
`make pump_start_recapture` run those benches at one corner (`CORNER=ss`), `make power-up-slow` powers the IP up on a 1 us ramp outside signoff (hours
of CPU), `make logic` runs the logic bench, `make lint` checks `rtl/` with Verilator
and Yosys, `make plots` redraws the plots in `doc/plots/` from the last sign-off run, and `make ci`
runs `.ci/run`, which installs, tests and runs `signoff run` on every configuration.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | the analog blocks, one subcircuit a file |
| `rtl/` | `pawl_ctrl`, the control logic, one module a file |
| `benches/` | plain ngspice decks of each block, and the behavioural loop |
| `pawl/` | the command benches (`pawl.bench`, `pawl.inject`, `pawl.power_up`, `pawl.pump_start`, `pawl.logic`), the loop model (`pawl.model`) and its parameter decks, measurement code, the swing-averaging tool, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, design review, failures, plots |
| `tests/` | unit tests, the logic bench (`tests/logic`) and the Icarus reset test (`tests/rtl`), with their inputs in `tests/cases/` |
