Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who had only the
requirements and the plan. A second reading of the plan added cases S1 to S5. Each row gives the
failing case, its severity, the fix and the test or run that covers it. A test that is not built yet
is marked *pending* and stands in ``signoff/pending``. Figures in the table come from schematic
simulations (transistor netlists with ideal passives and estimated wire loads) of the named bench,
except where a row names the behavioural loop.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A damped loop settles one-sided onto a static error of about 1 ps. Without noise an
       early/late sample never alternates, so lock is never declared, and a retry after 32
       one-sided periods steps a correct band away.
     - blocker
     - Lock on a window detector in the pfd (two flip-flops, each input delayed about 5 ps,
       sampling the other), 64 periods in window. Retry only when vctrl crosses vlo or vhi.
     - in_window is built in ``circuits/pfd.sp`` and checked by ``benches/pfd_pump.sp``.
       Logic bench (``python -m pawl.logic``, case static_error): static errors of +2 and -2 ps with G of
       0.1 and 0.38 and the ripple pole at 3 and 5 times crossover lock with no retry at tt, ss
       and ff.
   * - R2
     - At ss a coarse step measured at fine 100 over 16 periods keeps coarse 10, whose top
       fine code stops at 4.94 GHz, so search_fail rises for a reachable 5.0 GHz target.
     - blocker
     - 64-period counts, each coarse step measured at the fine code at the centre of the
       overlap of neighbouring coarse codes, retry steps coarse when fine is at its end, band
       plan with coarse step 1.3 and fine range 1.6.
     - Logic bench, case lock_target: targets across 2.5 to 5.0 GHz and 0.5% steps across
       every coarse boundary on the band tables of tt, ss and ff lock with no search_fail. Each
       coarse trial is counted at the centre of its own overlap (fine 0, 0 and 3 for coarse 1, 2
       and 3), because the built coarse steps are unequal (``doc/failures.rst``).
   * - R3
     - A ring 5% slow at injection turn-on leaves a 20 to 37 ps low phase at 5 GHz, and at
       6.6% a dropped edge. A fine write, a reset or a free-run exit in lock do the same.
     - blocker
     - clk_out held low by a gate retimed to the ring until lock, closed before every band
       or mode change. div8 restarts from every injected edge.
     - Retimed gate in ``circuits/outbuf.sp`` (``benches/refrx_outbuf.sp``). div8 restart
       in ``circuits/div8.sp`` (``benches/div8_selgen.sp``). The logic bench checks in every
       case that the gate is closed before each band change and before injection turns on
       (cases write_band, write_mode, write_free_run, write_pump). Glitch transient row
       *pending*.
   * - R4
     - With an R-based pump bias, G moves 2:1 with fref and 2.25:1 with the passives, about
       13:1 in all, against the 4.6:1 that fref/60 to fref/10 allows.
     - major
     - Pump current from a reference-clocked switched capacitor, so G = k V Csc / C.
       Within-band gain spread designed to 1.6, icp_trim for the rest.
     - ``circuits/biasgen.sp`` (``benches/biasgen.sp``). Rows bandwidth_low, bandwidth_high
       and phase_margin of the blocks bench (model, with parameters from that run's decks) over
       every band the search keeps, both ends of the middle 80% and both reference ends.
   * - R5
     - A NAND2 on fb only is about 6 ps of skew the loop cannot see; pump tolerance and
       mismatch add more, about 10 ps in all (-26 dBc).
     - major
     - Matched dummy gate and load on the pfd's ref input, up within 3% of dn, reset at
       most 20 ps, repeated mirror and multiplexer devices.
     - ``benches/pfd_pump.sp`` (net charge at zero skew), the spur row of the loop bench.
       The spur_mismatch row over 10 seeds (blocks bench at tt, commit e78747e, standalone,
       schematic decks): worst seed 3 at 2.79 ps, -36.9 dBc, 1.30 ps sigma.
   * - R6
     - An nMOS capacitor on vctrl stops tuning at the top of the control range, so the gain
       spread comes out at 10 to 30.
     - major
     - The control range is the window comparator's span. The tuned part is built to tune
       across its middle 80%.
     - gain_spread row of the blocks bench at every corner.
   * - R7
     - The whole transistor loop at 1 ps steps was estimated at 35 minutes a corner, and the
       ring sweep at 18 minutes, too long for CI.
     - major
     - The specification's two-run form unless a measured whole-transistor run stays under
       30 minutes a corner. One vctrl ramp a band.
     - Each bench prints its CPU time. The loop bench, with the whole-transistor lock run at a
       2 ps step and the 2% reference step, measured 20.4 to 22.2 CPU-minutes a corner in CI
       (``doc/design_notes.rst``).
       Measured under 30 minutes, so the two-run form is not used.
   * - R8
     - A stopped reference leaves lock high while vctrl runs to a rail.
     - major
     - A watchdog clocked by div8 drops lock, cp_en and inj_en when no reference edge comes
       within 4 div8 periods.
     - Logic bench, case stopped_reference: the reference stopped high and low in six states
       at tt, ss and ff; lock, cp_en and inj_en fall within the watchdog's bound and the loop
       captures again when the reference returns. ``benches/stopped_reference.sp`` on
       transistors (F8).
   * - S1
     - A reference that stops low holds sel high, so the ring stops and div8 with it, and
       the watchdog never counts.
     - major
     - selgen returns sel to the ring after a self-timed delay of about 60 ps past fb's
       eighth rising edge, even with no reference edge.
     - ``benches/div8_selgen.sp`` with the reference stopped low: sel falls 51 ps after the
       eighth edge at tt, 69 ps at ss and 38 ps at ff. The stopped-reference case of the glitch
       transient, with the ring's edges counted, is *pending*.
   * - S2
     - Pump and injection turned on together while the ring's phase is arbitrary can move
       vctrl past vlo and force a false retry.
     - major
     - Injection first through a first window that ignores div8, 16 injected periods with the
       pump off and the pfd in reset, then the pump (F1, F6).
     - The loop bench locks from this sequence at tt, ss and ff. Logic bench, case div8_phase:
       16 div8 phases at inj_en lock at every corner's table.
   * - S3
     - A ring 5% slow at injection turn-on leaves a low pulse at fb shorter than one stage
       delay, so the eighth edge can be lost.
     - major
     - The ring is never started slow: vctrl is preset at a fast tap and the fine search keeps
       the slowest code that counts at least 66 in 64 periods (F7).
     - The loop bench starts fast at the three corners and locks. The logic bench checks at
       every capture after a search that the ring starts 0 to 11% fast, and passes at tt, ss
       and ff, the retry of the missing_pulse case included since selgen has its comparison
       limit (``doc/failures.rst``, logic_bench).
   * - S4
     - A retry at the end of the fine field steps coarse but keeps or wraps fine, landing far
       from the target.
     - major
     - A retry at fine's end steps coarse with fine at the overlap-centre code and repeats
       only the fine steps (F10). The retry count clears at each lock.
     - Logic bench, cases fine_retry, coarse_retry and slow_drift (a drift across a coarse
       boundary after lock), at every corner's table.
   * - S5
     - The spur read from a ten-period run started in lock sees only part of the static
       error.
     - major
     - The lock run starts with at least 20 ps of error and runs 48 periods after the pump
       turns on, and the spur is taken from the last 32.
     - spur row of the loop bench.

Review of the first loop
------------------------

The first loop was read as built (every leaf netlist, the benches, the pending list and the sign-off
run at tt, ss and ff), and the rewritten capture sequence went to a reviewer with no part in it.
Findings F1 to F10 follow, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A pump held off until in_window is seen never turns on. With the pump off the ring's
       frequency error shows as a static error of 8 Tring - Tref, 16 ps for 1% at 5 GHz,
       against the 5 ps window.
     - blocker
     - Capture with the pump off and vctrl preset at the fast tap. After 16 injected periods
       the preset is released and the pump enabled just after a reference edge. The pfd is
       held in reset while cp_en is low (``circuits/pfd.sp``).
     - pawl_ctrl runs this sequence (``rtl/pawl_sequencer.sv``), and the logic bench locks
       through it at every corner's table. The loop bench runs the same sequence on
       transistors at every corner (lock_typical, lock_corners), and the inject bench shows
       injected periods with the pump off (row inject).
   * - F2
     - selgen's time-out of 38 ps at ff loses the window for a ring more than 1.2% fast at
       2.5 GHz, below the search's residual.
     - major
     - The time-out runs from sel rising and is an RC timer longer than the first window's
       limit (above 1.8 ns at ff), so it covers every fast error.
     - ``benches/div8_selgen.sp``: 2.05 ns at ff, 3.26 ns at tt, 4.87 ns at ss.
       ``benches/inject.sp`` at 5 GHz with the ring 1.6%, 3% and 8% fast and at 2.5 GHz with it
       8% fast: every reference edge lands in a window, 8 edges a period. The inject bench of the
       configuration runs 2.5 and 5.0 GHz, 1.5% and 8% fast, from two ring phases at every
       corner: no period missed (row inject).
   * - F3
     - The reference's falling edge reaches the multiplexer's idle path in mid-cycle and kicks
       the ring once a reference period, -30.6 dBc at tt against -35 dBc.
     - major
     - The select devices of mux_stage sit between the input devices and the outputs, so the
       idle path never reaches the ring. The kick is gone (-48.4 dBc in the emulated lock at
       tt). The static stretch of the injected cycle that was left came from refrx's refn
       lagging refp, and refrx's output nMOS went to 2 fins (``doc/failures.rst``).
     - ``benches/inject.sp`` in emulated lock, and the spur row of the loop bench at every
       corner.
   * - F4
     - CI took 153 CPU-minutes with 7 of 27 items measured, over the 150 that a 2-core machine
       allows.
     - major
     - Ramps at 50 steps a cycle of their band's fastest frequency, and the lock run at the
       coarsest step that agrees with a 1 ps run.
     - Every bench prints cpu_minutes, and CI prints them all. The sums are kept in
       ``doc/design_notes.rst``.
   * - F5
     - A loop run that never locked printed power_mw = 0.26 and start_error_ps = 6980, and both
       rows counted as met.
     - major
     - The loop bench prints power, spur, start and settled figures only from a run that locked
       with 8 ring edges in every period and a settled detector error.
     - Unit test on the per-period record of a recorded unlocked run in ``tests/cases/``.
   * - F6
     - A window that drifts onto the reference meets it from the late side, through the runt
       case of S3, so the first windows are lost.
     - blocker
     - The first window after inj_en ignores div8. It opens at the first fb low phase after a
       reference falling edge and holds the ring until the reference rises.
     - ``benches/div8_selgen.sp`` from 8 div8 phases at every corner: the first window opens
       after an fb falling edge with the reference low and closes 28 to 47 ps after the
       reference rises, and the first injected period has 8 edges. The loop bench starts through
       this window at every corner.
   * - F7
     - A fixed fast tap gives 2.1% at ss where it gives 3.5% at tt, so the start can be slow.
       in_window keeps its last value without a reference edge and can declare a stale lock.
     - major
     - The fine steps run at the fast tap (``circuits/cpump.sp``) and keep the slowest code
       that counts at least 66. Lock counts only periods in which both windowed edges reached
       the pfd.
     - The loop bench picks its band by the same rule. The logic bench checks that every start
       after a search is fast, and its case stale_in_window (in_window left high, no reference
       edge) declares no lock. A window that waits through a missing reference pulse is not
       counted in window: the pfd's fb-side sampler clears in_window at the held eighth edge.
       ``benches/stopped_reference.sp`` (schematic) with one pulse missing shows in_window
       under 0.1 mV before the next reference edge at tt, ss and ff, and the logic bench's
       plant models it; its case missing_pulse passes at every corner.
   * - F8
     - With the reference stopped low in lock, fb's edge sets one pfd state that nothing
       resets, and vctrl reaches a rail before the watchdog acts.
     - major
     - The pfd is reset by the select time-out, and the pump charges a 40 fF sampling
       capacitor that joins vcp only after a window closed by a reference edge. After a
       time-out it is restored from the pump's dummy node, which sits at vctrl, until the next
       window opens.
     - ``benches/stopped_reference.sp``, whole IP in lock, reference stopped low: vctrl moves
       195, 205 and 294 mV before the fix and 2.1, 1.7 and 2.3 mV after at tt, ss and ff;
       stopped high 2.3, 3.9 and 1.7 mV; 8 ring edges in every div8 period. Rerun with the
       circuits as committed (schematic): stopped low 2.5, 1.6 and 2.9 mV, stopped high 2.4, 3.0 and
       1.5 mV. ``benches/pfd_pump.sp`` time-out cases. The glitch transient with the logic is
       *pending*. A window that outlasts selgen's comparison limit, 0.39 to 0.41 of the
       reference period, is thrown away in the same way, so the window that waits through one
       missing reference pulse commits nothing. The period after it runs fast, as vring rises
       while the ring waits, and the loop's answer moves vctrl 15 to 16 mV, a listed miss
       (*pending*, missing_pulse_lock; ``doc/design_notes.rst``, A missing reference pulse).
   * - F9
     - If a runt kills the pulse, sel holds with fb low, and a reference that then stops high
       stops the ring for good.
     - major
     - The time-out runs from sel rising, whatever fb does.
     - ``benches/div8_selgen.sp`` with a runt at the window and the reference stopped high:
       sel falls after 2.05, 3.26 and 4.86 ns at ff, tt and ss.
   * - F10
     - A retry that reruns the whole search takes 944 periods, 3.02 us at 312.5 MHz, over the
       3 us row.
     - major
     - A retry at fine's end steps coarse with fine at the overlap-centre code and repeats
       only the fine steps, 800 periods.
     - Logic bench, case coarse_retry, and the lock_time row of the blocks bench (reset to lock
       through pawl_ctrl around each corner's model, worst over targets across the range).

Review of the logic, model and corners
--------------------------------------

A third reading covered the logic, the loop model and the corner runs after the loop locked at tt,
ss and ff (findings G1 to G11), with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - With one reference pulse missing in lock, vring rises 10 to 17 mV while the ring waits a
       whole period, the next period runs 31 to 41 ps fast and the loop moves vctrl 15 to 16 mV.
       At 312.5 MHz at tt and 370 to 520 MHz at ff the select time-out releases the ring 0.1 to
       0.8 ns before the next reference edge, and the next eighth edge is compared that early.
     - major
     - biasgen sinks a copy of its pass device's current while sel and fbp are both high, and
       the pass device is cut to 320 fins. cpump's ``skip`` latch keeps the window after a
       time-out from committing. pawl_ctrl's side (not counting that period) is separate.
     - ``benches/stopped_reference.sp``, one pulse missing, schematic: vring rises 1.0 to
       2.7 mV; vctrl moves 6.9, 8.9 and 11.5 mV at tt (625, 450, 312.5 MHz) and 10.3 mV
       at ff and 625 MHz, with 3 to 7 periods outside 5 ps, lock held. Still missed at 312.5 MHz
       tt and 625 MHz ff, through the restore after the time-out (*pending*,
       missing_pulse_lock; ``doc/failures.rst``). On the matched stages: 3.9, 6.1 and 8.3 mV
       at tt (625, 450, 312.5 MHz) and 5.4, 8.5 and 4.9 mV at ff, 2 to 7 periods outside 5 ps
       against 8, every check passed: met, and missing_pulse_lock left the pending list. ss not
       run.
   * - G1 (logic)
     - After a missing reference pulse the next window's comparison says nothing about the
       loop, because the ring was released early by selgen's time-out or stalled with vring
       rising, yet pawl_ctrl counted that period.
     - major
     - pawl_ctrl takes selgen's ``timeout`` (a 2-bit Gray count clocked by it, synchronised
       to ref_clk). A timed-out period counts as out of window, and the period after it is
       neither a step of the lock streak nor a miss. in_window is sampled on the falling edge
       of ref_clk, so the clearing by a window that waits for a late edge is charged to that
       window.
     - Logic bench (``python -m pawl.logic``, model with pawl_ctrl in Icarus), case
       missing_pulse at 312.5, 450 and 625 MHz at tt, ss and ff: lock holds, the periods after
       the gap are one timed-out period (two at ff from 312.5 MHz), one period passed over and
       then good ones, and the RTL's miss count equals the lock rule's. ``make lint`` and the
       Icarus reset test (unknown_outputs 0) with the new port.
   * - G2
     - Since the multiplexer was rebuilt, sel and selb each drive 64 fins of select gates, while
       selgen's 8-fin output inverters were sized for 28 fins and ``benches/div8_selgen.sp``
       loaded them with 14 fins each, from ideal full-swing ref and fb. The delay stage's idle
       dummy still copied the old multiplexer and loaded outp and outn unequally.
     - major
     - Select drivers at nfin=20 behind nfin=6 pre-drivers. The bench loads sel and selb with a
       real mux_stage and its first delay stage, takes refp from refrx on biasgen's vring and
       drives fbp from a delay stage. delay_stage copies the multiplexer's output stack (a
       16-fin pass device held on in front of each output's drivers, and the idle path's off
       select devices with their drains), and both stages switch three coarse legs of 2, 3 and
       5 fins, each on from its own code, decoded without floating nodes, so the coarse steps
       are nearly equal.
     - ``benches/div8_selgen.sp`` on the matched stages (schematic, 625 MHz, reset trim), every
       check passed at tt (the line trim taken twice), ss and ff (one trim): the behavioural ring
       3.09, 3.01 and 2.98% fast against 3.0%. Window in the count at tt: sel rises 76 ps before
       fb's eighth rising edge, falls 46 ps after the reference edge, and selb stays above 0.69 V
       at both crossings.
       ``benches/ring_free.sp`` at tt (coarse 2, fine 4, 0.43 V, schematic): rise less fall
       delay 4.83 ps on both mux_stage outputs and 4.85 ps on both delay_stage outputs, duty
       0.494 and 0.485 (before: 2.21 and 3.84 ps, 4.03 and -0.49 ps), and 7.02 to 7.04 and 2.67
       to 2.74 ps at ss and ff, each stage's outputs within 0.02 ps. Blocks bench outside
       signoff (schematic): bands 1.68 to 7.35, 1.53 to 6.02 and 1.82 to 8.75 GHz, least
       overlap 59.1, 53.3 and 62.9% at tt, ss and ff; pushing at ff left out, the ring not
       settled in the bench's windows (``doc/failures.rst``, Stage matching). Doubled wire
       loads at ss: 1.48 to 5.65 GHz, 54.1%.
   * - G3
     - The comparison limit's timer charged from half of cpump's trimmed iref, so icp_trim moved
       it from 0.32 to about 0.85 of the reference period.
     - major
     - biasgen gives the timer its own untrimmed unit (itimer), half the trim-10 output, into a
       pMOS diode in selgen.
     - ``benches/div8_selgen.sp`` with biasgen in place of the current source, reference
       stopped low, schematic: at tt the limit is 0.4141 of the reference period at 625 MHz for trims 00, 10 and 11, and
       0.3609 at 312.5 MHz for 00 and 11, the trims within 0.0001 of each other. At 625 MHz and
       trim 10 it is 0.420 at ss, 0.419 at ff. The next reference edge after a missing pulse
       comes at least a period after sel rose.
   * - G4
     - At ss with vctrl at vhi the up source is in triode, so the balance amplifier's offset and a
       shift of the dn current reach up against dn: about 8% sigma, 1.5 ps of static error with
       the 19 ps reset, where the loop locks.
     - major
     - Reference chain, balance pair and mirror at four times the fins at their own lengths. A
       384-fin up source and 40-fin up switches keep 95 mV across the source at vhi at ss. The up
       drivers and the dnb trim are set for the zero-skew charge.
     - ``benches/pfd_pump.sp``, the pump's latches cleared at the start: zero-skew charge -0.27
       to 0.46 ps at vlo, mid and vhi at tt, ss and ff (0.61 ps at ss and vhi before), and the
       disabled case 0.003, 0.042 and 0.015 ps against 0.2 ps (0.22 ps at ss with the skip latch
       left set at the start). ``make pump-seeds`` (ss, 0.8 of vdd, 10 seeds,
       schematic): static error from the current spread 0.86 ps sigma, worst -1.72 ps, and
       0.68 ps sigma with cpump drawn alone. The zero-skew charge spreads -3.8 to +3.0 ps with
       the pfd drawn, -0.89 to +1.53 ps without. Loop bench at tt (schematic): -39.2 dBc,
       settled error 0.068 ps, 0.348 mW. Its model comparison gave no figure (``doc/failures.rst``).
       The spur_mismatch row over pfd, cpump, mux_stage and refrx at tt (blocks bench, commit
       e78747e, standalone): -36.9 dBc at the worst of 10 seeds, the pump's part -0.17 to
       1.77 ps. Its ss run near vhi is ``make pump-seeds`` above.
   * - G5
     - The first error after the step is the step itself and also the peak that
       model_error_pct divides by, so a model whose G is 25% high or 20% low still agrees
       within 20%.
     - major
     - The loop bench prints model_gain_error_pct, the difference of the model's summed step
       response from the transistors' sum, from the second period after the step on, as a
       share of the transistors' sum (row agreement_gain).
     - ``tests/test_loop_start.py``: the model against its own response with G scaled by 1.25
       reads 26.7% and by 0.8 reads 33.3% (fail), by 1.0 reads 0 (pass), and a record with a
       missing error after the step gives no figure. Loop bench in the CI run of eab3fb8, model
       and schematic: 7.8, 4.1 and 10.9% at tt, ss and ff. CI run of 439a68a, on the matched
       stages: 9.6, 5.2 and 19.9%, the ff figure met with no margin to speak of
       (``doc/design_notes.rst``, Lock runs).
   * - G6
     - The inject row was judged on an ideal 0.58 V vring and an ideal timer current, over the
       first two periods after inj_en only, with band codes from a table of an earlier blocks
       run. An ideal vring cannot show the first hold at capture lifting vring, as biasgen's
       regulator does.
     - major
     - biasgen in every deck of the bench, clocked by refp and started from its clocked state
       on the case's own ring current. Both ring phases run over the first capture period, and
       the one whose first hold lifts vring more over all 16. Bands and vctrl come from the
       bench's own free runs at mid-range and secant steps.
     - Row inject (``signoff sim``, schematic): 0 of 68 periods missed at tt and ss, in 9.75
       and 11.8 CPU-minutes. At ff the bench passed its 15-minute limit with one worker, after
       its 8 first periods were all injected (*open*). The first hold lasts up to 1.37 ns and
       lifts vring by up to 7.9 mV (ff). All 16 periods in all 8 runs missed none at tt
       (standalone run, 13.5 CPU-minutes) but passed the limit under signoff.
       ``tests/test_inject.py`` counts a miss at period 12 of 16 and fails a cut record.
   * - G7
     - Three logic bench cases could not fail: the stale in_window case stopped the
       reference, so lock could not rise anyway, the lock-count check dropped two periods
       against the RTL's three and compared float plant times with integer simulation times,
       and no case reached the third retry or the 192-period recapture.
     - major
     - A plant mode in which in_window keeps its value at a lone eighth edge, with a case in
       which every window times out while the reference runs and in_window stays high, from
       pull-in and from lock. The lock check classifies every period on integer edge times by
       the lock rule and drops three periods. A case with an 8 ps static error.
     - Logic bench, cases stale_in_window, static_error_beyond_window and the lock check of
       every case. Each slip applied to a copy of the RTL fails the bench at tt, ss and ff
       (``python -m pawl.logic --slip``, patches in ``tests/cases/``): the window guard removed
       fails both stale_in_window cases, lock after 63 periods fails 92 of 96 cases, and
       retries not counted fails static_error_beyond_window (and unreachable below the bands at
       ff). ``tests/test_logic_slips.py``
       repeats each at tt on the cases named.
   * - G8
     - lock_sign was judged on the ten periods after the 2% step, not at pull-in, where the
       error is about 100 ps and the pump has least headroom.
     - minor
     - wrong_corrections counts the first ten periods after the pump turns on and the first
       ten after the step.
     - ``tests/test_lockrun.py``: a wrong-way period in either window, in both, and a missing
       charge at pull-in. Loop bench in the CI run of eab3fb8, schematic: 0 wrong-way periods at
       tt, ss and ff, pull-in from 103, 116 and 140 ps. CI run of 439a68a: 0 at every corner,
       pull-in from 66, 70 and 119 ps.
   * - G9
     - Bandwidth and phase margin were read at the two ends of the middle 80%, up to 14 mV
       outside the ramp's fit, and overlap was checked only within a coarse code, so a gap
       between coarse codes passed.
     - minor
     - Ramps run 5% past vlo and vhi and the fit covers the middle 80%. The tracking rows take
       11 points across it in every kept band, at the reference the ring locks to, and must
       reach 312.5 and 625 MHz. Overlap pairs every band with its neighbour in frequency
       across coarse codes.
     - ``tests/test_bench.py`` (a gap between coarse codes, unequal neighbours in both
       orders, a ramp short of the middle 80%) and ``tests/test_model.py`` (a worst case
       between the ends). Blocks bench at tt, schematic and model: bw_max 7.49% against 7.37%
       at the ends, overlap 57.6%. At ss the least overlap, 45.7%, lies between coarse 1 and 2.
   * - G9 (lock time)
     - lock_us came from 11 targets at one div8 phase and had 14% margin (2.55 us), so one
       retry during reset to lock would break it.
     - minor
     - lock_us over targets in 0.5% steps from -1% to +1% around every coarse boundary at four
       div8 phases. Bias wait 16 periods, 1 period of settling a step, the count's acknowledge
       one div8 period earlier, and no gate wait when the gate was closed: 69 periods a step
       instead of 74. A retry that steps coarse down counts fine 7 first and keeps it under 70,
       and never steps back up.
     - ``pawl.logic.lock_figures`` on the band tables in ``tests/cases`` (model with
       pawl_ctrl in Icarus): tt 2.37 us, ff 1.70 us, ss 2.85 us, no false lock. The 2.4 us
       aim is missed at ss by one target, 3.439 GHz, where the search keeps coarse 2 fine 0,
       which cannot reach it, and locks after a coarse retry (``doc/failures.rst``,
       lock_us). Logic bench, case coarse_down_retry.

   * - G10
     - Pushing was read 3 to 6 ns after the ring started, while vring still drifted, and with
       the band code pins on the nominal supply.
     - minor
     - Decks at +1% and -1% from their own operating points, code pins on the pushed supply,
       read at 10 to 12 ns and checked against 8 to 10 ns within 0.01 %/%; the figure is the
       larger magnitude.
     - ``tests/test_bench.py`` (larger of up and down in either order, an unsettled pair
       fails). Blocks bench, schematic: -0.043 and -0.042 %/% at tt, +0.030 and +0.058 %/%
       at ss, before the merge. A hand run at ss read 0.062 %/% at 3 ns and 0.087 settled. CI run
       of eab3fb8, schematic: 0.039, 0.033 and 0.049 %/% at tt, ss and ff. On the matched stages
       vring settles later at ff, so the windows now run from 14 to 18 ns: CI run of 439a68a,
       0.036, 0.092 and 0.115 %/%.
   * - G11
     - The logic bench ran on band tables written before selgen changed, and its reason said
       it made them itself.
     - minor
     - ``make tables`` records the tables from the blocks bench with a source field, the
       logic bench's reason says they are recorded inputs, and the blocks bench prints
       table_drift_pct.
     - ``tests/test_parameters.py`` (a known drift in either order, a missing, garbled or
       foreign table fails, tables from a run folder). ``make tables`` on the tt blocks run;
       drift 0.038% at tt. ``make tables`` then recorded the blocks runs of the merged circuits at
       tt, ss and ff (commit b8d7fb8), which differed from the older tables by up to 1.2, 5.3
       and 1.0%, and the logic bench on them gave 0 failures. On the matched stages the drift
       read 14.2, 12.8 and 15.0%, and ``make tables`` recorded the blocks runs of commit 4dd2dc1
       (tables of 4bd878e). The logic bench on them gave 0 failures of 293 cases once the
       band-write case took a target that two bands reach (``doc/failures.rst``).
   * - C1
     - The CI run of eab3fb8 took 164 CPU-minutes, over the 150 that a 2-core machine allows in
       120 minutes, before the jitter, mismatch, buffer, glitch, flow and fault runs. The loop
       bench's prep ran 200 ns and still moved 5 mV at its end at ss, the bench ramped 11 bands
       for one, and the bias and settle decks at ff ran at 2 ps after stopping at 5 ps.
     - major
     - KLU for every transient deck, the prep from biasgen's clocked snapshot for 48 periods with
       a settling check, the band found with the logic's own steps (4 or 5 ramps), and 3.5 ps
       before 2 ps for the bias and settle decks. The lock run keeps its 2 ps step and its 60 and
       30 periods, which its figures need (``doc/failures.rst``). Still over budget: *pending*
       ci_cpu_budget.
     - ``tests/test_loop_start.py`` (fine steps against a scan for every kept code, the ramps a
       search runs, a prep net that moves in either direction or a missing measure fails) and
       ``tests/test_parameters.py`` (the bias step ladder). Loop bench at tt, ss and ff, inject
       bench at tt, blocks bench at tt, standalone on commit f6dc4b3, schematic: every lock
       figure as in the CI run, the model comparison within 0.08 point
       (``doc/design_notes.rst``, Time step and CPU). The CI run of 439a68a, on the matched
       stages and 8 shared cores, took 245 CPU-minutes, with the loop bench over 30 minutes a
       corner (then *pending*, ci_cpu_budget and loop_run_time). With one ngspice a bench the CI
       run of 1cdfb79 took 143 CPU-minutes and the loop bench 21.4 to 23.5 a corner (H6).

