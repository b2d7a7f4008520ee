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

Two changes now carry the loop through a missing pulse. While the ring waits at the multiplexer,
biasgen sinks the current that its pass device keeps delivering, and the pump throws away the
window after a time-out as well as the window that timed out.

The ring waits whenever sel and fbp are both high. In a locked period that lasts only from the
reference edge until sel falls, a few gate delays, while a missing pulse holds the ring for a
period or more. biasgen's stall detector is a NAND of sel and fbp, and an RC of 45 kohm and 2 fF
holds the sink's enable back by about 60 ps, so the short overlap of a locked period never reaches
it. Once enabled, a pMOS copy of the pass device on the same gate (``drive``), a quarter of its
fins, feeds a cascoded nMOS mirror of ratio 4 that draws the same current from vring to ground. The
sink therefore follows band, vctrl and corner without a trim. Outside a stall the copy is switched
off and the mirror gate is held at ground, so the sink draws nothing. The pass device went from
1280 fins, sized for 4 mA, to 320, which still gives 1 mA at 85 mV drop at ss, against the 0.18 mA
that the ring draws at 5 GHz and tt. In the missing-pulse run at 625 MHz and tt the enable fell
three times: for the first hold of the uic start (2.36 ns), for a 328 ps hold while the pump pulled
the ring in, and for the missing pulse (1.53 ns), never in a locked period.

cpump's time-out latch (``held``) now has a follower, ``skip``: a master latch follows held while
``win`` is low and a slave takes it when a window opens, so skip is set from the opening of the
window after a time-out until the next window opens. The commit switch stays off and the restore
switch on while held or skip is set, so the window after a time-out commits nothing and its sample
is restored from ``dummy`` like the one before. held clears three gate delays after win rises,
after the master has closed. The preset clears both latches.

``benches/biasgen.sp`` now loads vring with a stand-in at the ring's own current (0.18 mA at 5 GHz
and tt), steps it to 0.43 mA and 1 mA, and stops it for 1.7 ns with sel and fbp high. At tt
(schematic) vring rises 1.4 mV over its ripple peak through the stall. The supply current is
249 uA during the stall, 213 uA before it and 210 uA after it, so the sink turns off with the
stall. On the same bench the circuit before this change (1280-fin pass device, no sink) lets vring
rise 11.7 mV through the stall. The smaller pass device costs some load-step response: the step
from 0.43 to 1 mA dips the 2 ns average of vring by 31 mV and the step back to 0.18 mA lifts it by
50 mV, against 20 and 35 mV with 1280 fins. vring sits at 0.581 V against 0.584 V, and its supply
sensitivity is 0.005%/% against -0.002%/%. At ss, on the same bench with its supply at 0.70 V
during the stall, vring rises 1.9 mV through the stall and the two load steps give 39 and 58 mV.

``benches/stopped_reference.sp`` now takes the reference frequency from its header (``fref``) and
picks the band by frequency and corner. vctrl may move at most 10 mV from its value at the gap to
the end of the run, and fewer periods than pawl_ctrl's loss-of-lock count of 8 may fall outside
the 5 ps window, counted from the missing edge on and including periods with no comparison. One
pulse missing, schematic, 30 periods after the gap:

The limit's timer now runs from its own unit of biasgen's output mirror (``itimer``, half the
trim-10 output, untrimmed) into a 4-fin pMOS diode in selgen, so icp_trim no longer reaches it.
``benches/div8_selgen.sp`` now runs biasgen itself, clocked by refp from refrx, with a copy of
cpump's input diode on iref. The switched-capacitor bias settles once in a 100 ns run with the ring
held, and every later run starts from its levels at the same reference phase (itimer drifts under
0.001 mV over the last 16 periods at tt). The limit is read with the reference stopped low, so
biasgen's clock stops with it, as it does when a pulse goes missing. Schematic:

.. list-table::
   :header-rows: 1

   * - Corner, reference
     - Band
     - vring rise while the ring waits (mV)
     - vctrl movement (mV)
     - Periods outside 5 ps
     - cp_en, div8 periods with 8 ring edges
   * - tt, 625 MHz
     - (2, 5)
     - 2.35
     - 6.9
     - 3
     - high, 45 of 45
   * - tt, 450 MHz
     - (1, 6)
     - 1.28
     - 8.9
     - 6
     - high, 45 of 45
   * - tt, 312.5 MHz
     - (0, 6)
     - 1.00
     - 11.5
     - 7
     - high, 45 of 45
   * - ff, 625 MHz
     - (2, 2)
     - 2.74
     - 10.3
     - 5
     - high, 45 of 45

tt at 312.5 MHz and ff at 625 MHz still miss the 10 mV, and ff at 450 and 312.5 MHz was not run.
The ring supply is held: vring rises 1.0 to 2.7 mV against 10 to 17 mV at 625 MHz before, and the
first period after the restart is within 4 ps at 625 MHz. At 312.5 MHz the window that waits for the
missing edge ends on the select time-out 0.14 ns before the next reference edge, the ring runs
free for a period and its next eighth edge comes 101 ps early. That window now commits nothing.

What is left is the restore. In the window that waits for the missing edge the pump drives the
sampling node until the comparison limit, about 0.4 of a period less half a ring period, so the
node sits at the rail for most of it and the up source delivers nothing to ``dummy``. The balance
amplifier winds bias_p down meanwhile, and after the restore dummy keeps rising. At 625 MHz and tt
the restored node was 30 mV above vctrl and 58 mV above it when the next committing window opened;
at 312.5 MHz, where the pulse is twice as long, 40 and 115 mV. That commit moves vctrl by 7 and
11 mV, and the loop takes 6 to 8 periods to work it off, which gives most of the periods outside
the window. The fix we see lies in the pump's switches or its balance amplifier: keep the up
current flowing into dummy while the sampling node sits at the rail, or limit the amplifier's
output swing, so that bias_p cannot wind up. A comparison limit nearer its lower bound of 0.17 of
a period would also shorten the pulse.

We then tried to keep the amplifier out of it by isolating dummy while win is high (attempt 3 of
missing_pulse_lock in ``doc/failures.rst``). The dummy switches fed a node of their own, joined to
dummy by a 4-fin transmission gate only while win was low. It cost the pump its gain and its
zero-skew balance, and it was taken out. The 300 fF on dummy is what holds the source nodes steady
while one current goes to the sample and the other waits. On the switches' own drains the waiting
source's node moves by tens of mV in a few ps, and when that source is switched over, the charge
comes back out of the sample. In ``benches/pfd_pump.sp`` at tt (schematic) a 20 ps skew gave
13.6, 14.0 and 10.1 ps of charge at vlo, mid and vhi, against 21.0, 20.2 and 17.4 ps in the same
bench without the change, and the zero-skew charge went to -1.29, 1.12 and 2.45 ps, against -0.15,
0.35 and -0.12 ps.

The bench now has a long time-out case, in which dn is held for 1.1 ns before the time-out, as in
the window that waits for the missing edge at 312.5 MHz. At tt (schematic) dummy rises 244 mV during
the pulse, about 73 fC on its 300 fF, and bias_p has moved 18 mV by the time-out (214 mV and 20 mV
at ss, 279 mV and 16 mV at ff). That charge is the waiting source's own current over the pulse, and
the balance loop has to return it whatever holds its state meanwhile, so holding bias_p through the
window would only start the same recovery later. The step we see next is to end a pulse in the pump
once the sample has nothing more to gain. 100 uA into 40 fF takes the sampling node from mid-range
to a rail in about 120 to 170 ps, so a pump that steers a source back to dummy after about 200 ps of
continuous pulse keeps every useful pull-in charge and cuts the charge on dummy to about 20 fC. That
needs a delayed copy of up and dn in the switch drivers, and the zero-skew trim has to be done again
at every corner.

The stopped cases still pass with both changes (625 MHz, tt, schematic): vctrl moves 2.5 mV with
the reference stopped low and 1.0 mV with it stopped high, against 2.5 and 2.4 mV before, cp_en
falls 14.1 and 5.3 ns after the stop, and every div8 period has 8 ring edges. With the reference
stopped low every window stalls the ring until the select time-out, and the sink holds vring
through each of them.

The loop bench at tt with both changes (``signoff sim signoff/pawl_tune.toml loop --corner tt``,
schematic) keeps band (2, 5) and gives a start error of 103.4 ps, a settled error of 0.20 ps, no
count error and no wrong-way correction, 0.343 mW and -39.1 dBc, against 118.9 ps, 0.12 ps,
0.341 mW and -39.1 dBc in the CI run of commit b547dc4. The model agrees with it within 3.1%.
   * - Corner
     - Reference (MHz)
     - icp_trim
     - Limit, share of the period
     - Limit (ns)
     - Left of the period (ns)
   * - tt
     - 625
     - 00
     - 0.4141
     - 0.663
     - 0.937
   * - tt
     - 625
     - 10
     - 0.4141
     - 0.663
     - 0.937
   * - tt
     - 625
     - 11
     - 0.4141
     - 0.663
     - 0.937
   * - tt
     - 312.5
     - 00
     - 0.3609
     - 1.155
     - 2.045
   * - tt
     - 312.5
     - 11
     - 0.3609
     - 1.155
     - 2.045
   * - ss
     - 625
     - 10
     - 0.4203
     - 0.673
     - 0.927
   * - ff
     - 625
     - 10
     - 0.4193
     - 0.671
     - 0.929

icp_trim moves the limit by less than 0.0001 of a period, so the unit does what it was added
for. The limit is shorter at 312.5 MHz (0.36 against 0.41 of the period at tt) because biasgen's
current is not quite proportional to fref, and it stays between the bounds above, 0.17 and about
1.0 of a period. The trims were run at tt, and ss and ff at the reset trim at 625 MHz (the full deck). At
ss and 312.5 MHz biasgen had not settled within the 100 ns run (itimer still drifting 0.65 mV
over 16 periods), and the ss and ff runs at 312.5 MHz were not completed.

On the matched stages, with the bands that the model's search keeps on the recorded tables, the
missing-pulse case passes every check of ``benches/stopped_reference.sp`` (schematic, hand runs
of commit f2fa1cd at tt and of the same deck with its 0.18 mA prep resistor at ff):

.. list-table::
   :header-rows: 1

   * - Corner, reference
     - Band (coarse, fine)
     - vctrl movement (mV), at most 10
     - Periods outside 5 ps, under 8
     - vring rise in the gap (mV)
   * - tt, 625 MHz
     - (2, 7)
     - 3.9
     - 2
     - 2.1
   * - tt, 450 MHz
     - (2, 0)
     - 6.1
     - 4
     - 2.1
   * - tt, 312.5 MHz
     - (0, 7)
     - 8.3
     - 7
     - 1.0
   * - ff, 625 MHz
     - (2, 5)
     - 5.4
     - 4
     - 2.4
   * - ff, 450 MHz
     - (1, 5)
     - 8.5
     - 6
     - 1.4
   * - ff, 312.5 MHz
     - (0, 5)
     - 4.9
     - 6
     - 1.1

The tt case at 312.5 MHz is the closest, with 1.7 mV and one period to spare. ss was not run.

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
     - Pseudo-differential stages with 3 base fins and coarse legs of 2, 3 and 5 fins behind
       series switches, each leg on from its own coarse code, and weak output latches. In
       mux_stage each path has its own 16-fin select devices between its input devices and the
       outputs, so the idle path's inputs never reach the ring. delay_stage drives through
       16-fin pass devices, on in normal running, and carries a copy of the idle path's off
       select devices, so every stage drives and loads its outputs alike.
   * - ringstart
     - Detector of equal outputs on the first two stages, with two 1-fin pMOS stacks that hold
       its node while a pair is apart and two 1-fin nMOS stacks on a long foot that pull it
       down while a pair sits equal and high. It turns off the middle stage's stage3p pass
       devices, so that the ring starts from the equal-output state.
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
     - Current-steering pump with a balance amplifier that holds the dummy node at vctrl, and an
       up source held as a diode on the dn current while the pump is disabled, a 40 fF
       sampling capacitor that is committed to vcp after a window closed by a reference edge and
       restored from the dummy node after a time-out, a preset divider with a middle and a fast
       tap, and a window comparator on a vdd ladder.
   * - lfilter
     - 10 fF on vcp, 5 kohm to vctrl, 470 fF on vctrl.
   * - biasgen
     - Ring supply regulator (pMOS pass device, error amplifier, beta-multiplier reference) at
       about 0.58 V, and a switched-capacitor pump reference clocked by the reference.
   * - outbuf
     - Differential-to-single-ended converter with an output gate retimed to the ring, driving
       10 fF. The retimed gate is also a port, for bandhold.
   * - bandhold
     - Five latches between pawl_ctrl's band codes and the ring, transparent while outbuf's
       retimed gate is closed, so a reset that loads the reset band together with oe low can
       move the ring only after clk_out has stopped.

