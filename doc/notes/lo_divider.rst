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

The table below predates the floorplan, the narrower switches and the wire
estimates, and its sizing is not the present one. The present figures are in
the section Floorplan, wire estimates and timing at 3 sigma and in the
datasheet. Figures come from the macro's lo testbench on the schematic (``signoff sim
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

Floorplan, wire estimates and timing at 3 sigma
-----------------------------------------------

The LO path sits under the switch core's lower edge, at the mouth of the
channel that brings the four gate lines out at the core's centre line (switch
core notes, Gate channel). The four drivers stand in a row beside the channel
mouth with the divider below them. The top level carries 5 fF on each PH line
and each G line (about 25 um each) and 12 ohm for the core's gate-line
resistance, which the capacitance-only extraction leaves out (11.4 to 13.0 ohm
to the average switch). Both LO blocks now carry their own wire estimates, a
few fF a net and 4 fF on the driver output, which add about 0.2 mW at 1.2 GHz.

The core's switches were narrowed by a third (bottom-plate 26 um, readout
20 um), which cuts each gate line from 100 um to 66 um of gate. The driver's
output pairs and its a3 and split-gate stages were cut to two thirds to match.
That pays for the wire estimates, and power_high fell from 4.37 to 3.76 mW.
The lighter gate lines, RG at 12 ohm and the smaller output stage moved the gap
at the slow corners by 20 to 30 ps against typical, so the pair was balanced
again with three knobs. The latch output pMOS moves the slow corners four to
six times as much as typical, and the a2 and b2 nMOS of the driver move the
low and the high range apart. The final sizing has the latch output pMOS at
3.8 um, a2 at 1.67 um and b2 at 1.76 um.

We then made three attempts at the two high-time rows at 3 sigma, all on the
schematic LO path with the drawn core extracted as its load (``signoff sim
signoff/helder_mixer.toml lo``, 10 fixed-seed samples at typical, 1.2 GHz).
Runs with the kit's mismatch switched off in one block at a time (mm_ok=0 on
its devices) first split the variance of the high time as follows: clock
inverters and output buffers about 37 %, latches 26 %, phase gates 15 % and
the four drivers 22 %. The split, attempt 1 and attempt 2 ran on an interim
load, the extracted core of the earlier layout with its switches narrowed in
the netlist and 20 fF added to each gate line for the channel, before the
channel was drawn. The other rows ran on the drawn core as extracted now. The
decks of these runs are scratch copies and are not kept. The final sizing is
the one committed at a5965a0, and its row gives the figures of the lo bench in
the clean-clone sign-off run at that commit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gap, 3 sigma (ps)
     - Shortest, 3 sigma (%)
     - Longest, 3 sigma (%)
     - Power (mW)
     - Result
   * - Narrower switches and wire estimates, LO path unchanged
     - -1.98
     - 21.87
     - 25.81
     - 4.39
     - starting point
   * - 1. Divider up-sized: clock inverters 2x, buffers 1.5x, pass gates 1.33x, latch outputs 1.5x
     - 1.05
     - 21.72
     - 25.36
     - 4.65
     - spread 12 % lower for 0.17 mW
   * - 1b. Whole divider and phase gates 1.5x, on the rebalanced driver
     - 8.37
     - 21.19
     - 24.48
     - 3.96
     - spread 10 % lower for 0.20 mW, gap 53 ps at slow_cold
   * - 2. Phases gated by the clock (PH0 = CK and I), latches retimed
     - 13.96
     - 20.83
     - 23.35
     - 4.43
     - spread of the high times 35 % lower, pulses lost at the slow corners
   * - 3. Output buffers removed, phase gates driven by the latches
     - -2.55
     - 22.87
     - 25.60
     - 4.31
     - spread 30 % lower, gap 33 to 48 ps at the slow corners
   * - Final: old topology rebalanced, driver outputs at two thirds
     - 3.28
     - 21.56
     - 25.24
     - 3.76
     - gap row and hot wcs crossing met

