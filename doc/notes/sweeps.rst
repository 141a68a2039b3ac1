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

Characterisation at 1.0 GHz
---------------------------

Five targets characterise the macro beyond its sign-off rows, at typical,
1.0 GHz in the high range (tuning code 2), with the netlist of the sweeps
above. Each runs ``signoff sim`` on at most two cores, writes its record
through ``python3 -m measure.record``, and then appends the figures derived
from its runs as lines that start with ``derived``
(``python3 -m measure.characterise``). The benches two_tone, harmonic,
lo_leakage and image are declared in the macro's configuration without a row,
so the sign-off never runs them, and CI runs none of the targets. The figures
below are first figures from commit 86d4f2b, whose circuits and layout are
those of 59c87ed. Every target was run again at commit 3404f44, after the
switches were narrowed and the LO path reworked, and the records in
``records/`` and the datasheet (Linearity and harmonic response) hold those
figures. The tables of this section stay as the runs at 86d4f2b gave them.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench and runs
     - Figures
     - Record
   * - linearity-transistor
     - conversion at -40, -6, -4, -2 and 0 dBm, desense with the blocker at -5, -1, 1 and 3 dBm
     - input 1 dB compression of the wanted tone, blocker level for 1 dB of desensitization
     - records/linearity_transistor.txt
   * - intermod-transistor
     - two_tone at -10, -5 and 0 dBm a tone
     - out-of-band IIP3 and the slope of the product
     - records/intermod_transistor.txt
   * - harmonics-transistor
     - harmonic, one run
     - response at 3 f_LO + 10 MHz and 5 f_LO + 10 MHz against f_LO + 10 MHz
     - records/harmonics_transistor.txt
   * - lo-leakage-transistor
     - lo_leakage, one run
     - LO power into the 50 ohm source at f_LO and 2 f_LO
     - records/lo_leakage_transistor.txt
   * - mismatch-transistor
     - image (the conversion deck), 10 mismatch samples
     - image rejection, differential DC offset of I and Q
     - records/mismatch_transistor.txt

The runs are set up as follows:

- Compression is the gain of the tone at f_LO + 10 MHz (``gain_upper_db``)
  against its gain at -40 dBm. Desensitization is the desense bench's own
  figure. Each 1 dB point is interpolated linearly, in dB against dBm, between
  the two levels on either side of 1 dB.
- The two_tone deck puts its tones at f_LO + 80 MHz and f_LO + 150 MHz. The
  product 2 f1 - f2 falls on the 10 MHz IF, and the 100 ns window holds whole
  periods of the IF, of both tones and of their difference, where a pair at 85
  and 160 MHz would need a 200 ns window. Each run first applies the wanted
  tone alone at -40 dBm, and that gain refers the product to the input. The
  product, the tones, their difference and a straight baseline are fitted
  together, after the desense deck's 50 ns of settling. The product's input
  level is fitted against the tone level, and the IIP3 is extrapolated to
  where that line meets the tone level.
- The harmonic deck applies -40 dBm at f_LO, 3 f_LO and 5 f_LO, each plus
  10 MHz, one tone a run, with a 10 ps step cap so that the 5 f_LO tone gets
  20 steps a period. The figure is the larger of the I and Q responses against
  the tone at f_LO + 10 MHz. The board transformer of the bench parts is a
  lumped coupled-inductor model whose series resistance gives Q = 20 at f_LO,
  so its Q is 60 at 3 f_LO and 100 at 5 f_LO with the coupling unchanged. The
  harmonic responses include that model's behaviour at 3 and 5 f_LO, not that
  of a real transformer.
- The lo_leakage deck applies no RF and fits the port voltage at f_LO and
  2 f_LO over 50 LO periods after the conversion deck's 25 ns of settling. The
  power is the one delivered to the 50 ohm source resistance.
- The image bench runs the conversion deck with its own measurement. For
  ``--samples 10`` signoff switches the kit's MOS, resistor, capacitor and HBT
  libraries to their mismatch sections and sets ngspice's seed to the sample
  number (``.option seed=1`` to ``seed=10`` in the run decks). The targets give
  no ``--seed``, so every rerun draws the same samples. signoff sim prints
  only the spread over the samples, so the record writer reads each sample's
  figures from the ``post.log`` of its run folder. The first mismatch record
  held no figures, because the writer looked for one run line a sample and
  signoff sim prints one summary line for all of them. The writer now reads
  the run folders, and its tests feed it a summary line with sample folders.
- Image rejection compares the wanted tone with its image in the complex
  baseband BBIP - BBIN + j (BBQP - BBQN). BBQ leads BBI for a tone above the
  LO, so the tone at f_LO + 10 MHz lands at -10 MHz in that sum and its image
  at +10 MHz, and the other way round for the tone at f_LO - 10 MHz. The
  figure of a sample is the worse of the two tones. The DC offset is the mean
  of each differential baseband over the 100 ns window (one IF period) of the
  run at f_LO + 10 MHz.
- The kit's resistor mismatch library centres every rhigh sample one standard
  deviation off nominal, and shifts all resistors of one size alike. R_T and
  the VCM divider are rhigh, so every sample runs with R_T off its nominal
  value. The image rejection depends on R_T through the baseband pole of each
  path, and the DC offset through the termination of each node, so both
  figures carry that shift in their mean. Their spread comes from the
  differences between devices.

The results at commit 86d4f2b (typical, 1.0 GHz, high range, extracted core):