Every ring stage drives and loads its outputs alike. In mux_stage each output is driven through a
16-fin select device from a node that carries the drains of 13 input fins, and it also carries the
two select devices of the idle path, held off, with that path's drains behind them. delay_stage
copies that stack: a 16-fin pass device, on in normal running, in front of each output's drivers,
and on each output a pair of 16-fin devices held off with 13 fins of drain behind them. The stage
before it drove both outputs through one shared pair of 18-fin rail devices and carried an idle
dummy whose nMOS was on at outp and whose pMOS was on at outn, so outp and outn saw different
loads.

The fixed form of ``benches/ring_free.sp`` prints the edges of the multiplexer's outputs and of the
first delay stage's. Skew is an output's rise delay less its fall delay, at half of vring, each
taken from the input edge that causes it, and duty is read at the same level. Free ring at tt,
coarse 2, fine 4, vctrl 0.43 V, vring 0.58 V from a source, schematic:

.. list-table:: Stage edges in the free ring at tt
   :header-rows: 1

   * - Output
     - Skew, matched (ps)
     - Duty, matched
     - Skew, stage before (ps)
     - Duty, stage before
   * - mux_stage outp
     - 4.83
     - 0.494
     - 2.21
     - 0.476
   * - mux_stage outn
     - 4.83
     - 0.494
     - 3.84
     - 0.493
   * - delay_stage outp
     - 4.85
     - 0.485
     - 4.03
     - 0.505
   * - delay_stage outn
     - 4.85
     - 0.485
     - -0.49
     - 0.509

The skew is now the same on every output within 0.03 ps, so outp and outn of either kind of stage
rise and fall with the same delays. What is left is common to all of them: each output rises
about 4.8 ps slower than it falls. The multiplexer's duty is 0.009 above the delay stage's. We
have not traced that, but note that the multiplexer is the only stage driven from fbp and fbn,
which also carry the readers. The ring runs at 4.23 GHz there, against 4.82 GHz before, with
coarse 2 now driving 8 fins instead of 9, through the matched stack.

The same deck at ss (schematic, as committed in 4dd2dc1) and at ff (the same with the shunts
below, committed in 8c19a1c) gives skews of 7.04,
7.02, 6.98 and 6.98 ps at ss and 2.68, 2.67, 2.73 and 2.74 ps at ff, in the order of the table,
and duties of 0.491 and 0.483 at ss and 0.499 and 0.488 at ff for the multiplexer and the delay
stage. Both outputs of a stage stay within 0.02 ps of each other at every corner. At ff the
operating point of this deck and of ``benches/refrx_outbuf.sp`` was singular, because an off fine
switch leaves its varactor's tune node with nothing but the switch's leakage at -40 C, so both
decks now carry 1 Tohm shunts (``rshunt``), as the command benches' decks already did.
``benches/refrx_outbuf.sp``, run the same way, puts refrx's delay at 43.5 ps at ss and 29.6 ps at
ff, with the rise 6.8 and 5.0 ps slower than the fall, and outbuf passes 2.5, 5.0 and 6.5 GHz
with a duty of 49.0 to 49.9% and a delay of 35 to 78 ps.

The coarse code switches three legs, of 2, 3 and 5 fins, each on from its own code (1, 2 and 3),
so a stage drives 3, 5, 8 or 13 fins and the coarse steps come out nearly equal, 1.38 to 1.41 at
fine 0 at ss. Two binary legs cannot give equal steps: with 3, 5, 9 and 11 fins the step from
code 1 to 2 was 1.50, and the matched stack then left a gap there at ss (``doc/failures.rst``,
Stage matching). Each stage decodes c0 and c1 itself. en1 (code 1 and up) and en3 (code 3) pass
c0 through a transmission gate controlled by c1, with a pull-up or a pull-down while the gate is
off, because a NOR or NAND stack leaves a floating middle node at some codes and the ring's
operating point then failed at ff. The multiplexer's reference inputs now load refp and refn with
13 fins on each side, against 11, and selgen's load is unchanged (64 fins of 16-fin select gates).
The inject bench at tt (``PAWL_JOBS=3 python -m pawl.inject --corner tt``, schematic) injected
every period on this ring (missed_periods 0), with first holds up to 1363 ps and vring rising up
to 2.56 mV. There the ring draws 0.23 mA at 5 GHz (coarse 3, fine 0 and 2), against the 0.18 mA
for which the bias decks' resistor was sized (``RING_AMPS``, now 0.23 mA). The inject and loop
benches ran on this ring in the CI run of commit 439a68a: no period missed at any corner, and
the lock figures under Lock runs. ``benches/refrx_outbuf.sp`` at tt (schematic) puts
refrx's delay at 35.2 ps with these multiplexer inputs, against 34.0 ps with the 11-fin ones, and
refp's rise at 23.7 against 22.0 ps. ``benches/div8_selgen.sp`` at tt (schematic) passed every
check except ``free`` (``doc/failures.rst``, Stage matching). Its window margins stay as before:
sel rises 77 ps before fb's eighth rising edge and falls 46 ps after the reference edge. With
the drivers of commit 90416aa sel and selb cross within 0.5 ps of each other at both ends, which
the deck now checks in place of selb's level.

selgen's sel and selb each drive the multiplexer's 64 fins of select gates, and sel also takes
div8's reset input (4 fins) and biasgen's stall input (2 fins). Both follow the latch node, sel
through inverters of 4 and 20 fins and selb through 4, 10 and 20 fins, so that they cross
together.
``benches/div8_selgen.sp`` now loads them with a real mux_stage and the first delay stage, drives
fbp and fbn from a delay stage, and takes refp and refn from refrx on biasgen's vring, with the rest
of the ring a digital delay from the multiplexer's output back to that last stage.
Every check of the deck passed at tt and ss (625 MHz, reset trim, schematic). At ff every measured
check passed, but the run reports one failure: its calibration transient stopped with "timestep
too small" at a reference edge (3.61 ns), and again on its rerun, after the periods it reads.

Ring start-up
-------------

Every stage inverts, so the ring's common mode runs round a loop of four inversions, which does not
invert. Besides its oscillation, the ring therefore has two stable states in which each stage's
two outputs are equal, with the stages alternately high and low. The output latches (one fin,
against 3 to 13 fins of drive) cannot split a pair whose inputs sit at the rails. Powered up from
0 V at ss, the IP settled in one of these states and made no edge (power_up bench below). Before
ringstart, a start depended on
selgen's select latch coming up set, so that the reference drove the first stage apart, and how
that latch powers up is not designed.

ringstart breaks that state. Its node ``running`` is held at vring by two pMOS stacks: s1n and s2p
are low together only while the first stage's outputs are apart one way, and s1p and s2n only
while they are apart the other way. In either equal state one of the first two stages has both
outputs high, and an nMOS stack on that pair pulls ``running`` down through a long shared foot.
Two inverters then turn off both pass devices of stage3p in the middle delay stage. stage3p is
left to its output latch, which sets it opposite to stage3n, so the ring holds one wavefront and
starts. Once the first pair separates, ``running`` returns to vring and the pass devices turn on
again. The stage3n pass devices get the same two inverters with their input tied on, so both
outputs see the same drivers.

In a running ring the pull-ups are on for nearly the whole cycle and the pull-downs only while the
outputs overlap at a crossing, so ``running`` dips by at most about 55 mV. Hand decks of the ring
on biasgen (schematic) forced each of the two equal states with ``.ic`` and held ``running`` high
through a bench switch for 1 ns. At tt, ss and ff, on bands (0, 7) at vctrl 0.58 V, (2, 0) at
0.45 V and (3, 0) at 0.29 V, the ring made no edge while held and started 0.24 to 0.71 ns after
the release, and ``running`` then stayed above 0.53 V. The detector's gates and the driven pass
gates slow the ring by about 0.7% (free ring on biasgen at tt, schematic: 3.615 to 3.590 GHz on
band (2, 0), 2.497 to 2.481 GHz on band (0, 7)), and outp and outn of each stage keep the same duty
within 0.0001.

The power_up bench powers the whole analog top up from 0 V with vdd ramped linearly, the logic's
pins tied through 1 kohm to their reset levels (coarse 2, fine 0, preset high, icp_trim 2, the rest
low), the 625 MHz reference running from the start through 50 ohm and clk_out into 10 fF, with no
initial condition on any node. It counts fbp's rising edges, with hysteresis between 0.25 and 0.5
of vdd, in the 6 ns from 30 ns after the end of the ramp, and the row asks for at least 5. Sign-off
runs the 100 ns ramp. A 1 us ramp takes 1 to 4 CPU-hours a corner, so it is run by hand with
``make power-up-slow CORNER=ss``. Every other bench starts the ring from a snapshot with one
wavefront, so that it runs from the first step.

.. list-table:: power_up bench, rising edges of fbp in the window (schematic)
   :header-rows: 1

   * - Ramp and circuits
     - tt
     - ss
     - ff
     - Run
   * - 100 ns, before ringstart
     - 21
     - 0
     - not finished
     - standalone, commit 7433ec4
   * - 1 us, before ringstart
     - not finished
     - 0
     - not finished
     - standalone, commit 7433ec4
   * - 100 ns, with ringstart
     - 21
     - 20
     - 24
     - CI run of commit 7b2481d

Before ringstart the latched IP at ss ended with stage1p = stage1n = 0.529 and 0.521 V, fbp = fbn =
0.035 and 0.034 V and vring at 0.59 and 0.58 V after the two ramps. The runs marked not finished
were stopped before their end. The 1 us ramp has not run on the whole IP with ringstart. A hand
deck of the ring and biasgen alone (schematic), with vdd ramped from 0 V in 1 us at ss and sel
low, started the ring at 467 ns (vdd 0.31 V) and counted 19 rising edges of fbp in the window, at
3.12 GHz. In the CI run the 100 ns ramp took 28.0, 16.5 and 27.5 CPU-minutes at tt, ss and ff.

Pump matching
-------------

The pump's up current is not a copy of the reference. The dn source mirrors iref, and the up source
gives whatever the balance amplifier asks of it. Both currents meet at the dummy node whenever they
are not steered to the sampling capacitor, so at dc the up current equals the dn current, and the
amplifier moves ``bias_p`` until the dummy node sits at vctrl. What can still differ is the drain
voltage of the up source: into the dummy node it sees vctrl plus the amplifier's offset, into the
sampling node it sees vctrl. Near vhi at ss the up source is in triode, so a few mV of offset there
is a few percent of up current. A shift of the dn current does the same near vhi, because the up
source has no headroom left to follow it.

We found the devices that matter by giving one device at a time +15 mV of ``delvtrand`` in the
committed pump, before the change, and reading ``benches/pfd_pump.sp``'s current case at 0.8 of vdd
at ss (schematic, up against dn 15 to 35 ps into a long pulse, -0.66% with no draw):

.. list-table::
   :header-rows: 1

   * - Device
     - Fins
     - Up against dn for +15 mV
   * - reference copy (``Nmp_copy``)
     - 8
     - -7.2%
   * - balance pair, one side (``Nmn_bal_plus``)
     - 4
     - -5.7%
   * - balance mirror (``Nmp_bal_mirror``)
     - 2
     - -5.7%
   * - nMOS reference (``Nmn_ref``)
     - 8
     - +2.2%
   * - up output switch
     - 16
     - +2.1%
   * - dn output switch
     - 16
     - -1.9%

With each device's own sigma (below) these add to about 8% sigma, 1.5 ps of static error with the 19
ps reset, close to what review G4 predicted. So every device on that list was made wider at its own
length, and the up source was given more headroom:

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins before
     - Fins now
   * - reference diode and copy, nMOS reference, its switch replica, dn source
     - 8, 8, 8, 1, 62
     - 32, 32, 32, 4, 248
   * - balance pair and mirror (l = 168 nm)
     - 4 and 2
     - 16 and 8
   * - balance, vc_hi and vc_lo tails, to keep their currents
     - 2, 1, 2
     - 8, 4, 8
   * - up source
     - 256
     - 384
   * - up output and dummy switches
     - 16
     - 40
   * - up switch drivers (NAND n/p, dummy inverter n/p)
     - 4/6, 6/2
     - 9/12, 12/4

Every ratio and current density of the reference chain is unchanged, so the pump current and the
comparator thresholds stay where they were. The sigma rule is 15 mV of threshold offset for a
one-fin device, falling as one over the root of the fins, with length not counted. That is
pessimistic for the long devices, and it is the rule that ``pawl/mismatch.py`` draws with.