- Attempt 1 shows that larger gates in the divider buy little, as the earlier
  sizings did. Taken to the whole divider and phase gates at 1.5 times (1b),
  it cut the spread of the two high times at 3 sigma by 10 % for 0.20 mW. At
  that size the gap at slow_cold and slow_hot grew to 53 and 45 ps (typical
  17 ps), and two further runs that narrowed the latch output pMOS brought it
  only to 41 and 33 ps, so 1b was not carried further.
- Attempt 2 takes both edges of every phase from the clock, so the latches
  carry no timing. The high times of the four phases spread 35 % less, but
  every edge then goes through the phase gate's slow NAND stack and rhigh with
  nothing to offset them. The gap read 24 ps at typical, 14 ps at fast_cold,
  52 to 58 ps at the slow corners at 0.9 GHz, and the phases vanished at the
  slow corners at 1.2 GHz. The latches also left only 40 ps of the 208 ps
  window at slow_hot (clock to output 180 ps). Wider NAND stacks and a
  smaller rhigh moved typical by 60 ps without closing the slow corners.
- Attempt 3 removes the four output buffers, one stage from every edge. The
  spread of the shortest and longest high times fell from 0.38 and 0.47 % to
  0.24 and 0.35 % (sample sigmas) and the power by 0.08 mW. Each phase then
  starts on a latch's pMOS edge and ends on its nMOS edge, so the gap follows
  the ratio of the two over the corners. The divider first lost its state
  sequence at the slow corners, and with 1.5 times the pass gates it toggled
  but read gaps of 49 and 33 ps at slow_cold and slow_hot against 1.4 ps at
  typical. A wider latch pMOS or a smaller rhigh pulls the slow corners down
  five times faster than typical, and no setting of the three knobs held all
  four corners.

The final sizing keeps the buffers and meets the gap at 3 sigma and the hot
wcs crossing, with every other LO row met. The shortest and longest high times
at 3 sigma still span 3.68 % against the 3 % window. Attempts 1b and 3 show
that the spread falls by 10 to 30 % with more area or fewer stages, and the
power for it is there (3.76 mW against 4.5 mW), but each such change moved the
slow corners by 30 ps or more against typical and needs the pair rebalanced.

Divider speed
-------------

``make divider-speed`` runs the lo bench at slow_hot from 1.2 to 1.45 GHz and
states the highest f_LO up to which every run keeps a positive gap with the
phases in order. With the final sizing it gives 1.20 GHz (gap 14.0 ps), and at
1.25 GHz the divider loses its state sequence. Scratch runs at 1.22 and
1.24 GHz kept gaps of 14.5 and 14.0 ps. Before the wire estimates the divider
kept its sequence with a 2.7 GHz clock. Runs that removed the estimates on CK,
CKB, S and SB brought 1.3 GHz back, so the clock lines and the storage nodes
carry the loss. Pass gates of 1.2/4 um or clock inverters of 2.5/5 um reached
1.25 GHz but not 1.3 GHz, and they moved the gap at the slow corners by 10 to
25 ps against typical, so neither was kept.

A 10-sample mismatch run at slow_hot and 1.2 GHz (not a row of the
specification, which asks for the mismatch rows at typical) gave gaps of
-23.3 to 10.5 ps and shortest high times of 18.5 to 21.4 %, although the
nominal run at that corner reads 14.0 ps. The same run on the LO path of
commit 59c87ed, before this rework, gave -13.3 to 14.8 ps, so the spread at
slow_hot is not new. Its cause, the divider running close to its speed limit
or the kit's mismatch libraries at that corner, was not isolated.

Phase slip patch after the wire estimates
-----------------------------------------

The planted phase_slip patch carried the ``.ends lo_divider`` line after the
phase gates as its context. The wire estimates now stand between the two, so
the patch no longer applied. Its hunk was written again from the present file
with the same slip (PH0 and PH180 on Q for QB), and the clean-clone run caught
it on lo_gap_high (-234 ps at slow_cold).

