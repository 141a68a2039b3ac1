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
Sbp (4)            sg13_lv_nmos 40 um / 0.13 um, ng 20    Ron small against the 200 ohm source
Readout (8)        sg13_lv_nmos 30 um / 0.13 um, ng 15    Ron small against R_T
CR (4)             cap_cmim 48.3 x 48.3 um, 3.5 pF        droop between refreshes
Bleed (8)          rhigh 0.5 x 68 um, about 200 kohm      defines the bottom plates at DC
=================  =====================================  =========================================

Every nMOS bulk is VSS, and the gates are driven to VDD by the LO drivers. The bottom-plate
nodes are named AP0 to AN270 inside the subcircuit so that benches can probe the path-capacitor
voltage (for example ``v(xcore.ap0)``).

No MIM capacitor is placed at the RF nodes. The path capacitors in series with the bottom-plate
parasitics give each RF node close to 1 pF to VSS, and that is the tuning of the transformer's
magnetising reactance. Any more capacitance costs gain at 1.2 GHz.

Until the core is drawn, these estimated parasitics are added as plain capacitors:

- 240 fF from each bottom plate to VSS for the MIM bottom plate (3 % of CP), since cap_cmim has
  no substrate parasitic. The kit's cap_rfcmim model gives about 47 fF for a plate of this size,
  so the estimate is pessimistic and also covers the routing of the A nodes.
- 20 fF of wire on each A node, 30 fF on each BB node and 60 fF on each RF node.

Baseband bias
-------------

An rhigh divider (38 kohm over 9.6 kohm) sets VCM at 0.2 VDD behind a pMOS header. EN is inverted
inside the block, so EN high turns the header on. With EN low, VCM and the baseband nodes fall to
VSS through the lower resistor. VCM is decoupled by 10 pF of cap_cmim. Four rhigh terminations
R_T (4 x 5 um, 1.77 kohm typical) tie the baseband nodes to VCM. Every rhigh bulk is VSS.

R_T is higher than the 1.3 kohm first planned. With the RF-node capacitance set by the core
itself, the match has margin at slow_cold, and the extra resistance buys about 1 dB of gain at
slow_hot.

Ports
-----

===========  =================================================================
Block        Ports (in order)
===========  =================================================================
switch_core  RFP RFN G0 G90 G180 G270 BBIP BBIN BBQP BBQN VSS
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
1.2 GHz on the core and bias alone, so the LO path sets the simulation time of the macro. A 20 ps
maximum step changes the gain by 0.01 dB.

Not yet run
-----------

These figures come from the schematic only. The crossings of process, supply and temperature,
the EN wake-up time, the noise estimate and the extracted core have not been run. The LO in these
benches comes from pulse sources, not from the LO drivers.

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

The conversion bench measures both sidebands, and in the full sign-off run (schematic) the gain
at f_lo + 10 MHz is 0.58 to 1.14 dB above the gain at f_lo - 10 MHz at 0.6 GHz, and 0.46 to
0.83 dB below it at 1.2 GHz, against the 0.5 dB that the centring rows hold. The RF-node
capacitance is fixed, so it leaves the transformer's magnetising susceptance uncancelled at
0.6 GHz and over-tunes it at 1.2 GHz. No fix is in place. A tuning capacitance switched with the
range would centre both ends, which changes the architecture and needs its own review first.