The wider switches and drivers load the pfd's outputs more, and the up and dn pulses no longer leave
the pfd with the same width (up is 1.1 to 2.2 ps narrower). We set the up drivers and the trim on
``dnb`` so that the net charge at zero skew stays within 0.5 ps from vlo to vhi at every corner,
rather than for equal loads. ``benches/pfd_pump.sp`` now fails a zero-skew charge over 0.5 ps. The
figures below are from that bench at each corner (schematic). The earlier columns are the committed
pump before the change, from the run recorded in ``doc/failures.rst`` and, at ss, rerun:

.. list-table:: Net charge at zero skew (ps of 100 uA)
   :header-rows: 1

   * - Corner
     - vlo, earlier
     - mid, earlier
     - vhi, earlier
     - vlo
     - mid
     - vhi
   * - tt
     - 0.19
     - 0.04
     - -0.11
     - -0.28
     - 0.40
     - 0.01
   * - ss
     - 0.34
     - 0.05
     - 0.61
     - -0.25
     - 0.12
     - -0.18
   * - ff
     - -0.15
     - -0.18
     - -0.47
     - -0.11
     - 0.44
     - 0.10

The up source now keeps 95 mV at vhi at ss (39 mV before), 117 mV at tt and 132 mV at ff, read 15 to
35 ps into a long up pulse. The balance amplifier's answer after a pulse, up against dn 50 to 80 ps
into it, is within 0.14% at 0.8 of vdd at ss (5.8% before) and within 1.9% from 0.35 to 0.85 of vdd
at every corner. The early reading, 15 to 35 ps in, moved the other way: the wider switch and source
take longer to settle, and it reads -6.8% at 0.8 of vdd at ss (-0.7% before), -5.0% at tt and -4.2%
at ff, and +4.6% at vlo at ss. What the loop sees is the zero-skew charge above, which includes that
settling. At ss the window comparator moved by under 0.2 mV (vlo 0.2534 V and vhi 0.5272 V), and the
preset, disabled and outside-window cases are unchanged.

The balance amplifier lost most of its systematic offset. In the bench's current case at 0.8 of vdd
at ss, before the pulse, the dummy node sits 1 mV above vctrl, against 10 mV before. That offset had
been hiding how far the restore after a time-out falls short. The restore switch leaves the sampling
node 12 mV under the dummy node when the next window opens at ss, and the bench's time-out case now
reads a restore error of -14.3 mV at ss, -7.5 mV at tt and -5.0 mV at ff (-4.5 mV at ss before). The
time-out window followed by a zero-skew window commits -5.2 ps at ss, -2.6 ps at tt and -1.0 ps at
ff (-1.5, -0.2 and -0.95 ps before), inside its 7.8 ps limit. That is 0.5 fC, about 1.3 mV of vctrl,
once after a time-out. A wider restore switch would close it.

Mismatch seeds
~~~~~~~~~~~~~~

``make pump-seeds`` runs the pfd and pump deck of ``benches/pfd_pump.sp`` at ss with vctrl at 0.8 of
vdd over seeds 1 to 10 (``python -m pawl.mismatch``). Every transistor of pfd and cpump, with pfd's
flops, output pairs and samplers copied for each instance, gets its own ``delvtrand`` from a seeded
numpy generator, with a sigma of 15 mV over the root of its fins. A positive value makes a device
stronger. Each seed reads the up and dn currents 15 to 35 ps into long pulses and the reset width
and net charge at zero skew. The static error is the current spread times the reset width. Each
seed's run folder, with its draws, is under ``build/mismatch/pump/ss``.

.. list-table:: ``make pump-seeds``, pfd and cpump drawn, ss, vctrl at 0.8 of vdd, detector wired as in the IP, schematic, commit 9e5da3b
   :header-rows: 1

   * - Seed
     - Up (uA)
     - Dn (uA)
     - Up against dn (%)
     - Reset width (ps)
     - Static error (ps)
     - Net charge at zero skew (ps)
   * - 1
     - 104.5
     - 116.3
     - -10.6
     - 15.9
     - -1.69
     - -4.98
   * - 2
     - 103.2
     - 103.9
     - -0.7
     - 16.2
     - -0.11
     - -0.85
   * - 3
     - 95.5
     - 103.1
     - -7.6
     - 17.6
     - -1.34
     - 2.87
   * - 4
     - 91.4
     - 99.3
     - -8.3
     - 16.1
     - -1.33
     - -2.79
   * - 5
     - 108.7
     - 117.3
     - -7.6
     - 16.6
     - -1.26
     - 1.54
   * - 6
     - 104.7
     - 105.4
     - -0.6
     - 16.7
     - -0.10
     - 2.76
   * - 7
     - 96.9
     - 104.7
     - -7.8
     - 17.6
     - -1.37
     - 0.17
   * - 8
     - 77.1
     - 93.0
     - -18.7
     - 18.3
     - -3.42
     - -0.65
   * - 9
     - 106.4
     - 118.3
     - -10.7
     - 16.0
     - -1.71
     - 0.66
   * - 10
     - 95.4
     - 102.5
     - -7.1
     - 16.9
     - -1.21
     - -0.71

Over the ten seeds up against dn is -8.0% on average with 5.1% sigma, and the static error has 0.92
ps sigma. The worst seed is 8, at -3.42 ps, where the up current reads 77 uA. The average is the
early reading's own offset at ss and vhi (-7.0% with no draws in ``benches/pfd_pump.sp``), which
the loop does not see in full. The draws follow the order of the devices in the netlists, so the
logic changes of commit 9070079 gave every seed new draws on most of the pump, and the rows can't
be compared with the earlier run seed by seed. In that run (pump as committed before the park, old
wiring) up against dn was -4.6% on average with 5.2% sigma and the worst static error -1.72 ps. The
net charge at zero skew spreads over -5.0 to +2.9 ps, because it also carries the pfd's own pulse
width mismatch: the reset width alone moves from 15.9 to 18.3 ps between seeds.

The loop bench at tt with the pump as committed (``signoff sim signoff/pawl_tune.toml loop --corner
tt``, schematic, run in ``build/signoff/pawl_tune.sim.loop``) locks on band (2, 5) with a start
error of 119.0 ps, a settled error of 0.068 ps, no count error and no wrong-way correction, a
reference spur of -39.2 dBc and 0.348 mW, against 0.12 ps, -39.1 dBc and 0.341 mW before. Its model
comparison gave no figure: the model's pump deck (``pawl/parameters.py``) starts cpump from its
operating point with biasgen's snapshot, bias_n falls by about 38 mV in the first 0.5 ns, and the
balance amplifier, whose bias_p moves about 1.5 mV/ns, lets the dummy node run up to 0.64 V. The
zero-error periods then drift, and the small-signal pump currents came out as -136 uA and 598 uA,
which the bench rejects.

Disabled pump
~~~~~~~~~~~~~

The pump bench's disabled case (en low, reference 20 ps ahead) committed 0.22 ps a period at ss
against its 0.2 ps. Little of it was leakage. The bench started the time-out latch cleared but left
the skip latch to the operating point, which set it at ss and ff, so the sampling node waited on
dummy until the first window, and the commit after that window carried the balance amplifier's
offset into vcp with the pump off (0.66 mV on 48 fF at ss, 0.3 ps). With meters on each path into
vcp and vctrl, in a copy of that case at ss, 0.18 ps came through the commit switch and 0.04 ps
from the preset divider's open switches, and the off output switches gave 0.007 ps. The same start
moved the zero-skew cases as well: at ff and vhi it read -0.30 ps with the skip latch set at the
start and 0.04 ps with it cleared.

In the IP the preset clears all three latches, and a time-out sets them in order, so the bench now
starts them cleared as well. The circuit is unchanged, so the pump's small-signal currents, the
loop model's G and the bandwidth rows stay as they were, and lfilter keeps its 470 fF. We also
tried a pump that holds while it is disabled (``disable`` joined to ``hold``, so that the sampling
node waits on dummy and nothing is committed while en is low). It gave 0.039 ps at ss whatever the
latches' start, but the prep of ``benches/stopped_reference.sp`` found no operating point at ff
with it, so it was taken out again. ``benches/pfd_pump.sp`` at each corner (schematic), every
check passed:

.. list-table:: ``benches/pfd_pump.sp``, the pump's latches cleared at the start
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - zero-skew charge at vlo, mid, vhi (ps), each within 0.5
     - -0.27, 0.39, 0.01
     - -0.25, 0.12, -0.17
     - -0.10, 0.46, 0.04
   * - disabled, fast tap off and on (ps), within 0.2
     - 0.003, 0.003
     - 0.042, 0.042
     - 0.015, 0.015
   * - time-out window (ps), within 7.8
     - -0.025
     - 0.025
     - -0.018
   * - sampling node after the time-out restore, against vctrl (mV)
     - -7.5
     - -14.4
     - -5.0
   * - time-out window, then a zero-skew window (ps), within 7.8
     - 0.08
     - 0.16
     - 0.10

The up and dn readings of the bench's current case moved by under 0.2% at ss with the new start.
The time-out window followed by a zero-skew window now commits about 0.1 ps, against the -5.2 ps at
ss quoted above, because the skip latch, which came later, throws that second window away as well.

Detector wired as in the IP
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the IP the detector's up drives the pump's sink, because the ring slows as vctrl rises, and
``benches/pfd_pump.sp`` is now wired the same way. The trim on dn's input sets the zero-skew charge
for that wiring. With the logic changes of the next section it is n6 + p5. The trim before them,
n7 + p5, gave 0.49 ps at ff and mid-range, and n6 + p5 moves every point by -0.04 to -0.17 ps. Of
the other trims tried, n7 + p4 reached -0.46 ps at ss and vlo, and n7 + p6 and n8 + p5 gave 0.59
and 0.55 ps at ff and mid-range. ``benches/pfd_pump.sp`` at each corner, schematic, commit
9e5da3b, every check passed:

.. list-table:: ``benches/pfd_pump.sp``, detector wired as in the IP
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - zero-skew charge at vlo, mid, vhi (ps), each within 0.5
     - -0.37, 0.29, -0.06
     - -0.39, 0.07, -0.15
     - -0.28, 0.44, -0.07
   * - disabled, fast tap off and on (ps), within 0.2
     - -0.008, -0.008
     - -0.071, -0.071
     - -0.001, -0.001
   * - time-out window (ps), within 7.8
     - 0.028
     - 0.070
     - 0.026
   * - sampling node after the time-out restore, against vctrl (mV)
     - 11.3
     - 13.4
     - 9.8
   * - time-out window, then a zero-skew window (ps), within 7.8
     - 0.09
     - 0.19
     - 0.11

The restore error has changed sign against the table above, because the long pulse of a time-out
now comes from the source.

Hold after the watchdog
~~~~~~~~~~~~~~~~~~~~~~~

With the reference stopped, biasgen's switched-capacitor current dies within a few ns, and bias_n
with it, while bias_p stays on Ccomp. The up source then kept about 100 uA running into dummy, and
the off up and restore switches leaked that into the sampling node and vcp: 74.4 mV in 300 ns at
ss. The pump now parks when the watchdog drops ``cp_en`` with the preset off (en and preset both
low). ``parked`` forces ``hold``, which opens the commit switch and ties the sampling node to
dummy, so only the commit switch's own leakage reaches vcp. The up source runs as a diode on the dn
current whenever the pump is disabled (Pump start, below), so in the park it follows biasgen's
dying current and feeds nothing into dummy.

``benches/pump_hold.sp`` runs refrx, biasgen, cpump and lfilter under the reference for 200 ns,
stops it, drops en 5.4 ns later and reads vctrl for 300 ns after that. The rate is taken over the
last 100 ns, once the bias has died. Schematic, reference stopped high, commit 249856b:

.. list-table:: ``benches/pump_hold.sp``, vctrl held near 0.59 of vdd, 10 mV limit
   :header-rows: 1

   * - Corner
     - Move in 300 ns (mV)
     - Rate (mV/us)
   * - tt
     - 0.086
     - -0.17
   * - ss
     - 2.30
     - 8.85
   * - ff
     - 0.094
     - 0.014

The stopped-low case was not run on this pump. On the pump before the diode, stopped high and
stopped low gave the same figures, as biasgen's current dies either way. In the park dummy and the
sampling node now sit near the diode's level, about 0.61 V at ss, above vctrl, and vctrl rises.
Before the diode they settled at 14 mV and vctrl fell at 4.4 mV/us. At 8.85 mV/us vctrl takes
about 1.1 us to move 10 mV, which is the figure for the datasheet.