Open items
-----------

- The complement skew reaches 9.8 ps at slow_hot (5.8 ps at typical) against a
  goal of 3 ps. It was 4.5 ps before the phase-gate pMOS were lengthened.
- ``make divider-speed`` states the highest f_LO at which the gaps stay
  positive at slow_hot (records/divider_speed.txt).
- At 1.2 GHz both high-time rows at 3 sigma are missed (Floorplan, wire
  estimates and timing at 3 sigma).

Short high time at the hot high-resistance crossing
---------------------------------------------------

The lo testbench at the crossings (``make crossings``, records/crossings.txt,
with the extracted core) met every row except the high time at ss, 1.08 V and
85 C with the passives at wcs, where it read 21.97 % at 1.2 GHz with a gap of
24.8 ps. That corner puts the phase-gate rhigh at its highest resistance while
the transistors are at their slowest, which the four sign-off corners never
combine. A smaller resistor would shorten the gap at every corner and take
the 0.9 GHz gap at 3 sigma (0.20 ps) below zero, so no fix is in place. The
case is kept as the row lo_duty_high_hot_wcs (slow_cold run at 85 C). With
the floorplan's loads and the rebalanced pair it reads 22.23 % (gap 21.9 ps)
in the clean-clone sign-off run at a5965a0, and the row is met.


Drawn divider
-------------

``layout/lo_divider.py`` draws the divider as one row, 58.4 x 12.2 um
(711 um^2), from the kit's PCells. Each inverter-like pair is a pMOS over an
nMOS with one poly gate. The two latches are one cell placed twice, and the
four buffers, the four phase gates and the two clock inverters are one cell
each, placed in the same orientation. The clock inputs enter at the lower edge
and PH0 to PH270 leave at the upper edge. The lines between the cells run in
Metal4 and Metal5, no net beside its complement. Each line of a group (CK and
CKB, the latch outputs, the buffer outputs) is lengthened where it extracts
light, so that the four nets of a group agree within 0.03 fF. The latch
storage nodes are labelled in the top cell as ``xlatch_i.s`` and so on. The
extracted netlist is flat, so the testbenches set the divider's state on the
latch outputs IL and QL, which keep their names in both netlists.

The extracted wiring is one and a half to three times the estimates that the
schematic carried before it was drawn:

=====================================  ==============  ==============
Net (each of the group)                Extracted (fF)  Estimate (fF)
=====================================  ==============  ==============
I, IB, Q, QB                           6.21 to 6.23    4
IL, ILB, QL, QLB                       5.99 to 6.00    3
CK, CKB                                5.80            5
latch S, SB                            2.69 to 2.71    1
phase-gate YB                          2.22 to 2.25    1
PH0 to PH270 inside the block          1.73 to 1.77    none
phase-gate PULLUP                      1.22 to 1.26    0.5
=====================================  ==============  ==============

Sizing for the drawn wiring
---------------------------

With the LO path drawn at the sizes of its wire estimates, the divider lost
its state sequence at slow_cold and slow_hot at 1.2 GHz, and the drivers cut
the high time to 19.5 to 20 % there (lo_path bench, first drawings). Compact
redrawings took the latch nodes from 4 to 2.2 fF but not to the estimates,
since the kit's transistor cells put full-width Metal1 on every source and
drain. The LO path was therefore sized again against its extraction. We ran
the lo_path bench at the four corners in both ranges, with device widths
edited in the extracted netlists of the compact drawings, and drew the result
again to confirm it (the run at the final sizes is the sign-off run of
``signoff/lo_path.toml``).

- Latches and clock inverters were widened by half (pass gates 1.35/4.5 um,
  output drivers 2.25/5.7 um, clock inverters 2.25/4.5 um). The divider then
  keeps its sequence at slow_hot up to 1.35 GHz (``make divider-speed``).
