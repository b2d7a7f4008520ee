Design failures
===============

Each failure met while building pawl-tune, with its cause and fix. Attempts at a limit that is still
missed are recorded under their row at the end, with the figure each attempt gave. Every figure
comes from a schematic simulation (transistor netlists with ideal passives and estimated wire
loads) of the bench named in its section, except those of the behavioural loop, which say so.

Behavioural loop
----------------

``benches/loop_behavioural.sp`` at tt.

- div8 never counted, and q and d7 stayed low for 4 ns. XSPICE ``d_dff`` has its own output
  ``rise_delay`` and ``fall_delay``, apart from ``clk_delay``, and they default to 1 ns. Every flop
  now sets them to 3 ps.
- d7 glitched for 1 ps on the carry from count 3 to 4 in the decode gate. d7 is now registered from
  a count-of-6 decode.
- The operating point was singular on the ramp nodes of the behavioural delay stages. A 1 Gohm
  keeper was added on each ramp node.
- The run stalled in sub-femtosecond steps at a reference breakpoint. reltol of 1e-4 cured it at
  ten times the CPU time. Softer stage edges and trap with xmu of 0.45 cured it at no cost.
- vctrl tuning was hidden by the time grid: with 20 mV stage edges the ring gave exactly 204.000 ps
  at 0.35 V and at 0.36 V, and in lock the error stuck at 0.96 ps while vctrl drifted. Softer stage
  edges fixed it.
- At release the pump kicked vctrl the wrong way: a reference edge that missed the window during
  acquisition left up set for a whole period, and vctrl jumped from 0.35 to 0.417 V, overshooting
  the error to +13.5 ps. The reference now passes a gate taking win, matched to the fb gate, so
  the detector sees only edges inside the window. The transistor pfd takes the same rule.
- Before capture, a period whose reference edge misses the window lasts 8 Tr plus the 60 ps select
  time-out, so the error moves by about 107 ps a period and not 33 ps. This is expected, and noted
  for the free-run and stopped-reference cases of the glitch row.

refrx and outbuf
----------------

- With refrx on vdd the injected edge was 12.0 ps early at tt (``benches/inject.sp``): the old
  refp edges were full 0.7 V swings of 9.9 and 7.2 ps, against fbp's 28 and 22 ps. Drivers on
  vring with two fins each gave -7.5 ps. Drivers on vring with a 1-fin nMOS and a 2-fin pMOS give
  -0.68 ps at tt, +1.44 ps at ss and -4.23 ps at ff, the spread coming from refrx's edges, which
  move over corners while the ring's barely do.
- An injected run at ff aborted at a 1 ps step ("timestep too small" at node c0) and ran clean at
  0.5 ps.

``benches/refrx_outbuf.sp``.

- The first outbuf gave a duty cycle of 46.5% at 6.5 GHz and 48.4% at 2.5 GHz (tt). Its input
  inverters run from vdd and switch near vdd/2, while the ring swings only to vring (0.58 V), and
  the nfin=1 cross-coupled pairs were too weak to pull the crossing back. The pairs are now nfin=2
  and the driver pMOS 10 fins, for 49.0 to 49.9% at every corner.
- The first refrx had refp 1.24 ps (rising) and 1.35 ps (falling) late on refn, because refp
  carries ten nfin=2 gates and refn four. Three dummy nfin=2 inverters on refn bring the skew under
  0.17 ps at every corner. The dummies must follow any change in the loads of refp.
- At ss and -40 C the operating point of the outbuf deck failed (singular matrix at a flop's pass
  gate). ``.option rshunt=1e12`` makes it converge.

Ring
----

Ring decks under ``benches/ring_free.sp``, 32 bands at three corners with vring from an ideal
0.58 V source.

- The first ring ran 3.4 to 10.9 GHz at tt (3.16:1), too fast and too narrow. Short MOS capacitors
  switch only about 2:1 (22 aF of overlap against 43 aF on, per fin). The fine segments now have
  long channels (l = 210 nm, about 10:1) and the loads are larger.
- The next version had a fine range of 2.07 with 11% steps but only 10.4% continuous range. The
  tuned part was kept at l = 21 nm and the split set at 40/60, with the segment length chosen to
  suit.
- One version topped out at 4.70 GHz at ss against the 5.0 GHz needed. Coarse leg 1 went to 6 fins
  and the segments grew longer, for less off-state capacitance.
- The multiplexer stage was 17% slower than a delay stage (33.2 against 28.4 ps at tt), because its
  idle reference path loads its outputs. Each delay stage now carries a 22-fin dummy of that path.
- The ramp of all 96 bands took 74 CPU-minutes at a 1 ps step and a 9 ns ramp. The blocks bench
  now ramps 5 to 9 ns a band, by coarse code, and reads each band over its middle 80%.
- The blocks bench took 21.5 to 22.8 CPU-minutes a corner in CI at a 1 ps step, against 8
  planned. The ramps and pushing runs now step at 1/50 of the fastest cycle of their band (a bound
  per coarse code from the tt ramps, scaled by fine code and corner, with 10% margin), and a ramp
  whose fastest cycle got fewer than 50 steps fails. At tt the bench fell from 11.8 to 3.7
  CPU-minutes (one machine, similar load). Band frequencies read 0.09 to 0.2% lower than at 1 ps,
  and the worst gain spread moved from 1.755 to 1.759.
- With straight-line crossings at the coarser step the worst gain spread was off by 2.5%. Ring
  edges are now placed on a cubic through the samples around each crossing.
- Shorter ramps are not a safe cut: the ramps are not quasi-static. At 1 ps, ramping c0 f7 1.48
  times faster moved its spread from 1.565 to 1.534, and ff ramps shortened by 1/1.2 moved the ff
  worst spread from 1.41 to 1.46. The ramp lengths stay as they were.
- vring is still settling during the pushing runs (about 0.3 mV/ns at ss), so the free ring drifts
  by about 0.1%/ns between 3 and 6 ns. That is of the order of the ss pushing figure, so the
  pushing result depends on the window read. Not fixed yet.
- The coarse steps came out at 1.41, 1.50 and 1.14 at tt, not 1.3 each, because two binary legs
  cannot give equal steps. The coarse families still overlap widely, so this was left.
- The fine range of one coarse code is 1.47 to 1.56, below the 1.6 of the plan, with the split held
  at 40/60. Left as is: the bands still overlap by over 50%.

- The reference's falling edge kicked the ring once a period (review F3). The multiplexer's select
  devices sat at the rails, so the idle reference path's input devices stayed on the outputs, and
  each refp edge switched them onto floating rail nodes and changed the load that the outputs saw.
  In the emulated lock of ``benches/inject.sp`` at tt, coarse 3 fine 3, the cycle in which refp
  falls was 5.5 ps short and the flat mux outputs stepped by 25 to 33 mV, for -30.4 dBc. The select
  devices now sit between the input devices and the outputs: the step is 1.0 to 1.4 mV, the cycles
  of a period lie within 1.6 ps of each other and the same deck gives -48.4 dBc. The ring is 0.4%
  slower in that band.
- Other multiplexers tried in the same deck, each with the ring's own period on target, all leave
  the detector's error with injection at 4.4 to 5.8 ps, against 4.43 ps for the one kept: the
  idle internal nodes pulled to the far rail by 1-fin and 2-fin devices (5.15 and 4.72 ps), the
  internal nodes of each path joined into an inverter and a transmission gate (5.80 ps, ring 2.8%
  faster), the output latch at 3 fins (4.47 ps), select devices of 8 fins (4.84 ps) and select
  devices of 20 nMOS and 12 pMOS fins (4.64 ps). That error is what the loop turns into the spur
  (below).
- Pushing read 0.009 %/% at ss against 0.08 at tt and ff. The decks were read from 3 to 6 ns after
  the ring started, where a hand run at ss shows the difference between the supplies still
  settling (0.062 %/% from 3 to 4 ns, 0.087 from 10 ns on), and the band code pins stayed on the
  nominal supply. The decks now run the supply 1% above and below, tie the code pins to it, and
  read 10 to 12 ns against 8 to 10 ns (blocks bench, ``doc/design_notes.rst``, Tuning).
- The overlap row compared fine neighbours within each coarse code only, so a gap between the top
  of one coarse code and the bottom of the next would have passed. It now compares every band with
  its neighbour in frequency.

div8 and selgen
---------------

``benches/div8_selgen.sp`` and ``benches/inject.sp``.

- The select time-out was 88 ps at tt with five l = 42 nm inverters, then 101 ps at ss with three,
  against an upper bound of about 75 ps (half a ring period at the fastest band). It is now one
  l = 21 nm inverter with a dummy load and a 2-fin time-out nMOS: 38 ps at ff, 51 ps at tt and
  69 ps at ss. No fixed delay meets both bounds at every corner: longer than the 5% pull-in error
  (80 ps at 5 GHz) and shorter than 75 ps.
- With the ring 3.5% or more slow at injection, the reference edge comes shortly after fb's seventh
  falling edge, and the 30 to 35 ps low pulse dies in the ring, or leaves a 26 ps runt that the
  reset gate never sees. sel then stays high until the reference falls, and the count is lost for
  several periods. Not fixed. The loop bench starts the ring 30 ps (1.9%) slow, and the logic's
  sequence must bring the ring inside about 2.5% before injection turns on.
- With the ring 5% fast the 50 ps time-out is shorter than the 84 ps error, so injection is lost
  and the ring drifts about 34 ps a period. Pulse widths stay fine.
- The injected edge reached fbp about 15 ps sooner than the ring's own edge would have (181 ps
  against a 196 ps free period), because refp swung to vdd while fbp swings to vring. refrx now
  drives refp and refn from vring.

- The self-timed select time-out of 38 to 69 ps lost the window for a ring more than 1.2% fast at
  2.5 GHz (review F2), and a hold with fb low had no exit at all (F9). It is now an RC timer
  (110 kohm, 40 fF) that starts when sel rises, whatever fb does: 2.05 ns at ff, 3.26 ns at tt and
  4.87 ns at ss. It also outlasts the first window, which holds the ring for up to half a
  reference period.
- A window that drifted onto the reference met it from the late side (F6). The first window after
  inj_en now ignores d7 and opens at the first fb falling edge after the reference has fallen. Its
  condition is sampled on fb rising, so an asynchronous reference edge cannot open a partial
  window. The cost is that a reference falling less than about 40 ps before an fb rising edge is
  seen one ring period later, so the first window opens up to 358 ps (ss) after the fall.
- With a time-out this long, a reference that stops low in lock pumps vctrl to a rail in one
  window (review F8). fb's edge sets dn, and the pump runs until the time-out resets the pfd:
  about 100 uA for 3.2 ns into 380 fF, 0.83 V at tt. The behavioural loop
  (``benches/loop_behavioural.sp``) shows it: vcp went from 0.393 to 0.684 V in the first window
  after the reference stopped, before the watchdog's four div8 periods. The pfd reset on the
  time-out ends the pulse, but its charge must be kept from vctrl as well, which the pump's
  sampling capacitor now does (below).
- In the div8 and selgen bench the behavioural ring's delay line aborted at ff with "timestep too
  small". It is now an XSPICE delay. The bench's operating point also failed at ff with the ring
  starting with fbp high, and it now starts low.

pfd, cpump and lfilter
----------------------

``benches/pfd_pump.sp``.

