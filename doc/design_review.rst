Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who had only the
requirements and the plan. A second reading of the plan added cases S1 to S5. Each row gives the
failing case, its severity, the fix and the test or run that covers it. A test that is not built yet
is marked *pending* and stands in ``signoff/pending``.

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
       The logic bench with G of 0.1 and 0.38 and a static error of 2 ps is *pending* (logic).
   * - R2
     - At ss a coarse step measured at fine 100 over 16 periods keeps coarse 10, whose top
       fine code stops at 4.94 GHz, so search_fail rises for a reachable 5.0 GHz target.
     - blocker
     - 64-period counts, each coarse step measured at the fine code at the centre of the
       overlap of neighbouring coarse codes, retry steps coarse when fine is at its end, band
       plan with coarse step 1.3 and fine range 1.6.
     - Band table from the blocks bench (``bands.txt``). Logic bench with targets stepped
       0.5% across each coarse boundary is *pending* (logic).
   * - R3
     - A ring 5% slow at injection turn-on leaves a 20 to 37 ps low phase at 5 GHz, and at
       6.6% a dropped edge. A fine write, a reset or a free-run exit in lock do the same.
     - blocker
     - clk_out held low by a gate retimed to the ring until lock, closed before every band
       or mode change. div8 restarts from every injected edge.
     - Retimed gate in ``circuits/outbuf.sp`` (``benches/refrx_outbuf.sp``). div8 restart
       in ``circuits/div8.sp`` (``benches/div8_selgen.sp``). Glitch transient row *pending*.
   * - R4
     - With an R-based pump bias, G moves 2:1 with fref and 2.25:1 with the passives, about
       13:1 in all, against the 4.6:1 that fref/60 to fref/10 allows.
     - major
     - Pump current from a reference-clocked switched capacitor, so G = k V Csc / C.
       Within-band gain spread designed to 1.6, icp_trim for the rest.
     - ``circuits/biasgen.sp`` (``benches/biasgen.sp``). Bandwidth and phase-margin rows
       from the model are *pending* (model).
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
     - Each bench prints its CPU time. The whole-loop run measured 29 to 31 CPU-minutes a
       corner (``doc/design_notes.rst``).
   * - R8
     - A stopped reference leaves lock high while vctrl runs to a rail.
     - major
     - A watchdog clocked by div8 drops lock, cp_en and inj_en when no reference edge comes
       within 4 div8 periods.
     - Logic bench with the reference stopped high and low is *pending* (logic).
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
     - Injection first, pump after the ring has aligned. The loop bench turns injection on
       three reference periods before the pump.
     - Held: the committed loop run turns the pump on three periods after injection, before
       capture, and loses lock at every corner. The pfd reset until in_window, and the
       logic's sequence with its bench from arbitrary div8 phases, are *pending*.
   * - S3
     - A ring 5% slow at injection turn-on leaves a low pulse at fb shorter than one stage
       delay, so the eighth edge can be lost.
     - major
     - Held: ``benches/inject.sp`` loses the count with the ring 3.5% or more slow. Not fixed
       yet. The logic's sequence must bring the ring within about 2.5% before injection, for
       example by presetting vctrl toward the fast end.
     - ``benches/inject.sp``. Listed as open in ``signoff/pending``.
   * - S4
     - A retry at the end of the fine field steps coarse but keeps or wraps fine, landing far
       from the target.
     - major
     - Rerun the whole band search when fine is at its end and coarse is not, and clear the
       retry count at each lock.
     - *pending* (logic bench with a slow drift across a coarse boundary).
   * - S5
     - The spur read from a ten-period run started in lock sees only part of the static
       error.
     - major
     - The lock run starts with at least 20 ps of error and runs 48 periods after the pump
       turns on, and the spur is taken from the last 32.
     - spur row of the loop bench.