- The phase gate's NAND nMOS went to 3.3 um, its output pMOS to 3.4 um and the
  rhigh to 0.7 um long (about 300 ohm). A faster PH rise left the high time
  less dependent on the corner.
- The buffer pMOS (4.1 um) proved the strongest lever of the high time at the
  slow corners against typical: 0.9 um more raised it by 1.4 % at typical and
  4.6 % at slow_cold. It is set so that the slow corners sit within about
  half a percent of typical.
- In lo_driver, segment B's split-gate drive was resized so that it switches
  with segment A at the slow corners (lo_driver notes).

Every knob that shortens the high time scales with the transistor delay, so it
shortens the slow corners 1.5 to 2.5 times as much as typical. Only the pairs
of a slow-corner lever (buffer pMOS, NAND stack) with a trim (segment B's
b2 nMOS, the phase-gate pMOS) moved the corners against each other.

Lost sequence with the drawn latches
------------------------------------

The first drawing put 3.9 to 4.0 fF on each latch storage node and 5.4 to
6.2 fF on each latch output, against 1 and 3 fF of estimate. At slow_hot the
path from a clock edge through the pass gate, S and the output driver to IL
then took 170 to 230 ps against the 208 ps half period of a 2.4 GHz clock,
and the divider skipped edges. Schematic runs with lumped loads showed the
cliff at 3 fF on S. The latch and the clock inverters were widened by half,
which brought that path to about 146 ps.

Phases ordered by the drawing
-----------------------------

At slow_cold the four phases came out ordered, 20.9, 21.9, 22.4 and 22.9 % for
PH0 to PH270, although they were a quarter percent apart at typical. The
phase gates' outputs already differed by 8 ps there, because the QB buffer
stood apart from the others and the four buffer outputs differed by 0.5 fF.
The slow, resistor-limited PH rise turned those small differences into
timing, and the drivers doubled them. The QB buffer now stands with the
others, the lines are matched in length, and the PH rise is faster, which
left about 0.6 % between the phases at the slow corners.

State set on a node the extracted divider lacks
-----------------------------------------------

The decks set the divider's state with ``.ic`` on the latch storage nodes.
In the macro's configuration the extracted divider is flat, and
``xdut.xdivider.xlatch_i.s`` no longer exists, so every run failed with
"IC on non-existent node". The decks now set the latch outputs IL and QL,
which are nets of lo_divider itself in both netlists. The symmetric
netlist's operating point has every phase low, so a transistor deck sets the
divider's state (``.ic`` on IL and QL, as every bench here does) or ramps the
supply with the clock running.

Schematic against extraction
----------------------------

The LO rows and the power from the LO path on its schematic with the wire
estimates (clean-clone sign-off run at a5965a0) and from the drawn, resized
LO path with every block extracted (sign-off run at 6f7435f):

=================================  ======================  ======================
Row                                Schematic, a5965a0      Extracted, 6f7435f
=================================  ======================  ======================
lo_duty_high, four corners (%)     23.17 to 23.95          22.36 to 23.99
lo_gap_high, smallest (ps)         7.7 (slow_cold)         8.0 (fast_cold)
lo_duty_low, four corners (%)      22.39 to 23.99          22.70 to 24.09
lo_gap_low, smallest (ps)          10.3 (fast_cold)        9.3 (fast_cold)
lo_duty_high_mismatch (%)          22.03 to 24.59          22.17 to 24.52
lo_gap_high_mismatch (ps)          6.2 to 12.9             6.3 to 13.0
lo_duty_low_mismatch (%)           22.49 to 24.44          22.65 to 24.84
lo_gap_low_mismatch (ps)           7.1 to 13.3             7.0 to 12.1
power_high (mW)                    3.76                    4.37
power_low (mW)                     2.20                    2.48
=================================  ======================  ======================

The extracted figures are simulated with the kit's pre-layout gate estimate
turned on (pre_layout=1) in the merged devices, which the kit's extraction
turns off. With pre_layout=0 the LO gaps are smaller and the supply power is
lower. At 1.2 GHz in the high range, two phases overlapped in some mismatch
samples at typical.

