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
sees exactly two inverters before a phase-gate input (the latch output driver and an
inverting buffer), so the true and complement paths cross the same number of
rising and falling edges.

Each phase gate is a NAND2 of the two true signals followed by one inverter,
so PH0 = AND(I, QB), PH90 = AND(I, Q), PH180 = AND(IB, Q) and PH270 =
AND(IB, QB). These are the NOR equations of the first cut rewritten. Pin A of
a gate takes the input whose rise starts the phase and pin B the input whose
fall ends it, which is why PH90 and PH270 list their inputs in reverse order.
Every edge of a phase now passes through one pull-up and one pull-down, and no
pMOS stack is left in the path.

The gap between phases is set by two things:

- B sits at the top of the nMOS stack. When B falls it cuts off the middle
  node, and when A rises the middle node must discharge first.
- An rhigh of about 0.5 kohm (3.2 um by 1.13 um) is placed in series with the
  pMOS of the output inverter, so only the rising edge of the phase is slowed.

The resistor is there for its corner behaviour. Its wcs corner goes with
slow_cold and its bcs corner with slow_hot and fast_cold, which cancels most of
the split that the transistors alone leave between the two slow corners. The
phases at the divider output overlap by 8 to 11 ps at the slow corners, and
lo_driver's own rise-minus-fall delay turns that into a gap at the switch
gates. The two blocks are therefore balanced as a pair and must be resized
together.

Results
-------

Figures come from the macro's lo testbench on the schematic (``signoff sim
signoff/helder_mixer.toml lo`` at each corner, switch gates G0 to G270 at half
supply, 10 LO periods after 6 ns, clock through 100 ohm with 40 ps edges). These
runs were made before the drawn core was in place, with the switch core on its
schematic and its estimated parasitics. With the extracted core as the load the
power at typical is 4.35 mW at 1.2 GHz and 2.45 mW at 0.9 GHz (clean-clone
sign-off run in the README). The limits are the specification's: high time 22 to 25 %, gap above 0 ps, power at
typical at most 4.5 mW (high range) and 3 mW (low range).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - High time, 1.2 GHz, high range (%)
     - 23.64
     - 22.98
     - 23.10
     - 23.96
   * - Gap, 1.2 GHz, high range (ps)
     - 11.4
     - 16.8
     - 15.8
     - 8.6
   * - High time, 0.9 GHz, low range (%)
     - 23.72
     - 22.81
     - 23.51
     - 24.03
   * - Gap, 0.9 GHz, low range (ps)
     - 14.3
     - 24.3
     - 16.6
     - 10.8
   * - High time, 1.2 GHz, clock duty 49.5 and 50.5 % (%)
     - 23.36 to 23.91
     - 22.21 to 23.71
     - 22.39 to 23.76
     - 23.71 to 24.22
   * - Gap, 1.2 GHz, clock duty 49.5 and 50.5 % (ps)
     - 11.2
     - 11.9
     - 11.3
     - 8.6
   * - High time, 0.9 GHz, clock duty 49.5 and 50.5 % (%)
     - 23.46 to 23.97
     - 22.54 to 23.09
     - 23.23 to 23.78
     - 23.77 to 24.28
   * - Gap, 0.9 GHz, clock duty 49.5 and 50.5 % (ps)
     - 14.3
     - 24.0
     - 16.2
     - 10.8
   * - Phase order errors, both ranges and clock duties
     - 0
     - 0
     - 0
     - 0
   * - I/IB and Q/QB skew, 1.2 GHz (ps)
     - 5.8
     - 7.4
     - 9.8
     - 2.2
   * - Gate edges, 1.2 GHz high range, worst (ps)
     - 44.6
     - 59.2
     - 61.5
     - 32.4
   * - Gate edges, 0.9 GHz low range, worst (ps)
     - 66.5
     - 87.4
     - 95.3
     - 47.3
   * - Macro power, 1.2 GHz high range (mW)
     - 4.20
     - 3.07
     - 3.11
     - 5.43
   * - Macro power, 0.9 GHz low range (mW)
     - 2.34
     - 1.81
     - 1.82
     - 2.97

Every figure is from the present sizing. The 10-sample mismatch run at
typical and 1.2 GHz gives high times of 22.40 to 24.86 % and a smallest gap of
2.4 ps, and at 0.9 GHz 22.57 to 24.46 % and 5.3 ps. The 3-sigma figures are
under Timing under mismatch. A 1.2 GHz run of the testbench takes about 35 s
of CPU time.

