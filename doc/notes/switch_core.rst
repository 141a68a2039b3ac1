Switch core and baseband bias
=============================

The switch core is a differential 4-path bottom-plate N-path mixer. Each side of the
transformer secondary feeds four path capacitors, and the bottom plates of phase k are joined
by one shared nMOS switch while G k is high, so each pair samples the differential RF voltage.
During the opposite phase a bottom plate sits at about twice its own path-capacitor voltage,
and the readout switches carry that stacked voltage onto the grounded readout capacitors.
The baseband bias sets the common mode of every node in the core through the terminations,
which also set the in-band input resistance for the match.

Switch core
-----------

The readout map is:

=========  =====================  ============
Gate high  Readout switches       Into
=========  =====================  ============
G0         AP180, AN180           BBIP, BBIN
G90        AP270, AN270           BBQP, BBQN
G180       AP0, AN0               BBIN, BBIP
G270       AP90, AN90             BBQN, BBQP
=========  =====================  ============

=================  =====================================  =========================================
Device             Size                                   Reason
=================  =====================================  =========================================
CP, CN (8)         cap_cmim 73 x 73 um, 8.0 pF            about twice CR, for the stacking ratio
Sbp (4)            sg13_lv_nmos 26 um / 0.13 um, ng 13    Ron small against the 200 ohm source
Readout (8)        sg13_lv_nmos 20 um / 0.13 um, ng 10    Ron small against R_T
CR (4)             cap_cmim 48.3 x 48.3 um, 3.5 pF        droop between refreshes
Bleed (8)          rhigh 0.5 x 68 um, about 200 kohm      defines the bottom plates at DC
=================  =====================================  =========================================

The switches were cut from 40 um (bottom plate) and 30 um (readout) to save LO power, and the
gain margin that the tuning bank returned pays for the cut. Schematic runs that are not kept in
the project put its cost at slow_hot and 1.2 GHz at 0.38 dB of gain, with the stacking ratio
going from 1.82 to 1.74, and s11 at slow_cold and 1.2 GHz went from -7.43 to -6.71 dB on the
schematic. The extracted core read -8.60 dB there before the cut, and the macro's rows have not
been run again on the extracted core since.

The core's own row, from ``signoff run signoff/switch_core.toml -j 1`` at commit 464efb4
(extracted core, core bench at 1.2 GHz, SIGNOFF PASS), with the clean-clone run at c1651a0
before the cut:

====================  ===========  =========  ========  =========
stacking_ratio_core   typical      slow_cold  slow_hot  fast_cold
====================  ===========  =========  ========  =========
Before the cut        1.932                   1.827
26 um and 20 um       1.902        1.883      1.760     1.921
====================  ===========  =========  ========  =========

The limit is 1.6. With the readout slip planted the same run read 1.08 (slow_hot) to 1.28
(fast_cold).

The RF-node tuning bank is listed under Tuning bank below. Every nMOS bulk is VSS, and the gates are driven to VDD by the LO drivers. The bottom-plate
nodes are named AP0 to AN270 inside the subcircuit so that benches can probe the path-capacitor
voltage (for example ``v(xcore.ap0)``).

Each RF node carries a 4-bit binary-weighted tuning bank to VSS, which tunes the
transformer's magnetising reactance with the band. The path capacitors in series with the
bottom-plate parasitics add a fixed part (see RF-node capacitance below).

Layout
------

The core is drawn by ``layout/switch_core.py``, which places the kit's PCells one at a time and
joins them with plain shapes. ``make layout`` writes ``build/gds/switch_core.gds`` and the picture
``doc/switch_core_layout.png``. The core measures 459.0 x 205.4 um (94283 um^2).

.. image:: ../switch_core_layout.png

The picture is drawn from the GDS by the same ``make layout`` run.

The eight path capacitors stand in two rows of four, the RFP row above and the RFN row below, with
the phases in the order 0, 180, 90, 270 from left to right. The switches sit in a strip between
the rows (57 um between the Metal5 plates). Each column holds one phase: its bottom-plate switch
on the strip centre, one readout switch above and one below, and one bleed under each path
capacitor. The readout capacitors and the tuning bank of the I half stand at the left end and
those of the Q half at the right end. The two halves stand 28 um apart, and the gap between
their inner capacitors is the gate channel.

