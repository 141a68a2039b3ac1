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

From ``make sweep-gain-s11`` (extracted core, typical). Gain is the smaller
sideband of the differential I output at a 10 MHz IF, and the centring is the
upper sideband less the lower one.

.. list-table::
   :header-rows: 1

   * - f_LO (GHz)
     - Range
     - Gain (dB)
     - Centring (dB)
     - Stacking ratio
     - S11 (dB)
     - Z_in (ohm)
   * - 0.6
     - low
     - 11.48
     - 0.84
     - 1.925
     - -12.41
     - 75.7 + j16.1
   * - 0.7
     - low
     - 11.45
     - 0.50
     - 1.926
     - -13.18
     - 78.1 - j0.5
   * - 0.8
     - low
     - 11.34
     - 0.21
     - 1.927
     - -13.23
     - 73.9 - j13.0
   * - 0.9
     - low
     - 11.12
     - -0.05
     - 1.928
     - -12.86
     - 67.6 - j20.7
   * - 0.9
     - high
     - 10.98
     - -0.09
     - 1.936
     - -14.64
     - 64.3 - j15.9
   * - 1.0
     - high
     - 10.54
     - -0.30
     - 1.936
     - -14.11
     - 59.4 - j19.8
   * - 1.1
     - high
     - 10.11
     - -0.48
     - 1.937
     - -13.57
     - 55.1 - j21.9
   * - 1.2
     - high
     - 9.72
     - -0.63
     - 1.936
     - -13.00
     - 51.3 - j23.2

.. image:: ../gain_s11_vs_lo.png

The gain falls by 1.8 dB over the octave and stays at least 2.7 dB above the
specification's 7 dB at typical. The passband centre crosses the LO near
0.9 GHz, which agrees with the centring rows on the pending list. At 0.9 GHz
the high range gives 0.14 dB less gain and 1.8 dB better S11 than the low
range. The range pin changes only the drivers, so the difference comes from
the gate waveforms. The lo-phases runs below give rising edges of 47.7 ps in
the high range (at 1.2 GHz) and 73.1 ps in the low range (at 0.9 GHz).

Bandpass around f_LO
--------------------

From ``make bandpass-transistor`` (extracted core, typical). Each run puts the
tone at f_LO + f_IF and then at f_LO - f_IF, so each IF gives two points of the
gain to the differential I output. The bench's IF is a deck parameter, set by
``--at f_if``, and every IF divides f_LO so that the port tone fits the
one-period window in whole periods. The 10 MHz points repeat the figures of
the gain sweep exactly.

.. list-table::
   :header-rows: 1

   * - f_LO (GHz)
     - f_IF (MHz)
     - Gain at f_LO + f_IF (dB)
     - Gain at f_LO - f_IF (dB)
   * - 0.6
     - 10
     - 12.32
     - 11.48
   * - 0.6
     - 30
     - 10.26
     - 8.81
   * - 0.6
     - 60
     - 6.22
     - 5.12
   * - 0.6
     - 100
     - 2.18
     - 1.57
   * - 0.6
     - 200
     - -3.76
     - -3.69
   * - 1.2
     - 10
     - 9.72
     - 10.35
   * - 1.2
     - 30
     - 7.39
     - 8.57
   * - 1.2
     - 60
     - 3.86
     - 4.92
   * - 1.2
     - 100
     - 0.32
     - 1.11
   * - 1.2
     - 200
     - -5.16
     - -4.59

.. image:: ../bandpass.png

The response peaks within 10 MHz of the LO in both ranges. Its centre sits
above the LO at 0.6 GHz and below it at 1.2 GHz, as the centring figures of
the gain sweep show. The gain is 2 to 3.5 dB below the peak at 30 MHz from
the LO and 15 to 16 dB below it at 200 MHz. The model's curve is drawn from
``records/bandpass_model.txt`` when that record is present.

LO phases at the switch gates
-----------------------------

From ``make lo-phases`` (LO path on the schematic, extracted core as its
load, typical). The run at 1.2 GHz keeps the gate waveforms for the plot.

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
     - 23.66 to 23.67
     - 10.85
     - 47.7
     - 44.5
     - 4.35
   * - 0.9
     - low
     - 23.73 to 23.74
     - 13.60
     - 73.1
     - 66.2
     - 2.45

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
