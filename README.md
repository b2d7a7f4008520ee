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
                |   v                                           ^
                +->[pfd]- up, dn ->[cpump]- vcp -[lfilter]- vctrl
                      \- in_window     \- vc_lo, vc_hi
[biasgen] -> vring (regulated ring supply), iref (switched-capacitor pump reference)
```

Every leaf block is a hand-written ngspice subcircuit in `circuits/`. `circuits/ring.sp` and
`circuits/pawl_tune.sp` are the levels above. The control logic (sequencer, band search, lock
detection and registers) is not built yet, so the loop bench drives the codes and enables the way
the logic will: vctrl preset at a fast tap with the pump off, injection on, 16 injected periods,
then the pump.

## Results

Figures from the blocks and loop benches of `signoff run signoff/pawl_tune.toml`, schematic
(transistor netlists with ideal passives and estimated wire loads). The blocks bench gives the
ring's tuning and pushing over every band. The loop bench runs the whole IP on transistors at
5 GHz (625 MHz reference) through capture and lock. No figure here comes from the loop model,
which is not written yet.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest band frequency (GHz) | 1.81 | 1.67 | 1.99 | at most 2.5 | blocks, schematic |
| highest band frequency (GHz) | 7.17 | 6.01 | 8.59 | at least 5.0 | blocks, schematic |
| least overlap of neighbouring bands (%) | 56.8 | 46.4 | 61.1 | at least 20 | blocks, schematic |
| worst fine-tune gain spread | 1.76 | 2.02 | 1.41 | at most 2.5 | blocks, schematic |
| pushing (%/%) | 0.057 | 0.014 | 0.079 | at most 0.6 | blocks, schematic |
| largest detector error, last 32 periods (ps) | 0.21 | 1.06 | 0.22 | at most 3 | loop, schematic |
| detector error at pump turn-on (ps) | 135.5 | 98.5 | 77.2 | at least 20 | loop, schematic |
| periods without 8 ring edges | 0 | 0 | 0 | 0 | loop, schematic |
| wrong-way corrections, first 10 periods | 0 | 0 | 0 | 0 | loop, schematic |
| supply power of the analog blocks (mW) | 0.335 | | | at most 6 | loop, schematic |
| reference spur (dBc) | -29.6 | -28.7 | -32.4 | at most -35 | loop, schematic |

The loop locks at every corner. The spur misses its limit. The kick of the reference's falling edge
through the multiplexer's idle path is gone, but the cycle after each injected edge is still about
5 ps long at tt, because refrx's refn lags refp, and the row stands in `signoff/pending` with every
other open row. The power figure covers the analog blocks only, as the logic is not built.
`doc/design_notes.rst` explains the capture sequence and the runs.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock at tt](doc/plots/lock_tt.png)


## Using it

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off
command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, `signoff/pending`.

On a fresh machine:

```
make loop     # the whole loop on transistors at tt, through signoff sim
make test     # the unit tests of the measurement code and tools
```

Both make a Python venv in `.venv` first. `make blocks` runs the block bench at one corner
(`CORNER=ss`), `make plots` redraws the plots in `doc/plots/` from the last sign-off run, and
`make ci` runs `.ci/run`, which installs, tests and runs `signoff run` on every configuration.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | the analog blocks, one subcircuit a file |
| `benches/` | plain ngspice decks of each block, and the behavioural loop |
| `pawl/` | the command bench (`pawl.bench`), measurement code, the swing-averaging tool, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, design review, failures, plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