On the whole IP, ``benches/stopped_reference.sp`` at tt (stopped cases only, schematic, commit
9e5da3b, before the diode) moved vctrl 1.9 mV with the reference stopped low and 1.7 mV stopped
high, with 8 ring edges in every div8 period. With the diode (commit 249856b) the stopped-low case
at ff moved vctrl 0.97 mV, cp_en fell 10.4 ns after the stop and every div8 period had 8 ring
edges. The other cases were not run on this pump.

The first version of the park was built from NOR gates and failed the blocks bench's reset deck at
ff ("Transient op failed"), and ``benches/pump_hold.sp`` at ff, with the same result. The cause
was numerical but came from the circuit. Where two off devices meet in a stack, the node between
them is held only by their leakage, a few pA at ff and -40 C, comparable to ngspice's abstol of 1
pA, and Newton lost its way there. A 1 Gohm resistor on one such node gave the operating point
back: in the reset deck the middle of the hold NOR's pMOS stack, with held and skip set, and in
``benches/pump_hold.sp`` the middle of the disable NAND or of the skip latch's preset NOR. An
unloaded NOR gate with fixed inputs, added to the pump before the park, made the reset deck fail
as well, and that pump's own reset deck failed at ff with vctrl at 0.30 V.
The pump's logic now leaves no node on leakage while it rests, with en and the preset at either
level and win and timeout low: the master and slave latches and the hold and parked selects are
made of pass gates, and the stacks that remain (the preset NORs, the time-out latch and the output
switch drivers) have a clamp on their middle node. With that logic (commit 9070079) the reset deck
found its operating point at ff with vctrl at five levels from 0.29 to 0.59 V and at three levels
each at tt and ss, and so did the unloaded NOR test. The model's reset and pump decks now also
start the pump's latches cleared, as in lock. ``benches/pfd_pump.sp`` still lost its operating
point at ff with vctrl at 0.7 and 0.8 of vdd, where a start for the dummy node cured it, so the
bench now gives one.

Pump start
~~~~~~~~~~

The balance amplifier slews Ccomp at about 1.5 mV/ns on its 3 uA tail. From power-up bias_p
starts at vdd, and on the pump before the diode it came within 5 mV of its final value 157 to 178
ns after a dc start, and 114 to 160 ns after the pump was enabled following a park (the hand decks
below). The sequencer turns the pump on sooner: 35 periods after reset for a manual
band, and 19 periods after the reference returns. With bias_p still high the up source is weak,
and the pump sinks charge every period whatever the detector says. Once vctrl is below vlo the
balance pair is out of its input range and bias_p does not come back, so a manual band at ff
never locked.

While the pump is disabled (en low or the preset on), a transmission gate (``Nmn_up_diode`` and
``Nmp_up_diode``) ties bias_p to src_p, so the up source runs as a diode on the dn current. It
follows biasgen within a few Rcomp Ccomp time constants, whatever biasgen's current is at that
moment. Once the pump is enabled the amplifier only trims the few mV by which dummy has to move
from the diode's level to vctrl.

Hand decks of refrx, biasgen, pfd, cpump and lfilter at 625 MHz, with zero skew at the pfd and
vctrl held at the fast tap, give the pump's net charge over the first 20 periods after it is
enabled, in ps of 100 uA. Power-up is a dc start with the reference at rest and the pump enabled
at 146 ns, and the recapture returns the reference after a 60 ns stop (schematic, commit 249856b
and its parent):

.. list-table:: Pump charge after enable, before and with the diode
   :header-rows: 1

   * - Case
     - Corner
     - bias_p at enable (V), before, with
     - First period (ps), before, with
     - Worst of 20 periods (ps), with
   * - power-up
     - tt
     - 0.485, 0.437
     - -34.8, 0.14
     - 0.18
   * - power-up
     - ss
     - 0.471, 0.435
     - -22.6, -0.16
     - -0.16
   * - power-up
     - ff
     - 0.474, 0.452
     - -39.2, 0.06
     - -0.18
   * - recapture
     - tt
     - 0.649, 0.439
     - -40.2, -2.7
     - -3.2
   * - recapture
     - ss
     - 0.585, 0.442
     - -34.6, -7.6
     - -15.4
   * - recapture
     - ff
     - 0.693, 0.452
     - -47.3, -0.44
     - -0.61

After a park biasgen's current is still short when the pump comes on (92% of its settled value at
ss, 98% at tt and 99% at ff), and the dn side follows it at once while the amplifier follows it on
the up side. That is the residual sink of the recapture at ss.

The pump_start benches run the whole IP on transistors at 625 MHz from a dc operating point with
the reference at rest, on the band that the search keeps on the corner's band table, and judge
the detector error over the last 32 of 72 periods after cp_en. The logic's pins change 100 ps
after the rising reference edge that clocks them. pump_start_manual releases rst_n with the
supply, so cp_en comes 35 periods after the reference starts. pump_start_recapture starts in the
park and enables the pump 19 periods after the reference returns. CI run of commit 2c4cbca,
schematic:

.. list-table:: pump_start benches, CI run of commit 2c4cbca, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band (coarse, fine)
     - 3, 0
     - 3, 4
     - 2, 5
   * - manual: largest error, last 32 periods (ps), at most 5
     - 0.37
     - 0.24
     - 0.46
   * - manual: first period from which every error is inside 5 ps
     - 16
     - 14
     - 17
   * - manual: lowest vctrl after cp_en (V), vlo
     - 0.344, 0.274
     - 0.316, 0.257
     - 0.370, 0.289
   * - recapture: largest error, last 32 periods (ps), at most 5
     - 0.57
     - 3.66
     - 0.46
   * - recapture: first period from which every error is inside 5 ps
     - 34
     - 39
     - 18
   * - recapture: lowest vctrl after cp_en (V)
     - 0.330
     - 0.307
     - 0.370

vctrl stays inside the window in every case. The recapture at ss settles last, with 1.3 ps of the
5 ps left, because of the residual sink above. The same manual case at ff with the pump before the
diode did not lock: vctrl fell 8 to 10 mV a period to 0.098 V, and the error was -181 ps in each of
the last 32 periods (``doc/failures.rst``, Pump start before its balance settles).

Mismatch: injection spur
------------------------

In lock the loop holds fbp where the pump's net charge over a comparison is zero, and the
multiplexer then hands the ring's eighth edge over to the reference. Anything that makes the
injected edge leave the multiplexer earlier or later than the ring's own edge would have is a
static error at injection. It comes back every reference period as a sawtooth on the ring's edges,
and that sawtooth is the reference spur. We split the error into three parts, each positive when
the ring's own edge would reach the multiplexer output after the injected edge:

.. list-table::
   :header-rows: 1

   * - Part
     - What it is
   * - detector
     - The skew of fbp against refp (at half of vring) at which the pfd's dn and up pulses leave it
       equally wide.
   * - pump
     - The further skew at which the pump's net charge is zero, with the detector's up driving the
       sink as in the IP.
   * - multiplexer
     - The feedback path's delay from fbp less the reference path's from refp, both to the
       multiplexer's differential output. refrx's skew of refn on refp shows up here.

The spur follows from the sum by the relation behind the loop bench's ``spur_dbc``
(``measure.spur_from_pattern``): edge k of each reference period sits k e / 8 off an even grid,
which gives 20 log10(1.026 f e) at 5 GHz. -35 dBc allows 3.47 ps, and the budget's 3.6 ps gives
-34.7 dBc.

The deck (``pawl/spur_mismatch.py``) holds refrx on the reference through 50 ohm with 20 ps edges,
mux_stage loaded by the first delay stage, and pfd and cpump wired as in the IP, the detector's
up on the pump's dn inputs (``benches/pfd_pump.sp`` and ``make pump-seeds`` wire them the other
way round). The ring's last
stage is a delay_stage fed at vring swing, every ring node carries its varload, and refp, fbp and
fbn carry a kit inverter for each reader outside these blocks. selgen itself drives sel and selb:
a d7 pulse opens its window 80 ps before the comparison, as in lock, and the window closes once
fbp and refp are both high. win comes from a kit inverter driver and stays open 130 ps after the
comparison, vcp and vctrl are held at mid-range by sources, vring is 0.587 V from a source and
iref an ideal 12.5 uA sink. A free fbp edge passes the feedback path with sel low, and one ring
period later refp and fbp meet with sel high. The pump's charge is read on its sampling capacitor
while the window holds it, so only the charge's zero is used and the capacitor's value does not
matter.

Each seed takes two decks of 0.45 ns. The net charge is far from linear in the skew: without
draws it falls by 1.3 pump currents a picosecond at -10 ps and by 1.9 near its zero, because the
pfd's output pairs shorten a narrow state pulse more than a wide one. Reading charge over 100 uA at
zero skew, as the pump bench does, would put a seed's lock point picoseconds off. So the first deck
meets fbp with refp at -2.4 ps, where the loop holds it without draws, and the second at the first
deck's own estimate of its zero. Both zeros are read on the line through the two decks. We first
put three comparisons into one deck, but each window's charge moved the next window's by up to
1 ps (the sampling node's leftover and the balance amplifier's answer), so every deck now starts
from its operating point with one comparison.

Every transistor of pfd (its flops, output pairs and samplers copied for each instance), cpump,
mux_stage and refrx gets its own ``delvtrand`` from ``pawl/mismatch.py``, seeds 1 to 10, with a
sigma of 15 mV for a one-fin device over the root of its fins. A positive value makes a device
stronger. The deck's delay stages, varloads, selgen, readers and drivers get no draw, and
biasgen is not in the deck.

The seed decks standalone at tt (``make spur-seeds``, branch select, commit 33466d6, schematic,
band (3, 0), vctrl 0.418 V), parts and error in ps:

.. list-table::
   :header-rows: 1

   * - Seed
     - Detector
     - Pump
     - Multiplexer
     - Error
     - Spur (dBc)
   * - without draws
     - -3.56
     - 0.67
     - 2.81
     - -0.08
     - -67.6
   * - 1
     - -4.09
     - 0.92
     - 2.15
     - -1.02
     - -45.6
   * - 2
     - -3.81
     - 0.32
     - 3.04
     - -0.45
     - -52.7
   * - 3
     - -1.90
     - 1.01
     - 3.70
     - 2.80
     - -36.9
   * - 4
     - -3.88
     - 0.93
     - 2.11
     - -0.84
     - -47.3
   * - 5
     - -3.83
     - 0.36
     - 3.38
     - -0.10
     - -65.9
   * - 6
     - -2.50
     - 0.65
     - 2.81
     - 0.96
     - -46.2
   * - 7
     - -2.35
     - -0.17
     - 2.94
     - 0.41
     - -53.5
   * - 8
     - -3.42
     - 1.70
     - 2.86
     - 1.13
     - -44.7
   * - 9
     - -4.09
     - 0.00
     - 2.80
     - -1.29
     - -43.6
   * - 10
     - -3.16
     - 0.25
     - 1.99
     - -0.92
     - -46.5

The worst seed is 3, at 2.80 ps and -36.9 dBc (``spur_mismatch_dbc``), which meets the row's
-35 dBc with 1.9 dB to spare and is within the budget's 3.6 ps but not its 2 ps. The error has
1.28 ps sigma over the seeds. The detector is the largest term, and in seeds 3, 6 and 7 it lies
1.1 to 1.7 ps above the run without draws. The parts without draws, -3.56, +0.67 and +2.81 ps,
nearly cancel. Before selgen drove sel and selb in this deck (blocks bench at tt, commit e78747e,
kit inverters driving sel and selb together), the worst seed was also 3, at 2.79 ps and
-36.9 dBc, with parts of -3.09, +0.71 and +2.33 ps and an error of -0.05 ps without draws.

The deck does not hold everything that the whole loop shows. Without draws it puts the error at
-0.08 ps, while the tt loop run on the same circuits gives a -40.8 dBc spur, about 1.8 ps. Its
last ring stage is driven by sources, so a disturbance of stages 1 and 2 never reaches its fbp,
and it reads the multiplexer at the multiplexer's own output. Both select crossings disturb
exactly those stages (Select crossings, below).

The seed decks add 2.5 CPU-minutes to the tt blocks bench (``python -m pawl.spur_mismatch``, the
same 22 decks standalone, one core). The whole tt blocks bench took 17.8 CPU-minutes on one
worker. At ss and ff the blocks bench does not run these decks, as the row is judged at tt.

Select crossings
----------------