Matching comes from the symmetry of the drawing and from shared lines:

- The lower half of every column is the upper half mirrored about the strip centre, so AP and AN
  see the same plate tab, readout switch, bleed and taps.
- The Q half is the I half mirrored about the core's centre line, with 0 to 270, 180 to 90,
  BBIP to BBQN and BBIN to BBQP.
- Every bottom plate reaches its switches through the same Metal5 tab and via stacks, and every
  readout switch reaches its baseband line through the same Metal2 stub. Each half has two
  Metal4 baseband lines above and two below the switches, all 165 um long. The stubs to the
  inner line are one track (2 um) longer than those to the outer one.
- Each half carries the gate lines of its own two phases (G0 and G180 in the I half, G90 and
  G270 in the Q half) on Metal3, 1.2 um wide, above and below the switches. Each carries one
  bottom-plate switch and two readout switches. The gate lines are described under Gate
  channel below.
- Every switch has its own ptap1 ring. The rings of a column are joined in Metal1 to a
  substrate bar under each capacitor row, and the bars run the full width and reach the bottom
  plates of the readout capacitors, so there is one VSS.

Every port is labelled in the top cell, and so are the bottom-plate nodes AP0 to AN270 (on the
plate tabs in Metal5) and the bank's plate and pull-up nodes (KP0I to KN3Q, TUNEB0 to
TUNEB3), so benches can probe them in a layout fault. RFP, RFN, the baseband ports, TUNE0 to
TUNE3, VDD and VSS are where they were before the channel was opened, and G0 to G270 are
labelled on TopMetal2 at the channel mouth.

Gate channel
~~~~~~~~~~~~

The four gate lines leave the core together on its centre line, through the channel between the
I and Q capacitor columns, to the lower edge. The LO path (one divider and four drivers) is to be
placed beside the core at the mouth of the channel. The rows are mirror images, so either edge
gives the same wiring, and the upper edge stays free for the RF feed.

- At the inner end of each half, a Metal2 riser (1 um wide) joins the upper and lower Metal3
  lines of a phase across the strip through 3 x 3 Via2 arrays, and drops to a via stack below the
  strip (16.5 um under its centre).
- From the stack, the line runs down the channel on TopMetal2, 2 um wide and 86.2 um long, to the
  mouth at the lower edge. The stack has 30 vias on each level from Via2 to Via4, 10 TopVia1 and
  4 TopVia2.
- The channel holds, from left to right: VSS, G0, G180, VSS, G90, G270, VSS, at 4.5 um pitch
  (2.5 um gaps). The outer VSS lines are the channel walls and the middle one is a shield on the
  centre line, all on TopMetal2 and tied to the substrate bar. Each gate line thus has the other
  line of its own half on one side (the opposite phase, whose edges never coincide with its own)
  and VSS on the other.
- The same three VSS lines are drawn in the upper channel, so the plates beside the channel see
  the same wiring in both rows.
- The RF top plates of the two halves are joined across the channel by a TopMetal1 bar 6 um
  wide, to keep the gate lines' overlap with RFN small.
- The inner line of each half serves the phase of the outer column (G0, G270), whose farthest tap
  is its bottom-plate switch. The shorter lines start further out beyond their last tap, so all
  four have the same length from the mouth (329.95 um of riser and strip line on top of the
  channel line).

The Q half is the mirror of the I half except for the Metal3 tracks, since the readout slip
fault must be able to draw all four lines through each half. Each Q line lies one track (2.5 um)
further from the strip centre than its I twin (G0 4.95 um, G270 7.45 um, G180 9.95 um, G90
12.45 um), so each Q riser is 2.5 um longer than that of its I twin.

Path from the mouth to the farthest gate tap of each line, and resistance from the mouth, from the
kit's typical sheet and via resistances in its Magic extraction rules
(``libs.tech/magic/ihp-sg13g2-extract.tech`` in the PDK):
TopMetal2 0.011 ohm/sq, Metal2 and Metal3 0.088 ohm/sq, 9 ohm a Via2 to Via4, 2.2 ohm a TopVia1
and 1.1 ohm a TopVia2. The resistance is taken along the nearer line to each switch's gate tap, so
a bottom-plate switch, which is reached from both lines, reads a little high. The tap's own
stack, Via1 and poly are left out.