Review of the mismatch and crossings work
-----------------------------------------

The repairs of G1 to G11 and the mismatch benches were read against the netlists, the benches, the
RTL and the locked loop's waveform at tt. Findings H1 to H6 follow, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - vring was 1.4 Vgs of a device fed from the beta multiplier, so it followed the threshold and
       the log of 1/R: 0.579 to 0.586 V at the locked corners, but 0.49 to 0.65 V at the
       crossings. At ss with the passives at 0.8 the pass device kept 14 to 24 mV at 0.665 V and
       vring followed vdd (pushing 0.78 %/%).
     - major
     - Not fixed yet. A set point made of a Vgs plus the drop of the beta multiplier's PTAT
       current across a resistor, with about a third of the degeneration in a triode nMOS so that
       the drop rises with R as Vgs falls, was merged twice and taken out twice. The first time
       (commit ea1af80) the blocks bench at ff lost two operating points and the inject bench at
       ss stopped on vring's settling. Those were mended on branch bias3 (Miller capacitor 0.1 pF,
       ramps started at the running ring's load), but in the CI run of commit 99f23ad the loop at
       ff locked near vhi, where the model's charge curve is wrong, and ``agreement`` and
       ``agreement_gain`` failed there (``doc/failures.rst``, Ring supply set point, first and
       second merge). *pending*, crossings_run.
     - Set point on branch bias3 (``python -m pawl.crossings setpoints``, schematic, commit
       e9429be): 11.9, 11.4 and 13.6 mV of spread over temperature and the passives at tt, ss and
       ff, and at least 73.5 mV across the pass device. The CI run of commit 99f23ad: every
       blocks, inject and buffer row met at tt, ss and ff. No crossings table is in main.
   * - H2
     - With the reference stopped high no window opens and the commit switch kept the sampling
       capacitor on vcp, while biasgen's current died and the up source drove dummy toward vdd.
       ``benches/pump_hold.sp`` at ss (cpump of 90ae958, schematic) moved vctrl 74.4 mV in the
       300 ns after cp_en fell (+260 mV/us), stopped high and low alike.
     - moderate
     - cpump parks while en and preset are both low: bias_p is pulled to vdd, which cuts the up
       source, and hold opens the commit switch (commit bfbf3fa). The first merge of this pump
       found no operating point at ff in the blocks bench's reset deck, because stack nodes of
       its logic rested on picoampere leakage alone. Its latches and selects are now pass-gate
       circuits with clamps on the stacks left, so every node is driven at rest (commit
       9070079), and dn's input trim is n6 + p5 for the rewired pump bench (commit 9e5da3b).
     - ``benches/pump_hold.sp`` (schematic, commit 9070079): 1.28 mV in 300 ns at ss
       (-4.42 mV/us), 0.19 mV at tt and 0.094 mV at ff, stopped high and low alike. The
       model's reset deck at ff at five vctrl levels. Rewired ``benches/pfd_pump.sp`` (commit
       9e5da3b): zero-skew charge within 0.44 ps at vlo, mid and vhi at tt, ss and ff. ``make
       pump-seeds`` at ss near vhi: worst static error -3.42 ps. CI run of 12d577d: every
       blocks, inject and loop row met at tt, ss and ff.
   * - H3
     - selgen's sel and selb cross 12.5 ps apart at both ends of the window, so for that time all
       four select nMOS of mux_stage are on. ``benches/select_crossing.sp`` (emulated lock at tt,
       commit 33466d6, schematic) shows the cycle that holds the opening at 201.00 ps against
       199.99 to 200.07 ps, and outp dipping 81 mV at the close. The loop's 201.9 ps is not
       reproduced within 0.5 ps, and the difference is not traced.
     - major
     - sel and selb both follow selgen's latch node, sel through two inverters and selb through
       three, so they cross within 0.5 ps at both ends of the window at tt, ss and ff (commit
       90416aa). ``benches/div8_selgen.sp`` asked for both crossings high, which is the gap
       itself, and now checks each crossing's skew within 2 ps, with every timing limit kept.
       The aim of a spur under -50 dBc is missed at ff. *pending*, select_crossing.
     - ``benches/select_crossing.sp`` at tt (schematic, commit 90416aa): opening cycle 200.33 ps
       against 199.94 to 200.00 ps, outp dip 16 mV (81 mV before). ``benches/div8_selgen.sp``
       at tt, ss and ff. Loop bench on commit 90416aa alone: -51.6, -50.5 and -47.9 dBc at tt,
       ss and ff. ``make spur-seeds``: worst seed -37.8 dBc, -0.35 ps without draws. CI run of
       12d577d (schematic): loop spur -52.3, -54.8 and -47.2 dBc at tt, ss and ff, worst
       mismatch seed -38.8 dBc.
   * - H4
     - The model read the corner's rscale and cscale unless SIGNOFF_RSCALE and SIGNOFF_CSCALE
       were both set, so a run with its passives set in the header ran the pump at one scale and
       took the filter at the other.
     - moderate
     - The model reads rscale, cscale and cwire from the header that its decks ran with, and a
       run whose environment disagrees with that header stops.
     - ``tests/test_parameters.py`` (a header at 1.2 with the ff corner at 0.8, unequal scales in
       both orders, a disagreeing environment for each value, garbled and missing headers).
       Blocks bench at ff with the passives at 1.2 (branch model, circuits of 90ae958, model):
       bw_max 10.91% with the header's scales read correctly. The cause is vring, 0.555 V
       against 0.586 V with the passives at 0.8, which slows every band and raises G from 0.352
       to 0.467 at the worst point (H1).
   * - H5
     - A reset in lock loads coarse 2 and its trial fine code at once, while outbuf still lets one
       or two ring cycles through at the reset band's frequency.
     - minor
     - The hold is in the analog, where the gate's state is known: bandhold passes the band
       codes to the ring only while outbuf's retimed gate is closed (commit 0e14b33). In the RTL
       a flop that holds through the reset is unknown in the Icarus reset test's first,
       clockless reset, so pawl_sequencer is unchanged. The logic bench's plant sees the band
       through the modelled hold, its harness no longer exempts band changes in reset, and a
       check fails any band move while the gate is open (commit 043ea86).
     - ``benches/reset_in_lock.sp`` (schematic) at tt, ss and ff: on commit 291a138 the last
       pulse's high phase is 29 to 34% short, and on commit e9e5f7e every pulse is within 0.2%
       of the locked band's. Logic bench case reset_in_lock, ``tests/test_logic_hold.py``.
   * - H6
     - A CI run with 15 ngspice on 8 cores took 245 CPU-minutes, because each bench started
       cpu_count/4 workers while signoff ran eight benches at once, and a clean run of 90ae958
       took 149 of the 150 CPU-minutes with the jitter, glitch, flow and fault runs to come.
     - major
     - One ngspice a bench under signoff (PAWL_JOBS still sets it by hand). No deck of the
       inject or blocks bench repeats another with the same circuit and stimulus, so none was
       dropped (``doc/design_notes.rst``, Time step and CPU). Every fault to come is held to a
       bench of at most 2 CPU-minutes a corner or to the logic bench. The benches print a line
       as each stage starts.
     - ``tests/test_bench.py`` (the worker count under signoff, the progress lines). The CI run
       of 1cdfb79 on 8 cores took 143 CPU-minutes. The CI run of 12d577d took 172, because its ff
       lock run stopped at 2 ps and ran again at 1 ps (41.5 CPU-minutes) with the aligned select
       drivers of H3. *pending*, loop_run_time and ci_cpu_budget (``doc/design_notes.rst``, Time
       step and CPU).
   * - P1
     - Powered up from 0 V at ss, each ring stage holds its two outputs equal, and no clock comes.
     - blocker
     - ringstart releases stage3p's drive while the first two stages sit equal.
     - power_up bench, 100 ns ramp; ``make power-up-slow``.
   * - P2
     - A manual band or a recapture enabled the pump before its balance loop settled, the pump
       sank every period, and at ff vctrl stayed below vlo.
     - blocker
     - cpump's up source runs as a diode while the pump is disabled.
     - pump_start benches.
   * - P3
     - The ff gain spread was read before vring settled, and each spur figure is one band's.
     - minor
     - The ff spread is withdrawn; each spur figure names its band.
     - README results table. *pending*, gain_spread_settled.