- The reset taken from stateb and two inverters cut the late pulse short: dn 11 ps against up
  29 ps, and 16 to 20 ps of charge for a 10 ps skew. The reset now comes from AND(up_state,
  dn_state).
- A four-inverter reset stretcher was longer than the pulse and gave a double reset. It was
  removed, and reset_n now lifts stateb inside the flop.
- With the reset-path devices at nfin=1 the flops set again 36 ps later. They are back at nfin=2.
- Cross-coupled keepers in the output pair swallowed 15 ps pulses (up peaked at 0.11 V, a dead
  zone). They were removed and the pair is aligned by a 1-fin pass gate.
- in_window never rose: the sampler's transmission gates had gate and drain swapped, so its
  latches oscillated at about 35 ps. The pin order was corrected.
- dn was 73% of nominal at vlo. A wider sink, 16-fin switches and a replica reference brought it
  to 93%, and the second pass to 98%.
- up/dn was -10.9% at vhi, from 23 mV of balance amplifier offset and an up source in triode. A
  longer amplifier pair and mirror brought it to -0.5% at ss.
- The zero-skew charge at ss and vhi was 6.3 ps, because the up switch opened at a gate voltage
  that follows src_p. Output-switch drivers that open fast brought it to 0.45 ps.
- The open pMOS preset switch leaked about 14 nA into vctrl at ss. The preset switches were
  resized so that their leaks roughly cancel.
- The reset pulse was 20.1 ps at ss, against 20 ps. The reset inverter went from n3/p5 to n4/p7
  (18.9 ps).
