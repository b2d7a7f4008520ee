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
on the ring, div8, selgen, refrx and biasgen, with vctrl forced and the pump left out. biasgen is
clocked by refp, its sel and fbp pins are wired to the ring's, its pump reference (trim 10) runs
into a stand-in for cpump's input diode, and its timer unit feeds selgen. The ring therefore runs
from the real regulator, and the first hold at capture, a stall of the ring at the multiplexer,
lifts vring as it would in the IP. The bench runs 2.5 and 5.0 GHz with the ring 1.5% and 8% fast
and raises inj_en just after a reference rising edge, as the logic will.

The bench finds its own bands, in the same run. It reads the control range from cpump's window
comparator, runs the ring free at mid-range on fine codes 0 and 7 of every coarse code, and gives
each case the band whose mid-range frequency (taken as geometric in fine between the two probes)
lies nearest its target. Secant steps on vctrl then bring the free ring within 0.15% of the
target. At tt the bands were coarse 0 fine 5 and coarse 1 fine 0 at 2.5 GHz, and coarse 3 fine 2
and 3 at 5 GHz, at 0.358 to 0.412 V in a control range of 0.275 to 0.562 V.

biasgen's switched-capacitor bias takes about 100 ns to settle from dc, which the bench's free
and capture runs, 1 to 54 ns each, cannot each afford. A deck of refrx and biasgen alone under the
reference (40 periods, with a resistor for a ring of 0.18 mA) settles it first, and every free run
starts from its last period. The last free run of each case also measures the ring's own supply
current through a 1 ohm sense resistor, 0.09 to 0.20 mA at tt. A second deck then settles biasgen
onto a resistor that draws that current, for 72 ns, and the capture runs start from its last
period. Without that second deck the capture would open on a load step: from 0.18 to 0.09 mA vring
rises 11 mV in 8 ns at tt and then drifts back with a time constant of some 25 ns (12 mV and
0.16 mV/ns still 40 ns after the step at ss).

Each capture run places the reference's falling edge at one of two ring phases, from the ring's
edges in the last free run: 0.05 or 0.3 of a ring period ahead of an fb rising edge. A reference
edge counts as injected when sel is high as refp crosses its middle, sel falls within 150 ps of it
and the ring makes eight rising edges from half a ring period after it to the next reference edge.
Periods are counted from the first reference edge after inj_en. Each case first runs both phases
over the first capture period, which also gives each phase's first hold (sel rising to the
reference edge that ends it) and how far vring rose during it. The phase whose first hold lifted
vring more then runs again over all 16 capture periods. The other phase's later periods are not
run: from the first injected edge on, the reference restarts the ring in both runs, and the two
differ only by what the first hold left on vring, of which the longer run has more. The row
therefore counts 16 periods of one phase and the first of the other in each of the four cases, 68
in all.

.. list-table:: Inject bench, ``signoff sim signoff/pawl_tune.toml inject``, schematic
   :header-rows: 1

   * - Corner
     - Periods not injected, of 68
     - Longest first hold (ps)
     - Largest vring rise in the first hold (mV)
     - CPU-minutes
   * - tt
     - 0
     - 1361
     - 6.93
     - 9.75
   * - ss
     - 0
     - 1277
     - 4.88
     - 11.8
   * - ff
     - not finished
     - 1373
     - 7.87
     - over 15

The tt row comes from the bench with a 40 ns settle deck, the ss and ff rows from the 72 ns one.
At ff the bench did not finish within its 15 minutes with one worker: its four settle decks
stopped Newton at 5 ps and ran again at 2 ps, a 16-period run at 2.5 GHz stopped at 2.5 ps and ran
again at 1.75 ps, and the run was stopped during the 16-period runs. All 8 first periods at ff were
injected, and the first-hold figures in its row come from those runs.

At tt the first hold lasts 1.25 to 1.36 ns at 2.5 GHz and 0.47 to 0.62 ns at 5 GHz, and vring rises
4.9 to 6.9 mV and 3.9 to 5.5 mV during it (the tt run above). At 2.5 GHz the 0.05 phase gives the
longer hold, by about a quarter of a ring period, and at 5 GHz the 0.3 phase. The ring then takes
every reference edge of the 16 periods, so the rise of vring does not cost a period here. At ss,
where vring sits at 0.604 V against 0.587 V at tt, the 0.3 phase holds longer in every case (1.26 to
1.28 ns at 2.5 GHz, 0.60 to 0.61 ns at 5 GHz) and lifts vring by 3.8 to 4.9 mV. At ff the rings
draw more (0.12 and 0.24 mA) and the first hold lifts vring by 5.4 to 7.9 mV.