=====  ==========================================  ============  ==============  ================
Line   Farthest tap, path from the mouth           Path (um)     To farthest     To the average
                                                                 tap (ohm)       of three (ohm)
=====  ==========================================  ============  ==============  ================
G0     SBP0 via the lower line                     248.3         14.9            11.5
G270   SBP270 via the lower line                   245.8         14.7            11.4
G180   XSROP0 via the upper line                   262.7         16.2            13.0
G90    XSROP270 via the upper line                 265.2         16.4            12.9
=====  ==========================================  ============  ==============  ================

The paths are made of the TopMetal2 line (86.2 um, 2 um), the Metal2 riser (16.5 um plus or minus
the track, 1 um) and the Metal3 line (150 to 150.5 um, 1.2 um). Of the resistance, 0.5 ohm is in
the TopMetal2 line, 1.4 ohm in its via stack and 1.0 ohm in each riser join, and the rest is in the
Metal3 lines. The top level's RG0 to RG270 stand for this resistance and should be about 12 ohm
(11.4 to 13.0 ohm).

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

These figures come from ``signoff extract signoff/switch_core.toml switch_core`` on the layout
as committed (Magic, capacitance only). They are the wiring parasitics in fF, without the devices.

==========================  =============  ==========================================
Net                         To VSS         Largest couplings
==========================  =============  ==========================================
RFP, RFN                    51.4 to 51.8   7.9 to 8.1 to each own bottom plate
AP0, AN0, AP270, AN270      51.4           4.6 to the twin plate, 4.4 to own BB node
AP90, AN90, AP180, AN180    52.0           4.6 to the twin plate, 4.3 to own BB node
BBIP, BBQN                  30.2 to 31.0   17.8 to the other BB node of the half
BBIN, BBQP                  30.8           17.8 to the other BB node of the half
G0, G90, G180, G270         36.1 to 36.8   9.9 to the other line of the half
==========================  =============  ==========================================

The total wiring load of a gate line is 56.6 (G180) to 63.1 fF (G0), and that of a baseband node
62 to 64 fF. Most of the spread between the gate lines is coupling to the TopMetal1 bus of the
tuning bank over the strip centre, 8.7 fF for G0 on the innermost track down to 1.5 fF for G90
on the outermost. Each gate line has 0.45 to 0.49 fF to RFN, where it passes under the bar
across the channel, and nothing to RFP. The VSS walls of the channel add about 10 fF from each RF
node to VSS. An AP plate and its AN twin differ by less than 0.1 fF.

The totals of the gate lines are the sums of the wiring capacitances on each net in
``build/extracted/switch_core_merged.spice`` (``make extracted``). At commit 59c87ed, before the
switches were narrowed and the channel was opened, the same extraction gave the first column:

=====  ========================  ===========================
Line   Ports at the outer ends   Channel on the centre line
=====  ========================  ===========================
G0     48.2 fF                   63.1 fF
G90    45.9 fF                   56.8 fF
G180   44.7 fF                   56.6 fF
G270   45.1 fF                   58.5 fF
=====  ========================  ===========================

The channel adds 86.2 um of TopMetal2 and a 21 to 29 um riser to each line, and the wider
Metal3 lines add 5 to 8 fF (see Gate lines too resistive from the centre below). In return the
four ports, which stood about 330 um apart at the outer ends, now lie within 18 um of each other.

Simulated netlist
~~~~~~~~~~~~~~~~~