- cpump had 130 FinFETs and pfd 124, much of it repeated units. Repeated devices were merged into
  one device of the summed fins (the mismatch run scales each device's sigma by 1/sqrt(nfin)),
  leaving 57 and 114.
- Open: after vctrl has been near 0.07 V, the single-pair balance loop takes 80 to 100 ns at ss
  to recover.

- The time-out pMOS of the pfd's reset gate, first placed next to reset_n, lengthened the reset
  pulse from 14.4 to 17.2 ps at tt and from 18.6 to 22.3 ps at ss, over the 20 ps budget, and the
  zero-skew charge at ss rose to 1.05 ps, because the reset also had to discharge the stack's
  middle node. With the pMOS at the vdd end and the reset driver's pMOS at 8 fins, the pulse is
  18.5 ps at ss and the charge 0.46 ps at most. A variant that took en at reset_n gave 19.3 ps and
  0.59 ps.
- pfd_pump lost its operating point at ff. A 1 Tohm rshunt in the bench cures it.
- A stopped reference pumped vctrl to a rail (review F8). The pump now charges a 40 fF sampling
  capacitor that joins vcp only after a window closed by a reference edge, and is restored from
  the dummy node after a time-out. In ``benches/pfd_pump.sp`` a 300 ps time-out window committed
  -298 ps of pump charge before and 0.001 ps after at tt (0.04 ps at ss, -0.005 ps at ff), and a
  time-out window followed by a zero-skew window commits -0.20 ps at tt, -1.51 ps at ss and
  -0.95 ps at ff, against 7.8 ps.
- With the sampling node floating during the window, the zero-skew charge at ss and vhi is
  0.61 ps, over the 0.5 ps budget of review R5 (0.34 ps at vlo, 0.05 ps at mid; 0.19, 0.04 and
  -0.11 ps at tt; -0.15, -0.18 and -0.47 ps at ff). Not fixed. The node dips about 3 mV while dn
  leads up, and the up source, close to triode at vhi, then gives more current. With the node held
  by the bench it is 0.46 ps. The committed circuit had the same exposure on vcp, which the bench
  held ideally: with vcp floating behind lfilter it gives 0.71 ps at ss and vhi (0.32 and 0.07 ps
  at vlo and mid). An 80 fF sampling capacitor gives 0.52 ps. The candidate fix is to align the up
  and dn switch edges at vhi rather than to grow the capacitor.
- Mismatch near vhi (review G4): with +15 mV on one device at a time at ss and 0.8 of vdd, up
  against dn moved 7.2% for the reference copy, 5.7% for one balance pair device and for the
  balance mirror, 2.2% for the nMOS reference and about 2% for each output switch, about 8% sigma in
  all. The reference chain, balance pair and mirror went to four times the fins, the up source to
  384 fins and the up switches to 40 (95 mV across the up source at vhi at ss, 39 mV before).
- The first wide up switches (48 fins) on the old 4/6-fin drivers turned on so slowly that the up
  current 15 to 35 ps into a pulse was 44% low at ss and vhi, and the zero-skew charge was -6.1 to
  -6.6 ps at ss. With drivers twice as wide it was -1.3, -1.1 and -1.8 ps (vlo, mid, vhi): the
  NAND that the up line now drives loads the pfd's output more than the trims on dn, and up left
  the pfd 1.5 ps narrower than dn. The drivers, switch width, up source width and the dnb trim
  were then set by the zero-skew charge at every corner. In those trials the nine points (tt, ss
  and ff at vlo, mid and vhi) spread over 0.9 to 1.0 ps, and the chosen sizes put them between
  -0.28 and 0.44 ps (``benches/pfd_pump.sp``).
- One trial, with 42-fin up switches, lost its operating point at ff and mid-range despite the
  bench's rshunt. The chosen sizes run at every corner.
- The balance amplifier with its old 4 and 2-fin devices held the dummy node about 10 mV above
  vctrl at ss and 0.8 of vdd, and that offset hid part of the restore error after a time-out. With
  the matched amplifier (1 mV) the time-out case reads a restore error of -14.3 mV at ss (-4.5 mV
  before) and the time-out window followed by a zero-skew window commits -5.2 ps at ss, -2.6 ps at
  tt and -1.0 ps at ff, against 7.8 ps. The restore switch leaves the sampling node about 12 mV
  short of the dummy node at ss. Not fixed here, as the restore section is being changed.
- With the matched pump, the loop bench at tt (``signoff sim signoff/pawl_tune.toml loop --corner
  tt``) locks and meets its rows, but model_error_pct is left out: the model's pump deck gave
  small-signal currents of -136 uA and 598 uA. That deck starts cpump from its operating point
  with biasgen's snapshot. iref there starts at 0.370 V against 0.419 V settled, bias_n falls from
  0.307 to 0.270 V within 0.5 ns, and the balance amplifier moves bias_p at about 1.5 mV/ns, so the
  dummy node runs up to 0.64 V and the zero-error periods drift by several fC. Not fixed. A
  longer hold before the first comparison in the deck, or a faster slew of the balance amplifier,
  are the candidates.
- At ss the disabled case (en low, reference 20 ps ahead) committed 0.22 ps against its 0.2 ps
  (pump_disabled_ss). A copy of that case with meters on the commit switch, the preset resistors
  and the output and restore switches found 0.18 ps through the commit switch and 0.04 ps from the
  preset divider. The bench set ``held`` at the start but not ``skip``, and the operating point
  left ``skip`` set, so the sampling node sat on dummy, 0.66 mV above vctrl, until the first window,
  and the commit after it carried that into vcp with the pump off. The off output switches gave
  0.007 ps. The bench now starts all three of the pump's latches cleared, and the case commits
  0.042 ps at ss (``benches/pfd_pump.sp``, schematic), most of it from the preset divider's open
  switches.
- The same start state had moved the zero-skew charge: at ff and vhi it read -0.30 ps with
  ``skip`` set at the start and 0.04 ps with it cleared, and at ss -0.16, 0.27 and -0.05 ps (vlo,
  mid, vhi) against -0.25, 0.11 and -0.18 ps. A start that cleared ``skip`` alone found no
  operating point at ff for the preset case from 0.95 of vdd, which printed no figures, as that
  case had no check. The bench now sets all three latches and their complements, and a preset case
  without figures fails.
- A disabled pump that also held (``disable`` joined to ``hold``, so the sampling node waited on
  dummy and nothing was committed while en was low) gave 0.039 ps at ss whether ``skip`` started
  set or cleared. With it the prep of ``benches/stopped_reference.sp`` (biasgen and cpump with the
  preset on) found no operating point at ff, also with guesses for the pump's floating nodes or
  its latches, while the committed pump solves there, so it was taken out again. The missing-pulse
  run at tt and 312.5 MHz (below, missing_pulse_lock) was made with it.

biasgen
-------

``benches/biasgen.sp``.

- With the current reference fed from vdd, vring moved 0.08%/% at tt and 0.21%/% at ss (4 mA).
  The reference is now fed from vring: 0.01%/% at tt and 0.075%/% at ss.
- At start-up vring sat at 0.42 to 0.45 V until about 75 ns after the ramp, because vref behind a
  0.5 pF filter slewed at 9 mV/ns. The filter is now 50 fF and the kick senses the feedback node.
- The switched-capacitor current was 9.8 uA against 11.7 uA: nfin=2 switches did not settle in
  half a period. They are now nfin=8.
- The reference current settled slowly with 3.5% ripple at 312.5 MHz. Two antiphase halves and a
  smaller dump capacitor give about 50 ns and 2.1%.
- Open: the reference current at 312.5 MHz is 0.53 to 0.56 of that at 625 MHz, not 0.5, because
  the diode voltage moves 22 mV between the two currents.
- Open: the regulator's loop gain is only about 10, so vring spans 0.573 to 0.585 V over corners.

The whole loop
--------------

- The whole IP has no dc operating point that ngspice finds: gmin and source stepping fail, with
  or without .ic on the ring, logic and receiver nets. The TSPC flops leave dynamic nodes floating
  and the latches have metastable points. A start with gmin of 1e-10 and a 1 Gohm shunt converged
  at tt and ff but not at ss. The loop bench now starts with uic from preset voltages (below).
- A uic start with .ic alone moved biasgen's drive node by 44 mV at the first step, and vring then
  sagged by 16 mV in 3 ns, because each device's internal nodes start at zero and .ic cannot reach
  them. Switches in the testbench now hold the slow nets for the first 100 ps.
- Powering up from vdd = 0 worked, but vring reached only 0.53 V after 12 ns and the switched
  capacitor reference needed 50 to 100 ns, too long for the loop run. A 200 ns run of biasgen and
  cpump alone now finds their clocked steady state first.
- At a 2 to 5 ps step the whole IP aborted with "timestep too small" at ref_in. Newton fails on the
  transistor model during fast edges at large steps, whatever the input capacitance or the
  integration method. The loop ran at 1 ps. With the present deck a 2 ps run completes at every
  corner and agrees with 1 ps (``doc/design_notes.rst``), 3 ps completes only with a 20 fF pad
  capacitance on ref_in and then misses that agreement by 0.22 ps, and 4 ps aborts at 1.36 ns at
  node vdd, or at ref_in with the pad capacitance, with gear integration or with itl4 at 60. The
  lock run now uses 2 ps, and runs again at 1 ps if Newton fails.
- With the new capture sequence the first tt run counted 7 ring edges in the second period after
  the pump turned on. The ring was not at fault: the count windows started half a ring period
  before each reference edge, and while a fast ring pulls in, its eighth edge waits up to the
  frequency error ahead of the reference, so it fell into the previous window as the error
  crossed 100 ps. The windows now start half a ring period after each reference edge.
- The first ss run of the new sequence sat within 1.5 ps from period 25 on, but its error crept
  by about 0.05 ps a period, so the rule that a run has locked once its error moves less than
  0.1 ps over five periods never passed, and the lock figures were left out. A run now counts as
  locked when every compared period has 8 ring edges and the error stays inside the lock
  detector's 5 ps window over the last 32 periods. The spur is read over the last 16.
- The same ss run pulled in slowly from 98.5 ps, with G near 0.08 at the fast tap, and its largest
  error over the last 32 of 52 periods was 3.9 ps, over the 3 ps row. The lock run now lasts 60
  periods after the pump turns on, which gives 1.06 ps.
- Every deck with a .control block and a .tran line ran its analysis twice under ngspice -b. The
  analysis now stands only in the .control block.
- The 200 ns prep was not settled at ss. Run with a snapshot every 8 periods (standalone deck of
  the CI run of eab3fb8, schematic), cpump's dummy node still moved 5 mV between 178 and 190 ns at
  ss, and at tt it came within 0.01 mV of its end only after 140 ns. The prep's operating point
  took biasgen's dc state (iref still 0.51 V after 8 periods, against 0.42 V clocked) with dummy
  held by its .ic, so bias_p started 80 to 200 mV away from its level and slewed through the 2 pF
  compensation capacitor while dummy sat at a rail. Without the .ic on dummy it was no better. The prep now starts biasgen from the clocked
  snapshot of the bias deck that the loop bench runs for the model anyway, leaves dummy to the
  operating point, and runs 48 periods. Every net then moves less than 0.05 mV over 4 periods
  after 16 periods at tt, 32 at ss and 20 at ff, and the bench stops if any net moves more than
  0.1 mV over the last 4. The fast tap came out at 0.3443, 0.3160 and 0.3696 V at tt, ss and ff,
  as in the 200 ns prep.
- Twenty periods after the step, instead of 30, changed the step comparison by less than half a
  point at every corner (the CI records of eab3fb8, cut short), but they leave the summed
  comparison blind at the lowest loop gain: at G = 0.1 a model 25% high differs in its sum over
  20 periods by 17.2%, under the 20% of its row, against 20.1% over 30. The run keeps 30.
- A 2.5 ps lock run (the tt, ss and ff decks of the loop bench, 20 periods after the step) stopped
  at ff at 1.65 ns with "timestep too small" at ref_in, and at tt its settled error came out
  0.27 ps against 0.14 ps at 2 ps and model_gain_error_pct 8.9 against 7.6%. The lock run stays
  at 2 ps.

Inject bench
------------

``pawl/inject.py`` at tt, ss and ff.

- At 2.5 GHz, 50 steps a ring cycle stopped Newton within the first 0.25 ns ("timestep too small"
  at ref_in), at 6.7 ps and at 7.4 ps with a 20 fF pad on ref_in, and 5 ps stopped a capture run.
  The step is now at most 3.4 ps.
- At ff, 3.4 ps stopped eight of the thirteen runs, and their reruns at 1 ps took the bench to
  6.75 CPU-minutes. ff now runs at 2.5 ps: 2.40 CPU-minutes and no rerun.
- With biasgen in the bench, tt took 3.27 CPU-minutes, over the 3 that the bench may take. vring
  now comes from a 0.58 V source, and the search finds vctrl for the ring's frequency whatever
  vring is: 2.39 CPU-minutes.
- At ss the ideal vring made band (1, 1) need 0.236 V for 2.54 GHz, below the control range, and
  the first replacement, band (1, 0), could not reach it at all: the secant search asked for
  -3 V and the ring stopped. The search now fails with the band's name when it leaves 0 to vdd,
  and ss uses band (1, 2) at 0.360 V.
- ``benches/inject.sp`` in emulated lock does not find its operating point at ff ("timestep too
  small" at node c0) with either multiplexer, for coarse 3 fine 0 and for coarse 2 fine 3 near
  0.49 V. A gmin of 1e-10 with a 1 Gohm shunt got one run through at 0.46 V but not the next at
  0.49 V, so the emulated-lock figures below have no ff column.
- With biasgen in the bench and all 16 capture periods checked (review G6), the capture runs were
  first started from biasgen's state on a resistor for a ring of 0.18 mA. The rings draw 0.09 to
  0.20 mA, so every capture would have opened on a load step, and a 16 ns deck that settled
  biasgen onto each ring's current left vring still moving 4 mV in its last two reference periods
  at tt (2.5 GHz, 1.5% fast): vring rises 11 mV in 8 ns after the step and comes back over some
  40 ns. The settle deck then ran 48 ns.
- The same bench at tt took 13.5 CPU-minutes (standalone run, one worker), against 2.3 with two
  periods and an ideal vring. The eight 16-period capture runs take 667 s of it (105 s at
  2.5 GHz and 60 s at 5 GHz each). Steps of 5 to 7 ps at 2.5 GHz stop Newton at 0.24 to 0.98 ns
  (tt, capture and free decks), also with a 20 or 200 fF pad or a 1 ohm source on ref_in, with
  gear and with a 1 Gohm shunt on every node, and trap with an xmu of 0.4 stopped at 2.8 ns. At ff
  3.4 ps stopped a 5 GHz capture at 1.9 ns and a 2.5 GHz one at 9.5 ns, and 3.4 ps with a 20 fF
  pad at 0.77 ns, so ff stays at 2.5 ps.
- Under ``signoff sim`` at tt the same bench did not finish within its 15 minutes: two capture runs
  stopped Newton at 3.4 ps and ran again at 1 ps, one of them for 311 s. The bench now runs both
  phases over the first two periods and only the phase whose first hold lifts vring more over all
  16, and a run that stops is tried at 0.7 of its step before 1 ps. That met the row at tt in
  12.1 CPU-minutes, with two runs at 2.38 ps, which would have left ff (all at 2.5 ps) at about
  15 minutes. The other phase now runs over the first period only, and the settle deck ran 40 ns.
- At ss the 40 ns settle deck left vring moving 0.69 mV over its last two reference periods
  (2.5 GHz), over the bench's 0.5 mV, and the bench stopped: the drift back after the load step
  has a time constant of some 25 ns there. The settle deck now runs 72 ns.
- The first 72 ns settle deck at ss failed every snapshot measure ("out of interval"): the
  snapshot fell on the run's last time point, which rounding put just before it. The deck now
  runs four steps past its snapshot.
- At ff the first free run of the 5 GHz, 1.5% fast case (coarse 2 fine 2, 0.435 V) found no
  operating point: the matrix went singular on div8's and selgen's dynamic nodes. A deck whose
  operating point fails now runs once more with a 1 Gohm shunt on every node, which got that deck
  through. No tt or ss deck needed it.
- With that, the bench at ff under ``signoff sim`` (one worker) passed its 15-minute limit: the four
  settle decks stopped Newton at 5 ps and ran again at 2 ps, a 16-period run at 2.5 GHz stopped at
  2.5 ps and ran again at 1.75 ps, and the 16-period runs did not finish. The 8 first-period runs
  at ff were all injected. The inject row has no ff figure from this bench yet.
- The 16-period run at 2.5 GHz, 8% fast, late phase, which stops at 2.5 ps at ff, stops at 5.54 ns,
  where sel opens the first window: the whole select path and div8 switch within one step, refn is
  kicked 42 mV above vring through the multiplexer's reference legs, and the devices' internal
  drain nodes ring from step to step as the trapezoidal rule leaves them. ngspice names ref_in. The
  same run stopped at 27.9 ns with a 20 fF pad on ref_in, at 34.3 ns with gear integration and at
  27.9 ns with xmu at 0.4, and at 5.54 ns with KLU, so none of them is a cure. The runs that stop do
  so early, so the rerun at 1.75 ps costs about 1.4 times the run rather than twice. The cause is
  not found, and the rerun stays.
- At ff the settle decks stopped at 5 ps within the first nanoseconds and ran at 2 ps. They now try
  3.5 ps first, as the bias decks do. At ff 3.5 ps gave every snapshot of the 2 ps runs within
  0.03 mV (bias decks at 312.5 and 625 MHz and two settle decks, CI decks of eab3fb8 rerun), and
  took 34 s against 63 s (bias deck at 625 MHz) and 14 s against 28 s (settle deck, 5 GHz 8% fast)
  on one core of the shared machine.

Stopped reference
-----------------

``benches/stopped_reference.sp``.

- The first lock runs moved vctrl by up to 390 mV before the reference stopped. From the uic start
  the select latch set at once and held the ring until the first reference edge, so that window
  saw a reference edge and no fb edge, the pfd held up for a whole period, and the next count was
  two edges short. cp_en now rises just after the second reference edge, as in the capture
  sequence, and the pump's time-out latch is preset to clear.
- The vctrl search on the free ring stalled at 0.1%: the free runs scatter by about that much, and
  the secant wandered between -0.31% and +0.12%. The search stops at 0.25%.
- The biasgen and cpump prep did not find its operating point at ff with the pump's time-out latch
  free. The prep now runs with the preset on, which clears it.
- Observed, not in these blocks: after the watchdog the free ring's div8 period grows from 1.59 to
  1.68 ns over about 8 ns at tt, and the detector error walks by about 20 ps a period in the lock
  periods after the long first hold. Both look like the ring supply recovering from a load step,
  but vring was not saved in these runs, so this is not confirmed. The missing-pulse run saves
  vring and shows the same effect there: vring rises 10 to 17 mV while the ring waits a whole
  period (missing_pulse_lock, below).
- The first missing-pulse version failed the stopped-high case though its figures were inside
  their limits. Its new checks were written as ``let watchdog_wrong = t_off < 0``, and in an
  ngspice ``let`` line ``<`` and ``>`` redirect input and output, so the vector was never made and
  the check that read it gave a false FAIL. The checks now use ``lt`` and ``gt``.

Select drive and the comparison limit
-------------------------------------

``benches/div8_selgen.sp`` with the multiplexer, refrx and biasgen in the deck, at tt.

- The first runs stopped with "timestep too small" at a reference edge, always after a few
  periods, and only with both biasgen and refrx in the deck. The refp load that stands in for the
  pfd had an output node with no capacitance. Every load output in the bench now carries cwire,
  and the runs complete.
- The free-ring check then failed with the ring 2.44% fast against the 3.0% set. The line delay
  was calibrated on ring periods 3 to 11, while vring was still moving after the ring started
  from its hold in the settling run, and the check reads periods 10 to 18. A resistor now draws
  the three stages' current while the ring is held, and the calibration reads periods 10 to 18.
  vring moves by 1.1 mV when the ring starts, and the ring runs 3.00% fast.
- Runs at trim 11 then stopped with "timestep too small" at a reference rising edge, in the
  calibration and in the stopped-low run, and a rerun at 0.2 ps stopped at the next edge. One
  aborted transient at trim 10 had gone unseen, as ngspice carries on after an abort. The code,
  trim, vctrl and enable sources now drive their gates through 1 kohm, and the deck checks that
  every transient reached its stop time, reruns it once at a finer step, and fails if it stops
  short again.
- At ff the calibration transient still stopped at a reference edge (3.61 ns) and again on its
  rerun at 0.2 ps, after the ring periods it reads, so the ff run reports calibrate_aborted while
  every measured check passed. The cause is not found.

Loop model
----------

``pawl/parameters.py`` in the blocks bench (``python -m pawl.bench blocks``) at tt, ss and ff.

- cpump's balance loop needs more than 150 ns to settle after biasgen starts. With 60 ns of
  settling at tt the source current read 60 uA at vlo against 107 uA. A 40-period biasgen deck
  now checks its own settling, and the pump decks start from its snapshot of node voltages.
- With vcp held by an ideal source the pump decks read 11 to 20% more charge for a 30 ps error at
  tt than the real filter takes, because each pulse lifts the ripple capacitor and the pump runs
  out of headroom (at ss, 625 MHz: 158/149 uA at 10 ps, 121/128 uA at 30 ps, 84/110 uA at
  100 ps). The pump decks drive the real filter, and the charge at 10, 30 and 100 ps either way
  goes into the model as a curve.
- A 5 ps step misread the pump currents by 2 to 7%. At 2 ps they agree with 1 ps within 0.5%.
- Steps of 10 ps at tt and 5 ps at ff stalled Newton on ref_in. A 20 fF pad on ref_in in the
  parameter decks fixed it until refrx's output nMOS went to 2 fins, after which both bias decks
  stopped at 5 ps at ff again. A bias deck that stops is now run again at 2 ps.
- After the sampling capacitor went into cpump, the pump decks read currents of a few nA: with
  win tied low the pump's time-out latch kept whatever state the snapshot gave it, and the commit
  switch stayed off. The pump decks now drive win around each comparison as selgen does, which
  also makes them charge the sampling capacitor alone while the window is open, as in the IP.
- The model's ripple capacitance was lfilter's alone. It is now lfilter's 10 fF plus cpump's
  40 fF sampling capacitor, read from the cell netlist.
- With every coarse trial counted at fine code 4, the band search kept a coarse code whose band
  cannot reach the target in 35% of the search cases at tt, 43% at ss and 4% at ff. The ring's
  coarse steps are not equal (at tt 1.41, 1.49 and 1.14 at fine 0), so fine 4 lies outside the
  overlap of coarse 1 and 2 with coarse 0 and 1. Each coarse trial is now counted at the fine
  code at the centre of its own overlap with the code below: fine 0 for coarse 1 and 2, fine 3
  for coarse 3, read from the band tables of all three corners, at least 4.0%, 1.2% and 15.5%
  inside the overlaps. The overlap of coarse 1 and 2 at ss is only 5.5% wide, so about 1% of the
  search cases there still need one retry.
- The bandwidth and phase-margin cases at the ends of the middle 80% lay up to 14 mV (tt) outside the
  ramp's fit, which stopped at the last ring cycle inside the middle 80%. The ramps now run 5% past
  vlo and vhi, the fit takes the nearest cycle beyond each end, and the rows take 11 points across
  the middle 80%. At tt bw_max moved from 7.37% to 7.49%.
- The model took rscale and cscale from the corner's entry in the limits file unless both
  ``SIGNOFF_RSCALE`` and ``SIGNOFF_CSCALE`` were set, and cwire likewise, so a run with a header
  override could mix two sets of passives (review finding H4). It now reads all three from the
  header that its decks ran with, and stops when the environment disagrees.
- The crossing "ff at -40 C with the passives at 1.2" still gives a highest tracking bandwidth of
  10.91% of fref with the scales read from its header (blocks bench, ``signoff sim ... blocks
  --corner ff --at rscale=1.2 --at cscale=1.2``, branch model, circuits of 90ae958, model on
  schematic parameters), against 7.16% at ff. The cause is the ring supply: vring falls from
  0.586 to 0.555 V with the passives at 1.2, the ring runs 10 to 12% slower and its tuning gain
  over frequency rises from 0.74 to 1.11 per volt in the worst case (design notes, Passives of the
  model). It waits for biasgen's set point (H1), and ``crossings_run`` stays pending.
- ``model_gain_error_pct`` reads 19.86% at ff (9.64% at tt, 5.24% at ss; loop bench standalone,
  schematic, branch model, commits 90ae958 and 66a7170), against an aim of 16%. The loop's pump
  delivers 68 uA of net charge per second of error over the whole step at ff, while the model's
  curve gives 72 uA at 30 ps and 102 uA at 10 ps. Attempt: the step taken with one current
  measured by a pump deck that repeats the step's one-sided run (commit c5c6b62). That deck gave
  89.6 uA at ff and 122 uA at tt, against the loop's 68 and 108 uA, and the model read 28.1% and
  17.0% (``model_gain_error_pct``, ``model_error_pct``) at ff and 14.9% and 13.3% at tt, worse than
  with the curve. It was taken back (commit 67bc28f). The loss at ff, 47 to 56 uA for errors of 11
  to 19 ps, is not traced. The loop's window closes 39.4 ps after the reference edge, inside the
  pump's pulses, while the pump decks keep it open past the reset, but a run deck with the
  loop's window timing gave 89.9 uA, the same as before. The ring's gain and the filter's
  capacitance read from the loop's record agree with the model within 3%.
- The loss at ff is traced to the model's pump decks: they drove cpump from state pulses one
  reset width long with 10 ps edges, and at ff's 9.34 ps reset width the source ran back in time,
  which ngspice only warns about, so cpump saw 0.27 V runts instead of reset pulses. With
  well-formed pulses the deck still read a 102 uA source, against 78 uA with the real pfd. The
  "47 to 56 uA" came partly from the record, which reads vcp and vctrl 80 ps before each edge,
  inside the ring's ripple and the window's switching. The pump decks now drive the pfd itself
  from matched drivers, the charge curve has points at 1.5, 3 and 5 ps, where a lead turns one
  side's runt into a full pulse, and the ring's varactors (17 to 24 fF on vctrl, from a free
  ring deck stepped over the loop's travel) are added to the main capacitance (branch gain,
  commits d7f2f9c and babe80e). Recomputed from the records of the CI run of 1cdfb79, without a
  new loop run: 4.36, 10.90 and 1.18% at tt, ss and ff. The rest of the lag is vring rising
  0.37 mV while the fast ring waits at the multiplexer (whole IP at ff with vctrl held), which
  moves the sum by under 0.4 points and is left out of the model.
  In the CI run of commit 12d577d, with the parked pump and the aligned select drivers,
  ``model_gain_error_pct`` read 5.5, 13.2 and 7.1% and ``model_error_pct`` 4.2, 5.8 and 6.1% at
  tt, ss and ff, within the aim of 16%.

Logic and its bench
-------------------

``tests/logic`` (cocotb and Icarus, ``python -m pawl.logic``) and ``tests/rtl/reset_tb.sv``.

- The first watchdog sampled a toggle of the reference on div_clk. During the search div8 can run
  at 0.45 of the reference, and about 2.2 toggles a sample read as no change, so 24 of 160 search
  cases on a band model never reached capture. It now samples a 3-bit Gray count of reference
  edges, which holds while div8 runs between 1/7 and 4 times the reference.
- The lock detector's div8 toggle counted a period with three div8 edges as good. It now uses a
  2-bit Gray step count and counts a period only with exactly one edge.
- An unreachable target below the bands at ff never raised search_fail. Its reference (237 MHz)
  is so slow that every window ended on selgen's 2.05 ns time-out, so nothing was compared and
  vctrl never reached a limit. pawl_ctrl now captures again, as a retry, when 192 periods of
  tracking give neither lock nor a limit.
- With fine 7 of the kept coarse code counting under 66 at the fast tap, the search kept it and
  would start the ring slow. It now steps coarse up and repeats the fine steps, and fails the
  search at coarse 3.
- Bench faults found on the way: a lock check right after a register write raced the lock output,
  each case's first recorded value carried over from the previous case, the watchdog bound was
  counted in nominal div8 periods although time-outs lengthen them, and edges rounded to whole ps
  made every error an integer.
- With selgen's ``timeout`` taken in, one missing reference pulse still cost two misses. A window
  that waits for the late edge clears in_window long before that edge, and the rising-edge
  synchroniser charged the clearing to the period before. in_window is now sampled on the falling
  edge of ref_clk first.
- The lock-time sweep across the coarse boundaries found a reachable target at ss, 3.439 GHz, that
  ended in search_fail. The search kept coarse 2 fine 0, which reaches it only at vhi, the retry
  stepped coarse down, and the fine steps on coarse 1 found fine 7 under 66 and stepped coarse
  back up, twice. A retry that has stepped coarse down now keeps fine 7. The model's retry already
  did so.
- Bench faults found on the way: the lock check counted periods by float plant times against
  integer simulation times and dropped two periods against the RTL's three, so a lock after 63
  comparisons passed about half the time; a missing pulse moved by the test while the plant waited
  for that edge still came; and under pytest the cocotb runner exits on a failed case by itself,
  so ``pawl.logic`` now hides pytest from it and reads results.xml as before.
- On the band tables of the matched stages the write_band case failed at ss before it wrote
  anything. Its target, 4.0 GHz, lies in band (2, 6) only, as the fine neighbours (2, 5) and
  (2, 7) reach 4.01 and 3.94 GHz at the ends of the control range, so the case found no second
  band to write. The case now locks at the centre of the overlap of the two fine neighbours
  nearest 4.0 GHz, which both reach it with 2% to spare, and passes at tt, ss and ff.
- A reset in lock loads coarse 2 and its trial fine code at once, while outbuf still lets a ring
  cycle through, so the output changes frequency before it stops (review H5). Band outputs held
  in pawl_sequencer through the reset until ``oe`` had been low at two reference edges passed the
  logic bench with a new case, ``reset_in_lock``, but failed the Icarus reset test, because its
  first reset comes with both clocks stopped, and flops that hold through a reset are unknown until
  a clock runs. No flop can both keep its value through a reset and be known from the start of the
  first one, so that version was not merged and the reset test stays as it was.
- The hold is now analog. bandhold latches the five code lines between pawl_ctrl and the ring and
  passes them only while outbuf's retimed gate is closed. ``benches/reset_in_lock.sp`` (schematic,
  whole IP on a free ring with vctrl forced where band (0, 7) runs nearest 2.5 GHz) drops ``oe``
  and moves the codes to the reset band (2, 0) at the same instant. On the top without bandhold
  (commit 291a138) the one pulse after the reset had its high phase cut by 33.9%, 31.9% and 29.0%
  at tt, ss and ff (131 against 199 ps at tt), and the ring left the locked band 55, 218 and
  180 ps before clk_out stopped. With bandhold (commit e9e5f7e) every pulse kept the locked period
  and high phase within 0.21%, the ring left the locked band 116, 123 and 112 ps after clk_out
  stopped, and it then ran within 0.30% of the same switch made behind a closed gate. The locked
  period is the same with and without bandhold (398.35 ps at tt), so its drivers do not move the
  band. The logic bench's plant now sees the band through the hold, the harness checks code
  changes in reset, and ``reset_in_lock`` is in the bench.
- Two faults of the deck on the way. The whole IP found no operating point at ff, in both trees,
  until the deck set the IP's latches and dynamic nodes as ``benches/stopped_reference.sp`` does.
  The reset band's period first came from a run on that band from the start, and at ff the ring
  then ran 2.4% slower than that 4 ns after the reset (2.7% without bandhold), because vring was
  still settling after the switch. The reference is now the same switch with ``oe`` low throughout.
- Two faults of the logic bench's plant with the hold. Its first form woke on oe through
  cocotb's ``First``, and every case then errored at cancel with "Task was cancelled, but
  continued running"; it now takes oe's changes when it next wakes. It also recorded a band change
  only when it next woke, which hid a plant without the hold; a change is now recorded at the time
  the codes moved or the gate closed, and a copy of the plant without the hold fails
  ``reset_in_state`` in lock and ``reset_in_lock`` at tt (hand run, not committed).

Merge of the repairs
--------------------

Blocks bench outside signoff (``python -m pawl.bench blocks --corner X``) on the repairs merged
together, schematic for the ring and model for the tracking rows.

- The window deck stopped at ff with no operating point (gmin and source stepping failed), with
  win held low. It solved with the pump as resized for matching and failed once cpump's skip
  latch was added. The deck now sets gmin 1e-10 and a 1 Gohm shunt, as the pump decks already do.
- bw_max read 10.93% at tt and 10.88% at ff, over the 10% row (bw_min 3.94% and 5.10%). The
  resized pump has faster switch drivers and a shorter reset (12.3 against 14.3 ps at tt), so the
  pump decks' small-signal source and sink currents rose from 114 and 108 uA to 154 and 134 uA
  while the charge of a 100 ps pulse stayed at 6.5 fC, and the model's G rose from 0.295 to 0.38.
  lfilter's main capacitor went from 350 to 470 fF, which brings G back near 0.29: bw 2.79 to
  8.07% at tt, 2.65 to 7.05% at ss and 3.55 to 8.04% at ff, phase margin at least 77.5 degrees.
- The least overlap at ss fell to 5.1%, between coarse 1 at fine 7 (top 3.30 GHz) and coarse 2 at
  fine 0 (bottom 3.29 GHz), with the delay stage that copies the multiplexer's output stack. It
  slows the low coarse codes more than the high ones. That stage was taken out and the earlier
  one restored, which gives 34.1% at ss. Matching the stages needs the coarse legs resized with
  it (``signoff/pending``, stage_matching).

Stage matching
--------------

The blocks bench's 32 ramp decks run alone on the merged circuits (schematic, with the control
range of the window deck), then the whole blocks bench outside signoff.