The failures below were all seen on the schematic. The first four came from
block test decks run during design, which are not kept, and the later ones from
the macro's lo testbench and block decks run beside it while the LO path was
rebalanced.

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

Gap of 40 ps through lo_driver
------------------------------

With the NOR2 phase gates and lo_driver in place, the gap at the switch gates
was 2.4 ps at fast_cold and 38 to 40 ps at the slow corners at 1.2 GHz, so the
high time fell to 20.2 %. Half of the spread came from the series-pMOS pull-up
of the NOR2 and half from the driver, whose first stage switches late on the
slow rising edge of the NOR output stage at ss and 1.08 V. The NOR2 was
replaced by a NAND2 and one inverter.

Phases overlapping with the first AND gate
------------------------------------------

The first NAND2 sizing (1.2 um throughout, inverter 1.2/2.4 um, the rising
input at the top of the stack) overlapped the phases by 8 to 13 ps at every
corner. The stack pulled down faster than the single pMOS pulled up, because
the middle node was already discharged. B was moved to the top of the stack.

Lost phases with a weak stack
-----------------------------

Narrowing the stack nMOS to 0.6 to 0.8 um, to delay the rising edge, gave a
gap of 91 ps at slow_cold and phases that no longer toggled at slow_hot. At ss
and 1.08 V the narrow stack could not pull YB down within the pulse. The stack
stays at 2.2 um, and the gap is set by the resistor instead.

Gap set by device ratios
------------------------

Every sizing knob that moved the gap moved it 3 to 3.5 times as much at the
slow corners as at fast_cold (wider NAND pMOS, 1.6 to 2.4 um: +11 ps at
fast_cold, +39 ps at slow_hot). The transistors alone also left slow_cold 8 to
14 ps below slow_hot. We placed an rhigh in the output inverter's pull-up,
whose resistance is highest at slow_cold, and widened the NAND to 2.2 um, which
lowers the slow-corner gap with little change at typical.

Resistor too large
------------------

An rhigh 1 um wide (about 0.8 kohm) gave a gap of 50 ps at slow_cold. The slow
rising edge on PH reaches the switching threshold of the driver's first stage
late at -40 C, which adds to the resistor's own delay. The resistor is now
1.6 um wide.

Random gap under mismatch
-------------------------

With the clock inverters at 1/2 um and the driver's first stage at 0.6/1.2 um
the 10-sample typical run gave high times of 22.67 to 25.15 % and a gap down
to -0.6 ps at 1.2 GHz. Mismatch in the latches, the clock inverters and
buffers, the phase gates and the driver's first stage each gave about 2 ps of
gap spread. The clock inverters are now 1.5/3 um, the driver's first stage
0.9/1.8 um, and the nominal gap at typical is 9.2 ps.

Larger keeper at the slow corners
---------------------------------

A keeper of 0.5/1.5 um at 0.7 um length, tried in order to reduce its
mismatch, lost the state sequence at the slow corners at 1.2 GHz (high times
of 42 to 54 %). The longer keeper loads S and SB and resists the write. The
keeper stays at 0.3/0.9 um with 0.4 um length.

Timing under mismatch
---------------------

The 3-sigma rows read the 10 fixed-seed mismatch samples at typical as a
distribution. The gap must keep its mean less 3 sigma above 0 ps, and the
shortest and longest high times must stay inside 22 to 25 % at 3 sigma. Each
sigma below is the sample sigma over the 10 samples of ``signoff sim
signoff/helder_mixer.toml lo --corner typical --samples 10`` on the schematic,
run at 1.2 GHz with ``high_range=1`` and at 0.9 GHz with ``high_range=0``.
"Before" is the LO path as it stood with the 9.2 ps nominal gap, "after" is the
present sizing, both with the switch core on its schematic. With the extracted
core the present sizing gives -0.14 ps, 21.92 % and 25.53 % at 1.2 GHz and
0.20 ps, 22.39 % and 24.91 % at 0.9 GHz for the three 3-sigma figures
(clean-clone sign-off run in the README).