Magic writes every finger of a switch as a device of its own, 132 devices for the twelve in the
schematic (200 before the switches were narrowed). The benches would then spend most of their
time in the core. On the core bench at typical (``make core``), with the earlier 40 um and 30 um
switches, one run took 260 s of CPU with that netlist and 34 s with the fingers
of each switch merged into one device (``make extracted``, which runs ``layout/merge_fingers.py``
on Magic's netlist and keeps every wiring capacitance). The merged device keeps the drawn
junction areas and, with no pre_layout flag, takes the kit's pre-layout estimate of gate overlap
and fringe (pre_layout=1) for its number of fingers, as in the
schematic. A conversion sideband at slow_hot and 1.2 GHz took 602 s of CPU with the unmerged
netlist, about three times the schematic's.

==========================  ================  ==============
Core bench, typical         Magic's fingers   Merged fingers
==========================  ================  ==============
ratio                       1.9371            1.9387
gain_db                     9.482             9.530
rf_db                       4.066             4.103
port_db                     -0.195            -0.168
CPU (s)                     260               34
==========================  ================  ==============

Magic's netlist comes from ``signoff extract layout/extract.toml``, a configuration that
names the layout and no extracted netlist, because the command reads the ``extracted`` key of
the configuration it is given and stops when that file does not exist yet. The merged netlist
reads 0.05 dB more gain. In a single 40 um switch the merged device has 44 fF
of gate capacitance with Magic's flag for extracted devices and 65 fF without it, against 59 fF
for twenty separate fingers, so the flag is left off and the kit's own overlap is kept. The
sign-off figures are those of the merged netlist (``extracted`` in the configurations).

Two rows were run on both netlists before the macro configuration took the layout:

===================================  =========  ===============  ==============
Row, corner                          Schematic  Magic's fingers  Merged fingers
===================================  =========  ===============  ==============
s11_600, slow_cold (dB)              -7.80      -8.01            -8.06
gain_high, slow_hot (dB)             8.41       8.54             8.59
stacking_ratio, slow_hot             1.837      1.830            1.832
===================================  =========  ===============  ==============

The schematic column is the last full sign-off run with the estimated parasitics. The two
extracted columns come from ``signoff sim signoff/helder_mixer.toml s11 --corner slow_cold
--at f_lo=0.6e9 --at high_range=0`` and the conversion bench at slow_hot, 1.2 GHz, high range.

Magic also reports eight small floating nets of 9.9 fF each, one under every bleed. They belong
to the rhigh bodies and are not connected to any device, so that capacitance is left out.

RF-node capacitance
~~~~~~~~~~~~~~~~~~~

In the extracted core a bottom plate sees 74 to 75 fF to AC ground: its capacitance to VSS, to the
baseband and gate lines, and twice its 6.5 fF to the twin plate, which moves in antiphase. Through
the path capacitors the four plates give 296 fF and the RF wiring adds 42 fF. An earlier version of
the core made up the rest of a fixed 1.07 pF per RF node with two cap_cmim of 15.54 um square.
These have been replaced by the tuning bank, because one fixed value leaves the passband off
centre at one end of the band (see Passband off centre below).

Tuning bank
~~~~~~~~~~~

Each RF node has a 4-bit binary-weighted bank to VSS, and every bit is split into two equal halves,
one at each end of the core. A half bit is a cap_cmim from the RF node (top plate) to its plate
node K, an nMOS switch from K to VSS driven by TUNE0 to TUNE3, and an rhigh pull-up from K to the
inverted control. The inverted control (TUNEB0 to TUNEB3) comes from one static inverter per bit,
supplied from VDD, which drives the four pull-ups of that bit at both ends. An off bit's plate is
held at VDD, so the switch's drain junction stays reverse biased under the RF swing.

=====  =================  =========================  ==================
Bit    MIM (half bit)     Switch (half bit)          Pull-up
=====  =================  =========================  ==================
0      7.07 x 7.07 um     sg13_lv_nmos 6 um, ng 3    rhigh 0.5 x 40 um
1      10 x 10 um         sg13_lv_nmos 12 um, ng 6   rhigh 0.5 x 40 um
2      14.14 x 14.14 um   sg13_lv_nmos 24 um, ng 12  rhigh 0.5 x 40 um
3      20 x 20 um         sg13_lv_nmos 48 um, ng 24  rhigh 0.5 x 40 um
=====  =================  =========================  ==================

Every transistor of the bank is 0.13 um long, and the inverters use a 1 um pMOS and a 0.5 um nMOS.

Placement and matching:

- The bank takes the place of the old RF capacitors, on the Metal5 level above each readout
  capacitor. Each bit has its own slice, with bit 3 next to the outer path capacitor and bit 0 at
  the outer edge, and the plates share one upper edge.
- Every switch stands under its own plate, so its drain reaches K through one via stack. The
  pull-up starts under the plate and runs down under the readout capacitor, whose bottom plate
  (VSS) shields it. The switch taps are tied to that plate.
- The four inverters sit on the strip centre at the I end. TUNEB carries no RF, so the Q end
  loses nothing in matching by having none. At each end a Metal2 riser joins the RFP and RFN
  pull-ups of a bit, and a Metal4 line (0.2 um) under the TopMetal1 bus joins the two risers
  across the core. A Metal3 riser takes TUNE to both switch gates.
- The TUNEB lines lie 2.2 and 2.65 um from the strip centre, as close to it as the bottom-plate
  switches' via stacks allow, to keep them away from the gate lines. They pass under every
  bottom-plate tab, which adds 1.1 fF to each bottom plate, the same for all eight.
- TUNE0 to TUNE3 and VDD run the full width of the core as TopMetal1 lines over the strip centre
  (1.64 um at 3.28 um pitch), labelled in each half.
- The RFN half is the RFP half mirrored about the strip centre, and the Q end is the I end
  mirrored about the core's centre line. The top plates of every bit join the outer path
  capacitor's top plate through one TopMetal1 bar along their upper edge, so each bit has the same
  RF wiring on both sides and at both ends.

Every size of the bank is a constant at the top of ``layout/switch_core.py`` and the slices are
placed from them. Copies with the step 20 % smaller, 20 % larger and 44 % larger (MIM sides
scaled alike, switch widths at 80 um/pF, pull-ups of 34 to 48 um) passed DRC and LVS against
matching schematics. A larger bank grows the core
outwards, and plates above 22.9 um would raise its upper edge. Pull-ups between about 7 and
22 um long would put their lower contact on the VSS rail under the bank, so that range needs a
different route.

Extracted wiring of the bank: a plate node has 2.5 fF (bit 0) to 11.4 fF (bit 3) to VSS, a
TUNEB line 110 fF (bit 3) to 128 fF (bit 1), mostly to the TUNEB line beside it, and the TUNE
lines 120 to 139 fF each.

The bank's capacitance was measured by small-signal analysis at 0.6 GHz in a test deck that is
not kept in the project: typical corner, 27 C, VDD at 1.2 V, all gates low, each baseband node
tied to 0.24 V through 1.77 kohm, an AC source on one RF node and the other held at 0 V. The
capacitance is the imaginary part of the node admittance over omega. The step of a code is the
change from code 0, and its Q is the imaginary over the real part of that change. The extracted
figures come from ``make extracted`` on this layout, and the schematic ones from
``circuits/switch_core.sp``, which has no bank parasitics.

====  =========  ============  ============  ============  ==========  ==========
Code  RFP (pF)   RFP (pF)      RFN (pF)      Step (fF)     Q of step   Q of step
      schematic  extracted     extracted     extracted     schematic   extracted
====  =========  ============  ============  ============  ==========  ==========
0     0.286      0.660         0.657         0             --          --
1     0.428      0.799         0.795         138.6         109         82
2     0.574      0.944         0.941         284.2         49          45
4     0.863      1.230         1.227         570.0         38          36
8     1.442      1.801         1.798         1140.8        34          33
15    2.447      2.783         2.780         2123.2        38          37
====  =========  ============  ============  ============  ==========  ==========

With the bank's MIMs taken out of the same netlists, RFP reads 0.519 pF extracted and 0.184 pF
on the schematic, so the bank adds 141 fF (extracted) and 103 fF (schematic) with every bit
off. The extracted step is 2 % below the schematic's, mostly from the plate parasitic of each
MIM, which lies in series with it when the bit is on.

Baseband bias
-------------

An rhigh divider (38 kohm over 9.6 kohm) sets VCM at 0.2 VDD behind a pMOS header. EN is inverted
inside the block, so EN high turns the header on. With EN low, VCM and the baseband nodes fall to
VSS through the lower resistor. VCM is decoupled by 10 pF of cap_cmim. Four rhigh terminations
R_T (4 um wide, 4.5 um long, about 1.6 kohm typical) tie the baseband nodes to VCM. Every rhigh
bulk is VSS.

R_T was drawn 5 um long (1.77 kohm) while the RF-node capacitance was fixed. With the tuning bank
it was chosen from ``make sizing-sweep``, which ran the termination at 4, 4.5 and 5 um with the
passband centred by an ideal capacitance at each RF pin (extracted core without the bank):

===========================================================  ================  ================  ================
Point                                                        R_T 4 um          4.5 um            5 um
===========================================================  ================  ================  ================
0.6 GHz, 2.1 pF added: gain slow_hot / S11 slow_cold (dB)    8.63 / -10.96     9.06 / -10.30     9.49 / -9.99
1.2 GHz, 0.2 pF added: gain slow_hot / S11 slow_cold (dB)    8.57 / -8.49      8.97 / -7.89      9.53 / -7.59
===========================================================  ================  ================  ================

The 4.5 um figures are interpolated between the two added capacitances of that record. 5 um
leaves s11_1200 at slow_cold with 0.6 dB of margin, and 4 um costs about 0.9 dB of gain at
slow_hot against 5 um, so 4.5 um was taken. In the clean-clone run at c1651a0, with the bank,
s11_1200 at slow_cold reads -8.60 dB and gain_high at slow_hot 8.85 dB.

Drawn bias
----------

``layout/bb_bias.py`` draws the bias, 154.0 x 59.3 um (9132 um^2). The
10 pF VCM capacitor is two MIMs of 57.7 um square (3329 um^2 each, within the
5625 um^2 of MIM.g) on one Metal5 bottom plate at VSS, and the schematic
carries the same two devices. The four terminations R_T stand in one row of
six equal rhigh at a 5 um pitch, in the same orientation, with a dummy at each
end whose two contacts sit on the VCM bar, so LVS drops it. The four baseband
pins leave the row through equal Metal4 stubs at the lower edge. The enable
inverter, the header and the divider resistors fill a 33 um column beside the
capacitors. VCM over VDD reads 0.198 to 0.201 at the four corners on the
extraction, the same as on the schematic to four digits (sign-off run of
``signoff/bb_bias.toml``).

Magic gives each rhigh body its own net, tied to VSS only through a very
large resistor, so the body's 1.8 fF to the substrate does not load the
baseband pin in simulation. The top level's 10 fF estimate on each baseband
line is ten times that.

Ports
-----

===========  =================================================================
Block        Ports (in order)
===========  =================================================================
switch_core  RFP RFN G0 G90 G180 G270 BBIP BBIN BBQP BBQN TUNE0 TUNE1 TUNE2 TUNE3 VDD VSS
bb_bias      VDD VSS EN BBIP BBIN BBQP BBQN VCM
===========  =================================================================

Bench transformer
-----------------

The conversion, S11 and desense benches should use L1 = 20 nH and k = 0.98. The secondary is two
halves of L1 each with the tap at VSS, and all three pairs of windings are coupled by k. Winding
resistances are omega L / 20 at f_lo (primary omega L1 / 20, each secondary half
omega 2 L1 / 20). 20 nH gives the best gain at 1.2 GHz, and 25 nH improves S11 at 0.6 GHz by only
0.6 dB while costing 0.4 dB of gain at 1.2 GHz.

Results
-------

These block figures come from test decks run on the schematic during design, which are not kept
in the project. The macro's own figures, from the committed benches, are in the README. The decks
drove the LO from pulse sources through 30 ohm (50 ps edges, 10 ps gaps) and put 0.3 pF on each BB node, with the tone at -40 dBm available. Gain is BBIP minus BBIN at 10 MHz over
the available voltage. The ratio is taken at 1.2 GHz on the upper tone. S11 has the tone exactly at
f_lo.

=========================  =======  =========  ========  =========
Figure                     typical  slow_cold  slow_hot  fast_cold
=========================  =======  =========  ========  =========
Gain 0.6 GHz, +10 MHz      12.13    12.94      10.57     11.82
Gain 0.6 GHz, -10 MHz      11.35    11.94      10.03     11.15
Gain 1.0 GHz, +10 MHz      10.49    11.21      9.16      10.23
Gain 1.0 GHz, -10 MHz      10.78    11.61      9.38      10.46
Gain 1.2 GHz, +10 MHz      9.63     10.29      8.39      9.40
Gain 1.2 GHz, -10 MHz      10.25    11.13      8.84      9.91
Stacking ratio (V/V)       1.938    1.932      1.854     1.947
S11 0.6 GHz                -13.2    -9.5       -15.7     -15.3
S11 1.0 GHz                -14.0    -10.4      -15.2     -15.9
S11 1.2 GHz                -13.2    -10.1      -13.9     -14.7
Desense, -15 dBm blocker   0.01     0.03       0.03      0.01
VCM (V)                    0.240    0.216      0.214     0.266
Bias current (uA)          24.9     15.5       33.8      31.4
=========================  =======  =========  ========  =========

Gains, S11 and desensitization are in dB. The Q gain equals the I gain within 0.01 dB.

Loss terms at 1.2 GHz with the tone at f_lo + 10 MHz (available voltage 3.16 mV peak):

================================  =======  ========
Term (peak)                       typical  slow_hot
================================  =======  ========
Port voltage                      3.17 mV  3.18 mV
Differential RF voltage           5.29 mV  5.20 mV
Path-capacitor amplitude          4.95 mV  4.48 mV
Stacking ratio                    1.938    1.854
Baseband amplitude (BBIP - BBIN)  9.59 mV  8.31 mV
================================  =======  ========

The ideal baseband amplitude is 1.8 times twice the available voltage (11.4 mV). Nearly all of the
shortfall is in the transformer. Its winding resistance at Q = 20 and the capacitive load at
1.2 GHz take the differential RF voltage to about 1.65 times the port voltage instead of 2.

The gain at 1.2 GHz depends on the bottom-plate estimate. With R_T at 1.48 kohm, moving it from
2 % to 3 % of CP took the slow_hot gain from 8.42 to 7.74 dB.

Simulation time
---------------

A 150 ns conversion transient with a maximum step of 10 ps takes 9 s of CPU at typical and
1.2 GHz on the schematic core and bias alone (the core bench on the extracted core takes 34 s), so the LO path sets the simulation time of the macro. A 20 ps
maximum step changes the gain by 0.01 dB.

Not yet run
-----------

The figures in the Results table above come from block test decks on the schematic with the
estimated parasitics that the drawn core has replaced, with the LO from pulse sources. The
extracted core's own figures are those of the full sign-off run in the README, and of the core
bench (``make core``), which holds a stacking ratio of 1.76 to 1.92 over the four corners with
the narrower switches (above). The eight crossings gave 1.90 to 1.95 with the earlier switches
(records/crossings.txt) and have not been run again. The EN wake-up time has been run
only on the model (``make wake-up-model``, 3.14 us at typical), with the VCM time constant that the
fit bench takes from the extracted core and bb_bias.

Design failures
---------------

Gain below 7 dB at 1.2 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut, with a 0.9 pF MIM on each RF node and L1 = 22 nH, gave 6.4 dB at typical and
5.3 dB at slow_hot at 1.2 GHz. The secondary saw about 210 ohm in parallel with 1.4 pF
differential, because the path capacitors in series with the bottom-plate parasitics add about
1 pF of their own. At 1.2 GHz that capacitance is 95 ohm and the magnetising inductance cancels
little of it. The RF MIM was removed, which took the slow_hot gain to 7.0 dB, and the remaining
margin came from R_T (below).

VCM pulled down at the start of every transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold, VCM fell from 0.216 V to 0.118 V within 5 ns of the start and was still recovering
at the end of the window. All gates are low at the operating point, so the bottom plates float at
leakage levels, and the first readout phases share their charge with the baseband nodes and VCM.
A 200 kohm rhigh bleed now ties each bottom plate to its readout node, so the operating point puts
it at VCM. VCM then moves by less than 1 mV over the run.

Gain margin set by the bottom-plate estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bottom-plate parasitic at 3 % of CP, R_T at 1.3 kohm and L1 at 22 nH, the gain at
slow_hot and 1.2 GHz was 7.0 dB, with no margin. Each bottom-plate parasitic appears at the RF node
through the path capacitor and adds to the capacitive load. L1 was set to 20 nH and R_T raised to
1.77 kohm, which gives 8.4 dB at that corner and keeps S11 at slow_cold below -9.4 dB. The
extracted core must be checked against this estimate.

Passband off centre
~~~~~~~~~~~~~~~~~~~

With a fixed RF-node capacitance the gain at f_lo + 10 MHz was 0.58 to 1.14 dB above the gain at
f_lo - 10 MHz at 0.6 GHz, and 0.46 to 0.83 dB below it at 1.2 GHz (full sign-off run on the
schematic, before the core was drawn), against the 0.5 dB that the centring rows hold. The fixed
capacitance left the transformer's magnetising susceptance uncancelled at 0.6 GHz and over-tuned
it at 1.2 GHz. The tuning bank replaced that capacitance. A first bank sized on the bare core's
wiring alone would have left 0.6 GHz about 1 pF short, because the switches and plates add their
own capacitance and the passband centres where the port reactance is not zero. The bank was sized
from a transistor sweep instead (``make sizing-sweep``), and in the clean-clone run at c1651a0 the
four centring rows read -0.20 to 0.07 dB over the corners.

Bank switches drawn off grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A trial of a bank 44 % larger gave switch widths such as 69.1 um on 32 fingers. The kit's
transistor cell then drew each finger 2.159 um wide, off the 10 nm grid, and the devices came out
broken. A bank switch's width over its fingers must be a multiple of 10 nm (69.12 um on 32
fingers, for example).