The ten largest extracted net capacitances of the LO path, each against the
estimate that its schematic carried, and the four drivers are alike:

=================================  ==============  ==============
Net, block                         Extracted (fF)  Estimate (fF)
=================================  ==============  ==============
OUT, lo_driver                     8.45            4
I, IB, Q, QB, lo_divider           6.21 to 6.23    4
IL, ILB, QL, QLB, lo_divider       5.99 to 6.00    3
CK, CKB, lo_divider                5.80            5
b2, lo_driver                      4.65            1.5
gate_p, lo_driver                  3.84            2
a3, lo_driver                      3.63            2
gate_n, lo_driver                  3.15            2
S, SB, lo_divider latches          2.69 to 2.71    1
b1, lo_driver                      2.45            1
=================================  ==============  ==============

The estimates summed to 48 fF in the divider and 15 fF a driver. The
extraction gives 95 fF and 38 fF, and with the devices widened for that
wiring the LO path draws 0.61 mW more at 1.2 GHz.

Timing at 3 sigma on the drawn LO path
--------------------------------------

With every block extracted, the sign-off run at 6f7435f meets every LO row of
the specification at every corner, the mismatch rows included (10 samples at
1.2 GHz: 22.17 to 24.52 %, gaps 6.3 to 13.0 ps). Four rows of the project's
own miss by 0.1 to 0.5 %:

=================================  ==============  =============
Row                                Figure          Limit
=================================  ==============  =============
lo_duty_min_high_3sigma            21.88 %         at least 22 %
lo_duty_max_low_3sigma             25.08 %         at most 25 %
lo_duty_high_clock (slow_hot)      21.65 %         22 to 25 %
lo_duty_high_hot_wcs               21.54 %         22 to 25 %
=================================  ==============  =============

The 1.2 GHz window holds typical at 23.35 %, slow_hot at 22.36 % and fast_cold
at 23.99 %, and the phases differ by about 0.6 % among themselves at the slow
corners. A lower typical high time frees the 3-sigma maximum but takes the
slow corners under 22 % at the clock-duty ends, and a higher one does the
opposite. We recorded three attempts on the spread under mismatch, each on the
lo_path bench with 10 samples at typical and 1.2 GHz, with the widths edited in
the extracted netlists:

1. The driver's first stage a1 widened by half (1.65/2.7 um). The spread of the
   longest high time stayed at 1.35 %.
2. The driver's first two stages of both segments widened by half. The
   standard deviation of the high time furthest from 23.5 % went from 1.03 to
   0.98 %.
3. The phase gates widened by half. The longest high time's range fell from
   1.44 to 1.19 % but its mean rose by 1 %, which the slow corners cannot give
   back within the power limit.

The samples show both kinds of error: one phase alone long or short (its
phase gate or driver), and a complementary pair moving apart (the I and IB
buffers, with complement skews of up to 11 ps). Cutting the spread by a third
needs about twice the area in the buffers, the latch outputs, the phase gates
and the drivers' first stages. Those nets toggle at f_LO or 2 f_LO and add up
to about 450 fF of gate and junction by hand estimate, so doubling them costs about 0.8 mW
against the 0.14 mW that power_high (4.37 mW) leaves. Last, the a2 nMOS went
from 3.6 to 3.8 um, which moved the low range 0.15 % lower and brought its
mismatch samples under 25 %.

The 10 mismatch samples also moved between extractions of nearly the same
circuit. With the a2 nMOS at 3.6 um (sign-off run at 13524d4) the 1.2 GHz
samples gave 21.94 to 25.11 % and missed lo_duty_high_mismatch,
and with 3.8 um they give 22.17 to 24.52 %, a larger move than the 0.15 %
that the trim gives the mean. The likely cause is that the sample draws
follow the device order of each extracted netlist, which was not confirmed.
The specification's mismatch rows are met, with little margin at 1.2 GHz.

