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
reference edge instead. A fast ring simply waits at the multiplexer for the reference. ``sel``
falls once ``fbp`` and the reference are both high. div8 is held in its start state while ``sel``
is high, so it restarts from every injected edge.

A select time-out keeps the ring running when the reference stops. It is an RC timer that starts
when ``sel`` rises, whatever fb does, and fires after 2.05 ns at ff, 3.26 ns at tt and 4.87 ns at
ss (``benches/div8_selgen.sp``, schematic). It has to outlast the first window (below), and in lock
the ring waits only until the reference edge, so a long time-out costs nothing there. The time-out
also resets the pfd.

The pfd compares the ring's own eighth edge with the reference edge. Both inputs pass a NAND gate
that takes ``win`` (a copy of ``sel``), so the detector sees only edges inside the window and the
two paths have the same delay. The ring slows as vctrl rises, so the detector's up output (ring too
slow) drives the pump's sink. The error per reference period follows
e[k+1] = (1 - G) e[k], with G = |k| Icp / (C fref), where k = (1/f) df/dvctrl is about 0.6 /V
near 5 GHz at tt, Icp is 100 uA at a 625 MHz reference and C is the filter's total capacitance.

Capture
-------

The logic starts the loop in a fixed order. The band search leaves vctrl preset at the fast tap, a
quarter of the way up the control range (0.344 V at tt, 0.316 V at ss and 0.370 V at ff), on the
slowest fine code that counts at least 66 in 64 reference periods, so the ring runs between about
3% and one fine step fast of the target. The pump is off, and ``cp_en`` low also holds the pfd in
reset. The logic then raises ``inj_en``.

The first window after ``inj_en`` ignores div8. selgen arms once the retimed enable is high while
the reference is high, and opens the window at the first fb falling edge after the reference has
fallen. The ring stops with its wavefront at the multiplexer, and the next reference rising edge
restarts it, so the first injected period starts in phase whatever the div8 state was. Waiting for
a normal window to drift onto the reference instead would meet it from the late side, which leaves
a runt low phase at the multiplexer. The first hold lasts up to half a reference period, 1.6 ns at
312.5 MHz, which is why the time-out is that long. From then on the fast ring's eighth edge waits
at the multiplexer every period, by 8% of a period at most.

After 16 injected periods the logic releases the preset and enables the pump, just after a
reference edge. The pump then pulls the ring in from the fast side. We cannot wait for in_window
instead: with the pump off, the frequency error shows every period as a static error of
8 Tring - Tref, tens of ps against in_window's 5 ps, so in_window would never rise.

The inject bench (``pawl/inject.py``, a command bench of the configuration) checks this capture
on the ring, div8, selgen and refrx, with vring and vctrl forced. It runs 2.5 and 5.0 GHz with the
ring 1.5% and 8% fast, in a band that holds each target inside the control range, and raises
inj_en just after a reference rising edge, as the logic will. A short free run first sets vctrl
(secant steps until the ring is within 0.15% of its target) and finds the ring's edges, so that
the reference falls at one of two ring phases. At 0.05 of a ring period ahead of an fb rising edge
the first-window flop misses that edge and the window opens late (1.6 to 1.75 ring periods after
the fall at ss); at 0.3 it opens as early as it can and the first hold is longest. A reference
edge counts as injected when sel is high as refp crosses its middle, sel falls within 150 ps of
it and the ring makes eight rising edges from half a ring period after it to the next reference
edge. Two reference periods are checked from the first one after inj_en, in each of the 8 runs.

.. list-table:: Inject bench, ``signoff sim signoff/pawl_tune.toml inject``, schematic
   :header-rows: 1

   * - Corner
     - Reference periods not injected
     - CPU-minutes
   * - tt
     - 0
     - 2.39
   * - ss
     - 0
     - 2.52
   * - ff
     - 0
     - 2.40

Newton stops at steps of 3.4 ps in most ff runs, so ff runs at 2.5 ps, and any run that stops is
run again at 1 ps. The ss figure includes a second search step for one case, which the band table
now starts from.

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
       switches, weak output latches, and an idle-path dummy in each delay stage. In mux_stage
       each path has its own 16-fin select devices between its input devices and the outputs,
       so the idle path's inputs never reach the ring.
   * - div8
     - Four TSPC flops in a twisted ring, with a steering term that brings the unused states back
       into the count.
   * - selgen
     - Select latch set when the reference and fb are low and either the first-window latches
       (armed, not yet started) or d7 with injection started allow it, and reset by (fb and
       reference) or the RC time-out. inj_en is retimed to the ring by two TSPC flops.
   * - pfd
     - Tri-state detector with gated inputs and a reset from both states, from the select
       time-out, or while cp_en is low, and an in_window flag from two sampling flops.
   * - cpump
     - Current-steering pump with a balance amplifier that holds the dummy node at vctrl, a preset
       divider with a middle and a fast tap, and a window comparator on a vdd ladder.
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
inverter for each block that reads fbp and fbn. Each ramp steps at 1/50 of the fastest cycle that
its band can reach (a bound by coarse and fine code and corner, with 10% margin), and a ramp whose
fastest cycle got fewer than 50 steps fails. Ring edges are placed on a cubic through the samples
around each crossing. Against the 1 ps ramps of the first cut, band frequencies read 0.09 to 0.2%
lower and the worst gain spread at tt moved from 1.755 to 1.759.