- The delay stage that copies the multiplexer's output stack, run again at ss, gave bands of 1.55
  to 5.58 GHz, with coarse 1's top at 3.30 GHz and coarse 2's bottom at 3.29 GHz (5.3% overlap).
  Two binary legs of 2 and 6 fins drive 3, 5, 9 and 11 fins, so the step from code 1 to 2 is 1.8
  in drive and 1.50 in frequency, against 1.41 and 1.14 for the other two, and anything that slows
  code 1 more than code 2 opens a gap there. The top band also fell 2.6% below the 5.72 GHz of
  the committed stage.
- Three legs of 2, 3 and 5 fins, each switched on from its own code (3, 5, 8 and 13 fins), bring
  the three steps to 1.38 to 1.41 at ss. Decoded by a NOR and a NAND gate they gave 1.53 to
  6.02 GHz and 53.4% at ss and 1.68 to 7.35 GHz at tt, but at ff the ramp of coarse 3 fine 0
  found no operating point (gmin stepping, source stepping and the transient operating point all
  failed). The same deck converged with ``rshunt`` at 1 Gohm, so a floating node was the cause:
  the middle node of the NOR's pMOS pair floats at code 3, and the NAND's nMOS pair at code 0.
- The next decode used two parallel switches (on c0 and on c1) for leg 1 and two series switches
  for leg 3. The ramp of coarse 0 fine 0 at ff failed the same way, with the middle node of the
  series switches floating at code 0.
