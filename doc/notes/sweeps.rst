Typical sweeps on transistors
=============================

The sign-off holds the macro at a few points of the LO range. The sweeps below
fill in the range at typical with the same netlist as the sign-off: the drawn
switch core as extracted (capacitance only, fingers merged), the LO path and
bb_bias on the schematic, and the estimated wire loads outside the core. Each
is a make target that runs ``signoff sim`` on the macro's configuration with
``-j 3`` and writes a record in ``records/``. No other corner has been swept.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Conditions
     - Record
   * - sweep-gain-s11
     - conversion and s11
     - f_LO of 0.6, 0.7, 0.8 and 0.9 GHz in the low range, 0.9, 1.0, 1.1 and 1.2 GHz in the high range
     - records/sweep_gain_s11.txt
   * - bandpass-transistor
     - conversion
     - f_IF of 10, 30, 60, 100 and 200 MHz at 0.6 GHz in the low range and at 1.2 GHz in the high range
     - records/bandpass_transistor.txt
   * - lo-phases
     - lo
     - 1.2 GHz in the high range, 0.9 GHz in the low range
     - records/lo_phases.txt

A record starts with a line that names its target, bench, corner and netlist,
holds one line of figures for each run as ``signoff sim`` printed it, and ends
with a status line for each ``signoff sim`` command. A run that gives no
figures stays in the record with its reason, and the target then fails after
writing it (``python3 -m measure.record``). ``signoff sim`` also exits with 1
when one of the configuration's rows misses its limit at a sweep's conditions
(the centring rows at the ends of the range, for example). The status line
lists those rows, and they do not fail the target.

``make plots`` draws ``doc/gain_s11_vs_lo.png``, ``doc/lo_phases.png`` and
``doc/bandpass.png`` from the records and from the gate waveforms that the
lo-phases run folders keep. It needs matplotlib (``requirements-doc.txt``),
which CI does not install.

Gain and S11 against f_LO
-------------------------

From ``make sweep-gain-s11`` (extracted core, typical, tuning bank at the code of
each f_LO, commit 2a89952). Gain is the smaller sideband of the differential I
output at a 10 MHz IF, and the centring is the upper sideband less the lower one.

.. list-table::
   :header-rows: 1

   * - f_LO (GHz)
     - Range
     - Code
     - Gain (dB)
     - Centring (dB)
     - Stacking ratio
     - S11 (dB)
     - Z_in (ohm)
   * - 0.6
     - low
     - 13
     - 10.51
     - -0.02
     - 1.915
     - -16.15
     - 53.7 - j15.9
   * - 0.7
     - low
     - 9
     - 10.57
     - -0.06
     - 1.917
     - -15.47
     - 57.3 - j16.8
   * - 0.8
     - low
     - 6
     - 10.70
     - -0.05
     - 1.917
     - -14.75
     - 61.5 - j17.2
   * - 0.9
     - low
     - 4
     - 10.71
     - -0.06
     - 1.919
     - -14.00
     - 64.7 - j17.9
   * - 0.9
     - high
     - 4
     - 10.59
     - -0.10
     - 1.927
     - -15.89
     - 61.5 - j13.9
   * - 1.0
     - high
     - 2
     - 10.78
     - -0.02
     - 1.928
     - -14.84
     - 67.4 - j12.4
   * - 1.1
     - high
     - 1
     - 10.82
     - -0.01
     - 1.928
     - -13.93
     - 70.5 - j13.3
   * - 1.2
     - high
     - 1
     - 10.56
     - -0.15
     - 1.928
     - -13.58
     - 67.8 - j17.5

.. image:: ../gain_s11_vs_lo.png

With the bank the gain stays between 10.51 and 10.82 dB over the octave, where
the fixed RF-node capacitance had let it fall from 11.48 to 9.72 dB, and the
centring stays between -0.15 and -0.01 dB at every point. S11 is -13.6 dB or
better at typical. At 0.9 GHz the high range gives 0.12 dB less gain and 1.9 dB
better S11 than the low range with the same code. The range pin changes only
the drivers, so the difference comes from the gate waveforms. The lo-phases
runs below give rising edges of 48.2 ps in the high range (at 1.2 GHz) and
74.3 ps in the low range (at 0.9 GHz). The record made before the bank is in
the repository's history (commit c83a8d2).

Bank sizing
-----------