.. list-table:: Blocks bench, schematic
   :header-rows: 1

   * - Corner
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap of neighbouring fine codes
     - Worst gain spread
     - Pushing (%/%)
   * - tt
     - 1.78
     - 7.08
     - 56.7%
     - 1.79
     - 0.078
   * - ss
     - 1.66
     - 5.95
     - 46.1%
     - 1.99
     - 0.009
   * - ff
     - 1.95
     - 8.44
     - 61.2%
     - 1.37
     - 0.082

These figures come from ``python -m pawl.bench blocks`` at each corner, run outside signoff with the
multiplexer whose select devices sit at its outputs. Against the old multiplexer the band edges
moved by 1 to 2%, and every row kept its margin.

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
for the ring's current and vctrl preset at the fast tap, and starts the whole IP with ``uic`` from
that run's last period. The ring starts from a snapshot with one wavefront, and the logic and
receiver nets from their levels with the reference low. The devices' internal nodes cannot be
preset, so ideal switches in the testbench hold the slow nets for the first 100 ps while those
settle. The run then follows the capture sequence, with the bench driving the logic's pins.

Lock runs
---------

The loop bench chooses its band the way the logic's search will. It ramps fine code 4 of every
coarse code and keeps the coarse code nearest 5 GHz at mid-range, then ramps that code's other
fine codes and keeps the slowest one that runs at least 66/64 of 5 GHz at the fast tap. The preset
run gives the fast tap. From the start, vctrl is preset at the tap with the pump off, ``inj_en``
rises 100 ps after the first reference falling edge, and the first injected edge is reference edge
2. The preset is released and the pump enabled 100 ps after reference edge 18, and the run goes on
for 60 reference periods more. That is 78 reference periods (125 ns) of the whole IP on
transistors, about 630 FinFETs.

Loop bench runs (``python -m pawl.bench loop`` outside signoff, with the multiplexer whose select
devices sit at its outputs), schematic, 625 MHz reference:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band (coarse, fine)
     - Fast at the tap
     - Error at pump on (ps)
     - Largest error, last 32 periods (ps)
     - Periods without 8 edges
     - Wrong-way corrections
     - Power (mW)
     - Spur (dBc)
   * - tt
     - (2, 5)
     - 7.6%
     - 113.6
     - 0.29
     - 0
     - 0
     - 0.335
     - -29.8
   * - ss
     - (3, 5)
     - 5.4%
     - 88.9
     - 0.91
     - 0
     - 0
     - 0.327
     - -32.7
   * - ff
     - (2, 3)
     - 8.7%
     - 144.2
     - 0.14
     - 0
     - 0
     - 0.394
     - -32.9

.. image:: plots/lock_tt.png

Every one of the 17 capture periods and 60 lock periods had 8 ring edges at every corner. The
error falls by about a quarter a period at tt, but at ss it falls by only 8% a period at first:
the fast tap sits in the low-gain end of the band, and G grows from about 0.08 to 0.2 as vctrl
climbs. The ss run is why the lock run lasts 60 periods after the pump turns on. With 52, the
largest error over the last 32 periods was 3.9 ps. After the pull-in, the ss error keeps creeping
by about 0.05 ps a period for tens of periods, which points at a slow settling inside the pump or
bias rather than the loop itself.

The spur misses the specification's -35 dBc at every corner. The kick of the reference's falling
edge through the multiplexer is gone (review F3), and the ring's cycles are now even except the
one after each injected edge, which is 4.1 to 5.1 ps long (204.3 ps against 199.2 ps at tt). The
detector sees the ring's own eighth edge, and the loop trims the ring until that edge meets the
reference, but the injected edge then starts the next period late, because refn falls 3.9 ps after
refp rises at tt and the window closes during stage 2's transition. A static stretch e of the
cycle gives a spur of about 20 log10(1.026 f e), so 5 ps at 5 GHz alone is -31.8 dBc and -35 dBc needs
3.5 ps. Scratch runs with refrx's two output nMOS at 2 fins (not committed) gave -39.4 dBc at tt,
-47.9 dBc at ss and -42.5 dBc at ff, and ``doc/failures.rst`` has the figures.

The power row counts only the analog blocks. The logic is not built yet.

Time step and CPU
-----------------

The lock run uses a 2 ps step. We ran one tt lock deck (the netlists of that day, 48 periods after
the pump turned on) at 1, 2 and 3 ps. At 2 ps the errors were within 0.8 ps of the 1 ps run in the
first periods of the pull-in, within 0.1 ps from the seventh period on and within 0.01 ps at the
end, so the settled figure agrees to 0.02 ps. The spur over the last 24 periods agreed within
0.03 dB (-29.56 against -29.59 dBc). At 3 ps the whole IP aborted with "timestep too small" at
1.36 ns until a 20 fF pad capacitance was put on ``ref_in``. Then it ran, but its settled error came
out 0.22 ps above the 1 ps run, outside the 0.1 ps that we allow. 4 ps aborted either way. If a
2 ps run aborts, the bench runs it again at 1 ps and prints the step it used (``loop_step_ps``).

CPU time of the benches in a CI run (``.ci/run`` in a fresh clone, 8 cores, ``cpu_minutes`` of
each bench):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks (CPU-minutes)
     - 4.0
     - 3.6
     - 5.1
   * - loop (CPU-minutes)
     - 16.4
     - 15.7
     - 17.0

The whole CI run took 62 CPU-minutes and 17 minutes of wall time, against the 150 CPU-minutes
that a 2-core machine allows. The whole-transistor lock run stays under the plan's 30 minutes a
corner, so it is the lock run, and the two-run form is not used.
