Design failures
===============

Each failure met while building pawl-tune, with its cause and fix. Attempts at a limit that is still
missed are recorded under their row at the end, with the figure each attempt gave.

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