We first ran all 16 periods in all 8 runs. That took 13.5 CPU-minutes at tt (standalone run, no
period missed), of which the 16-period captures took 667 s, 105 s at 2.5 GHz and 60 s at 5 GHz
each. Under signoff at tt two of those runs stopped Newton at 3.4 ps and ran again at 1 ps, one of
them for 311 s, and the bench passed its 15-minute limit with one worker. At ff, where the step is
2.5 ps, the same bench would take some 18 CPU-minutes. Newton stops at steps of 5 ps and more in
the first ring cycles at 2.5 GHz, and at 3.4 ps at ff, so the step stays at 3.4 ps at tt and ss and
2.5 ps at ff. A run that stops is run again at 0.7 of its step and then at 1 ps, and a run whose
operating point fails is run again with a 1 Gohm shunt on every node.

A stopped reference
-------------------

When the reference stops in lock, every window ends on the select time-out. The ring's eighth edge
sets the pfd's fb-early state, no reference edge follows, and the time-out resets the pfd 2.05 ns
(ff) to 4.87 ns (ss) later. The logic's watchdog drops ``cp_en`` and ``inj_en`` only after four
div8 periods, so whatever the pump delivers in those windows reaches the filter first. In the
first cut it did: the full pump current for the whole time-out, which is 0.5 to 1.3 V of vctrl a
window against 380 fF, so vctrl sat at a rail before the watchdog acted.

We looked at four ways out. The charge each leaves on the filter with the reference stopped is
for 100 uA at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Option
     - Charge on the filter, reference stopped
     - Why taken or not
   * - Time-out resets the pfd (first cut)
     - 326 fC a window, a rail within the watchdog's delay
     - The failing case.
   * - A select time-out of 300 ps, apart from the first window's 1.8 ns limit
     - 30 to 70 fC a window, 80 to 190 mV
     - Still 30 times too much. The one timer already meets both limits (2.05 ns at ff).
   * - fb-early pulse held back until the reference edge, by delaying both detector inputs
       past the largest fast error (8% of 3.2 ns)
     - none
     - Two matched 300 ps delays carry several ps of random skew at 15 mV sigma, against a
       static error budget of 3.6 ps, and add their delay and jitter to the loop.
   * - Sampling capacitor, committed after a reference edge, thrown away on a time-out
     - none while the reference is stopped, then once Csample x (restore error)
     - Chosen. The restore voltage comes from the pump's dummy node.

The pump's output switches now drive a 40 fF sampling capacitor (``sample`` in
``circuits/cpump.sp``), which a transmission gate connects to vcp only while ``win``, ``timeout``
and a time-out latch (``held``) are all low. In lock the window closes on the reference edge, the
switch turns on about 35 ps later and the period's charge moves on through the filter's resistor
as before. A window that ends on its time-out sets ``held`` before ``win`` falls, so the switch
stays off, and a second switch ties the sampling node to ``dummy`` until the next window opens. The
balance amplifier already holds ``dummy`` at vctrl, so we get the restore voltage without a new
buffer. A buffer that restored the node every period would add Csample times its offset to every
period, 0.2 fC or 2 ps of static error for 5 mV, so the restore is used only after a time-out.
``held`` stays set after the watchdog drops ``cp_en``, so vctrl is simply held on the main
capacitor. The next window that opens clears it, and the preset clears it too, which also gives it
a defined state at power-up.

With the reference stopped, nothing is committed at all. The error reaches vctrl once, at the first
window that closes on a reference edge again, as Csample times the difference between ``dummy``
and vcp. The restore also shares the discarded charge with the 300 fF on ``dummy``, and at 0.3 V
that is about 35 mV there before the balance loop pulls it back, so the worst single error is
about 1.4 fC, 3.5 mV of vctrl.