TUNEB via stacks against the next line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the two ends of the bank were given one inverter a bit, the first layout failed the Metal4
spacing rule, because the via stacks of TUNEB1 and TUNEB3 touched the neighbouring TUNEB lines,
which run 0.45 um apart. Those stacks were moved outward along their risers and joined to their
lines by a short Metal4 jog.

Contacts too close at the tap ring corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout had 48 Cnt.b and 48 M1.b errors at the corners of the bottom-plate switch rings,
where a vertical ptap1 abutted a horizontal one and the contacts of the two cells came closer
than 0.18 um. The side taps now stop 0.5 um short of the corners and are joined to the horizontal
taps in Metal1.

Gate lines drawn for a fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The readout slip fault moves every readout switch to a gate of the other half. One version of
the layout ran all four gate lines across the full width so that the fault could be drawn, which
raised the wiring of each gate line to 66 to 73 fF. At 1.2 GHz and 1.2 V the extra 25 to 30 fF
on four lines costs about 0.2 mW of LO power, for the fault's sake alone. Each half now carries
only its own two gate lines (40.7 to 44.0 fF at that time), and the fault's patch draws all four
lines through both halves, as a designer making that slip would have to. The first version of
that patch stopped each half's lines short of the centre, so the copied gate lines were left open
and LVS failed on the faulted copy. The patch now runs them across the gate channel to the centre
line, where the two halves join, and the faulted copy passes DRC and LVS.