The multiplexer's two paths each keep an nMOS node and a pMOS node behind their select devices.
The idle path's nodes follow its inputs, so one of each pair sits at the level the outputs are
about to take and the other is left at the opposite rail, floating. While sel and selb cross,
all four select nMOS or all four select pMOS are briefly on together, and each output then shares
charge with whichever idle node does not match it. selgen takes sel and selb from the two nodes
of its latch, and the node that the set or reset reaches first leads by a NAND delay. At the
window's close selb rises 12.5 ps before sel falls, 47 ps after the reference edge, just as
stage 2 switches (46 ps after it), and outp meets the feedback path's nMOS node at 0 V. At the
opening sel rises first, on fb's falling edge, and the rising outn meets the reference path's
nMOS node.

``benches/select_crossing.sp`` shows what each crossing does to the ring's cycles. It runs the
ring, div8, selgen, refrx and pfd at tt on band (3, 0), with vring at 0.587 V from a source. A
free run sets vctrl so that eight cycles make 1.6 ns (0.466 V), and the injected run places the
first reference edge about 2.4 ps after the ring's own eighth edge at fbp, where the spur deck's
detector and pump hold it without draws. For each reference period the deck prints the fifteen cycles at
fbp around the injected edge, the select edges, and how far outp dips and outn rises against the
cycle before, each aligned on its own rise of outp. The opening cycle is the one that ends on the
ring's own eighth edge, and the window opens in it. The launch offset is the delay from refp to
fbp less the mean of the seven cycles after it, which the loop adds to its own lock skew. The
figures are from the second reference period (tt, schematic):

.. list-table:: Select crossings in the emulated lock at tt
   :header-rows: 1

   * - selgen
     - Opening cycle (ps)
     - Other six (ps)
     - Launch offset (ps)
     - sel falls after refp (ps)
     - selb leads sel (ps)
     - outp dip (mV)
     - outn rise (mV)
   * - sel and selb from latch and latchb (deck at commit 33466d6)
     - 201.00
     - 199.99 to 200.07
     - -3.56
     - 47.3
     - 12.5
     - 81
     - 26
   * - the same with four inverters in the reset path (scratch copy)
     - 201.01
     - 199.99 to 200.01
     - -4.19
     - 65.8
     - 12.6
     - not read
     - not read
   * - sel and selb from latch, selb through a transmission gate (scratch copy with the devices of commit 3aab09f, reverted)
     - 199.89
     - 199.95 to 200.00
     - -3.86
     - 59.4
     - 6.7
     - 35
     - 11
   * - sel and selb from latch, sel through two inverters and selb through three (commit 90416aa)
     - 200.33
     - 199.94 to 200.00
     - -3.77
     - 46.5
     - 0.14
     - 16
     - 15

The dip and rise are read against a cycle driven through the feedback path, so they also hold the
difference between the two paths' edges. The opening cycle runs 1.0 ps long, so the ring's own
eighth edge reaches the detector that much late. Delaying the close by 18.5 ps moved the launch by 0.6 ps but left the opening alone. With
both outputs taken from the latch node the opening cycle came within 0.1 ps of the others and the
dip at the close fell from 81 to 35 mV, but the close moved 12 ps later and the opening's order
reversed, which ``benches/div8_selgen.sp`` does not allow, so that change was reverted
(``doc/failures.rst``, Select crossings). On that change the loop bench at tt (branch select,
commit 3aab09f, schematic) gave a spur of -49.1 dBc against -40.8 dBc. selgen now drives both
from the latch node through inverters alone, sel through two and selb through three, so they
cross within 0.5 ps at both ends at tt, ss and ff and the latch node carries no more load than
before (commit 90416aa). The opening cycle still runs 0.3 ps long at tt and 0.7 ps at ff. Holding the idle nodes at their level in the
multiplexer would remove both, but it speeds the ring up by 11 to 23%. The spur deck sees neither
crossing, because its last ring stage is driven by sources and it reads the multiplexer at its
own output.

The deck does not reproduce the loop's pattern within 0.5 ps. In the CI run of commit 90ae958 at
tt (loop bench, schematic) one cycle in eight ran 201.9 ps and the other seven 199.2 to 199.9 ps,
against the deck's 201.0 ps. The deck holds vring at a source and places the reference at the spur
deck's lock skew, while the loop runs on biasgen's vring and holds its own skew.

Mismatch: output duty
---------------------

clk_out's duty cycle is set by the ring's own outputs and by outbuf, which turns fbp and fbn into
one clock on vdd. A threshold offset in either moves the crossing at which clk_out rises or falls.
The buffer bench (``pawl/buffer.py``, the command bench ``buffer``) runs refrx, the ring and outbuf
over seeds 1 to 20 at tt. The ring runs free on band (3, 0) with vctrl at 0.418 V and vring at
0.587 V from a source, sel held low through 1 kohm, so the multiplexer's idle reference path sees
refrx toggle at 625 MHz through 50 ohm as it does between injections. outbuf has oe high and drives
10 fF, and refp, fbp and fbn carry a kit inverter for each reader outside these blocks. The ring
starts from one wavefront, and the duty is read at half of vdd over four whole cycles of clk_out
(rise to rise) from 0.3 ns. Each cycle's own duty must lie within 0.1 of the others, or the seed
fails. The decks run at 2 ps, about 100 steps a cycle, because at 1 ps the bench passed its
3-minute budget. A 1 ps run gave the same duty within 0.01 without draws and with seed 1.

Every transistor of refrx, of the ring (mux_stage, the three delay stages and the eight varloads,
each copied per instance) and of outbuf gets its own ``delvtrand`` from ``pawl/mismatch.py``, with
15 mV sigma for a one-fin device over the root of its fins and a positive value making a device
stronger. The readers and the sources get no draw, and biasgen, selgen and the logic are not in
the deck.

Buffer bench at tt (``signoff sim signoff/pawl_tune.toml buffer --corner tt``, commit bec8a90,
schematic), duty in % and ring frequency in GHz:

.. list-table::
   :header-rows: 1

   * - Seed
     - Duty
     - Ring
     - Seed
     - Duty
     - Ring
   * - 1
     - 47.92
     - 5.113
     - 11
     - 49.76
     - 5.132
   * - 2
     - 50.09
     - 5.143
     - 12
     - 49.74
     - 5.130
   * - 3
     - 50.49
     - 5.063
     - 13
     - 49.83
     - 5.142
   * - 4
     - 49.25
     - 5.122
     - 14
     - 49.25
     - 5.126
   * - 5
     - 51.41
     - 5.096
     - 15
     - 50.17
     - 5.088
   * - 6
     - 49.60
     - 5.097
     - 16
     - 48.84
     - 5.140
   * - 7
     - 50.02
     - 5.077
     - 17
     - 50.36
     - 5.079
   * - 8
     - 48.98
     - 5.091
     - 18
     - 50.27
     - 5.126
   * - 9
     - 51.08
     - 5.129
     - 19
     - 50.39
     - 5.098
   * - 10
     - 48.97
     - 5.108
     - 20
     - 48.62
     - 5.049

The lowest duty is seed 1 at 47.92% (``duty_min_pct``) and the highest seed 5 at 51.41%
(``duty_max_pct``), so both stretch rows are met, with 0.9 and 1.6 points to spare. Over the seeds
the duty has 0.85 points of sigma about a mean of 49.75%. The same deck without draws,
which the bench also ran at commit e78747e, gives 49.65% at 5.106 GHz, so the offset
without draws is small against the spread. We have not split the spread between the ring and
outbuf. The seeds keep the ring within 5.05 to 5.14 GHz.

``signoff sim`` without ``--corner`` ran the bench at tt alone, because it runs a bench at the
corners of its rows, and both duty rows are tt rows. The bench took 2.45 CPU-minutes in the run above, on one core. One
seed's deck takes 6.6 s of ngspice on an idle core, and the printed figure grows with the load of
the shared machine: at commit e78747e, with the deck without draws in the bench, the same bench
read 2.69 CPU-minutes standalone and 3.5 under ``signoff sim`` beside other runs, over its
3-minute budget, which is why that deck now runs only on request.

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
lower and the worst gain spread at tt moved from 1.755 to 1.759. Each ramp starts 0.5 ns
(``SETTLE``) after the ring is released, while vring is still recovering from the ring's start,
which flattens the curves of the fast bands at ff and understates their spread. The ff gain
spreads in this section are withdrawn until the bench reads the bands with vring settled.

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
     - withdrawn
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

The overlap row now takes every band against its neighbour in frequency, across coarse codes. The
32 bands are sorted by their low and then their high end, and each is paired with the next, so a
gap anywhere, between two fine codes or between the top of one coarse code and the bottom of the
next, gives a negative overlap and fails band_overlap. Before, only fine neighbours within a coarse
code were compared, and a gap between coarse codes passed every row. Interleaved bands of two
coarse codes overlap more than fine neighbours do, so the figure moves little: at tt the least
overlap is 57.6%, between fine 5 and 6 of coarse 0, against 56.7% for fine neighbours alone.

Pushing is read after vring has settled. The ring runs free on biasgen's vring at mid-range on the
band nearest 5 GHz at mid-range, with the supply at its nominal value, 1% above and 1% below, and
the band code pins tied through 1k to that supply, as the logic's outputs would be. Each supply's
deck starts from its own operating point, so the difference between decks starts at its settled
value, and the start-up drift of vring, which is still 0.1 mV/ns at ss after 15 ns, is common to
the three decks and read in the same windows. The frequency is read over whole cycles in two
windows, 14 to 18 ns and 18 to 22 ns. Pushing up and down come from the last window, and each must
agree with the first window within 0.01 %/%, or the figure is left out and the row fails.
``pushing_pct`` is the larger magnitude of the two, and ``push_up_pct`` and ``push_down_pct`` are
printed with their signs.

A hand run of the same decks at ss (band (2, 4) at 0.42 V, 20 ns, schematic) shows why the old
window was too early. Read from 3 to 4 ns, as the old decks did, pushing is +0.044 up and -0.062
%/% down, and from 10 ns on it stays at +0.061 and -0.087 within 0.003. A third hand run, with the
supply stepped by 1% at 8 ns instead, shows that biasgen does not hold vring against a step: vring
rises 4.0 mV within 9 ns at ss and then falls back by only about 0.13 mV/ns, and the ring's
frequency moves 0.93% for the 1% step 9 ns after it and still 0.60% 21 ns after it. The row is
about the settled ring, so this does not enter it, but supply noise above a few MHz reaches the
ring with about ten times the settled pushing, up to where the decoupling capacitor filters it.