``benches/stopped_reference.sp`` runs the whole IP on the loop bench's band at each corner, starts
it in lock with the pump on, stops the reference low or high after five reference edges and lets a
watchdog stand-in drop ``cp_en`` and ``inj_en`` on the fourth div8 edge without a reference edge.
It prints the largest vctrl movement from the stop to the end of the run, two div8 periods after
the watchdog, and the ring edges of every div8 period. Schematic, 625 MHz reference; the first cut
was run before the multiplexer's select devices and refrx's output nMOS changed (review F3), the
other columns with the circuits as committed, comparison limit included:

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut, stopped low
     - Stopped low
     - Stopped high
     - cp_en falls after the stop (low, high)
   * - tt
     - 195 mV, vcp at the rail
     - 2.5 mV
     - 2.4 mV
     - 14.0 ns, 5.4 ns
   * - ss
     - 205 mV, vcp at the rail
     - 1.6 mV
     - 3.0 mV (0.4 mV while cp_en is high)
     - 18.8 ns, 5.4 ns
   * - ff
     - 294 mV, vcp at the rail
     - 2.9 mV
     - 1.5 mV
     - 10.4 ns, 5.3 ns

Every div8 period had 8 ring edges in every run. The first cut was run with the reference stopped
low only, and at ff its prep ran with the fast tap on, as its operating point failed without
it. With the reference stopped low, each div8 period lasts the time-out plus about seven
ring periods, 4.7 ns at tt, until the watchdog acts. With it stopped high no window opens at all.

The loop bench at tt still locks with the sampling capacitor (``python -m pawl.bench loop``,
schematic): band (2, 5), start error 135.4 ps, settled error 0.19 ps, no count error and no
wrong-way correction, -29.6 dBc and 0.335 mW, against 0.21 ps before. At ss it gives band (3, 5),
start 98.5 ps, settled 1.08 ps (1.06 ps before), no count error, no wrong-way correction and
-28.7 dBc. At ff it gives band (2, 2), start 77.2 ps, settled 0.26 ps (0.22 ps before), no count
error, no wrong-way correction and -32.3 dBc.

Most of the filter's ripple capacitance moved into the pump. lfilter keeps 10 fF at vcp, so the
ripple capacitance is now 50 fF and the total 400 fF, against 30 fF and 380 fF before. The loop
gain G is 5% lower and the ripple pole moves from about 1.15 GHz to 0.73 GHz, still far above
the crossover near G fref. The commit adds about 20 ps of delay after the end of the pump pulse,
0.03 of a period at 625 MHz. While the window is
open the pump sees only the sampling capacitor, so a 100 ps pull-in pulse moves its output by
0.25 V, about as much as it moved vcp before. The moving node costs some gain for large errors: in
``benches/pfd_pump.sp`` a 20 ps skew now gives 20.7 ps of charge at tt, against 23.2 ps with vcp
held by the bench, and 5 ps gives 7.0 against 7.5 ps.

A missing reference pulse
-------------------------

The select time-out has to be long. The first window after ``inj_en`` holds the ring for up to
half a reference period, 1.6 ns at 312.5 MHz, so the RC timer runs 2.05 ns at ff and 4.87 ns at
ss. In lock at 625 MHz that is longer than a reference period. When one reference pulse goes
missing, the window that waited for it is still open at the next reference edge, which ends it as
it ends any window, and the pfd compares an fb edge one whole period old. In the first cut the
pump committed that comparison: in the logic bench's missing_pulse case vctrl went to a rail, and
the retry that followed started the ring 1.5% slow (``doc/failures.rst``, logic_bench).

selgen now has a second, shorter limit that applies to the comparison only. While the window is
open, a current timer charges 10 fF x cscale from a copy of half of iref. When it trips, it
raises ``timeout``, which resets the pfd and sets cpump's time-out latch, so the period's charge
is thrown away and the sampling node is restored, as after a select time-out. The ring is not
released: only the RC time-out resets the select latch, so the ring still waits for the next
reference edge and restarts in phase with it. The copy runs all the time and is steered to ground
while the window is shut, so opening the window does not kick iref. biasgen makes iref
proportional to cscale and nearly to fref, so the limit is close to a fixed share of the reference
period at every corner. It has to lie above the longest window of a good period and below the
window that waited through a missing pulse:

- above 0.17 of a period: a ring 11% fast, the fastest start that the logic bench allows, keeps
  sel high for 0.11 of a period plus half a ring period;
- below about 1.0 of a period: after a missing pulse, the window has been open for a period and
  half a ring period when the next reference edge arrives.

``benches/div8_selgen.sp`` measures the limit from sel rising, with the reference stopped low and
iref from a current source near biasgen's figure (schematic, 625 MHz, reset trim):

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparison limit, share of the reference period
     - Select time-out (ns)
   * - tt
     - 0.392
     - 3.28
   * - ss
     - 0.408
     - 4.89
   * - ff
     - 0.401
     - 2.08