- The decode that was kept passes c0 through a transmission gate controlled by c1, with a pull-up
  (en1) or a pull-down (en3) while the gate is off, so none of its nodes floats. Every ramp ran at
  tt, ss and ff.
- With that stage the pushing figure at ff was left out. On band (2, 5) pushing at +1% moved from
  -0.110 to -0.127 %/% between the bench's two windows (8 to 10 and 10 to 12 ns), against the
  0.01 %/% allowed, because vring still rises by about 0.6 mV/ns there after the ring starts. The
  same decks run by hand to 32 ns read -0.110 to -0.114 %/% in every 2 ns window from 14 ns on,
  with vring settled at 586.2 mV from about 18 ns. The bench's pushing decks run by hand on the
  stage before, band (2, 2), show the same rise of vring and give -0.088 %/%, inside the
  tolerance. The windows now run from 14 to 16 and 16 to 18 ns. The blocks bench outside
  signoff on commit 4dd2dc1 (schematic) then gave 0.036, 0.092 and 0.115 %/% at tt, ss and ff,
  with both windows agreeing at every corner.
- ``benches/div8_selgen.sp`` at tt on the new stages failed its ``free`` check: the ring ran
  2.63% fast against 3.0% with 0.3% allowed, after the deck's one calibration step had moved the
  behavioural ring's ``loop_extra`` from 60 to 57.0 ps. Every other check of the deck passed. The
  deck's starting ``loop_extra`` was set for the old stage delays. The one secant step of the
  calibration undershoots, because the multiplexer's own delay moves with the line's: the step
  should have moved the ring period by 5.9 ps and moved it by 6.7 ps. The deck now takes the
  trim twice and then ran 3.09% fast at tt (schematic). A first form kept the trim in vectors,
  which each ``tran`` leaves behind in the previous plot, so the second pass read no value and
  the ring ran 5.97% fast. The trim is now carried in control variables.
