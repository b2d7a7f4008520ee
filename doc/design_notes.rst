Design notes
============

These notes explain the first cut of the pawl-tune loop to a new colleague. Every figure names the
run that made it. Unless a line says otherwise, figures are from transistor-level schematic
simulations in ngspice on the ASAP7 predictive models, with ideal passives and a wire load of
``cwire`` on every local net.

The loop
--------

The ring runs at eight times the reference. The first stage is a tristate multiplexer: with ``sel``
low it passes the ring's own feedback (``fbp``/``fbn``), with ``sel`` high it passes the reference.
After an injected edge, div8 counts seven rising edges of ``fbp`` and raises ``d7``. On the next
falling edge of ``fbp``, while the reference is still low, selgen raises ``sel``, so both inputs of
the multiplexer are low when it switches. The ring's own eighth rising edge still arrives at
``fbp``, because it was launched before ``sel`` rose, but the multiplexer ignores it and passes the
reference edge instead. ``sel`` falls once ``fbp`` and the reference are both high, or after a
self-timed delay of about 50 ps past the eighth edge, so a reference that stops low cannot stop the
ring. div8 is held in its start state while ``sel`` is high, so it restarts from every injected
edge.

The pfd compares the ring's own eighth edge with the reference edge. Both inputs pass a NAND gate
that takes ``win`` (a copy of ``sel``), so the detector sees only edges inside the window and the
two paths have the same delay. The ring slows as vctrl rises, so the detector's up output (ring too
slow) drives the pump's sink. The error per reference period follows
e[k+1] = (1 - G) e[k], with G = |k| Icp / (C fref), where k = (1/f) df/dvctrl is about 0.6 /V
near 5 GHz at tt, Icp is 100 uA at a 625 MHz reference and C is the filter's total capacitance.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - refrx
     - Input inverter on vdd, then two matched branches and output drivers on vring, so that the
       reference reaches the multiplexer and the pfd with the ring's own swing.
   * - varload
     - Three fine segments (nMOS, gate on the node, 2, 4 and 8 fins at l = 210 nm) with their far
       terminal on the fine bits, and a tuned part of an nMOS (gate on vctrl) and a pMOS (gate on
       the node), 30 fins each. At mid-range the split is 39.5/60.5.
   * - delay_stage, mux_stage
     - Pseudo-differential stages with 3 base fins and coarse legs of 2 and 6 fins behind series
       switches, weak output latches, and an idle-path dummy in each delay stage that copies the
       multiplexer's idle reference path.
   * - div8
     - Four TSPC flops in a twisted ring, with a steering term that brings the unused states back
       into the count.
   * - selgen
     - Select latch set by a NAND4 (d7, retimed inj_en, reference low, fb low) and reset by
       (fb and reference) or the time-out.
   * - pfd
     - Tri-state detector with gated inputs and a reset from both states, and an in_window flag
       from two sampling flops.
   * - cpump
     - Current-steering pump with a balance amplifier that holds the dummy node at vctrl, preset
       divider, and a window comparator on a vdd ladder.
   * - lfilter
     - 30 fF on the pump output, 5 kohm to vctrl, 350 fF on vctrl.
   * - biasgen
     - Ring supply regulator (pMOS pass device, error amplifier, beta-multiplier reference) at
       about 0.58 V, and a switched-capacitor pump reference clocked by the reference.
   * - outbuf
     - Differential-to-single-ended converter with an output gate retimed to the ring, driving
       10 fF.

Tuning
------

The control range is the span of the pump's window comparator, whose taps sit at 0.386 and 0.80
of vdd: 0.274 to 0.562 V at tt, 0.257 to 0.532 V at ss and 0.289 to 0.591 V at ff (blocks bench,
``window`` deck). Every band is rated over the middle 80% of that span. The blocks bench ramps
vctrl once a band, 32 bands a corner, with the ring on biasgen's vring and a load of one nfin=2
inverter for each block that reads fbp and fbn.

.. list-table:: Blocks bench, schematic
   :header-rows: 1

   * - Corner
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap of neighbouring fine codes
     - Worst gain spread
     - Pushing (%/%)
   * - tt
     - 1.82
     - 7.18
     - 56.9%
     - 1.75
     - 0.058
   * - ss
     - 1.67
     - 6.01
     - 46.5%
     - 2.04
     - 0.014
   * - ff
     - 1.99
     - 8.60
     - 61.1%
     - 1.39
     - 0.080