.. list-table::
   :header-rows: 1

   * - Figure (schematic, 10 samples)
     - 1.2 GHz before
     - 1.2 GHz after
     - 0.9 GHz before
     - 0.9 GHz after
   * - Sigma of the gaps PH0-PH90, PH90-PH180, PH180-PH270, PH270-PH0 (ps)
     - 3.59, 4.19, 4.97, 3.27
     - 3.84, 4.07, 4.83, 3.24
     - 3.33, 4.67, 4.14, 4.94
     - 3.13, 4.78, 3.91, 5.34
   * - Sigma of the high time of PH0, PH90, PH180, PH270 (%)
     - 0.64, 0.45, 0.40, 0.60
     - 0.70, 0.48, 0.43, 0.62
     - 0.48, 0.44, 0.31, 0.40
     - 0.49, 0.45, 0.34, 0.39
   * - Smallest gap, mean and sigma (ps)
     - 5.84, 2.68
     - 7.60, 2.70
     - 5.20, 2.61
     - 8.99, 2.83
   * - Shortest high time, mean and sigma (%)
     - 23.23, 0.37
     - 22.97, 0.36
     - 23.60, 0.26
     - 23.23, 0.28
   * - Longest high time, mean and sigma (%)
     - 24.38, 0.37
     - 24.23, 0.44
     - 24.48, 0.26
     - 24.14, 0.25
   * - Gap, mean less 3 sigma (ps, at least 0)
     - -2.22
     - -0.50
     - -2.63
     - 0.52
   * - Shortest high time, mean less 3 sigma (%, at least 22)
     - 22.13
     - 21.90
     - 22.83
     - 22.38
   * - Longest high time, mean plus 3 sigma (%, at most 25)
     - 25.47
     - 25.54
     - 25.25
     - 24.90
   * - Power at typical (mW)
     - 4.00
     - 4.20
     - 2.22
     - 2.34

Which devices carry the skew was found with one-device runs of the lo
testbench at typical, 1.2 GHz, high range, on the schematic. The kit's lv MOS
subcircuit was copied with its random draws replaced by fixed offsets, and one
device at a time was given 10 mV of threshold, 2 nm of length or 3 % of
mobility (the rhigh got 25 ohm in series). Each shift of the four gaps and
four high times was scaled to the kit's own sigma of that parameter for that
device (threshold 3.9 mV um for nMOS and 2.2 mV um for pMOS over the root of
the gate area, mobility 0.5 % um and 0.33 % um, length 2 nm, width 4 nm, rhigh
sheet 5 % um). One device of each of the four identical phase paths was run
and its share counted four times. Summed as independent terms, the shifts
predict a gap sigma of 3.8 ps and a high-time sigma of 4.0 ps (0.48 %),
against the 4.1 ps and 0.53 % (RMS over the four phases) of the 10 samples.
These decks are scratch work and are not kept in the project.

The ranking, as a share of the gap variance at 1.2 GHz before the change (the
high-time shares are within a point or two of these):

.. list-table::
   :header-rows: 1

   * - Devices
     - Share
     - Main term
   * - Latch output pMOS (XOP, XOPB, four devices)
     - 13 %
     - length
   * - Phase gate NAND pMOS on B (XPB, four devices)
     - 10 %
     - length
   * - Latch output nMOS (XON, XONB, four devices)
     - 10 %
     - threshold
   * - Phase gate output nMOS (XN, four devices)
     - 8 %
     - threshold
   * - Phase gate output pMOS (XP, four devices)
     - 8 %
     - length
   * - Latch pass-gate nMOS (XTN, XTNB, four devices)
     - 6 %
     - threshold
   * - Buffer pMOS and nMOS (eight devices)
     - 12 %
     - length (pMOS), threshold (nMOS)
   * - lo_driver, every device together
     - 24 %
     - both
   * - rhigh of the phase gate (four devices)
     - 3 %
     - sheet resistance

In the pMOS at 0.13 um the 2 nm of length mismatch acts like about 10 mV of
threshold, which is three times their threshold sigma, so widening them does
not help. A pMOS at 0.18 um carries 20 to 40 % less of it and needs 1.5 times
the width for the same drive. The sizing that holds at the corners has the
phase gate's XPB at 4.2/0.18 um and XP at 4.8/0.18 um, and the rhigh at 3.2 by
1.13 um, which keeps its 0.5 kohm with four times the area. The wider XPB also
sharpens the falling edge of each phase and sets the nominal gap, now
11.4 ps at 1.2 GHz and 14.3 ps at 0.9 GHz. lo_driver's own part is given
in its notes. Together these cost 0.20 mW at 1.2 GHz and 0.12 mW at
0.9 GHz (typical, the runs above).

The 0.9 GHz rows now hold, by the wider nominal gap (14.3 ps against 9.9 ps)
and not by a smaller spread. At 1.2 GHz the gap and both high-time rows are
still missed. None of the sigmas fell measurably in either range. The
one-device runs predict about 10 % less gap variance from the longer
phase-gate and driver pMOS, which is below what 10 samples can resolve (their
sigma is uncertain by about 23 %), and the high-time sigma of the 10 samples
at 1.2 GHz rose a little. Meeting the 1.2 GHz rows needs about 20 % less
high-time spread as well as centring.