Blocks bench at tt (``PAWL_JOBS=1 python -m pawl.bench blocks --corner tt``, run beside the loop
bench, the circuits of commit db5e795), from the schematic: bands 1.78 to 7.08 GHz, least overlap
57.6%, gain spread 1.72, pushing -0.043 %/% up and -0.042 %/% down on band (3, 2) at 5.04 GHz, and
``table_drift_pct`` 0.038% against ``tests/cases/model_tt.json``. From the model: bw_min 2.79%,
bw_max 7.49%, pm_min 78.2 degrees, lock_us 2.54 and no false lock. The same bench at ss
(``PAWL_JOBS=1``, same circuits), from the schematic: bands 1.66 to 5.96 GHz, least overlap 45.7%,
now between fine 7 of coarse 1 and fine 0 of coarse 2 (fine neighbours alone give 46.5%), gain
spread 1.99, pushing +0.030 %/% up and +0.058 %/% down on band (2, 7) at 5.04 GHz (the first
window read 0.027 and 0.055), and ``table_drift_pct`` 0.108%. From the model: bw_min 2.30%,
bw_max 6.03%, pm_min 79.2 degrees, lock_us 2.57 and no false lock. It took 6.0 CPU-minutes. The
blocks bench was not run at ff.
On the merged circuits (selgen's new drivers, biasgen's stall sink and 320-fin pass device, the
resized pump and lfilter's 470 fF, with the committed delay_stage), the blocks bench outside
signoff (``PAWL_JOBS=2 python -m pawl.bench blocks --corner X``, schematic and model) gives:

.. list-table:: Blocks bench on the merged circuits
   :header-rows: 1

   * - Corner
     - Bands (GHz)
     - Least overlap
     - Gain spread
     - Pushing (%/%)
     - Bandwidth (% of fref)
     - Phase margin
     - lock_us
     - CPU-minutes
   * - tt
     - 1.77 to 7.01
     - 58.2%
     - 1.66
     - 0.039
     - 2.79 to 8.07
     - 77.5 deg
     - 2.39
     - 9.9
   * - ss
     - 1.59 to 5.72
     - 34.1%
     - 1.74
     - 0.033
     - 2.65 to 7.05
     - 77.9 deg
     - 2.41
     - 9.0
   * - ff
     - 1.94 to 8.38
     - 62.6%
     - withdrawn
     - 0.049
     - 3.55 to 8.04
     - 77.5 deg
     - 1.72
     - 12.2

The three runs shared the machine with other simulations, so their CPU times read high. The ss
bands lie up to 5.3% below the tables recorded before the merge (``table_drift_pct``), most at the
top codes, where the ring draws most current from the smaller pass device. ``make tables`` then
recorded these three runs for the logic bench.

With the matched stages and three coarse legs (``delay_stage`` and ``mux_stage`` above), the same
bench outside signoff (``PAWL_JOBS=3 python -m pawl.bench blocks --corner X``, run folders
``build/bench/blocks/X``) gives the figures below, bands and pushing from the schematic and the
tracking rows from the model. No corner found a false lock.

.. list-table:: Blocks bench with the matched stages
   :header-rows: 1

   * - Corner
     - Bands (GHz)
     - Least overlap
     - Gain spread
     - Pushing (%/%)
     - Bandwidth (% of fref)
     - Phase margin
     - lock_us
     - CPU-minutes
   * - tt
     - 1.68 to 7.35
     - 59.1%
     - 1.50
     - 0.028
     - 2.91 to 7.27
     - 78.5 deg
     - 1.72
     - 9.7
   * - ss
     - 1.53 to 6.02
     - 53.3%
     - 1.65
     - 0.092
     - 2.49 to 6.62
     - 78.5 deg
     - 2.40
     - 10.8
   * - ff
     - 1.82 to 8.75
     - 62.9%
     - withdrawn
     - left out
     - 3.84 to 7.17
     - 78.7 deg
     - 1.72
     - 13.6

Every band edge lies further outside 2.5 and 5.0 GHz than with the stage before, and the least
overlap at ss, now between fine neighbours, rose from 34.1% to 53.3%. The coarse families meet
with room to spare: at ss coarse 1's top band overlaps coarse 2's bottom one by 93.8% of the
narrower band. At ff the pushing figure was left out because the ring had not settled in the
bench's windows (``doc/failures.rst``, Stage matching). A hand run of those decks to 32 ns reads
-0.11 %/% once vring has settled, so the windows now start at 14 ns, and the next blocks runs
outside signoff (commit 4dd2dc1, schematic) read 0.036, 0.092 and 0.115 %/% at tt, ss and ff.
``table_drift_pct`` read 14.2, 12.8 and 15.0% at tt, ss and ff against the recorded tables of
the stage before. ``make tables`` then recorded those blocks runs (``tests/cases``), and the
logic bench on them gave 0 failures of 293 cases.

The coarse trials' fine codes (``OVERLAP_FINE`` in ``rtl/pawl_ctrl.sv`` and ``pawl/model.py``)
had been read from the old bands: fine 0 for coarse 1 and 2 and fine 3 for coarse 3. With nearly
equal coarse steps fine 0 suits all three trials. On these runs' model tables, the two coarse
counts alone (targets 2.5 to 5.0 GHz in 10 MHz steps, each count off by -1, 0 or +1) kept a coarse
code that cannot reach the target in 17.7% of the cases at ss with the old codes and in none with
fine 0 for every trial, and in none at tt and ff either way, so every trial now counts at fine 0.
The fine search steps coarse up when the kept code cannot reach, which the lock_us figures above
include.

The ramps' step bounds in ``pawl/bench.py`` (``FASTEST_TT``, ``FINE_STEP``, ``CORNER_SPEED``)
were left as they were. Every ramp's fastest cycle stays inside its bound, the nearest at 0.989 of
it (tt, coarse 3 fine 0), so the 10% margin is nearly used up there. Read from these runs, the
fastest fine-7 cycles at tt are 2.72, 3.87, 5.37 and 7.46 GHz by coarse code, the smallest fine
step is 1.044 (ss) and ff runs up to 1.2005 times as fast as tt.

The doubled-wire-load case at ss (``signoff sim signoff/pawl_tune.toml blocks --corner ss --at
cwire=0.3e-15``, schematic and model) gives bands of 1.48 to 5.65 GHz, least overlap 54.1%, gain
spread 1.65, pushing 0.075 %/%, bandwidth 2.49 to 6.63% of fref, phase margin 78.6 degrees and
lock_us 2.39, with every row of the bench met. tt and ff were not run with doubled wire loads.

The start of a loop run
-----------------------

The whole IP has no dc operating point that ngspice finds by itself: the TSPC flops leave dynamic
nodes floating, and the latches have metastable points. From vdd = 0 it powers up, but the
switched-capacitor pump reference then needs 50 to 100 ns to settle, too long for a loop run. So
the loop bench first runs biasgen and cpump alone for 200 ns under the reference, with a resistor
for the ring's current and vctrl preset at the fast tap, and starts the whole IP with ``uic`` from
that run's last period. The ring starts from a snapshot with one wavefront, ringstart's nets at
their running levels, and the logic and receiver nets from their levels with the reference low. The devices' internal nodes cannot be
preset, so ideal switches in the testbench hold the slow nets for the first 100 ps while those
settle. The run then follows the capture sequence, with the bench driving the logic's pins.

Lock runs
---------

The loop bench chooses its band the way pawl_ctrl's search does. It ramps each coarse code's
trial fine code (``OVERLAP_FINE``, now fine 0 for every coarse code) and sets the coarse code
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

On the matched stages the loop bench keeps other bands, because the new coarse steps are nearly
equal and every coarse trial counts at fine 0. Loop bench outside signoff (``python -m pawl.bench
loop``, commit 4dd2dc1 with the tables of 4bd878e, schematic), with the same rows. The CI run of
commit 439a68a gave the same figures to the digits printed:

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
     - (3, 0)
     - 3.5%
     - 65.6
     - 0.17
     - 0
     - 0
     - 0.388
     - -40.8
   * - ss
     - (3, 4)
     - 3.7%
     - 69.9
     - 0.34
     - 0
     - 0
     - 0.345
     - -52.1
   * - ff
     - (2, 5)
     - 5.9%
     - 118.5
     - 0.62
     - 0
     - 0
     - 0.398
     - -39.0

The model comparison after the 2% step read 6.4, 4.4 and 8.8% (``model_error_pct``) and 9.6, 5.2
and 19.9% (``model_gain_error_pct``) at tt, ss and ff. The ff figure meets the 20% of the row
with almost nothing to spare. From the third to the ninth period after the step the
transistors' error falls by a factor of 0.74 to 0.77 a period at ff and the model's by 0.70, while
at tt and ss the two agree within 0.02 over those periods. So at ff the model's loop gain is
about a quarter higher than the transistors' (the model's G is 0.318 there). We have not traced
it. The ff band locks at 0.489 V, 0.10 V from vhi, and vctrl moves about 28 mV after the step,
so the ring gain that the model takes at the locked point is one candidate, and the pump's source current, 16% below its sink current at that level, is
another, as the model uses their mean.

The cause was the model's pump deck, whose state pulses ran back in time at ff's 9.3 ps reset
width, and the curve's lack of points near zero error (``doc/failures.rst``, Loop model). With the
pump decks driving the pfd and the ring's varactors in the model, the CI run of commit 12d577d read
4.2, 5.8 and 6.1% (``model_error_pct``) and 5.5, 13.2 and 7.1% (``model_gain_error_pct``) at tt,
ss and ff.

The logic
---------

``pawl_ctrl`` (``rtl/``) runs on the reference, with a small part on div8's output, which keeps
running when the reference stops. ``rtl/README.rst`` gives its sequence, its period counts and the
table of its clock-domain crossings. Two points came out of the band tables rather than the plan.
The coarse steps of the built ring are not equal (1.41, 1.49 and 1.14 at tt), so no single fine
code sits in the middle of every coarse overlap, and each coarse trial is counted at its own code
(fine 0 for coarse 1 and 2, fine 3 for coarse 3). The matched stages later made the coarse steps
nearly equal, and every trial now counts at fine 0 (Tuning, above). And when even fine 7
of the kept coarse code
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

The band tables that the logic bench runs on are recorded inputs, not outputs of a bench in the
same run. ``make tables`` writes them from the blocks bench at tt, ss and ff, either from three
new standalone runs (``python -m pawl.bench blocks --corner X``) or, with ``RUN=folder``, from the
``model.json`` files of a finished run, standalone or a sign-off run. Each table then starts with a
``source`` field, for example "make tables, blocks bench at tt, schematic, from a standalone run,
recorded at commit 1a2b3c4", and ``model.read_parameters`` accepts that field and nothing else
new. The tables must be made again whenever a circuit that the band tables depend on changes. To
show when that is due, the blocks bench prints ``table_drift_pct``: each of the 32 bands of its
own table and of the recorded table at the same corner is read at 11 levels across the part of the
middle 80% that both tables cover, and the figure is the largest difference in %. No row reads it.
A missing or garbled recorded table leaves the figure out with its reason on the bench's error
output.
pawl_ctrl also takes selgen's ``timeout``, which rises when a window passes the comparison limit
or the select time-out and falls when the window closes. A period whose window timed out counts as
out of window, and the period after it is passed over, neither a step toward lock nor a miss,
since after a missing reference pulse the ring was released early or stalled with vring rising
and its next comparison says nothing about the loop. The pulse is only 0.1 to 2 ns long, so it
clocks a 2-bit Gray count that ref_clk samples like the div8 count. in_window is now taken on the
falling edge of ref_clk: a window that waits for a late reference edge clears it well before that
edge, and a sample on the rising edge charged the clearing to the period before, which showed up
as one extra miss for every missing pulse. With the logic bench's plant at tt, one missing pulse
in lock now costs one miss at 312.5, 450 and 625 MHz, and two at ff from 312.5 MHz, where the
window after the early release times out as well.

The bench's lock check now classifies every reference period by the lock rule, from the plant's
own record on the simulator's integer edge times (one div8 rise, an in-window comparison, a
time-out in the period or in the one before), and drops the 3 periods that the synchronisers
take. Three cases were added because the old ones could not fail (review G7). stale_in_window
runs a plant whose pfd keeps in_window at a lone eighth edge and slows the reference to the
ring's own period with its time-out hold, so every window times out while the reference still
clocks the logic and in_window stays high; lock must not rise from pull-in and must fall within
16 periods from lock. missing_pulse drops one pulse in lock at 312.5, 450 and 625 MHz and compares
the RTL's miss count with the rule's. static_error_beyond_window settles on an 8 ps static error,
outside the 5 ps window, and must capture three times, 192 tracking periods apart, then raise
search_fail without lock.
With these cases the bench runs 96 cases a corner, and ``python -m pawl.logic`` on the band
tables in ``tests/cases`` gives 0 failures of 288 and unknown_outputs 0 in 0.92 CPU-minutes.

Each of three slips was applied once to a copy of the RTL (``python -m pawl.logic --slip
tests/cases/PATCH``, model with pawl_ctrl in Icarus, all three corners), and the bench failed on
each. With the window guard removed (``rtl_window_guard_removed.patch``, good taken from the
synchronised in_window alone) both stale_in_window cases failed at tt, ss and ff and the other 94
passed. With lock after 63 periods (``rtl_lock_at_63.patch``) 92 of 96 cases failed at each
corner, every case that locks, on the lock check. With retries not counted
(``rtl_retries_not_counted.patch``) static_error_beyond_window failed at tt, ss and ff, and the
unreachable target below the bands at ff failed too. ``tests/test_logic_slips.py`` repeats each
slip at tt on the cases named, with the unpatched design passing the same cases.

The bias wait, the settling after each code change and the count's handshake were shortened to
bring reset to lock under 2.4 us, 20% inside the 3 us row; ``rtl/README.rst`` gives the choices
and why the decisions stay safe. ``pawl.logic.lock_figures``, which the blocks bench runs at each
corner, now takes targets in 0.5% steps from -1% to +1% around every coarse boundary at four div8
phases. On the band tables in ``tests/cases`` (model with pawl_ctrl in Icarus) it gives 2.37 us at
tt (741 periods, 2.55 us before the changes), 1.70 us at ff and 2.85 us at ss, with no false lock.
The ss figure is one target, 3.439 GHz, 0.5% above the point where coarse 1's fine 7 counts 66 at
the fast tap. There the search keeps coarse 2 fine 0, whose tuning points end at 3.447 GHz, so
the loop runs into vc_hi and a coarse retry locks on coarse 1 fine 7 (891 periods). Every other
ss target locks within 747 periods (2.39 us). At first this target ended in search_fail, because
the retry's fine steps on coarse 1 stepped coarse back up; then, with fine 7 kept, it locked
after 1030 periods, and counting fine 7 first on a retry down brought that to 891. The fast tap
sits only 1.2% to 2.9% above mid-range in these tables, so near such a point the search can
start on a band that cannot reach the target, and the tables are older than the circuits.
The case coarse_down_retry drives the ring faster until its band runs out at fine 0 and checks
the coarse step down at every corner.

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
  deck starts biasgen from the settled snapshot of the bias deck, drives the pfd itself from two
  matched drivers, so that the pump sees the detector's own pulses and reset, into the real
  filter, and reads the charge from the filter's voltages. Errors of +-10 ps give the small-signal
  source and sink currents, and at mid-range errors of +-1.5, +-3, +-5, +-30 and +-100 ps give
  the charge curve. Near zero the curve is steep, because a lead turns one side's runt into a full
  pulse and cuts the other short (297 uA at 3 ps against 166 uA at 10 ps at ss);
