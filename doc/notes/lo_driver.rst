LO driver
=========

Each LO phase has its own driver, made of two equal tapered segments that join
at OUT. Segment A is a chain of four inverters and is always on. Segment B
starts with a NAND2 on HIGH_RANGE, and its output pair has separate gate
drives. Its pMOS gate comes from a NAND2 with HIGH_RANGE and its nMOS gate from
a NOR2 with the complement. With HIGH_RANGE low the inner nodes of segment B
are static and its output pair is off. It then adds about 18 fF of junction
to OUT and draws leakage only (below 10 nA at every corner).

With the first-cut input stage, IN presented 7.1 fF in the high range and
5.4 fF in the low range (charge per edge over the supply, typical). The first
stage has since been widened, so IN is now heavier. The block figures below
come from a test deck run on the schematic during design, which is not kept in
the project. It drove IN from a 1 um / 3 um inverter in place of the divider's
phase gate and loaded OUT with 0.25 pF. The macro's own figures, from the
committed benches, are in the README.

Slow edges at fanout 2.5
------------------------

The first sizing had an output pair of 8 um nMOS and 16 um pMOS per segment.
With 0.25 pF its edges were 70 ps at typical and 105 ps at slow_hot in the high
range, against limits of 60 ps and 90 ps. At 1.08 V in the ss corner that pair
cannot slew the load in time. We raised it to 10 um and 24 um per segment. Its
measured input charge is 47 fF per segment, which is a fanout of 2.6 against
0.25 pF (1.9 if 2.1 fF/um of gate is assumed). The high range now gives 55 ps
at typical and 84 ps at slow_hot.

Rise minus fall above the window
--------------------------------

With a2 at 1.2 um / 3.4 um the fall delay from IN to OUT exceeded the rise
delay by 13 to 17 ps at typical and slow_hot. OUT then stayed high for up to
25.9 % of the period with IN at 23.6 %. Stage delays showed a2 falling 10 ps
slower than it rose. We widened the a2 nMOS to bring the a2 ratio near 2.

Rise minus fall drifting with the corner
----------------------------------------

With a2 at 1.6 um / 3.2 um and a 22 um output pMOS, rise minus fall was 0 ps at
typical in the high range but reached 13 ps (high range) and 18 ps (low range)
at slow_hot. OUT was then high for 22.0 % of the period with IN at 23.65 %. The
longest stages of the rise path (a2 and the output pair) pull up through pMOS,
which loses more drive than nMOS at ss and 1.08 V. We moved to a2 at
1.55 um / 3.3 um and a 24 um output pMOS. Rise minus fall now stays between
-4 ps and +9 ps over the four corners and both ranges. It moves by about 3 ps
at slow_hot for every 50 nm of a2 nMOS, so the a2 pair must not be resized on
its own.

Low-range edges at the slow corners
-----------------------------------

In the low range one segment drives the 0.25 pF alone. Its edges are 130 ps at
slow_cold and 139 ps at slow_hot, against the 120 ps limit, while typical gives
91 ps and fast_cold 63 ps. A trial with 14 um / 32 um per segment gave 112 ps
at slow_hot, but because the segments are equal it raised the driver's own
power at typical and 1.2 GHz to about 0.7 mW. Four such drivers, with the
budgets of the other blocks, exceed the specification's 4.5 mW. This is not
fixed. With the switch core's own gate line in place of 0.25 pF (100 um of
sg13_lv nMOS gate with source and drain at 0.24 V, plus 20 fF of wire) the
low-range edges are 83 ps at slow_cold and 90 ps at slow_hot.

Own power above budget
----------------------

At typical and 1.2 GHz in the high range the driver draws 0.98 mW with
0.25 pF. Of that, 0.43 mW is the CV²f of the load and 0.55 mW is the driver's
own, against about 0.3 mW budgeted. In the low range at 0.9 GHz its own share
is 0.22 mW against about 0.15 mW. Split supplies showed about 0.18 mW in the
segment A predrivers, 0.21 mW in the segment B predrivers and 0.13 mW of output
junction and crossover current. Most of it is gate charge that the edge limits
set, and it was not reduced further.

The 0.25 pF load overstates the gate line. The switch core's 100 um of gate
takes 138 fC per rising edge at typical (115 fF effective, against 0.21 pF
assumed). With that gate line and 20 fF of wire one driver draws 0.79 mW in
total at 1.2 GHz and 0.39 mW at 0.9 GHz.

Rise minus fall against the divider
-----------------------------------

In the macro's lo testbench (schematic) the driver's rise-minus-fall delay was 24 to 26 ps at the slow
corners and under 1 ps at fast_cold, far above the 9 ps seen on the driver's
own testbench. The NOR2 output stage of the first divider (p/n 1.76) gave a
slow rising edge at ss and 1.08 V, and the first stage switched late on it. The
divider now has AND phase gates whose phases overlap by 8 to 11 ps at the slow
corners, which offsets the driver's delay difference. The two blocks are
balanced as a pair, so a resize of either must be checked with the macro's lo
testbench.

First stage mismatch
--------------------

With a 0.6/1.2 um first stage, mismatch in the driver alone moved the gap by up
to 4 ps in the 10-sample typical run of the macro's lo testbench at 1.2 GHz
(schematic). The first stage is now
0.9/1.8 um, and the enable NAND of segment B is 1.8 um throughout to keep its
input equal. The IN capacitance given above was measured with the old first
stage and is now higher.

