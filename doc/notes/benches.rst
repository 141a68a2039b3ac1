Testbenches and measurement
===========================

Each bench deck writes its waveforms with ``wrdata`` and a ``params.txt`` of
the conditions, and ``python3 -m measure BENCH`` turns them into figures. The
failures below were met while the benches were brought up on the first cut of
the macro.

Drift estimate fooled by RF content
-----------------------------------

The first tone fit carried a linear baseline term beside the sinusoid. The
path-capacitor voltage holds the RF tone and LO ripple, and a sinusoid with a
whole number of periods in the window still projects onto a ramp, so a steady
waveform read as 9 % drift and failed. A blocker at 80 MHz, a harmonic of the
IF, does the same. The drift is now the change of the record, averaged over
one LO period, from the start to the end of the window. Anything periodic in
the window returns to the same value, so only a real change of baseline is
left. That change is removed as a straight line before the tone is fitted.

Blocker residue read as drift
-----------------------------

At slow_cold the desense bench failed its own drift check, at 12.5 % of the
wanted tone with the -5 dBm blocker. The downconverted blocker (80 MHz at
baseband) is ten times the wanted tone and was still settling when the window
opened at 30 ns, and an average over one LO period leaves it in full. The
desense measurement now averages over 25 ns, which holds whole periods of
both the LO and the 80 MHz offset, and the window opens at 50 ns.

Supply read from the wrong vector
---------------------------------

The decks echoed ``$&vdd`` into ``params.txt``. In the transient plot the
name ``vdd`` also resolves to the node voltage, so ngspice printed the whole
vector and the line was rejected. The supply is now passed to the control
section as ``supply``.

File name taken as a variable
-----------------------------

``wrdata $name.txt`` made ngspice look for a variable called ``name.txt``, and
the lower-sideband run wrote no file. The loops now run over whole file names.

Transformer secondary with twice its Q
--------------------------------------

The bench transformer first gave each secondary half a resistance of
omega L1 / 20. A half carries half of a 4 L1 winding, so the whole secondary
then had a Q of 40. Each half now has omega 2 L1 / 20.

Readout slip not seen by the gain
---------------------------------

The readout slip was planned as a fault for function_typical. With the
readout switches on the adjacent phase, the conversion bench at typical and
1.0 GHz gave 8.5 dB against 10.4 dB without the slip, still above the 7 dB
limit, because the complex sum of two path voltages keeps most of the gain.
The stacking ratio falls from 1.94 to 1.30, so the fault is aimed at
stacking_ratio instead.

Kit checks
----------

- The noise bench probes R_T from a DC current into bb_bias. In the full
  sign-off run it read 1775 ohm at typical, 2570 ohm at slow_cold, 1172 ohm at
  slow_hot and 1560 ohm at fast_cold, which is 1.45, 0.66 and 0.88 times
  typical. The rhigh corner and its temperature coefficient both act, close to
  the factors of 1.45, 0.65 and 0.87 expected from the corner spread and
  -2300 ppm/K.
- The kit's MOS subcircuit fills in junction areas when none are given. A
  device listing during the divider design showed as = ad = 0.306 um^2 for a
  0.9 um device, so the schematics carry their drain and source junctions.
- The LTI equivalent of the noise bench uses plain resistors, so the noise
  estimate does not rely on rhigh's own noise model.
