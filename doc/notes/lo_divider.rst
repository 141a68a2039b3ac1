lo_divider design notes
=======================

Design
------

The clock pins each drive one inverter, so CK follows CLKP and CKB follows
CLKN. Two pass-gate latches form the divide-by-two loop. Latch I is open while
CK is high and takes Q-bar, and latch Q is open while CK is low and takes I, so
(I, Q) steps through (1,0), (1,1), (0,1) and (0,0). Each latch writes both
storage nodes (S and SB) at once through its own pass gates, and a weak
cross-coupled keeper holds them while the latch is closed. Every storage node
sees exactly two inverters before a NOR input (the latch output driver and an
inverting buffer), so the true and complement paths cross the same number of
rising and falling edges.

Each phase gate is a NOR2 that drives a two-inverter output stage, so the
pMOS stack only sees a light load. The input that falls last goes to the upper
pMOS of the stack in every gate, which is why PH90 and PH270 list their inputs
in reverse order.

Results
-------

We measured the block with the clock fed through 100 ohm with 40 ps edges, and
with 25 fF on each phase unless noted. Figures are taken at half supply over
the last 14 of 20 LO periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - High time at 1.2 GHz (%)
     - 24.52
     - 22.53
     - 22.36
     - 24.71
   * - Gap at 1.2 GHz (ps)
     - 4.0
     - 20.6
     - 22.0
     - 2.4
   * - High time at 0.9 GHz (%)
     - 24.66
     - 24.09
     - 23.91
     - 24.78
   * - Gap at 0.9 GHz (ps)
     - 3.8
     - 10.1
     - 12.2
     - 2.5
   * - I/IB and Q/QB skew (ps)
     - 5.4
     - 4.2
     - 6.6
     - 2.9
   * - High time range, clock duty 49 % and 51 % (%)
     - 24.01 to 25.03
     - 21.99 to 23.04
     - 21.86 to 22.84
     - 24.21 to 25.21
   * - Power at 1.2 GHz (mW)
     - 0.79
     - 0.61
     - 0.61
     - 0.99
   * - With lo_driver, high time at OUT (%)
     - 24.59
     - 21.44
     - 21.20
     - 24.57
   * - With lo_driver, gap at OUT (ps)
     - 3.4
     - 29.7
     - 31.7
     - 3.6

The lo_driver rows load each OUT with 0.25 pF and hold HIGH_RANGE at VDD. At
slow_hot the divider toggles cleanly up to a 2.6 GHz clock and loses states at
2.7 GHz. A 20 LO period transient at 1.2 GHz takes about 21 s of CPU time.

Complement skew of 19 ps
------------------------

The first latch put IB 19 ps ahead of I at typical, and the phases overlapped
by 9 ps. The pass-gate pMOS (0.9 um against 0.6 um nMOS) wrote a one more
slowly than the nMOS wrote a zero, and the keeper nMOS resisted the rising
node. The slow edge on S then delayed the next inverter as well. The pass-gate
pMOS is now 3.3 times the nMOS and the keeper pMOS three times the keeper
nMOS, both keeper devices at 0.4 um length.

Divide by three at slow_hot
---------------------------

Behind latch output drivers of 0.8/2 um, each 1.2/2.4 um buffer drove two
NOR inputs of 6 um, and the latch took about 195 ps from clock to output at
slow_hot, against a half clock period of 208 ps at 2.4 GHz. Latch Q caught its
data in transition and the loop skipped states. The latch output drivers are
now 1.5/3 um and the NOR inputs 2.5 um, so each driver sees one buffer gate
and the next latch's pass gates.

Phases short of the rail at slow_hot
------------------------------------

A NOR2 with a series pMOS pair driving 25 fF directly peaked at 0.79 V at
slow_hot, because its rise time was close to the 208 ps pulse. The NOR now
drives a two-inverter output stage and sees only the first inverter's gate.

Overlap from the stack middle node
----------------------------------

With the last-falling input on the pMOS next to the output, the phases
overlapped by 17 to 38 ps at typical. The middle node of the stack sits at VDD
while the phase is high and discharges through the lower pMOS into the output
on every fall, which slows the fall. The last-falling input now drives the
upper pMOS, so the lower pMOS turns off first and isolates the middle node.

Gap spread over the corners
---------------------------

With balanced sizes the gap was near zero at typical and fast_cold but 35 to
40 ps at the slow corners, which took the high time to 20 %. At ss and 1.08 V
the pMOS stack rises much more slowly than the single nMOS falls, and its slow
edge also delays the inverter after it. The spread was reduced to about 20 ps
by a lightly loaded NOR (0.5 um nMOS, 2 um pMOS), stronger pass gates
(0.9/3 um) and an output nMOS of 1.7 um, which sets the fast_cold gap at
2.4 ps.

Keeper too strong at slow_cold
------------------------------

A keeper pMOS of 1.5 um, tried in order to cancel the skew, stalled the write
at slow_cold. One phase pulse went missing and the skew rose to 17 ps. The
keeper pMOS stays at 0.9 um.

Open issues
-----------

These targets are not met by the current sizes:

- The complement skew is up to 6.6 ps (slow_hot) against 3 ps. A stronger
  keeper pMOS (1.1 um) brings it to 4.6 ps at typical but raises the slow_hot
  gap to 24 ps, because the skew now offsets part of the slow-corner NOR delay.
- The divider toggles up to 2.6 GHz at slow_hot, not 2.8 GHz.
- With lo_driver in place the high time at OUT is 21.2 % at slow_hot and
  21.4 % at slow_cold, below the specification's 22 %. The driver adds about
  20 ps of rise-minus-fall delay at the slow corners and 2 ps at fast_cold, so
  the combined spread over the corners exceeds the 25 ps window at 1.2 GHz.
- Power at typical and 1.2 GHz is 0.79 mW with 25 fF per phase, against about
  0.68 mW budgeted for the divider, buffers and phase gates.