* the ring's varactors on vctrl (17 to 24 fF), from a free ring deck stepped over the loop's
  travel, which the model adds to the main capacitance.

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
its five counts off by one count either way, and evaluate each kept band across the middle 80% of
the control range (at its two ends until the grid below), with the reference that the ring locks
to there. Figures from the model, with parameters from schematic simulation, in the blocks bench of
the CI run of commit 1c42d2e, at the two ends:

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
at ss, where coarse 1 and 2 overlap by only 5.5%. No case fails after two retries. These figures
are from the ring before its stages were matched. On the matched ring every trial counts at fine
0 (Tuning, above).

The tracking rows are now taken over a grid. Each kept band is evaluated at 11 levels evenly
across the middle 80% of the control range, ends included, each with the reference that the ring
locks to there, so the cases of the bands kept for 2.5 GHz and for 5.0 GHz take in both ends of the
312.5 to 625 MHz range. The model fails when the cases do not reach both ends, or when a band's
tuning points do not cover the middle 80%, so no case is read off the cubic outside the cycles it
was fitted to. The blocks bench ramps each band 5% of the control range past vlo and vhi, at the
same rate as before, and fits the cycles inside the middle 80% together with the nearest cycle
beyond each end. Before that, the fit stopped at the last cycle inside the middle 80%, and the two
end cases sat up to 14 mV outside it (the cycles of the tt blocks run under Tuning). On that run's
model, the two ends gave bw_max 7.37%, 11 points give 7.49% and 25 points 7.49%, while bw_min stays
at 2.79% and pm_min moves from 78.3 to 78.2 degrees, so 11 points are enough and cost 0.3 s of
Python.

Passives of the model
~~~~~~~~~~~~~~~~~~~~~

The model takes rscale, cscale and cwire from the corner header that its own decks ran with
(``$SIGNOFF_HEADER``, or the standalone bench's ``header.spice``), not from the corner's entry in
the limits file. Under signoff the same values are also in ``SIGNOFF_RSCALE``, ``SIGNOFF_CSCALE``
and ``SIGNOFF_CWIRE``, and a run whose header and environment disagree stops with an error. Before
this, the model fell back to the corner's own scales unless both variables were set, so a crossing
run with a header override could measure the pump at one cscale and take the filter at the other.
``tests/test_parameters.py`` runs a header at 1.2 against the ff corner's 0.8, both orders of
unequal scales, a disagreeing environment, and a header that is missing, garbled or lacks a scale.

The crossing "ff at -40 C with the passives at 1.2" was run with the fix (blocks bench,
``signoff sim signoff/pawl_tune.toml blocks --corner ff --at rscale=1.2 --at cscale=1.2``, branch
model with the ``pawl/parameters.py`` of commit 66a7170 and the circuits of 90ae958, schematic,
14.4 CPU-minutes). Its header holds rscale and cscale of 1.2,
and the model read 1.2 from it. The highest tracking bandwidth is still 10.91% of fref (model, on
that run's parameters), against 7.16% for the ff corner's recorded table, so mixed scales were not
the cause. The loop gain does depend on the passives, through the ring:

.. list-table::
   :header-rows: 1

   * - bw_max case, band (0, 7)
     - ff, passives 0.8
     - ff, passives 1.2
   * - vring in the 625 MHz bias deck (V)
     - 0.586
     - 0.555
   * - vctrl (V), fref (MHz)
     - 0.512, 344
     - 0.464, 302
   * - Ring frequency (GHz)
     - 2.75
     - 2.42
   * - Ring gain over frequency, df/dvctrl / f (1/V)
     - -0.74
     - -1.11
   * - Mean pump current over fref (fC), filter C (fF)
     - 198, 416
     - 262, 624
   * - G
     - 0.352
     - 0.467
   * - bw_max_pct
     - 7.16
     - 10.91

The 0.8 column is ``tests/cases/model_ff.json`` (recorded at commit 5d12b24) and its vring is
from the bias deck of the ff loop bench on branch model, commit 90ae958. With the passives at 1.2,
biasgen's beta multiplier runs at a lower current, Vgs falls and vring with it, by 31 mV. The
ring then runs 10 to 12% slower on every band and its relative tuning gain rises by half, which
the pump and filter do not cancel (their ratio falls by 12%, as the pump current rises 1.34 times
for 1.5 times the capacitance). This is the ring supply's set point of review finding H1, which
belongs to biasgen. The crossing is to be run again once biasgen holds vring within 25 mV over
the passives.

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
before and after the step. ``wrong_corrections`` is judged on the ten periods after the pump
turns on and the ten from the first late reference edge on. The period record keeps the pump's net charge of each period, read as the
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
       errors of 1.5, 3, 5, 10, 30 and 100 ps either way
   * - c_ring
     - A free ring deck at the locked band and vctrl, stepped over the loop's travel and back, from
       the vctrl source's charge
   * - r_filter, c_ripple, c_main
     - lfilter's values at the rscale and cscale of the run's own header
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

``model_error_pct`` cannot see a wrong loop gain well. The first error after the step is the step
itself and the same in both responses, and it is also the peak that the difference is divided by,
so a model whose G is 25% high differs by only 10% (model against its own response at G = 0.25,
``tests/test_loop_start.py``). The loop bench therefore also prints ``model_gain_error_pct``, the
difference of the model's summed response from the transistors', as a share of the transistors'
sum. The error of a settled response sums to the first error over G, because the summed charge is
what moves vctrl to its new level. We sum from the second period on, leaving out the step itself,
which both share by construction: the sum is then e0 (1 - G) / G, and a G that is 25% high reads
0.2 / (1 - G), above 20% for every G (27% at G = 0.25), where the whole sum would read exactly
20%. The same test gives 33% for a G that is 20% low and 0 for the same G.

``wrong_corrections`` is now judged on two windows of ten periods: the first ten after the pump
turns on, where the error is largest (119 ps at tt) and the pump has least headroom, and the first
ten after the step. Either window with a period that has no detector error or no charge leaves the
figure out, and its row fails.

Loop bench (``signoff sim signoff/pawl_tune.toml loop --corner tt`` on commit 972a36a, schematic,
625 MHz reference, the circuits of commit db5e795): band (2, 5), start 7.6% fast at the 0.344 V
tap, start error 118.9 ps, settled error 0.21 ps, -39.3 dBc, 0.345 mW, no count error and no
wrong-way correction in either window. At pull-in the pump's charge per period falls from 8.8 to
1.5 fC as the error falls from 119 to 12 ps, and after the step from 2.9 to 0.07 fC as it falls
from 32 to 0.3 ps, every period the right way. The model, at the locked vctrl of 0.475 V with
G = 0.295, differs by 3.1% period by period (``model_error_pct``) and by 3.4% in the sum
(``model_gain_error_pct``): the transistors' response sums to 86.6 ps from the second period on
and the model's to 89.6 ps. The run took 21.3 CPU-minutes. An earlier run of the same circuits,
before the ramps ran past vlo and vhi, gave the same lock figures and 3.1% and 3.6%.

The pump after the step
~~~~~~~~~~~~~~~~~~~~~~~

After the step every comparison has the same sign, so only the source acts, period after period.
The model's step already follows that side: its charge comes from the measured curve (10, 30 and
100 ps on the source side), and the mean of source and sink enters only ``model_g`` and
``model_error_linear_pct``. We ran the loop bench at each corner standalone (``PAWL_JOBS=1
python -m pawl.bench loop``, schematic, ff on branch model commit 90ae958 and tt and ss on commit
66a7170, whose comparison code is that of 67bc28f). They give the same figures as the CI run of
439a68a:

.. list-table::
   :header-rows: 1

   * - Corner
     - Source, sink (uA)
     - Loop's charge over error, whole step (uA)
     - model_error_pct
     - model_gain_error_pct
     - CPU-minutes
   * - tt
     - 145, 139
     - 108
     - 6.37
     - 9.64
     - 24.4
   * - ss
     - 188, 154
     - 156
     - 4.37
     - 5.24
     - 23.0
   * - ff
     - 102, 121
     - 68
     - 8.83
     - 19.86
     - 29.2

The third column is the net charge of the 29 periods after the step over the sum of their errors,
from the record (``periods.txt``), each against its mean over the 8 periods before the step. By
the summed-response argument above it is the one current that would make
``model_gain_error_pct`` zero. At ff the loop's pump gives 65 uA for the first three errors (32 to
24 ps), which the curve matches within 6%, then 56, 49 and 47 uA for errors of 19, 15 and 11 ps,
where the curve gives 85 to 95 uA, then 103 to 121 uA from 6 ps down. The pfd's pulses in the same
run are as expected (the source's pulse is the error plus 12.7 ps, the sink's 8.8 ps), so the
charge is short in the pump, not in the detector. A pump deck with the same
one-sided run (errors from 32.65 ps falling by 0.78 a period over 12 periods, then 4 zero-error
periods to collect late charge) gave 89.6 uA at ff and 122 uA at tt, so the pump driven alone does
not show the loss, and a model built on it agreed worse (``doc/failures.rst``). At tt and ss the
loop's charge over error rises above the small-signal source current as the error falls below
10 ps (up to 206 uA at tt and 357 uA at ss), and the ff run deck shows the same rise (164 uA at
3.5 ps). A charge of a few tenths of a fC a period that does not scale with the error would do
this, such as the pump's zero-error charge moving with vctrl, which moves by about 26 mV. That was
not checked, and the model leaves it out.

The rest of the loop at ff agrees with the model. The step moves vctrl by 26.6 mV, against the
27.5 mV that the ring's gain at the locked point asks for, and the net charge of the 29 periods,
11.2 fC, over that move gives 421 fF, against the filter's 416 fF and the wire loads. The loop's
window also differs from the pump decks'. A copy of the ff lock deck with cpump's nodes and win
saved (same circuits, schematic, hand run on branch model) shows win falling 39.4 ps after each
reference edge at refp, before the pump's pulses end: the source's switch stays on until 62 ps,
and the sink's pulse (45 to 54 ps) starts after win has fallen. The pump decks hold win open
until 30 ps past the reset. A run deck with win falling 22.6 ps before the source's switch turns
off, as in the loop, gave 89.9 uA against 89.6 uA, so the window is not the cause. The pump's
bias (iref, bias_p) is the same in the loop and the deck to 1 mV. Where the loop's pump loses its
charge at ff is not found.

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