- ``benches/ring_free.sp`` and ``benches/refrx_outbuf.sp`` at ff found no operating point
  ("timestep too small" at c0, singular matrix at the varactors' tune nodes). An off fine
  switch leaves its varactor's tune node on the switch's leakage alone, which at ff and -40 C is
  too small for the solver. The command benches' decks already carried shunts. These two decks
  now carry 1 Tohm ones (``rshunt``) and run at ff.

Sign-off runs
-------------

Two ``.ci/run`` runs of this session failed before the one that passed.

- signoff writes the cell netlist without the ``params:`` keyword, so the model's filter reader,
  which looked for it, found no lfilter, and the blocks bench stopped at every corner. The reader
  now takes the name=value words of the header in either form, with a test of each.
- The bias decks at ff stop at 5 ps and rerun at 2 ps, and the rerun's message quoted ngspice's
  "Timestep too small". signoff voids a run whose output quotes an ngspice abort, so every row of
  the blocks bench at ff, and of the loop bench at ff through its model comparison, gave no value.
  The loop's comparison also ran its bias deck without the rerun. Both now use one rerun, which
  reports only the step it used (``bias_step_ps``, ``model_bias_step_ps``), and the lock run's own
  rerun message no longer quotes ngspice.
- A ``.ci/run`` of commit fc73d56 in a fresh clone failed because the loop bench passed its
  45-minute limit at tt, ss and ff. Six whole-IP runs of ``benches/stopped_reference.sp`` and
  three blocks decks ran by hand beside it, so the machine carried a load of up to 17 on 8 cores,
  and the lock decks had used 28.5 CPU-minutes each when they were stopped, against 23.7 alone.
  The other benches passed, in 18 to 41 CPU-minutes a corner, about twice their figures on a
  quiet machine. Hand runs now wait while CI runs.
- The next ``.ci/run``, of commit ded59b6 with nothing else running, failed the same way. The
  benches' own workers put up to 15 ngspice runs on the 8 cores while the blocks and inject
  benches ran, and the three lock decks had used 34 CPU-minutes each at the 45-minute limit,
  against 23.7 for the lock deck of the stage before on a quiet core. The matched stages carry
  more devices (a third coarse leg, the decoders' transmission gates and the copied output
  stack). The loop bench now has 75 minutes, and the lock run's length against the
  specification's 30 minutes a corner stands in ``signoff/pending`` (loop_run_time).

Lock run at ff with the aligned select drivers
----------------------------------------------

With selgen's drivers of commit 90416aa the loop bench's lock run at ff stops at 2 ps steps and
runs again at 1 ps, which takes it from about 23 to about 36 CPU-minutes (``signoff sim`` at ff on
that commit, and the CI run of commit 12d577d). The 2 ps run stops at 1.945 ns, in the first
capture, with ngspice reporting a singular matrix at the ring's coarse line c0_ring and then "trouble
with node ref_in". Nothing switches there: c0_ring alternates by about 1 mV from one step to the
next, as trapezoidal integration does on a small, stiffly driven node. A 1 Gohm shunt or a gmin of
1e-10 did not help (hand runs of the 2 ps deck, schematic). With ``.option xmu=0.45``, which damps
the trapezoidal rule slightly, the same deck ran its first 4 ns with no warning. A lock run that
stops at 2 ps then ran again at 2 ps with xmu 0.45 before falling back to 1 ps (branch lockretry,
commit cb64f81, ``signoff sim`` loop at ff, schematic): 25.4 CPU-minutes, every loop row met, but
the spur read -45.4 dBc and ``model_gain_error_pct`` 18.7%, against -47.2 dBc and 7.1% at 1 ps in
the CI run of commit 12d577d. The damping moves the step response that the model is held to, so
it is not merged.

Crossings, first run
--------------------

``make crossings`` (branch cross, commit 84c15b7, not merged, schematic) ran each block's shortest
bench once at the four crossings. Its driver stopped while writing its results file after the last
run, so the figures below are from its printed lines. None of the causes has been traced and
nothing has been mended yet, so ``crossings_run`` stays in ``signoff/pending``.

- ss at -40 C: the refrx_outbuf, div8_selgen, pfd_pump and biasgen_iref decks found no
  operating point ("Transient op failed, timestep too small"). The blocks bench gave gain spread
  6.23 against 2.5, pushing that had not settled between its last two windows, and no model
  figures, because its reset deck failed.
- ff at 125 C and 0.665 V: the blocks bench's highest tracking bandwidth came out 11.37% of fref
  against 10% (model, on that run's parameters). Every other figure there was met.
- ff with the passives at 1.2: highest tracking bandwidth 10.91% of fref. div8_selgen aborted at
  1.24 ns, and the pump bench's preset case found no operating point.
- ss with the passives at 0.8: pushing 0.78 %/% against 0.6.
- The control range came out under the plan's 0.3 V at three of the four crossings (0.266 to
  0.277 V). That figure gates nothing.

Ring supply set point, first merge
----------------------------------

A new biasgen set point, a Vgs plus the drop of the beta multiplier's PTAT current across a
resistor with part of the degeneration in a triode nMOS (H1), was merged and run through
``.ci/run`` in a fresh clone (commit ea1af80, schematic). Its biasgen decks gave vring 0.570, 0.583
and 0.558 V at tt, ss and ff, and 0.593 V at ss, -40 C and the passives at 0.8, against 0.651 V
before. The run was stopped after three failures of rows that were met before, and the merge was
reverted (commit f33a092), so biasgen is still the 1.4 Vgs reference:

- The blocks bench at ff found no operating point in its reset deck and its pushing deck at -1%
  ("Transient op failed, timestep too small"), so every blocks row at ff gave no value.
- The inject bench at ss stopped because vring still moved -0.72 mV over the last two reference
  periods of its settle deck.
- At tt the blocks bench was met (bands 1.61 to 7.04 GHz, overlap 63.6%, gain spread 1.33,
  pushing 0.010 %/%), as was the inject bench. At ss the blocks bench was met (1.55 to
  6.08 GHz, overlap 51.3%, gain spread 1.70, pushing 0.148 %/%). The loop bench was stopped before
  its lock runs ended.

The operating points at ff and the settling at ss are to be mended before the set point is
merged again, and the crossings run with it (``crossings_run`` in ``signoff/pending``).

Ring supply set point, second merge
-----------------------------------

The set point came back on branch bias3 with three changes: biasgen's Miller capacitor at 0.1 pF,
because vref follows vring by about 0.23 V/V and the 0.4 pF capacitor left a 25 ns tail after a
load step (the inject bench's settle deck at ss moved 0.81 mV, and 0.2 pF still 0.13 to 0.29 mV);
ramp and pushing decks that find no operating point run once more with a 1 Gohm shunt, because
the ff pushing deck converged to the same vring within 0.01 mV with a nodeset, the sparse solver or
a larger gmin; and each ramp deck draws the running ring's current from vring at its operating
point, so that biasgen starts at the ring's load (commit 4461aa4). Without that start, vring fell
11 mV in the first 3 ns of each ramp and recovered over some 25 ns, and the blocks bench at ff read
a gain spread of 3.20 against 2.5 (commit 9e7b8f7). With it, the blocks bench was met at tt, ss and
ff (gain spread 1.49, 1.53 and 1.56) and at ss, -40 C and the passives at 0.8 it read 2.19.

Its ``.ci/run`` in a fresh clone (commit 99f23ad, with the parked pump, the select drivers,
bandhold and the model's new pump decks, schematic) passed every blocks, inject and buffer row,
and the loop bench locked at tt, ss and ff with spurs of -51.0, -57.3 and -44.5 dBc. It failed
``agreement`` (24.66%) and ``agreement_gain`` (84.79%) at ff. With vring at 0.558 V the ff ring is
slower, so the band search kept band (3, 0), and the loop locked at 0.530 V, 60 mV below vhi. There
the model's pump deck gives 55 and 74 uA at errors of +-30 ps against 67 and 97 uA at +-10 ps, and
the model with that curve settles far slower than the transistors. The model before its pump decks
were changed (a scratch tree of 99f23ad with those two commits reverted, its pump deck run anew)
read 14.2 and 35.2% on the same record. With the small-signal currents alone the largest difference
read 10.7% with the new pump decks and 8.4% with the old, so the charge curve near vhi is wrong,
not the loop. The cause is not traced yet. The set point is not merged, and ``crossings_run`` stays in ``signoff/pending``.

Pump hold after the watchdog, first merge
-----------------------------------------

cpump was given a parked state for the watchdog's stop (en and preset both low): bias_p pulled to
vdd to cut the up source, and the commit switch opened through hold (H2). With it,
``benches/pump_hold.sp`` (refrx, biasgen, cpump and lfilter, schematic) moved vctrl 1.28 mV in the
300 ns after cp_en fell at ss (-4.4 mV/us) and 0.19 mV at tt, against 74.4 mV (+260 mV/us) at ss
before, and found no operating point at ff. ``benches/pfd_pump.sp`` was rewired as the IP wires
the detector to the pump, and dn's input trim went from n8 + p6 to n7 + p5 to bring the zero-skew
charge back within 0.5 ps at mid-range. Merged, this cpump left the blocks bench's reset deck at ff
without an operating point in two ``.ci/run`` runs in a fresh clone (commits ea1af80 and 35fc190,
"Transient op failed"), while the same deck with the cpump before the merge ran. The merge was
reverted with the rewired pump bench, so H2 and the pump bench's wiring stay open
(``signoff/pending``, pump_bench_wiring and review_pump_hold). ``benches/pump_hold.sp`` stays as
H2's test, and it fails on the cpump in place.

Pump hold after the watchdog, second attempt
--------------------------------------------

The reset deck's failure at ff came from stack nodes of cpump's logic held only by picoampere
leakage, near ngspice's absolute tolerance. A 1 Gohm resistor on the middle node of the hold NOR
alone gave the operating point back, an unloaded NOR added to the pump of commit 291a138 broke it,
and that pump itself failed the same deck at ff with vctrl at 0.30 V. cpump's latches and selects
are now pass-gate circuits, with 1-fin clamps on the stack nodes left, so no node rests on leakage
in any of the four rest states (commit 9070079). Along the way:

- ``benches/pump_hold.sp`` at ff, with its operating point found, stalled on the reference input
  at 1.8 ns with 5 ps steps (the pump of 291a138 stalls too, at 6.6 and 40.2 ns). A 20 fF pad on
  ref_in lost the operating point. A 2 ps largest step cured it.
- ``benches/pfd_pump.sp`` at ff then lost its operating point at 0.7 and 0.8 of vdd. A 1 Gohm
  resistor on any of eight nodes or a nodeset of dummy at vctrl cured it, so it is numerical and
  the bench starts dummy at vctrl.
- The dn trim went to n6 + p5: n7 + p5 gave 0.49 ps at ff mid-range, n7 + p4 -0.46 ps at ss vlo,
  n7 + p6 0.59 ps and n8 + p5 0.55 ps at ff mid-range.

Pump bench wiring
-----------------

``benches/pfd_pump.sp`` wired the detector's up to the pump's source inputs. In
``circuits/pawl_tune.sp`` the detector's up drives the sink, because the ring slows as vctrl rises.
The bench's zero-skew trim and ``make pump-seeds`` therefore paired the pfd's and cpump's halves the
other way round from the IP. Found while the injection-spur seeds were being built, whose own deck
wires them as the IP does. The bench is now wired as the IP (commit bfbf3fa), and its trim and
the pump seeds were run again (``doc/design_notes.rst``, Pump matching).

Select crossings
----------------

``benches/select_crossing.sp`` at tt (schematic), the spur seeds' deck (``python -m
pawl.spur_mismatch``), ``benches/ring_free.sp`` at tt, ``benches/div8_selgen.sp`` and the loop
bench, with the scratch copies named below.

- The review's estimate put the loop's long cycle on the window's close, where selb rose 12.5 ps
  before sel fell and outp met the feedback path's nMOS node at 0 V. The short deck confirms the
  dip (81 mV on outp) but finds the larger effect at the opening, where sel also led by a NAND
  delay: the cycle that holds the opening ran 1.0 ps long, and the close moved only the launch
  (0.6 ps for 18.5 ps of delay). The spur seeds' deck cannot see either crossing, because its last
  stage is driven by sources. With selgen's own drivers in it, its error without draws went from
  -0.05 to -0.08 ps.
- The deck does not reproduce the loop within 0.5 ps: 201.0 ps against the 201.9 ps of the CI
  run of commit 90ae958 (tt, loop bench), with vring from a source and the reference at the
  spur deck's lock skew. The difference is not traced.
- The aim of a static error under 0.5 ps at every corner (a spur under -50 dBc) is missed. The
  circuits are those of commit 90ae958, so the loop's figures stay those of its CI run: -40.8,
  -52.1 and -39.0 dBc at tt, ss and ff. The loop bench was not run again at ss and ff.
- Transmission-gate select pairs (each path's nMOS and pMOS nodes joined, and delay_stage's copy
  joined the same way, scratch copy), which would make both crossings harmless. The
  rise-less-fall skew fell from 4.8 to 0.20 and 0.22 ps, each stage's two outputs within
  0.004 ps of each other, but the free ring at coarse 2, fine 4, 0.43 V ran at 4.70 GHz against
  4.23 GHz, and band (3, 0) needed 0.73 V for 5 GHz, outside the control range. With 10- and
  8-fin select pairs it ran at 4.92 GHz. In ``benches/select_crossing.sp`` (vctrl 0.733 V) the
  opening cycle came to 200.03 ps against 199.85 to 199.98 ps for the others. We read the old stage as slow because each edge also
  charges the off node of the other polarity through the select device, so every fix that holds
  the idle nodes at their level speeds up every band. Not kept: it moves the bands by 11 to 15%
  and past the blocks bench's frequency bounds.
- Two-fin keepers on each select node (scratch copy): 5.22 GHz at the same point. Not kept, for
  the same reason.
- Four inverters in selgen's reset path (scratch copy): the close moved from 47.3 to 65.8 ps after
  refp and the launch offset from -3.56 to -4.19 ps, with the opening cycle unchanged. Not kept.
- sel and selb both from selgen's latch node, selb through an always-on transmission gate of the
  pre-driver's size (commit 3aab09f): the opening cycle came within 0.1 ps of the others, the dip
  at the close fell to 35 mV and selb led sel by 6.7 ps there. ``benches/div8_selgen.sp`` at tt
  then failed its window check: selb had already fallen (0.04 V) when sel rose, where the check
  wants both crossings high, and sel fell 59.2 ps after the reference edge, against 60 ps allowed,
  because the transmission gate loads the latch node. ss and ff were not run. The loop bench at
  tt on that commit (``signoff sim signoff/pawl_tune.toml loop --corner tt``, branch select,
  commit 3aab09f, schematic) locked with a spur of -49.1 dBc against -40.8 dBc, a settled error
  of 0.18 ps and 8 ring edges in every period, with clk_out's cycles over the last 16 periods at
  199.4 ps for the one after the reference edge and 199.98 to 200.17 ps for the other seven, in
  22.6 CPU-minutes. So the crossings are the cause, and a driver that aligns them within the
  window margins is the fix still to make. Reverted in commit 47c411c.
- sel and selb both from the latch node through inverters alone, sel through two (4 and 20 fins)
  and selb through three (4, 10 and 20 fins), with latchb driving no select chain (commit
  90416aa). In ``benches/select_crossing.sp`` selb now leads sel by 0.14 ps at the close, the
  opening cycle came to 200.33 ps against 199.94 to 200.00 ps for the others (201.00 ps before),
  and the close pulls outp down by 16 mV and outn up by 15 mV (81 and 26 mV before). sel falls
  46.5 ps after refp (47.3 ps before), and the launch offset is -3.77 ps (-3.56 ps before).
  ``benches/div8_selgen.sp`` puts sel's fall 46.1, 59.0 and 37.2 ps after the reference edge at
  tt, ss and ff (46.2 and 59.4 ps at tt and ss on commit 291a138, 60 ps allowed) and its rise
  73.0, 61.1 and 79.2 ps ahead of fb's eighth rising edge (76.4 and 68.9 ps before, 30 ps
  needed). Its window check fails at tt and ff, because selb is at mid-swing when sel crosses
  (0.341 V at the close at tt, against the 0.35 V the check asks for), and passes at ss by 8 mV.
  That check asks for the old order, in which both crossings sit high with both pull-ups of the
  multiplexer off. The check now takes each crossing's skew instead, within 2 ps, with every
  timing limit kept (commit f86e573): at tt, ss and ff the opening's skew is 0.13, 0.43 and
  -0.004 ps and the close's 0.05, -0.07 and 0.09 ps, and the window check passes. At ss the deck also fails its
  ``free`` check (3.48% fast against 3.0 +- 0.3%), as it does on commit 291a138 (3.49%).
  The loop bench at tt (``signoff sim signoff/pawl_tune.toml loop --corner tt``, commit 90416aa,
  schematic) locked with a spur of -51.6 dBc, a settled error of 0.16 ps and no count error,
  with clk_out's cycles over the last 16 periods at 199.44 ps for the injected one, 200.53 ps
  for the one that holds the opening and 199.90 to 200.10 ps for the other six, in
  20.7 CPU-minutes. At ss (``--corner
  ss``, same commit) it gave -50.5 dBc against -52.1 dBc in the CI run of commit 1cdfb79, a
  settled error of 0.32 ps, no count error, and cycles of 199.52 ps for the injected one and
  199.99 to 200.12 ps for the other seven. The spur seeds' deck (``make spur-seeds``, same
  commit) puts the worst seed, 3, at 2.51 ps and -37.8 dBc (2.80 ps and -36.9 dBc before) and
  the error without draws at -0.35 ps (-0.08 ps before), with the multiplexer's part at
  +2.49 ps against +2.81 ps. At ff (``--corner ff``, same commit, at 1 ps steps after the 2 ps
  run stopped) the loop gave -47.9 dBc against -39.0 dBc, a settled error of 0.30 ps and no
  count error, in 36 CPU-minutes. There the cycle that holds the opening ran 200.73 ps, the
  injected one 199.77 ps and the other six 199.78 to 200.06 ps, so the opening still stretches
  its cycle at ff, and the aim of -50 dBc at every corner is missed there by 2.1 dB.