The one-device runs also show why sizing gives so little here. The gap and
the high time follow slow edges (YB and PH in the phase gate, the driver's
first stage), where a threshold or drive error turns into time at the slope of
the edge. A larger gate has less mismatch but slows the edge that drives it,
which gives most of the gain back. A faster phase-gate output or fewer stages
between the latches and the phase gates are the next things to try. Both cost
power, and 0.30 mW is left at 1.2 GHz.

Three sizings were run in full at 1.2 GHz (10 samples at typical, schematic):

.. list-table::
   :header-rows: 1

   * - Sizing
     - Nominal gap (ps)
     - Gap at 3 sigma (ps)
     - Shortest high time at 3 sigma (%)
     - Longest high time at 3 sigma (%)
     - Power (mW)
   * - Before
     - 9.2
     - -2.22
     - 22.13
     - 25.47
     - 4.00
   * - Longer nMOS and pMOS throughout
     - -3.5
     - -14.23
     - 23.91
     - 26.85
     - 4.40
   * - Longer pMOS in the latch, phase gate and driver a2/b2, wider XPB
     - 12.1
     - 0.68
     - 21.99
     - 25.31
     - 4.25
   * - As above with the latch pMOS at 0.13 um (present)
     - 11.4
     - -0.50
     - 21.90
     - 25.54
     - 4.20

The third row includes the driver's a2 and b2 re-centring, and at 0.9 GHz it
gave 0.92 ps, 22.42 % and 24.84 %.

Longer nMOS gave no margin
--------------------------

The first sizing against mismatch also lengthened the nMOS that rank high
(latch output, phase gate output, buffers, driver first and second stages) to
0.2 um with 7 % more width, and the driver's first and second-stage pMOS to
0.18 um. The 10-sample run at 1.2 GHz showed the same gap sigmas as before
(3.19 to 4.66 ps), the nominal gap fell to -3.5 ps and the power rose to
4.40 mW. One-device runs on that sizing showed that each millivolt of
threshold moved the gap 20 to 40 % more than before, because the larger gates
slowed the edges that drive them, which cancelled the smaller threshold sigma.
The nMOS and the driver's first-stage pMOS went back to 0.13 um.

Long latch pMOS at slow_cold
----------------------------

With the latch output pMOS at 4.5/0.18 um, which matches the drive of 3/0.13 um
at typical, the gap at slow_cold and 1.2 GHz fell from 15.5 ps to -1.5 ps and
the high time rose to 25.17 %, while typical kept 12.1 ps. Scratch runs at
slow_cold that undid one group of changes at a time put 18 ps of the shift on
the latch pMOS. They went back to 3/0.13 um, which lowers the nominal gap at
typical by 0.8 ps and gives their share of the variance back. A wider XPB
(4.3 um) to recover that 0.8 ps was also run, and it took the high time at
slow_cold with a 49.5 % clock to 21.89 %, so XPB stays at 4.2 um.

Open items
-----------

- The complement skew reaches 9.8 ps at slow_hot (5.8 ps at typical) against a
  goal of 3 ps. It was 4.5 ps before the phase-gate pMOS were lengthened.
- At slow_hot the macro's phases still come in order with a 2.7 GHz clock, and
  at 2.8 GHz the switch gates lose pulses (``make divider-speed``, recorded in
  ``records/divider_speed.txt``), short of the 2.8 GHz aim.
- At 1.2 GHz the gap and both high-time rows at 3 sigma are missed (see
  Timing under mismatch). The high time needs about 20 % less spread than the
  schematic has now.

Short high time at the hot high-resistance crossing
---------------------------------------------------

The lo testbench at the crossings (``make crossings``, records/crossings.txt,
with the extracted core) met every row except the high time at ss, 1.08 V and
85 C with the passives at wcs, where it read 21.97 % at 1.2 GHz with a gap of
24.8 ps. That corner puts the phase-gate rhigh at its highest resistance while
the transistors are at their slowest, which the four sign-off corners never
combine. A smaller resistor would shorten the gap at every corner and take
the 0.9 GHz gap at 3 sigma (0.20 ps) below zero, so no fix is in place. The
case is kept as the row lo_duty_high_hot_wcs (slow_cold run at 85 C) and is
listed as pending.