The slip is planted twice (readout_slip and readout_slip_model), and signoff builds the two
faulted copies at the same time. In one clean-clone run (at 9e20cfb) the second build failed in
the kit's PCell library, which writes its preprocessed modules under fixed names in the temporary
folder and deletes them after loading, so one build deleted a file that the other was about to
read. ``make layout`` now gives each run a temporary folder of its own (TMPDIR), and two builds
started together both finish.

Gate load with shield lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the lines at full width and 1 um apart, adjacent gate lines coupled by 27 fF and the outer
lines had 44 fF to VSS against 26 fF for the inner ones. VSS lines between the gate lines equalised
them but raised every gate line to 134 fF. We kept no shields and widened the spacing instead
(0.6 um lines at 2.5 um pitch), which gave 66 to 73 fF per line with 14 fF between neighbours
at full width. The strip still has no shields. In the gate channel each line has one VSS line
beside it, because there the alternative is unequal neighbours for the inner and outer lines.

Gate lines too resistive from the centre
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout with the gate channel kept the Metal3 lines 0.6 um wide and joined each phase's
two lines with a 0.6 um riser and 2 x 2 Via2 arrays. Fed from the centre, the farthest switch of
each line is 150 um along a single Metal3 line, and the resistance from the mouth came to 22 to
25 ohm to the average switch and 28 to 31 ohm to the farthest (computed from the sheet and via
resistances above, with 16 vias a level in the channel stack). With the ports at the outer
ends, the far switches had been near the port. The lines were widened to 1.2 um, the risers to 1 um with 3 x 3 arrays, and the channel stack
given 30 vias a level, which gives 11.4 to 13.0 ohm to the average switch. Lines of 2 um would
give 8.5 to 9.4 ohm but added 11 to 14 fF to every line in a trial extraction, against 5 to 8 fF
for 1.2 um. The RC delay is matched between the four lines either way.