We tried 2.5 ps again on the present netlists with the loop bench's own decks (20 periods after
the step, against the same decks at 2 ps). At ff the whole IP stopped at 1.65 ns ("timestep too
small" at ref_in). At tt the settled error came out 0.27 ps against 0.14 ps and
``model_gain_error_pct`` 8.9% against 7.6%, outside the 0.1 ps and the one point that we allow, while
ss agreed (0.55 against 0.56 ps). The lock run stays at 2 ps.

CPU time of the benches in the CI run of commit eab3fb8 (``.ci/run`` in a fresh clone, 8 cores,
``cpu_minutes`` of each bench):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks (CPU-minutes)
     - 8.6
     - 8.3
     - 10.8
   * - inject (CPU-minutes)
     - 12.4
     - 11.9
     - 23.8
   * - loop (CPU-minutes)
     - 28.5
     - 27.9
     - 29.8
   * - logic, no corners (CPU-minutes)
     - 0.7
     -
     -

The whole CI run took 164 CPU-minutes and 33 minutes of wall time, over the 150 CPU-minutes that a
2-core machine allows, and the jitter, mismatch, buffer, glitch, flow and fault runs are still to
come. The loop bench's whole-transistor lock run stays under the plan's 30 minutes a corner, so it
is the lock run, and the two-run form is not used.

We cut the benches' time in four places and compared every figure with the CI run of eab3fb8,
whose circuits are the ones we ran:

- Every deck written through ``pawl.bench.control`` runs with ``.option klu``. On one core of the
  shared machine, the tt prep deck took 162 s against 174 s with the default solver, the first
  20 ns of the tt lock deck 106 s against 112 s, and an ff capture deck of the inject bench, up to
  the point where it stops, 15.5 s against 18.5 s. The prep's 99 levels agreed to 7 digits. KLU
  breaks ``.noise``, so a noise deck must not be written through ``control()``.
- The loop bench's prep ran biasgen and cpump for 200 ns from their dc state. It now starts
  biasgen from the clocked snapshot of the 625 MHz bias deck, which the bench runs for the model
  anyway, and runs 48 reference periods. With a snapshot every 4 periods, every net moved less than
  0.05 mV over 4 periods from period 16 on at tt, 32 at ss and 20 at ff, while the 200 ns prep was
  still moving 5 mV at its end at ss (``doc/failures.rst``). The bench stops if any net moves more
  than 0.1 mV over the last 4 periods. The prep took 66 s at tt against 328 s in CI.
- The loop bench finds its band with the logic's own steps: the two coarse trials, then fine bit
  by bit at the fast tap. That ramps 4 or 5 bands instead of 11, and it kept the same band as the
  CI run at every corner (coarse 2 fine 5 at tt, 3 and 6 at ss, 2 and 3 at ff).
- The bias and settle decks try 3.5 ps between 5 and 2 ps. At ff 5 ps stops Newton within the
  first nanoseconds, and 3.5 ps gave every snapshot of the 2 ps runs within 0.03 mV in half the
  time. At tt and ss these decks still run at 5 ps.

The loop bench on these changes (standalone, commit f6dc4b3, ``build/bench/loop``, schematic)
against the CI run of eab3fb8:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt
     - ss, CI
     - ss
     - ff, CI
     - ff
   * - settled_error_ps
     - 0.1435
     - 0.1435
     - 0.5648
     - 0.5647
     - 0.0837
     - 0.0837
   * - spur_dbc
     - -40.907
     - -40.907
     - -48.567
     - -48.566
     - -41.100
     - -41.099
   * - start_error_ps
     - 103.215
     - 103.215
     - 115.597
     - 115.597
     - 139.838
     - 139.838
   * - power_mw
     - 0.3479
     - 0.3479
     - 0.3300
     - 0.3300
     - 0.4072
     - 0.4072
   * - model_error_pct
     - 6.175
     - 6.175
     - 4.088
     - 4.088
     - 6.469
     - 6.453
   * - model_gain_error_pct
     - 7.834
     - 7.834
     - 4.113
     - 4.113
     - 10.883
     - 10.808
   * - count_errors, wrong_corrections
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - cpu_minutes
     - 28.5
     - 26.1
     - 27.9
     - 23.9
     - 29.8
     - 27.0

The lock figures agree to the digits printed at every corner. At ff the model's bias deck now
runs at 3.5 ps, which moved the pump's source current by 0.13% and ``model_gain_error_pct`` by
0.08 point, within the one point that we allow.

The inject bench (standalone, same commit, ``build/bench/inject``, schematic) gave every capture
line of the CI run at tt: the same band, vctrl, ring current, first hold and vring rise in each
of the 12 runs, 0 missed periods, in 11.1 CPU-minutes against 12.4. It was not run at ss and
ff. The blocks bench at tt (``build/bench/blocks``) gave every figure of the CI run within its fifth digit, but
took 10.6 CPU-minutes against 8.6. KLU does not speed up the ring ramps, which are most of that
bench: three pairs of the same tt ramp, run side by side, took 11.1 to 12.9 s with KLU and 11.2
to 14.6 s without, and that spread is also how far a bench's CPU time moves with the load of the
machine.

What we did not change, and why:

- The lock run keeps its 60 periods after the pump turns on. The settled error is the largest
  over the last 32 of them, and at tt the error still falls through 0.14 ps at period 29, so with
  57 periods the figure would read 0.29 ps, 0.14 ps off.
- It keeps its 30 periods after the step. Twenty periods moved the step comparison by less than
  half a point at every corner (the CI records, cut short), but at G = 0.1, the lowest loop gain
  that the bandwidth row allows, a model 25% high would then differ in its sum by only 17.2%,
  under the row's 20%.
- The inject bench's 16-period runs at ff that stop at 2.5 ps still run again at 1.75 ps. No
  cure was found (``doc/failures.rst``). In the deck we timed the stop came at 5.5 of 54 ns, so the
  rerun costs about 1.4 times the run, not twice.
- Newton takes 3.8 iterations a time point in the lock deck (tt, first 20 ns), and a reltol of
  0.002 brought that only to 3.7 and gear integration left it at 3.8 (and ran
  slower), so neither is used.

CPU time of the benches on commit f6dc4b3, standalone with one worker each (``PAWL_JOBS=1``),
against the CI run above. Three of our benches ran side by side with three to five ngspice runs of
other work on the 8 cores, a load of 4 to 8, so a figure can move by the 20% that the ramp pairs
above moved:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks (CPU-minutes, CI)
     - 8.6
     - 8.3
     - 10.8
   * - blocks (CPU-minutes)
     - 10.6
     - not run
     - not run
   * - inject (CPU-minutes, CI)
     - 12.4
     - 11.9
     - 23.8
   * - inject (CPU-minutes)
     - 11.1
     - not run
     - not run
   * - loop (CPU-minutes, CI)
     - 28.5
     - 27.9
     - 29.8
   * - loop (CPU-minutes)
     - 26.1
     - 23.9
     - 27.0

The loop bench's lock run is now nine tenths of it: 1420, 1307 and 1471 s at tt, ss and ff,
against 1405 s at tt in CI, while the prep took 66 s (174 s for the 200 ns prep alone on one core
of this machine) and the ramps 34 s. The three loop benches together take about 77 CPU-minutes,
the inject benches about 47, so with the blocks benches CI stays near 150 CPU-minutes, far above
the 90 or so that would leave room for the benches still to come. The budget was missed then
(``signoff/pending``, ci_cpu_budget). The lock run is where the time is: 88,000 time points
at 3.8 Newton iterations each, on some 300 FinFETs. Cutting it needs fewer periods than its rows
read, a coarser step than its figures allow, or the specification's two-run form (review R7).

CPU time of the benches in the CI run of commit 439a68a, on the matched stages (``.ci/run`` in a
fresh clone, 8 cores, ``cpu_minutes`` of each bench). signoff ran eight benches at once, each with
two workers, so up to 15 ngspice runs shared the 8 cores for the first 25 minutes, and every
figure here is inflated by that sharing. The lock deck alone at tt took 23.7 CPU-minutes on a quiet
core with the stage before:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - blocks (CPU-minutes)
     - 16.7
     - 15.9
     - 20.1
   * - inject (CPU-minutes)
     - 20.1
     - 20.2
     - 33.4
   * - loop (CPU-minutes)
     - 38.2
     - 37.8
     - 40.2
   * - logic, no corners (CPU-minutes)
     - 1.3
     -
     -

The whole CI run took 245 CPU-minutes and 47 minutes of wall time. That is far over the 150
CPU-minutes that a 2-core machine allows (ci_cpu_budget), and each loop bench is over the 30
minutes a corner under which the whole-transistor run may stand in place of the two-run form
(loop_run_time). How much of the rise is the matched stages' extra devices and how much is the
sharing was not measured: a CI run with one bench a core, or the lock deck alone on a quiet core,
would tell them apart. With one ngspice a bench, the CI run of 1cdfb79 below took 143
CPU-minutes, and both items left the pending list.

The worst-case changes add CPU time to the blocks bench only. In a blocks run at tt outside signoff, each
deck ran alone on its core, so its wall time is its CPU time: the 32 ramps, 5% past each end of
the control range, took 222 s, of which the 10% of extra length is about 20 s, and the three
12 ns pushing decks took 39 s, twice the length of the old 6 ns decks. The 11-point tracking grid
adds 0.3 s of Python. That is about 0.7 CPU-minutes a corner, 2 in all, and the blocks bench at tt
took 6.4 CPU-minutes. The loop bench's new figures come from its own record and add nothing
measurable: it took 21.3 CPU-minutes at tt. ``make tables`` is not part of CI.

CPU budget of the runs still to come
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Under signoff every bench now runs one ngspice at a time, because signoff already runs eight
benches at once on the 8 cores (``PAWL_JOBS`` still sets the count for a run by hand). With a
quarter of the cores for each bench, up to 15 ngspice runs shared them, which is how the CI run of
439a68a above came to 245 CPU-minutes. The logic bench likewise runs one Icarus at a time under
signoff. A bench's wall time is now about its CPU time, so the inject bench's limit went from 30
to 40 minutes for its ff run. The clean CI run of commit 90ae958, with nothing else on the machine, took 149
CPU-minutes: tests 1, blocks 9.1 to 11.6 a corner, inject 11.5 to 18.8, loop 22.9 to 24.8, buffer
1.7 and logic 0.9. That left 1 of the 150 CPU-minutes that CI allows.

The CI run of commit 2c4cbca (``.ci/run`` in a fresh clone, 8 cores, one ngspice a bench) took
660 CPU-minutes and 119 minutes of wall time. Each figure is the bench's own ``cpu_minutes``, with
the CI run of commit 12d577d in brackets.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - blocks (CPU-minutes)
     - 23.9 (12.2)
     - 19.2 (9.6)
     - 24.5 (12.1)
   * - inject (CPU-minutes)
     - 21.0 (13.1)
     - 21.4 (10.6)
     - 46.5 (22.4)
   * - loop (CPU-minutes)
     - 49.1 (24.0)
     - 48.8 (23.6)
     - 53.3 (41.5)
   * - power_up (CPU-minutes)
     - 28.0
     - 16.5
     - 55.1
   * - pump_start_manual (CPU-minutes)
     - 44.8
     - 41.0
     - 49.6
   * - pump_start_recapture (CPU-minutes)
     - 36.3
     - 34.6
     - 40.8
   * - buffer (CPU-minutes)
     - 3.2 (1.5)
     -
     -
   * - logic, no corners (CPU-minutes)
     - 1.2 (0.8)
     -
     -

The tests took about 1 CPU-minute. The benches took 1.3 to 2.1 times their CPU time of the run of
12d577d, and the logic bench, which runs Icarus and no ring, 1.5 times, so we take most of the rise
to come from the machine, whose cores run slower with every core busy. The pump_start benches are
the whole IP for 149 and 174 ns, 247 CPU-minutes over the corners. At ff the power_up ramp now
stops Newton at 2 ps and runs again at 1.4 ps, which took 55.1 CPU-minutes and 58 of its 60
minutes of wall time, while five pump_start runs were held stopped for 12 minutes of it. CI is over
its 150 CPU-minutes by 510, and the loop bench over its 30 a corner. The run of commit 1cdfb79
took 143 CPU-minutes (loop 22.3, 21.4 and 23.5 a corner, blocks 11.1, 8.8 and 11.2, inject 11.0,
11.0 and 19.1, buffer 1.5, logic 0.9).

The jitter and glitch rows, the flow and four faults are still to come. A fault reruns its row's
bench at every corner, so every fault must be aimed at a bench that takes a few CPU-minutes a
corner, 2 at most (6 over the three corners), or at the logic bench, which has no corners and took
0.9 to 1.3 CPU-minutes. A fault is never aimed at the loop bench (three runs, about 71
CPU-minutes) or at the whole blocks bench (about 32). The four faults together may then take at
most 24 CPU-minutes, and CI can afford them only once the benches above have given up that much
and what the jitter, glitch and flow runs add. For example, a fault on the bandwidth row needs a
short bench of its own, since only the whole blocks bench gives that row today.

We looked for decks that the inject and blocks benches run twice with the same circuit and
stimulus in one run, and for decks whose figures nothing reads. In the inject bench, each
16-period capture repeats the first-period run of its own phase, about 2 of its 17.5 reference
periods. The bench must see the first period of both phases before it knows which one to run for
16 periods, so that run stays. Every other deck differs from the rest: each settle deck carries
its own ring current, and the probes and the free runs of the vctrl search each run at their own
vctrl. In the blocks bench the 32 ramps, the 3 pushing decks and the window, reset, bias and pump
decks each feed a row or the model table. Only the injection spur pair without draws, 2 of the 22
spur decks at tt, gives figures that no row reads (``spur_nominal_*``), about 0.2 CPU-minutes.
No deck was dropped. The inject bench at tt (standalone, ``PAWL_JOBS=1``, schematic) took 12.5
CPU-minutes on commit 90ae958 and 13.6 with one simulator a bench (branch logic), with the same figures
(0 missed periods, first hold 1359.76 ps, vring rise 2.58 mV), while other runs shared the machine.
Its four 16-period captures took 7.7 and 8.4 minutes of that, and its eight first-period runs
about 2.