- The same with selb's first inverter at 6 nMOS and 4 pMOS fins (scratch copy), so that selb
  falls 2.3 ps before sel rises and the close stays aligned: the opening cycle came to
  200.21 ps in ``benches/select_crossing.sp``. Not kept, as 0.12 ps does not pay for an order
  trimmed at one corner.
- Two and four 2-fin inverters between the set term and the latch (scratch copies), which open
  the window later and leave the close alone: in ``benches/select_crossing.sp`` the opening
  cycle came to 200.14 and 200.06 ps, against 200.33 ps, with sel falling 45.9 and 51.1 ps after
  refp. So the opening's stretch falls as it moves away from the stage that it disturbs. With
  two inverters ``benches/div8_selgen.sp`` at ss passed every check but ``free``, as on commit
  291a138, but the first window opened 58.6 ps after fb's fall against 60 ps allowed (50.1 ps
  without them), and sel rose 53.1 ps ahead of fb's eighth rising edge. The loop bench at ff on
  a copy of commit b86248e with the two inverters (schematic, 1 ps steps) gave -45.6 dBc against
  -47.9 dBc, with the cycle that holds the opening at 200.91 ps against 200.73 ps. Not kept.

Ring power-up
-------------

The whole analog top powered up from 0 V at ss (vdd ramped in 100 ns and in 1 us, the logic's
pins at their reset levels, the reference running, no initial condition; power_up bench,
schematic, commit 7433ec4) made no ring edge 30 ns after either ramp. Every stage sat with its two
outputs equal: stage1p = stage1n = 0.53 V and fbp = fbn = 0.035 V. Every stage inverts, so the
ring's common mode is a loop of four inversions with two stable states, and the one-fin output
latches cannot split a pair driven from the rails. No bench had powered the IP up: each started
the ring from a snapshot with one wavefront, whose comment called the equal state the ring's
metastable point. The same run at tt started. The ring
and biasgen alone showed the same state at ss on a 100 ns ramp, and a forced equal state at full
supply stayed put for 15 ns.

The fix is ringstart (``doc/design_notes.rst``, Ring start-up). Along the way:

- The first ringstart drove only stage3p's pass gates, and stage3n's stayed on the rails. The
  driver's 2-fin inverters let the pass gates bump by up to 45 mV, and stage3p's duty moved
  0.002 from stage3n's at tt. stage3n's pass gates now get the same inverters, tied on, and the
  two outputs agree within 0.0001.
- Its pull-down devices had 84 nm gates on the ring nodes, four times the gate of a 21 nm device.
  The ring nodes now see 21 nm devices, and the long device is a shared foot.
- Hand decks that forced the equal state with ``.nodeset`` found the ring's mid-swing point
  instead, and the ring started from there on the old circuits too. ``.ic`` holds the equal state
  through the operating point. At ff that operating point failed ("timestep too small") until the
  deck took gmin 1e-10 and a 1 Gohm shunt.
- With ringstart the blocks bench at tt (standalone, circuits of commit 5aa7234) left pushing out: at -1% supply its two 2 ns windows gave
  0.043 and 0.032 %/%, against 0.01 allowed. The same decks read over 4 ns windows, 14 to 18 and
  18 to 22 ns, agree within 0.002 %/%, while their 2 ns windows scatter by 0.005. The windows are
  now 4 ns.
- The power_up deck at tt stopped Newton at 5 ps (79 ns) and 3.4 ps (108 ns) once the ring had
  started, and ran through at 2 ps. At ss with ringstart it stopped at 5 ps and ran through at
  3.5 ps. With other runs sharing the cores, the 100 ns ramp took 17.5 CPU-minutes at ss with
  ringstart and 30 at tt before it, and the 1 us ramp of the latched IP 75 at ss, so sign-off runs
  the 100 ns ramp alone.
- The first ``.ci/run`` with ringstart (commit 456d0c8, fresh clone) failed: the blocks bench
  passed its 30-minute time-out at tt, ss and ff, and the inject bench its 40 minutes at ff,
  while three ngspice runs outside CI shared the 8 cores. Every bench of that run took 2 to 3
  times its CPU time of the CI run of 12d577d, and the loop bench took 72.9 of its 75 minutes at
  ff. The time-outs are now 45 minutes for blocks, 60 for inject and power_up and 90 for loop.
  The CI run of commit 7b2481d then passed, with blocks at ff taking 42.8 of its 45 minutes.

Pump start before its balance settles
-------------------------------------

A manual band at ff from power-up (whole analog top, schematic, circuits of 6afaf9e, rst_n about
90 ns after the supply, cp_en at 146 ns) never locked. Each of the first ten periods after cp_en moved vctrl down
although the detector's dn pulse was the wide one, vctrl left the window 17 ns after cp_en, and
150 ns later it was at 0.106 V with the detector error at -104.5 ps in every period. cpump's
balance loop holds bias_p on the 2 pF Ccomp. From power-up bias_p sits at vdd and slews down at
1.2 to 1.5 mV/ns (refrx, biasgen, cpump and lfilter alone, schematic, same circuits), so the loop
settles about 215 ns after the supply, and until then the up source
is weak and the pump's net charge is a sink whatever the error. Below vlo the balance pair is out
of its range and bias_p does not come back. The watchdog's park held bias_p at vdd in the same
way, and the pump comes back 19 periods after the reference returns. No bench had turned the pump
on with its balance unsettled: the loop bench starts biasgen and cpump from the prep's settled
snapshot, and the model and the logic bench have no balance loop.

The fix is a diode connection of the up source while the pump is disabled
(``doc/design_notes.rst``, Pump start). It replaces the cut of bias_p to vdd in the park. Along
the way:

- Hand decks of refrx, biasgen, pfd, cpump and lfilter (table in the design notes): the first
  period after enable went from -22.6 to -39.2 ps of charge to within 0.2 ps after power-up, and
  from -34.6 to -47.3 ps to -0.44 to -7.6 ps after a park. At ss biasgen's current is 92% of its
  settled value when the pump comes back, and the first periods still sink up to 15.4 ps.
- With the diode the park holds dummy near 0.61 V at ss, and ``benches/pump_hold.sp`` (stopped
  high) moved vctrl 2.30 mV in 300 ns at +8.85 mV/us, against 1.28 mV and -4.42 mV/us before.
  That is inside the bench's 10 mV, and the datasheet's hold time falls from 2.3 to 1.1 us.
- The first pump_start bench changed the logic's pins at the start of the reference edge's ramp.
  At ff in the recapture case the detector caught the edge on which cp_en rose and gave a 1.46 ns
  up pulse, and vctrl fell from 0.37 to 0.24 V within that period and to 0 V after it, on the
  pump before the diode and with it alike. On the pump before the diode that version also gave
  -104.5 ps in every one of the last 32 periods of the manual case at tt (rst_n at 90 ns) with
  vctrl at 0 V, a run with the same timing. The logic's flops run on ref_clk, so the pins now
  change 100 ps after the edge that clocks them, as in the lock run.
- At ff the manual case stopped Newton at 2 ps on ref_in at 13.86 ns, with the reference as a
  pulse and as a pwl alike, and ran past that point at 1.8 ps, which the bench now uses at ff.
  Its 1 ps fallback made about 2.1 ns a CPU-minute, so a 300 ns case would take some 145
  CPU-minutes. The cases now run 72 periods past cp_en, the manual one with rst_n released with
  the supply, and each is its own sign-off bench so that the two run side by side.
- pump_start_manual at ff with the pump before the diode (the bench of commit 2c4cbca on the
  circuits of 6afaf9e, standalone, schematic, 1.8 ps steps, 49.4 CPU-minutes) did not lock. The
  detector error went from -108.9 ps in the first period to -181.1 ps, vctrl fell by 8 to 10 mV a
  period from 0.372 V to 0.098 V, and every one of the last 32 periods lay outside the window.
- In the CI run of commit 2c4cbca the power_up ramp at ff stopped Newton at 2 ps and ran again at
  1.4 ps, which it had not done before the diode. It took 55.1 CPU-minutes and 58 of its 60
  minutes of wall time, and it finished inside them only because five pump_start runs were held
  stopped for 12 minutes meanwhile. Its time-out is now 90 minutes.
- With the diode, in the same CI run, both pump_start cases locked at tt, ss and ff, with vctrl
  inside the window throughout. The recapture at ss settled last, from period 39, at 3.66 ps of
  the 5 ps allowed (``doc/design_notes.rst``, Pump start).

Attempts at missed limits
-------------------------