The ring slows as vctrl rises. Near 5 GHz at tt the gain is about -3 GHz/V, or k = -0.6 /V. The
tuned part is an nMOS with its gate on vctrl and a pMOS with its gate on the node, both of whose
swing-averaged capacitance rises with vctrl, the pMOS carrying the low end of the range. Rated
with ``pawl/swing.py`` over a swing from 0 to 0.58 V (``benches/varload_cv.sp``, schematic), the
tuned part of one varload gives, in fF:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.28 V
     - 0.31 V
     - 0.37 V
     - 0.43 V
     - 0.49 V
     - 0.55 V
     - 0.58 V
     - Fine segment on / off
   * - tt
     - 1.491
     - 1.569
     - 1.762
     - 1.988
     - 2.235
     - 2.497
     - 2.633
     - 0.435 / 0.045
   * - ss
     - 1.485
     - 1.556
     - 1.718
     - 1.900
     - 2.095
     - 2.300
     - 2.406
     - 0.348 / 0.042
   * - ff
     - 1.529
     - 1.614
     - 1.851
     - 2.147
     - 2.478
     - 2.833
     - 3.017
     - 0.588 / 0.047

The slope keeps rising across the whole middle 80% at every corner (0.31 to 0.55 V at tt), so the
tuned part does not run out of tuning at either end of the range. The sweep's first sample sits at
2.9 uV, so the averages run from there.

The start of a loop run
-----------------------

The whole IP has no dc operating point that ngspice finds by itself: the TSPC flops leave dynamic
nodes floating, and the latches have metastable points. From vdd = 0 it powers up, but the
switched-capacitor pump reference then needs 50 to 100 ns to settle, too long for a loop run. So
the loop bench first runs biasgen and cpump alone for 200 ns under the reference, with a resistor
for the ring's current, and starts the whole IP with ``uic`` from that run's last period. The ring
starts from a snapshot with one wavefront, and the logic and receiver nets from their levels with
the reference low. The devices' internal nodes cannot be preset, so ideal switches in the
testbench hold the slow nets for the first 100 ps while those settle. Nothing is measured before
the pump turns on, 8 ns later.

Lock runs
---------

The loop bench picks the band nearest 5 GHz at mid-range, coarse code first as the logic's search
would, starts vctrl where the ring's eighth edge lands about 30 ps late, turns injection on after
two reference periods and the pump three periods later, and runs 48 periods more at a 1 ps step.
That is 54 reference periods (86 ns) of the whole IP on transistors, 596 FinFETs.

Measured time in the last CI run (loop bench, ``cpu_minutes``): 28.5 CPU-minutes at tt, 28.2 at
ss and 29.7 at ff, about 20 CPU-seconds a simulated ns. The blocks bench took 21.5 to 22.8
CPU-minutes a corner against the 8 planned, and the whole CI run 153 CPU-minutes against 150, so
the blocks bench's ramps are the first place to cut. The plan's limit for a whole-transistor run
is 30 minutes a corner, and the run sits at that limit, so we keep it as the lock run for now and
do not use the two-run form. The next step cuts the run, not the step: fewer devices in pfd,
selgen and div8, and a start that needs fewer periods.

Two runs at tt so far:

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Result
   * - loop bench from a dc start (gmin 1e-10, 1 Gohm shunt), band (2, 5), 40 periods,
       before the second pass on cpump and pfd
     - 21.6 ps late
     - Locked: the detector error fell to 0.43 ps in 7 periods and 0.06 ps by the end (settled
       error 0.09 ps), 8 ring edges in every period, no wrong-way correction, supply power
       0.33 mW. Spur -29.6 dBc from the settled periods.
   * - loop bench as committed (uic start), band (2, 4), 48 periods
     - no capture
     - Not locked: injection had not captured the reference when the pump turned on, the
       detector held dn, and vctrl ran to the rail within 8 ns. The same at ss and ff.

.. image:: plots/lock_tt.png

The first run shows that the transistor loop closes and settles as the behavioural loop predicts
(G of about 0.3 a period). The second shows what the review's case S2 warned of: with the pump on
before capture the loop is lost. Capture from an arbitrary phase can take up to 20 periods with
the ring slow (every missed window stretches the ring by the select time-out) and longer with it
fast. The pfd must be held in reset, and the pump off, until in_window has been seen, and the run
must start the ring in phase with the reference. This is the first thing to fix.