The bench's iref is a current source, 0 to 6% above what biasgen gives, so these limits are a
little early. ``benches/biasgen_iref.sp`` (schematic, reset trim, into a copy of cpump's input
diode) gives 12.38 uA at 625 MHz and 6.74 uA at 312.5 MHz at tt, 15.07 and 8.51 uA at ss and
10.19 and 5.41 uA at ff. At 312.5 MHz the limit is therefore about 0.36 to 0.38 of the period, and
icp_trim, which sets iref in units of 2 to 5 against 4 at reset, moves it from about 0.8 (00) to
0.32 (11) of the period. Those figures are scaled from the table, not simulated. All of them lie
inside the two bounds. In a window of a locked period, where sel is high for about half a ring
period, ``timeout`` stays within 0.3 mV of ground.

``benches/stopped_reference.sp`` also runs the whole IP with one reference pulse missing, the
22nd, after 19 periods with the pump on, and runs on for 30 periods. Schematic, 625 MHz, on the
loop bench's band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparison limit trips after win rose (ns)
     - in_window before the next reference edge
     - vring rise while the ring waits (mV)
     - Error of the period after the restart (ps)
     - vctrl movement (mV)
     - Periods outside 5 ps from the missing edge on
   * - tt
     - 0.665
     - under 1 uV
     - 12.3
     - 41.1
     - 16.0
     - 10
   * - ss
     - 0.673
     - under 0.1 mV
     - 10.4
     - 31.0
     - 15.0
     - 9
   * - ff
     - 0.672
     - under 0.1 mV
     - 16.7
     - 36.4
     - 16.1
     - 8

The window that waited through the gap commits nothing, every div8 period has 8 ring edges and the
watchdog stays quiet. The period after the restart is fast all the same: the ring draws no current
while it waits a whole period, biasgen's regulator lets vring rise, and the ring's first period
after the restart runs 2.6% fast at tt. The loop takes that as a real error and integrates it,
then swings back by up to 16, 7 and 26 ps (tt, ss, ff) before it settles again, about 10 periods
after the gap. Its answer moves vctrl by more than the 10 mV that a stopped reference is held to,
and 8 to 10 periods fall outside the 5 ps window, as many as pawl_ctrl's loss-of-lock count of 8
in 64, so the logic may drop lock and capture again after one missing pulse. The case is a listed
miss (``signoff/pending``, missing_pulse_lock; ``doc/failures.rst``). The logic bench's plant has no
vring, so it does not show this. The limit trips 0.42 of the reference period after the window
opened in the whole IP, a little later than in ``benches/div8_selgen.sp``, whose current source
gives more than biasgen.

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
     - Current-steering pump with a balance amplifier that holds the dummy node at vctrl, a 40 fF
       sampling capacitor that is committed to vcp after a window closed by a reference edge and
       restored from the dummy node after a time-out, a preset divider with a middle and a fast
       tap, and a window comparator on a vdd ladder.
   * - lfilter
     - 10 fF on vcp, 5 kohm to vctrl, 350 fF on vctrl.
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

The loop bench chooses its band the way pawl_ctrl's search does. It ramps each coarse code's
overlap-centre fine code (fine 0 for coarse 1 and 2, fine 3 for coarse 3) and sets the coarse code
bit by bit at mid-range, keeping a bit unless its ramp counts fast, then ramps the kept code's other
fine codes and keeps the slowest one that runs at least 66/64 of 5 GHz at the fast tap. The preset
run gives the fast tap. From the start, vctrl is preset at the tap with the pump off, ``inj_en``
rises 100 ps after the first reference falling edge, and the first injected edge is reference edge
2. The preset is released and the pump enabled 100 ps after reference edge 18, and the run goes on
for 60 reference periods more, then for 30 periods after a 2% reference step (below). That is 109
reference periods (177 ns) of the whole IP on transistors, about 630 FinFETs.

Loop bench in the CI run of commit b547dc4 (``signoff run``), schematic, 625 MHz reference. The
settled error, power and spur come from the last 32 periods before the step, and the wrong-way
corrections from the first ten after it:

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
     - 118.9
     - 0.12
     - 0
     - 0
     - 0.341
     - -39.1
   * - ss
     - (3, 5)
     - 5.4%
     - 94.3
     - 0.88
     - 0
     - 0
     - 0.333
     - -49.2
   * - ff
     - (2, 3)
     - 8.7%
     - 148.2
     - 0.09
     - 0
     - 0
     - 0.399
     - -42.3

