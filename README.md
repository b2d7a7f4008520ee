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
detection and registers) is not built yet, so the benches drive the codes and enables directly.

## Results

RESULTS_TABLE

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