.. list-table::
   :header-rows: 1

   * - Wanted tone (dBm)
     - Gain at f_LO + 10 MHz (dB)
     - Drop (dB)
     - Stacking ratio
     - Path capacitor, cap_db (dB)
   * - -40
     - 10.77
     - 0.00
     - 1.927
     - 5.07
   * - -6
     - 10.48
     - 0.29
     - 1.837
     - 5.19
   * - -4
     - 10.18
     - 0.60
     - 1.748
     - 5.33
   * - -2
     - 9.65
     - 1.12
     - 1.604
     - 5.54
   * - 0
     - 8.96
     - 1.81
     - 1.456
     - 5.70

.. list-table::
   :header-rows: 1

   * - Blocker at f_LO + 80 MHz (dBm)
     - Desensitization (dB)
     - Bottom-plate swing (mV)
   * - -5
     - 0.13
     - 195
   * - -1
     - 0.40
     - 306
   * - 1
     - 0.77
     - 387
   * - 3
     - 1.47
     - 491

The 1 dB points are interpolated at -2.46 dBm for the wanted tone (between
-4 and -2 dBm) and at 1.66 dBm for the blocker (between 1 and 3 dBm), against
0.71 and 4.46 dBm from the model. The model reads 3.2 and 2.8 dB optimistic,
because its compression constant was fitted to the 0.11 dB at -5 dBm alone,
where the curve is still flat. A first run of the target at -40, -6, -2, 2
and 6 dBm and at -5, 0, 4 and 8 dBm (typical, same circuits, record not kept)
gave -2.59 and 1.34 dBm from points 4 dB apart, and the levels of the target
were placed around those points. The compression is in
the stacking. From -40 to -2 dBm the amplitude across the path capacitor rises
by 0.5 dB while the stacking ratio falls from 1.927 to 1.604.

.. list-table::
   :header-rows: 1

   * - Tones (dBm each)
     - Product, input-referred (dBm)
     - IIP3 for a slope of 3 (dBm)
     - Tone at f_LO + 80 MHz against the wanted gain (dB)
   * - -10
     - -70.41
     - 20.2
     - -8.03
   * - -5
     - -54.77
     - 19.9
     - -8.12
   * - 0
     - -38.54
     - 19.3
     - -8.50

The product rises 3.19 dB a dB over the three levels, and the line fitted
through them meets the tone level at 17.7 dBm, which is the IIP3 that the
datasheet gives. It is an extrapolation, 2 to 2.5 dB below what a slope of 3
gives at each level.

The tone at 3 f_LO + 10 MHz gives -9.35 dB and the one at 5 f_LO + 10 MHz
-17.02 dB against the tone at f_LO + 10 MHz, in both I and Q. The third
harmonic's response lands on the image side (BBQ lags BBI by 90.1 degrees) and
the fifth's on the wanted side, as a 4-phase mixer does. The third is 0.2 dB
above the ideal 1/3 of 25 % phases, and the fifth is 3.0 dB below its ideal
1/5, since the RF nodes and the transformer model filter at 5 GHz.

With no RF, the port carries -89.0 dBm at f_LO (11.2 uV) and -103.5 dBm at
2 f_LO (2.1 uV). RFP - RFN carries 28 uV at f_LO and the common mode of RFP and
RFN 21 uV at 2 f_LO, which the centre-tapped transformer keeps from the port.
The 2 f_LO figure is near ngspice's voltage tolerance of 1 uV and gives the
order of magnitude only. Both come from the nominal circuit.

Over the 10 mismatch samples the image rejection is 36.1 to 45.9 dB (mean
41.6 dB, sigma 3.6 dB), and the worst sample's worse tone is the one at
f_LO - 10 MHz. The differential DC offset is -0.118 to 0.018 mV in I (mean
-0.05 mV, sigma 0.05 mV) and -0.010 to 0.174 mV in Q (mean 0.09 mV, sigma
0.05 mV), so part of it is systematic. The nominal circuit's offset was not
run.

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
   * - linearity-transistor
     - 9
     - 2049 s
     - 2079 s
     - 1096 s
   * - intermod-transistor
     - 3
     - 491 s
     - 500 s
     - 350 s
   * - harmonics-transistor
     - 1
     - 252 s
     - 259 s
     - 259 s
   * - lo-leakage-transistor
     - 1
     - 61 s
     - 66 s
     - 66 s
   * - mismatch-transistor
     - 10
     - 1810 s
     - 1840 s
     - 927 s

A conversion run took 240 to 370 s at the 10 MHz IF and 57 to 150 s at the
higher IFs, whose window is shorter. An s11 run took 160 to 230 s. The
characterisation targets use two cores at most, and their conversion,
desense, two_tone and harmonic runs took 150 to 290 s each. The load moves
these times by about half: an earlier lo-phases run with the same figures took
79 s of analysis time.

Rerun on the drawn LO path
--------------------------

Every record in ``records/`` was written again at commit 6f7435f, with every
block extracted, except the bank sizing records, which stay as the sizing
history of commit 3e87628. The sections above keep the figures of the commits
they name. At 6f7435f:

- ``make sweep-gain-s11``: gain of 10.54 to 10.67 dB from 0.6 to 0.9 GHz in
  the low range and 10.55 to 10.78 dB from 0.9 to 1.2 GHz in the high range,
  S11 of -11.68 dB or lower, and the sideband within -0.09 to 0.06 dB.
- ``make lo-phases``: high times of 23.35 to 23.41 % with a 12.8 ps gap and
  53.5/51.6 ps edges at 1.2 GHz, and 23.64 to 23.68 % with 13.6 ps at
  0.9 GHz, at 4.37 and 2.48 mW.
- ``make crossings``: the core's stacking ratio is 1.83 to 1.92, and every LO
  row is met at the eight crossings except the high time at 1.2 GHz at
  ss_low_hot_wcs, 21.54 %, which is the row lo_duty_high_hot_wcs (pending).
- ``make divider-speed``: 1.30 GHz at slow_hot.
- The characterisation targets: the datasheet, section Linearity and harmonic
  response.