.. image:: plots/lock_tt.png

Every one of the 17 capture periods, 60 lock periods and 30 periods after the step had 8 ring
edges at every corner. The plot is drawn by ``python -m pawl.plots --only lock --record
doc/plots/lock_tt_periods.txt`` from the tt run's period record, which is kept beside it. The
error falls by about a quarter a period at tt, but at ss it falls by only 8% a period at first:
the fast tap sits in the low-gain end of the band, and G grows from about 0.08 to 0.2 as vctrl
climbs. The ss run is why the lock run lasts 60 periods after the pump turns on. With 52, the
largest error over the last 32 periods was 3.9 ps. After the pull-in, the ss error keeps creeping
by about 0.05 ps a period for tens of periods, which points at a slow settling inside the pump or
bias rather than the loop itself.

The spur meets the specification's -35 dBc at every corner, with 4 dB to spare at tt. Two changes
got it there from -29.6 dBc. The kick of the reference's falling edge through the multiplexer's
idle path is gone (review F3), and refrx's output nMOS went from one fin to two, so refn falls with
refp rising. Before that, the ring's cycles were even except the one after each injected edge,
which was 4.1 to 5.1 ps long (204.3 ps against 199.2 ps at tt): the loop trims the ring until its
own eighth edge meets the reference, but the injected edge started the next period late. A static
stretch e of the cycle gives a spur of about 20 log10(1.026 f e), so 5 ps at 5 GHz alone is
-31.8 dBc and -35 dBc needs 3.5 ps. ``doc/failures.rst`` has each attempt with its figures.

The power row counts only the analog blocks. The logic's power comes from the flow, which is not
run yet.

The logic
---------

``pawl_ctrl`` (``rtl/``) runs on the reference, with a small part on div8's output, which keeps
running when the reference stops. ``rtl/README.rst`` gives its sequence, its period counts and the
table of its clock-domain crossings. Two points came out of the band tables rather than the plan.
The coarse steps of the built ring are not equal (1.41, 1.49 and 1.14 at tt), so no single fine
code sits in the middle of every coarse overlap, and each coarse trial is counted at its own code
(fine 0 for coarse 1 and 2, fine 3 for coarse 3). And when even fine 7 of the kept coarse code
counts under 66 at the fast tap, the search moves coarse up rather than start the ring slow.
Tracking that neither locks nor reaches vlo or vhi within 192 periods captures again, as a retry,
so a loop that never sees a reference edge inside its window still ends in search_fail.

The logic bench (``python -m pawl.logic``, cocotb with Icarus) runs pawl_ctrl around Python models
of the ring, div8, pfd and pump, on the model files that the blocks bench wrote at tt, ss and ff
(``tests/cases/model_*.json``). The ring runs at f(coarse, fine, vctrl) from the band's tuning
curve, every injected reference edge restarts it, the detector error of each period goes through
the model's pump charge curve and filter, and a stopped reference gives no edges at all. A
window still open past selgen's comparison limit (``VOID_SHARE`` in ``tests/logic/plant.py``, from
``benches/div8_selgen.sp``, scaled by icp_trim) is not pumped, and in_window falls after a held
eighth edge with no reference edge within 5 ps of it, as the pfd's fb-side sampler clears it. Besides
each case's own checks, every case checks that no output is unknown after reset, that the output
gate is closed before every band change and before injection, that lock comes only after the
lock count of comparisons in a row, and that every capture after a search starts 0 to 11% fast.
Its cases and what they cover are listed in ``doc/design_review.rst``. The Icarus reset test
(``tests/rtl/reset_tb.sv``) resets the logic in each of its 13 states with the clocks running or
stopped and counts outputs that are X or Z at any 50 ps sample.

Loop model
----------

The tracking loop is modelled one reference period at a time (``pawl/model.py``). The detector
error is e = Tref - 8/f, so a fast ring gives e > 0. The pump turns that error into a charge on the
ripple capacitor at vcp, and lfilter has no zero: a charge reaches vctrl through R with the time
constant of R and the two capacitors in series. We carry the filter as the settled level plus the
part of the kicks that has not yet arrived, which decays by p = exp(-Tref/tau) a period. The ring
sees vctrl averaged over its period, so a fraction phi = (tau/Tref)(1 - p) of each kick is missing
in the first period after it. With G = 8 |df/dvctrl| Icp / (f^2 C), the open loop from error to the
next period's correction is L(z) = G [1/(z - 1) - phi/(z - p)]. Without the ripple pole this is the
first-order loop G z^-1 / (1 - (1 - G) z^-1), whose -3 dB point is fref/60 at G = 0.099 and fref/10
at G = 0.456, and the tests hold the model to that closed form.

