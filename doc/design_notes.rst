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

The start of a loop run
-----------------------

The whole IP has no single dc operating point that ngspice finds by itself: the TSPC flops leave
dynamic nodes floating and the latches have metastable points. The loop deck therefore sets the
ring nodes to a snapshot with one wavefront, the pfd states low, vctrl and vcp to the start
voltage, and biasgen's switched-capacitor nodes to their clocked level, which a 60 ns run of
biasgen alone finds first. With gmin at 1e-10 and a 1 Gohm shunt on every node the operating point
then converges. The shunt leaks about 0.5 nA from vctrl, under 0.01 ps of pump charge a period.

LOOP_TIME_NOTE