From ``make sizing-sweep`` (extracted core with the fixed RF capacitors
removed and no bank, commit c83a8d2 with those capacitors taken out, typical,
slow_cold and slow_hot). An ideal capacitance was added at each RF pin and the
termination R_T drawn 4, 4.5 and 5 um long, one record for each length
(``records/bank_sizing_*.txt``). The capacitance that centres the passband at
typical with R_T at 4.5 um fits 0.870 pF GHz^2 / f_LO^2 - 0.397 pF within
0.02 pF at every point, and slow_cold and slow_hot need no more than 0.07 pF
more or less. The datasheet gives the table per corner and the code that
follows from it, and the notes Switch core and baseband bias give the choice
of R_T.

The first run of the target wrote no record. Its run folders were named from
f_LO in scientific notation (f0.6e9_r0), and the record writer finds each
folder's log by replacing the part after the last dot, so it looked for
``f0.log``. The folders are now named in MHz (600_mhz_range_0).

Bandpass around f_LO
--------------------

From ``make bandpass-transistor`` (extracted core with the tuning bank at the
code of f_LO, typical, commit d9636f9). Each run puts the tone at f_LO + f_IF
and then at f_LO - f_IF, so each IF gives two points of the gain to the
differential I output. The bench's IF is a deck parameter, set by ``--at f_if``,
and every IF divides f_LO so that the port tone fits the one-period window in
whole periods.

.. list-table::
   :header-rows: 1

   * - f_LO (GHz)
     - f_IF (MHz)
     - Gain at f_LO + f_IF (dB)
     - Gain at f_LO - f_IF (dB)
   * - 0.6
     - 10
     - 10.51
     - 10.53
   * - 0.6
     - 30
     - 8.47
     - 8.54
   * - 0.6
     - 60
     - 4.90
     - 5.07
   * - 0.6
     - 100
     - 1.22
     - 1.51
   * - 0.6
     - 200
     - -4.48
     - -3.84
   * - 1.2
     - 10
     - 10.54
     - 10.70
   * - 1.2
     - 30
     - 8.19
     - 8.47
   * - 1.2
     - 60
     - 4.41
     - 4.66
   * - 1.2
     - 100
     - 0.68
     - 0.89
   * - 1.2
     - 200
     - -4.95
     - -4.72

.. image:: ../bandpass.png

With the bank the two sides of the response lie within 0.3 dB of each other
out to 100 MHz from the LO in both ranges, where the fixed RF-node capacitance
had put the centre above the LO at 0.6 GHz and below it at 1.2 GHz (by 0.8 to
1.5 dB at 30 MHz). The gain is about 2 dB below its 10 MHz value at 30 MHz from
the LO and 14.5 to 15.5 dB below it at 200 MHz. The model's curve, from
``records/bandpass_model.txt``, peaks about 8 to 9 MHz below the LO, so the
model is not centred as the macro is (notes Real-number model).

LO phases at the switch gates
-----------------------------

From ``make lo-phases`` (LO path on the schematic, extracted core with the
tuning bank as its load, typical, commit d9636f9). The run at 1.2 GHz keeps the
gate waveforms for the plot.

.. list-table::
   :header-rows: 1

   * - f_LO (GHz)
     - Range
     - High time (%)
     - Gap (ps)
     - Rise, 10 to 90 % (ps)
     - Fall, 90 to 10 % (ps)
     - Power (mW)
   * - 1.2
     - high
     - 23.67 to 23.68
     - 10.85
     - 48.2
     - 45.4
     - 4.37
   * - 0.9
     - low
     - 23.74 to 23.75
     - 13.65
     - 74.3
     - 67.3
     - 2.47

.. image:: ../lo_phases.png

Run time
--------

The targets were run one after another on a machine that carried other work,
with at most three simulations of their own at a time. CPU is the user and
system time of the make command, and the analysis time is the sum that
ngspice printed for each run.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - ngspice analysis time
     - CPU of make
     - Wall time
   * - sweep-gain-s11
     - 16
     - 3976 s
     - 3861 s
     - 1419 s
   * - bandpass-transistor
     - 10
     - 1328 s
     - 1360 s
     - 567 s
   * - lo-phases
     - 2
     - 130 s
     - 143 s
     - 146 s
   * - plots
     - 
     - 
     - 4 s
     - 4 s

A conversion run took 240 to 370 s at the 10 MHz IF and 57 to 150 s at the
higher IFs, whose window is shorter. An s11 run took 160 to 230 s. The load
moves these times by about half: an earlier lo-phases run with the same
figures took 79 s of analysis time.
