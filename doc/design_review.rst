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
       The spur_mismatch row over 10 seeds is *pending*.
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

The locked loop, pawl_ctrl, the model and the benches were read again at tt, ss and ff. Findings
G1 to G11 follow, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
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