Share of the mismatch skew
--------------------------

One-device runs of the macro's lo testbench (schematic, typical, 1.2 GHz,
high range, described in the lo_divider design notes, Timing under mismatch)
put about a quarter of the gap variance in the four drivers before the change.
The largest terms per driver were the b2 pMOS (4 % of the total, through its
length), the first-stage nMOS MA1N (4 %, threshold), the b2 nMOS (3 %), the
segment B first-stage pMOS (2 %) and the a1 pMOS, a2 nMOS and a2 pMOS (2 %
each). The output pair and the a3 stage carry less than 1 % each. In the low
range only segment A switches, so the segment B terms drop out.

The a2 and b2 pMOS are now 5 um at 0.18 um, which gives the drive of 3.3 um
at 0.13 um and carries 40 % less of the length mismatch in one-device runs.
Lengthening the first stage and the a2 and b2 nMOS as well gave no gain in the
10-sample run (lo_divider design notes, Longer nMOS gave no margin), so they
stay at 0.13 um.

The longer phase-gate pMOS moved the nominal gap, and the two ranges needed
different corrections. The a2 nMOS is now 1.65 um, which adds about 2.9 ps of
gap in the low range (one segment) and 1.5 ps in the high range, and the b2
nMOS is 1.47 um, which takes 1.7 ps back in the high range only. The nominal
gap at typical is then 11.4 ps at 1.2 GHz and 14.3 ps at 0.9 GHz
(``signoff sim signoff/helder_mixer.toml lo`` on the schematic). Segment A
and segment B thus no longer have equal a2 and b2 stages. The rise-minus-fall
figures of the sections above were taken with equal segments and were not
rerun on the block test deck.

Power went from 4.00 to 4.20 mW at 1.2 GHz and from 2.22 to 2.34 mW at
0.9 GHz (typical, whole macro, the nominal runs beside the 10-sample runs in
the lo_divider design notes). By their share of the added gate area, the a2
and b2 pMOS take about 0.09 mW of it at 1.2 GHz.

Output stage for the narrower switches
--------------------------------------

With the switches narrowed by a third, each gate line carries 66 um of switch
gate and about 60 fF of extracted wiring. The output pairs are now 6.8 um and
16 um per segment, the a3 stage 2.3/6.4 um and the split-gate stages of
segment B two thirds of their former widths, so the fanout onto the output
pair stays near 2.5. Together with the switch cut this took power_high from
4.39 to 3.76 mW with the wire estimates in place (lo bench at typical, LO path
on the schematic, drawn core extracted; 3.76 mW is the figure of the
clean-clone sign-off run at a5965a0).

The smaller output stage moved the phases towards overlap at the slow corners
(gap -20 ps at slow_cold and -16 ps at slow_hot against 5 ps at typical, in
scratch runs of the lo bench that are not kept), so
the pair was rebalanced as described in the lo_divider notes (Floorplan, wire
estimates and timing at 3 sigma). The a2 nMOS is now 1.67 um and the b2 nMOS
1.76 um. The worst 10 to 90 % edges at the switch gates are 56/52 ps at
typical and 78 ps at slow_hot in the high range (records/gate_edges.txt).

Drawn driver
------------

``layout/lo_driver.py`` draws one driver, 24.0 x 19.9 um (476 um^2), which
the floorplan places four times in a row under the core's gate channel. The
two segments are rows mirrored about a shared VSS rail, segment B below and
segment A above. Each stage is a column with its pMOS over its nMOS, and the
stages of a segment are chained side by side. IN enters at the lower edge in
Metal4 over both input gates, and OUT leaves at the upper edge on a 1 um
Metal4 riser shared by both output pairs. HIGH_RANGE runs edge to edge in
Metal5 over the VSS rail, so a row of four drivers shares it.

=====================================  ==============  ==============
Net                                    Extracted (fF)  Estimate (fF)
=====================================  ==============  ==============
OUT                                    8.45            4
b2                                     4.65            1.5
gate_p                                 3.84            2
a3                                     3.63            2
gate_n                                 3.15            2
b1                                     2.45            1
a2                                     2.44            1.5
IN                                     2.18            none
a1                                     1.61            1
=====================================  ==============  ==============

The estimates came to 15 fF a driver and the extraction gives 32 fF on these
nets, plus 5.6 fF on the stack nodes.

Segment B late at the slow corners
----------------------------------

With the drawn wiring, segment B's gate_n no longer fell below half supply at
slow_hot. Its 0.75 um pull-down had been sized as segment A's
share for the same output gate, which left nothing for 3 fF of wire, so the
segment B nMOS stayed partly on while the pMOS turned on, and the high time
fell to 14 to 20 % at the slow corners. The stacks of segment B lose more at
1.08 V than the single devices of segment A, so segment B lagged segment A
at the slow corners while the two were in step at typical. The gate_n
pull-down is now 1.5 um, the enable stack of b1 3 um, the gate_p stack 4.8 um
with a 7 um pull-up, and the gate_n pull-up stack 7 um. The trims are the
a2 nMOS at 3.8 um for the low range and the b2 nMOS at 3.1 um for segment B,
and the a3 nMOS went to 3 um so that a3 falls in step at the slow corners.