spur (at most -35 dBc at 5 GHz)
  1. refrx on vdd, ``benches/inject.sp`` at tt in emulated lock: -30.8 dBc. The injected edge was
     12 ps early, but most of it cancelled at the pfd. The rest of the spur came from a kick in
     mux_stage: each falling edge of refp shortens one ring period by 6.4 ps at tt (8.7 ps at ss,
     4.8 ps at ff), and a rising edge without injection by 1.6 ps. With the ring's refp and refn
     held static, and selgen, pfd and biasgen still clocked, the kick was gone.
  2. refrx on vring with weak drivers, same deck: -30.6 dBc at tt, -30.4 dBc at ss and -35.0 dBc
     at ff. The static offset fell to -0.68 ps at tt, so the kick in mux_stage now sets the spur.
     The next attempt is on the multiplexer: hold its idle reference path's internal nodes at a
     defined level, or gate refp and refn with sel.

  Measured since, not an attempt: the locked loop run gives -29.6 dBc at tt, -28.7 dBc at ss and
  -32.4 dBc at ff (loop bench, schematic, last 16 periods).
  3. Select devices of mux_stage between the input devices and the outputs: the kick is gone
     (emulated lock at tt -48.4 dBc, against -30.4 dBc before), but the loop bench at tt still
     gives -29.8 dBc (-32.7 dBc at ss and -32.9 dBc at ff, all locked with 8 edges in every
     period). The ring's cycles now differ only in the one that follows each injected
     edge, 204.3 ps against 199.2 ps for the others at fbp, a static stretch of 5.1 ps. The
     emulated lock shows its source: with the ring's own period on target, the detector sees the
     own eighth edge 4.4 ps after the reference, and the loop speeds the ring up until the
     injected cycle takes up that error. The injected edge is late because refp and refn are not
     a matched pair (refn falls 3.9 ps after refp rises and takes 26 ps against fbn's 20 ps,
     from refrx's 1-fin output nMOS against 2-fin pMOS), and the window closes 49 ps after the
     reference edge, in the middle of stage 2's transition. The old multiplexer hid this, because
     its idle path loaded the outputs so that the reference path was 3 ps faster.
     With refrx's two output nMOS at 2 fins (then a scratch copy) the skew
     turns to -5.6 ps, the emulated lock's detector error to -0.42 ps and the loop bench at tt,
     band (2, 5), locks with a settled error of 0.23 ps and a spur of -39.4 dBc (ss -47.9 dBc,
     settled 0.85 ps; ff -42.5 dBc, settled 0.08 ps; 8 edges in every period).
     At ss (coarse 3 fine 5) the emulated lock gives -57.9 dBc and a step of 0.3 to 0.4 mV at the
     reference's falling edge, and the detector's error with injection is 2.93 ps.
  4. refrx's output nMOS at 2 fins, committed with the multiplexer above and the sampling
     capacitor in cpump: the CI run of commit 1c42d2e gives -39.3 dBc at tt, -48.3 dBc at ss and
     -42.4 dBc at ff (loop bench, schematic, locked with 8 edges in every period). Met.

lock_typical (largest detector error over the last 32 periods at most 3 ps, tt)
  1. Loop bench from a dc start with gmin of 1e-10 and a 1 Gohm shunt, band (2, 5), 40 periods,
     with the first-cut cpump and pfd: locked, settled error 0.09 ps (start 21.6 ps). The dc start
     did not converge at ss, so the start was changed.
  2. Loop bench as committed, from a uic start with the slow nets preset, band (2, 4): not
     locked, settled error 38.9 ns. Injection had not captured the reference three periods after
     it was turned on, and the pfd, whose reference input is now gated by win, held dn from a
     window without a reference edge. The pump then drove vctrl to the rail. The fix is to keep
     the pfd in reset and the pump off until in_window has been seen, and to start the ring in
     phase with the reference.
  3. Loop bench with the capture sequence (fast tap, first window, 16 injected periods with the
     pump off and the pfd in reset, then the pump), band (2, 5), 8.8% fast at the tap, 60 periods
     at a 2 ps step: locked, start 135.5 ps, largest error over the last 32 periods 0.21 ps, 8 ring
     edges in every period, no wrong-way correction. Met. The same deck locks at ss (1.06 ps) and
     ff (0.22 ps).

logic_bench (no failed check in the logic bench)
  1. pawl_ctrl with the tracking time-out, on the model files of the blocks bench at tt, ss and
     ff (``python -m pawl.logic``): 2 failures of 275 cases, missing_pulse at tt and at ff. With
     one reference pulse missing in lock, selgen's window (3.26 ns at tt, 2.05 ns at ff) outlasts
     the 1.6 ns reference period, so it closes on the next reference edge rather than on its
     time-out, and the pump commits a 1.6 ns comparison. vctrl goes to a rail, vc_hi steps fine
     down and the ring restarts 1.5% slow. The fix we see is in the circuits, not the logic: a
     second, shorter timer in selgen (above the 456 ps that a ring 8% fast at 2.5 GHz keeps sel
     high, so about 0.5 ns at ff and 1.2 ns at ss) that sets cpump's time-out latch, so that a
     comparison longer than any error of capture or lock is thrown away, while the long limit
     still holds the ring for the next reference edge.
  2. The comparison limit built into selgen (``circuits/selgen.sp``: a current timer on half of
     iref and 10 fF x cscale, 0.392, 0.408 and 0.401 of the reference period at tt, ss and ff in
     ``benches/div8_selgen.sp``, schematic), and the logic bench's plant given that limit and the
     pfd's clearing of in_window at a held eighth edge with no reference edge near it:
     ``python -m pawl.logic`` (model with pawl_ctrl in Icarus) gives 0 failures of 273 cases (91
     at each corner); the CI run of commit b547dc4 gives the same. Met. The same
     plant with the comparison limit taken out and only the in_window change kept still fails
     missing_pulse at ff: the capture of the retry starts 3.95% slow. The circuit change is what
     meets the row, and the whole IP shows it in ``benches/stopped_reference.sp`` with one
     reference pulse missing (``doc/design_notes.rst``, A missing reference pulse).

lock_us (reset to lock at most 3 us at 312.5 MHz; the design aims at 2.4 us)
  1. ``pawl.logic.lock_figures`` over 11 targets at one div8 phase (blocks bench, model with
     pawl_ctrl in Icarus): 2.55 us at tt. Met with 14% margin, but over too few points.
  2. Targets in 0.5% steps from -1% to +1% around every coarse boundary at four div8 phases, with
     the bias wait at 16 periods, 1 period of settling a step, the count's acknowledge one div8
     period earlier and no gate wait while the gate is closed, on the band tables in
     ``tests/cases``: tt 2.37 us, ff 1.70 us, ss 3.30 us. Missed at ss by one target, 3.439 GHz,
     whose search keeps a band that reaches it only at vhi, so it locks after a coarse retry
     (1030 periods). Every other ss target locks within 2.39 us. The band table is older than the
     circuits, so the figure has to be taken again on the regenerated tables.
  3. As 2, with a retry that steps coarse down counting fine 7 first and keeping it under 70
     counts: tt 2.37 us, ss 2.85 us (891 periods), ff 1.70 us, no false lock. The 3 us row is met
     at every corner; the 2.4 us aim is missed at ss by the same target.

missing_pulse_lock (one reference pulse missing in lock: vctrl moves under 10 mV and the detector
error is back under 5 ps from the second period after the gap; ``benches/stopped_reference.sp``)
  1. selgen with its comparison limit, whole IP on the loop bench's band, schematic, 625 MHz: the
     window that waits through the missing pulse is thrown away (vctrl moves under 1 mV through
     it at tt), in_window clears before the next reference edge, every div8 period has 8 ring
     edges and the watchdog does not act. Missed: the first period after the ring restarts is
     41 ps fast at tt, 31 ps at ss and 36 ps at ff, and the loop's answer to it moves vctrl by
     16.0, 15.0 and 16.1 mV. The cause is the ring supply: the ring draws no current while it
     waits a whole period at the multiplexer, biasgen's regulator lets vring rise by
     12.3 mV at tt (10.4 at ss, 16.7 at ff), and the ring's first period after the restart runs
     2.6% fast at tt, the next ones less as vring recovers. The loop takes that as a real error
     and integrates it, then swings back by up to 16, 7 and 26 ps. 10 periods at tt, 9 at ss
     and 8 at ff fall outside the 5 ps window from the missing edge on, as many as pawl_ctrl's
     loss-of-lock count of 8 in 64, so the logic may drop lock and capture again.
     The logic bench's plant does not model vring, so its missing_pulse case does not show this.
     The fix to try is to keep the ring's supply current drawn while the ring waits past the
     comparison limit, with a replica load on vring switched by ``timeout``, or a regulator fast
     enough to hold vring through a one-period stop.
  2. biasgen sinks a copy of its pass device's current while sel and fbp are both high (the ring
     waiting at the multiplexer), the pass device cut from 1280 to 320 fins, and cpump's ``skip``
     latch, so that the window after a time-out commits nothing either.
     ``benches/stopped_reference.sp`` with one pulse missing, schematic:
     vring rises 2.35, 1.28 and 1.00 mV while the ring waits at tt (625, 450 and
     312.5 MHz) and 2.74 mV at ff and 625 MHz. vctrl moves 6.9, 8.9 and 11.5 mV at tt and
     10.3 mV at ff and 625 MHz, with 3, 6, 7 and 5 periods outside the 5 ps window.
     cp_en stays high and every div8 period has 8 ring edges. Missed at tt and 312.5 MHz and at ff
     and 625 MHz. The vring rise is gone. What moves vctrl now is the restore after the time-out:
     the sampling node sits at the rail through the pulse of the window that waits for the
     missing edge, the up source then feeds nothing to ``dummy``, the balance amplifier winds
     bias_p down, and dummy drifts 58 mV (625 MHz) and 115 mV (312.5 MHz, tt) above vctrl by the
     time the first committing window opens, whose commit moves vctrl by 7 and 11 mV. Not run:
     ff at 450 and 312.5 MHz. Fix to try: keep the balance loop out of wind-up while a
     thrown-away pulse holds the sampling node at the rail (the pump's switches or its balance
     amplifier), or a shorter comparison limit.
  3. cpump's dummy switches on a node of their own, joined to ``dummy`` by a 4-fin transmission gate
     only while win is low, so that the balance amplifier sees no error while a window is open,
     however long. ``benches/pfd_pump.sp`` at tt, schematic, against the same bench without the
     change: zero-skew charge -1.29, 1.12 and 2.45 ps at vlo, mid and vhi (FAIL zero_skew at all
     three; -0.15, 0.35 and -0.12 ps without), 13.6, 14.0 and 10.1 ps of charge for a 20 ps skew
     (21.0, 20.2 and 17.4 ps without), time-out restore error -10.1 mV (-7.5 mV without). Missed,
     and taken out. The 300 fF on dummy is what holds the waiting source's node while the other
     current goes to the sample. On the switches' drains alone that node moves by tens of mV in a
     few ps, and its charge comes back out of the sample when the source is switched over. With the
     change, ``benches/stopped_reference.sp`` at ff and 625 MHz found its operating point only with
     guesses for the pump's floating nodes, and both missing-pulse runs (tt at 312.5 MHz, ff at 625
     MHz) were stopped before their lock runs ended once the pump bench had failed, so no
     missing-pulse figure came from this attempt. The circuit is back as in attempt 2, whose figures
     stand. The pump bench now has a long time-out case (dn held 1.1 ns before the time-out, as at
     312.5 MHz): without the change, at tt, dummy rises 244 mV during the pulse, about 73 fC, and
     bias_p moves 18 mV by the time-out (214 mV and 20 mV at ss, 279 mV and 16 mV at ff). With the
     circuit as in attempt 2 the bench gives a zero-skew charge of -0.16, 0.27 and -0.05 ps at ss
     and 0.10, 0.34 and -0.30 ps at ff, but at ss its disabled case commits 0.22 ps against its 0.2
     ps limit (FAIL disabled, fast at 0 and 1). That also happens with the bench as committed before
     the new case, so it is not from this attempt. Fix to try: end a continuous pulse in the pump
     after about 200 ps, by when the sampling node has reached its rail, which limits the charge on
     dummy to about 20 fC; the zero-skew trim has to be redone at every corner.
  Rerun of attempt 2's circuits on the matched stages, with the pump bench's start state and
  the bands that the model's search keeps on the recorded tables (tt (0, 7), (2, 0) and (2, 7),
  ff (0, 5), (1, 5) and (2, 5) at 312.5, 450 and 625 MHz), ``benches/stopped_reference.sp``
  with one pulse missing, schematic: at tt and 625 MHz vctrl moves 3.9 mV with 2 periods
  outside the 5 ps window, at tt and 450 MHz 6.1 mV and 4, at tt and 312.5 MHz 8.3 mV and 7, at
  ff and 625 MHz 5.4 mV and 4, at ff and 450 MHz 8.5 mV and 6. vring rises 1.0 to 2.4 mV in the
  gap, every div8 period has 8 ring edges and no check of the deck fails. The prep's ring
  resistor draws 0.23 mA at tt, and 0.18 mA at ff, where 0.23 mA gave no operating point. At ff
  and 312.5 MHz vctrl moves 4.9 mV with 6 periods outside. Met at all six, and the case leaves
  the pending list. The margins are thin at 312.5 MHz and tt: 1.7 mV of the 10 mV and one period
  of the eight. ss was not run.