The blocks bench measures the parameters at its own corner and writes them to ``model.json``:

* the tuning curve of every band, from the vctrl ramps;
* the preset levels, from a deck of refrx, biasgen and cpump that runs 40 reference periods from dc
  with the preset on;
* the pfd's reset pulse, with no skew between ref and fb and the pump as its load;
* the pump's charge per comparison at vlo, mid-range and vhi and at 312.5 and 625 MHz. Each pump
  deck starts biasgen from the settled snapshot of the bias deck, drives the pump through the pfd's
  own output pairs into the real filter, and reads the charge from the filter's voltages. Errors of
  +-10 ps give the small-signal source and sink currents, and at mid-range errors of +-30 and
  +-100 ps give the charge curve for large errors.

The charge curve matters. A 100 ps pulse lifts cpump's 40 fF sampling capacitor by about 0.25 V,
and the pump then runs short of headroom. At 625 MHz and mid-range, the charge for +-100 ps is 70%
of the small-signal current's share at tt, 65% at ss and 72% at ff. The pump decks drive win
around each comparison as selgen does, so the charge is held on the sampling capacitor and
committed after the window, as in the IP. The model uses the small-signal
slope for the bandwidth and phase margin, and the curve for the step response and the logic
bench's tracker. The first pump decks held vcp with an ideal source, and at tt they read 11% to
20% more charge for a 30 ps error than the real filter takes.

The bandwidth and phase-margin rows cover every band that the band search keeps for a target
between 2.5 and 5.0 GHz, or reaches by its retries. We run the search over 700 targets with each of
its five counts off by one count either way, and evaluate each kept band at both ends of the middle
80% of the control range, with the reference that the ring locks to there. Figures from the model,
with parameters from schematic simulation, in the blocks bench of the CI run of commit 1c42d2e:

.. list-table::
   :header-rows: 1

   * - Corner
     - G
     - bw_min_pct
     - bw_max_pct
     - pm_min_deg
     - Source and sink at 625 MHz (uA)
   * - tt
     - 0.158 to 0.357
     - 2.80
     - 7.36
     - 78.4
     - 115, 108
   * - ss
     - 0.130 to 0.298
     - 2.25
     - 5.96
     - 79.3
     - 143, 126
   * - ff
     - 0.214 to 0.369
     - 3.92
     - 7.71
     - 77.9
     - 86, 92

Each coarse trial is counted at the fine code at the centre of its own overlap with the coarse
code below (fine 0 for coarse 1 and 2, fine 3 for coarse 3). With fine code 4 for every trial, as
first built, the search kept a coarse code that cannot reach the target in 35% of the search cases
at tt, 43% at ss and 4% at ff. Now no case needs a retry at tt and ff, and 2835 of 170100 need one
at ss, where coarse 1 and 2 overlap by only 5.5%. No case fails after two retries.

Reference step and the model
----------------------------

After the 60 locked periods the same run steps the reference 2% slower. The period that ends on
reference edge 79 and every one after it is 1632.65 ps instead of 1600 ps, with the same 50 ohm
source and 20 ps edges, and the run goes on for 30 periods more. We step it down because a slower
reference leaves the ring fast, so its eighth edge reaches the multiplexer early and waits there
for the reference edge, exactly as in capture. A faster reference would meet the ring's edge from
the late side, which is the runt case of the capture review (S3). Thirty periods cover the whole
response: at G = 0.1, the lowest loop gain that the bandwidth row allows, the first error of about
33 ps falls under the 5 ps lock window in 18 periods and to 1.4 ps in 30.

The lock figures (settled error, spur and power) come from the last 32 periods before the step,
and the run must have locked there (8 ring edges a period and the error inside 5 ps) for them and
for ``model_error_pct`` to be printed. ``count_errors`` counts every capture and lock period,
before and after the step. ``wrong_corrections`` is judged on the ten periods from the first late
reference edge on. The period record keeps the pump's net charge of each period, read as the
change of the filter's charge, (c_ripple + cwire) vcp + (c_main + cwire) vctrl, between the quiet
points 80 ps before successive reference edges, where the pump is idle and vcp has settled onto
vctrl. A period counts as wrong when that charge has the wrong sign for its detector error.
Errors under 0.5 ps are not judged.

The model runs the same step (``step_errors`` with a step of -0.02) with parameters that the loop
bench measures at the same corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Where it comes from
   * - ring_gain, ring_freq
     - The locked band's ramp (its cubic fit over the middle 80% of the control range), taken at
       the locked vctrl, which is vctrl averaged over the 8 periods before the step
   * - icp and the charge curve
     - The model's pump deck (``pawl/parameters.py``) at 625 MHz, started at the locked vctrl:
       small-signal source and sink currents from errors of 10 ps, and the pump's charge for
       errors of 10, 30 and 100 ps either way
   * - r_filter, c_ripple, c_main
     - lfilter's values at the corner's rscale and cscale
   * - reset_width
     - The shorter of the up and dn pulses in the same 8 locked periods of the loop run

Each response is taken relative to its own settled error (the transistors' mean over the 8 periods
before the step), in the model's sign, where a ring that is early is positive. ``model_error_pct``
is the largest period-by-period difference over the 30 periods, as a share of the transistors'
peak. The bench also prints ``model_error_linear_pct``, the same comparison with the pump's
small-signal currents alone, and writes both responses to ``step.txt`` in the run folder.

Figures from the loop bench in the CI run of commit b547dc4, the transistor response from the
schematic and the model's from its parameters measured in the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Locked vctrl (V)
     - Ring gain (GHz/V)
     - Source, sink (uA)
     - Reset width (ps)
     - G
     - First error (ps)
     - model_error_pct
     - model_error_linear_pct
   * - tt
     - 0.475
     - -3.28
     - 114, 108
     - 14.4
     - 0.293
     - 31.8
     - 3.2
     - 9.1
   * - ss
     - 0.436
     - -2.59
     - 138, 126
     - 19.1
     - 0.230
     - 31.5
     - 5.0
     - 4.0
   * - ff
     - 0.520
     - -3.42
     - 86, 88
     - 11.5
     - 0.308
     - 32.3
     - 2.6
     - 10.5

Every corner agrees within the specification's 20%, by 2.6 to 5.0%. The first error that the step
puts in is 32.65 ps, and the transistors show 31.5 to 32.3 ps. Before refrx's output nMOS went to
two fins (standalone runs of the step's first version) the first error fell 1.3 to 2.0 ps short at
tt and ss, and the model differed by 9.1% at tt and 16.8% at ss, most of it in the first two
periods. With the injected edge no longer late, the ring's first long period is no longer slow,
and the model follows the transistors from the first period on. At ss the small-signal model
lands slightly closer (4.0% against 5.0%), because the charge curve makes the pump a little weaker
for the 31 ps first error than the loop run shows. The linear figure is printed for comparison and
is not the row.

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

CPU time of the benches in the CI run of commit b547dc4 (``.ci/run`` in a fresh clone, 8 cores,
``cpu_minutes`` of each bench):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks (CPU-minutes)
     - 8.4
     - 8.0
     - 10.7
   * - inject (CPU-minutes)
     - 3.8
     - 3.4
     - 4.1
   * - loop (CPU-minutes)
     - 27.5
     - 26.8
     - 28.1
   * - logic, no corners (CPU-minutes)
     - 1.4
     -
     -

The whole CI run took 123 CPU-minutes and 32 minutes of wall time, against the 150 CPU-minutes that
a 2-core machine allows. Three hand-run ngspice decks (``benches/stopped_reference.sp`` at tt, ss
and ff) shared the 8 cores with it for its whole length, and most benches took 30 to 60% more CPU
time than in the CI run of commit 1c42d2e (93 CPU-minutes and 24 minutes, with the machine to
itself), whose benches differed only in selgen's comparison limit and the iref source that it needs.
The blocks bench at ff reran both bias decks at 2 ps, as Newton stopped on the reference input at 5
ps, which is most of its CPU time over tt. The inject bench at ff runs at 2.5 ps and reruns some
cases at 1 ps, which puts it over its planned 3 CPU-minutes. The whole-transistor lock run, now with
the reference step, stays under the plan's 30 minutes a corner, so it is the lock run, and the
two-run form is not used.
