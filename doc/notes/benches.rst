Testbenches and measurement
===========================

Each bench deck writes its waveforms with ``wrdata`` and a ``params.txt`` of
the conditions, and ``python3 -m measure BENCH`` turns them into figures. The
failures below were met while the benches were brought up on the first cut of
the macro.

Make targets
------------

``make s11``, ``make desense``, ``make lo`` and ``make noise`` run one bench of the macro at one corner (``CORNER=slow_hot`` picks another), and ``make core`` runs the drawn core alone. Each of them first draws and extracts every block (``make layout``, ``make extracted``). ``make signoff`` runs the full sign-off of the macro, and ``make crossings`` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (records/crossings.txt). ``make divider-speed`` sweeps the lo bench at slow_hot from 1.2 to 1.45 GHz and states the highest f_LO at which the gaps stay positive (records/divider_speed.txt), and ``make gate-edges`` writes the core bench's gate-edge table from the lo bench at the four sign-off corners.

``make sizing-sweep`` is the sweep that the tuning bank was sized from. It runs the conversion and s11 benches at typical, slow_cold and slow_hot with all bank bits off and an ideal capacitance added at each RF pin, for R_T drawn 4, 4.5 and 5 um long, and writes ``records/bank_sizing_4u.txt``, ``records/bank_sizing_4.5u.txt`` and ``records/bank_sizing_5u.txt``. Its runs add up to about 11 hours of ngspice analysis time, measured while the machine carried about twice as many jobs as cores (the status lines of the three records), and CI does not run it.

``make bank-cases`` runs the bank at its 1.0 GHz code under a -5 dBm blocker at f_LO + 80 MHz, and with the code stepped while the LO runs, at the four sign-off corners (``cases/helder_mixer.toml``), and writes ``records/bank_cases.txt``. The datasheet's section Tuning bank in operation gives its figures.

The real-number model of the macro (``model/helder_mixer.sv``, described in the notes Real-number model) takes its parameters from the fit bench, and ``make fit`` writes them for the typical corner. ``make bandpass-model``, ``make sweep-port-model``, ``make wake-up-model`` and ``make linearity-model`` run the model with that file and write their records in ``records/``. ``make sweep-gain-s11``, ``make bandpass-transistor`` and ``make lo-phases`` run the typical sweeps of gain, S11 and sideband balance against f_LO, of the bandpass around f_LO and of the LO phases at the switch gates on transistors, and write their records in ``records/`` (described in the notes Typical sweeps on transistors). ``make linearity-transistor``, ``make intermod-transistor``, ``make harmonics-transistor``, ``make lo-leakage-transistor`` and ``make mismatch-transistor`` characterise the macro on transistors at typical, 1.0 GHz in the high range: compression and blocker desensitization, out-of-band IIP3, the response at 3 and 5 f_LO, LO leakage at the port, and image rejection and baseband DC offset over the 10 mismatch samples. Each writes its record in ``records/`` with the figures derived from its runs, CI runs none of them, and the datasheet's section Linearity and harmonic response gives their figures. ``make plots`` draws the datasheet's plots from those records. It needs matplotlib, which CI does not install, from ``requirements-doc.txt``.

``.ci/run`` installs the Python packages, make, Icarus Verilog and Verilator, runs the tests, draws and extracts every block, and then runs ``signoff run`` on the four configurations in ``signoff/``: ``helder_mixer.toml`` (kind models, the whole macro with every block extracted), ``switch_core.toml`` (kind analog, the drawn core alone with DRC, LVS, its own bench and the readout slip aimed at stacking_ratio_core), ``lo_path.toml`` (kind analog, the divider and the drivers with DRC, LVS, lo_gap_path and a layout slip of each) and ``bb_bias.toml`` (kind analog, the bias with DRC, LVS, vcm_ratio and a layout slip). Its last lines give the wall time and the CPU time of the whole job (``ci cpu time``, user and system time of the script and every child process).

Benches
-------

Every bench is a plain ngspice deck in ``benches/`` that simulates the whole macro on transistors, starting from the DC operating point with an ``.ic`` on the output of each latch. The clock comes through 100 ohm with 40 ps edges, and the static pins through 1 kohm. TUNE0 to TUNE3 carry the code that the function bank_code of the bench parts (``benches/common.sp``) gives for f_LO, unless a run sets tune_code. Each baseband node carries 0.3 pF. The 50 ohm port feeds a coupled-inductor transformer (L1 = 20 nH, k = 0.98, Q = 20 at f_LO, centre tap at VSS), also in the bench parts. The figures are computed by the Python package ``measure``, which reads the waveforms that each deck writes and prints ``name = number`` lines.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Main figures
   * - conversion
     - tone at f_LO + 10 MHz and then at f_LO - 10 MHz, -40 dBm available
     - gain_db (the smaller sideband, differential I), gain_iq_db, ratio, sideband_db (upper less lower), iq_error_deg, and the loss terms port_db, rf_db and cap_db
   * - s11
     - tone exactly at f_LO, at two tone phases, over ten LO periods
     - s11_db (the worse phase)
   * - desense
     - wanted tone with and without a CW blocker at f_LO + 80 MHz
     - desense_db
   * - core
     - the drawn core alone at 1.2 GHz with bb_bias, its gates driven by 25 % pulses through the drivers' output resistance, with the gate edges that the lo bench measures at the same corner (``benches/gate_edges.sp``, written by ``make gate-edges``)
     - ratio, gain_db, and the edges it used (edge_rise_ps, edge_fall_ps, r_drive_ohm)
   * - lo
     - no RF, clock only
     - duty_pct (the phase furthest from 23.5 %), gap_ps, order_errors, edge times, skews, power_mw
   * - noise
     - LTI equivalent with harmonic shunt resistance, element values probed from the blocks at the same corner
     - nf_db, an estimate from .noise
   * - lo_path
     - the divider and the four drivers alone, each driver loaded by the extracted core's gate line through 12 ohm, RF and baseband at VCM
     - the lo bench's figures at the driver outputs
   * - bias
     - bb_bias alone from a supply and EN ramp, 1 us
     - vcm_ratio (VCM over VDD at 1 us)


Gain is referred to the available voltage of the 50 ohm source, which is half its open-circuit voltage. A measurement window covers whole IF periods (one 100 ns period, after 30 ns of settling in the conversion bench and 50 ns in the desense bench) or whole LO periods, and a window whose baseline moves by more than 5 % of the tone is rejected.

Simulation time at a5965a0
--------------------------

The CPU times come from the clean-clone run of ``.ci/run`` at commit a5965a0, which took 1475 s of wall time on 8 cores and printed a CPU time of 9754 s (162.6 CPU-minutes). The macro's spec check took 1333 s and its two planted faults 75 s, while the core's configuration ran beside it on one core (spec 211 s, faults 182 s). The times below are ngspice's analysis times in that run, with every core busy, which inflates them against a quiet machine. The clean-clone run at c1651a0, before the LO rework, took 168.3 CPU-minutes, with conversion at 57.1, s11 18.5, desense 38.3, lo 14.5, model 25.2 and fit 1.8 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU in all
   * - conversion
     - 20
     - 50.6 min
   * - s11
     - 12
     - 21.1 min
   * - desense
     - 8
     - 33.7 min
   * - lo
     - 45
     - 14.5 min
   * - model
     - 4
     - 25.9 min
   * - fit
     - 4
     - 2.5 min
   * - noise
     - 4
     - under 1 s each
   * - core (switch_core configuration)
     - 4
     - 2.9 min


The fit and model benches now run the lo deck at their corner for the gate edges, which adds about 0.7 CPU-minutes to the fit bench in all. The spec check takes about 148 CPU-minutes. The conversion, s11 and desense decks run at a looser reltol than the sign-off default, and the extracted core is simulated with the fingers of each switch merged. The lo deck settles for 3 ns and measures 5 LO periods, which halved its cost against the former 6 ns and 10.5 periods and moves no duty by more than 0.001 percentage points, no time by more than 0.01 ps and the power by no more than 0.07 % (notes Testbenches and measurement, section Simulation time of the lo bench). The model bench runs the fit, both sidebands of the whole macro in each range and the model in a row at each corner. The transient decks are solved with KLU, the conversion and model decks settle for 25 ns with a 20p step cap, the s11 deck measures ten LO periods, and the fit bench runs only the part of the fit that gives fit_stacking_ratio, which together took the first run with the bank from about 200 CPU-minutes for the macro alone to the figure above (notes Testbenches and measurement, section CPU with the tuning bank).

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

One-period window read as short
-------------------------------

The first run of ``make bandpass-transistor`` lost its 60 MHz and 200 MHz
points. The conversion measurement takes its window as the stop time less
30 ns, and for one period of 60 MHz that is 0.9999999999999998 periods, which
the check for whole periods rejected as less than one. The check now rounds
the count first and then holds it within 1e-6 of a whole number, as it did
for every longer window. No figure at the 10 MHz IF moved, because the fit
itself was not changed.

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

Solver settings of the transient benches
----------------------------------------

The conversion, s11 and desense decks run the same transient of the whole
macro, and most of their time goes into the edges of the LO path. Their
solver settings were chosen on one deck, the conversion bench on the
schematic at typical, 1.2 GHz, high range::

   signoff sim signoff/helder_mixer.toml conversion --corner typical --at f_lo=1.2e9 --at high_range=1 -j 1

One setting was changed at a time from the former 10p step, reltol of 1e-4
and 30 ns of settling, in scratch copies of the deck and configuration. CPU
is ngspice's analysis time for both sideband runs. The machine carried other
work at a load of 3 to 8 on 8 cores, so the CPU scatters by up to 20 %
between runs of equal work (compare the first and third rows), and the time points written by the upper-sideband run
are given beside it as a count that does not depend on load. The largest
change is over the figures in dB, against the first row.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Points
     - gain_db
     - gain_iq_db
     - ratio
     - sideband_db
     - iq_error_deg
     - port_db
     - rf_db
     - cap_db
     - Largest change (dB)
   * - 10p, 1e-4, 30 ns (former)
     - 536
     - 24584
     - 9.639
     - 9.639
     - 1.9374
     - -0.620
     - 0.036
     - 0.022
     - 4.485
     - 3.895
     -
   * - step 20p
     - 530
     - 24575
     - 9.639
     - 9.639
     - 1.9374
     - -0.620
     - 0.036
     - 0.022
     - 4.485
     - 3.895
     - 0.000
   * - step 50p
     - 649
     - 24584
     - 9.639
     - 9.639
     - 1.9373
     - -0.620
     - 0.036
     - 0.022
     - 4.485
     - 3.895
     - 0.000
   * - reltol 1e-3 (kept)
     - 260
     - 14262
     - 9.619
     - 9.619
     - 1.9373
     - -0.624
     - 0.039
     - 0.014
     - 4.465
     - 3.875
     - 0.020
   * - reltol 3e-3
     - 285
     - 13417
     - 9.615
     - 9.615
     - 1.9375
     - -0.623
     - 0.039
     - 0.012
     - 4.459
     - 3.870
     - 0.026
   * - t_start 20 ns
     - 558
     - 24598
     - 9.636
     - 9.616
     - 1.9373
     - -0.603
     - 0.193
     - 0.024
     - 4.487
     - 3.892
     - 0.024
   * - t_start 15 ns
     - 578
     - 24545
     - 9.632
     - 9.556
     - 1.9372
     - -0.552
     - 0.417
     - 0.026
     - 4.487
     - 3.888
     - 0.084
   * - step 50p with reltol 1e-3
     - 305
     - 11545
     - 9.589
     - 9.589
     - 1.9378
     - -0.623
     - 0.035
     - 0.002
     - 4.424
     - 3.843
     - 0.061

We allow a setting to move no figure by more than 0.05 dB, and the ratio by
no more than 0.005. The choices were these:

- reltol is 1e-3 in the conversion and desense decks, and 3e-4 in the s11
  deck for the reason given below. On the conversion deck 1e-3 halves the
  time points and the CPU, and no figure moves by more than 0.02 dB. At 3e-3
  the figures still hold, but the run wrote only 6 % fewer points and took
  no less CPU, so we stay at the simulator's default. SG13G2's MOS is known
  to stop on a time step too small, which gear integration with reltol 1e-4
  helped, and only typical has been run with 1e-3 so far.
- The step stays at 10p. With reltol at 1e-4 the error control holds the
  step near 4 ps on average and the cap never acts. With reltol at 1e-3 the
  cap does act, and a 50p cap moved rf_db and cap_db by 0.06 dB with no
  saving of CPU.
- t_start stays at 30 ns. The drift in the window falls from 3.4 % at 15 ns
  to 1.2 % at 20 ns and 0.16 % at 30 ns, a time constant of about 5 ns. The
  terminations are 1.45 times typical at slow_cold, and if the time constant
  grows with them, 20 ns would leave about 4 % there against the 5 % limit
  of the measurement, to save about 8 % of the simulated time. At 15 ns
  gain_iq_db already moves by 0.08 dB. The settling of the s11 deck (a tone
  on the LO, read as DC at baseband) and of the desense deck (the blocker
  residue) is a different transient, so their t_start is not changed either.

The same reltol was then tried once on each of the other two decks, on the
schematic at typical, 1.0 GHz, high range, with
``signoff sim signoff/helder_mixer.toml s11 --corner typical --at f_lo=1e9 --at high_range=1 -j 1``
and
``signoff sim signoff/helder_mixer.toml desense --corner typical --at blocker_dbm=-15 -j 1``,
and again with the -5 dBm blocker. CPU covers both runs of each deck.

.. list-table::
   :header-rows: 1

   * - Deck and condition
     - reltol
     - CPU (s)
     - Figures
     - Largest change (dB)
   * - s11, 1.0 GHz
     - 1e-4
     - 304
     - s11_db -13.952, Z 60.47 - j19.94 ohm
     -
   * - s11, 1.0 GHz
     - 1e-3
     - 140
     - s11_db -13.869, Z 60.42 - j20.21 ohm
     - 0.083
   * - s11, 1.0 GHz
     - 3e-4 (kept)
     - 192
     - s11_db -13.946, Z 60.48 - j19.96 ohm
     - 0.006
   * - desense, -15 dBm
     - 1e-4
     - 719
     - desense_db -0.006, gain_db 10.498, gain_blocked_db 10.504
     -
   * - desense, -15 dBm
     - 1e-3
     - 330
     - desense_db 0.007, gain_db 10.495, gain_blocked_db 10.487
     - 0.017
   * - desense, -5 dBm
     - 1e-4
     - 744
     - desense_db 0.094, gain_db 10.498, gain_blocked_db 10.404
     -
   * - desense, -5 dBm
     - 1e-3
     - 377
     - desense_db 0.105, gain_db 10.495, gain_blocked_db 10.389
     - 0.015

The desense deck holds its figures with the 80 MHz blocker at both levels,
so it runs at 1e-3. The s11 deck moves by 0.08 dB at 1e-3. Its reflection is
about 0.2 of the incident wave, so a small error in the port current is some
five times larger in s11_db than in a gain. At 3e-4 it moves by 0.006 dB and
still saves a third of the CPU, so the s11 deck runs at 3e-4.

Each deck's ``.options`` line comes after the ``reltol=1e-4`` that the
sign-off header writes from the configuration, and the later value is the
one used (checked on a small RC deck, where the deck's own reltol set the
number of time points whichever value the header held). The conversion deck
at 1e-3, run through the unchanged configuration with the command above,
gave exactly the figures and the 14262 points of the reltol 1e-3 row, in 299
s of CPU. The configuration's value therefore acts only on decks that set no
reltol of their own. The lo deck keeps 1e-4 in its own line because its
figures are edge times in ps. None of the new settings has been run at the
other corners yet.

Simulation time of the lo bench
-------------------------------

The lo bench runs about 45 decks in a sign-off, more than any other bench,
and it took about 50 CPU-minutes of the last one. We profiled one run of it
(typical, 1.2 GHz, high range, clock duty 50 %) in a scratch copy of the deck
that prints ``rusage all``:

- 775 equations, 7797 time points and 23919 Newton iterations, with no step
  rejected, in 56 s of CPU.
- Matrix load, which is the evaluation of about 180 PSP transistors, takes
  87 % of the time. Factoring takes 8 % and solving 2 %.
- The 2p step cap sets the time points. The deck simulated 14.75 ns (6 ns of
  settling and 10.5 LO periods), which is 7375 steps of 2 ps, and the rest are
  shorter steps after the breakpoints at the clock edges. No step was
  rejected, so reltol does not act.
- The extracted core adds nothing measurable. The same run with the
  schematic core (``--schematic``) has 767 equations and 24135 iterations.

The cost of a run is therefore about three iterations for every 2 ps of
simulated time. The phases settle far sooner than the 6 ns allowed. A run that recorded from 1.8 ns gave the same duty and gap from
every LO period from 2.5 ns on (within 0.0002 % and 0.004 ps) at typical
and at slow_cold.

Each setting below was changed alone in scratch copies of the deck and the
configuration, and run with::

   signoff sim CONFIG lo --corner typical --at f_lo=1.2e9 --at high_range=1 --at clk_duty=0.5 --at temp=27 --samples 0 -j 1

and again at slow_cold with ``--at temp=-40``, which merges the rows into one
run at each corner. We accept a setting that moves no duty by more than
0.02 percentage points, no gap, edge or skew by more than 0.3 ps and the
power by no more than 0.3 %. A change is the largest over the figures of its
kind (the duty of each phase with duty_pct, duty_min_pct and duty_max_pct,
and so on) and over both corners. The skews are compared by magnitude,
because skew_i_ps and skew_q_ps then kept the sign of the larger of the rising and
falling skews, and at slow_cold the two are so close that a 4p cap flipped
the printed sign (see Skews on fixed edge pairs for the present measurement). The machine carried other work, and the CPU of
equal runs scattered from 32 to 56 s, so the iterations are given as the
measure of work.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s), typical / slow_cold
     - Iterations, typical / slow_cold
     - Duty (%)
     - Gap (ps)
     - Edge (ps)
     - Skew (ps)
     - Power (%)
   * - 2p, reltol 1e-4, gear, 6 ns, 10 periods (former)
     - 56 / 56
     - 23919 / 23705
     -
     -
     -
     -
     -
   * - reltol 3e-4
     - 32 / 37
     - 23640 / 23533
     - 0.0002
     - 0.001
     - 0.021
     - 0.002
     - 0.000
   * - reltol 1e-3
     - 49 / 51
     - 23381 / 23353
     - 0.0002
     - 0.001
     - 0.021
     - 0.002
     - 0.000
   * - trapezoidal integration
     - 49 / 59
     - 24122 / 23793
     - 0.0012
     - 0.010
     - 0.059
     - 0.012
     - 0.011
   * - step cap 3p
     - 48 / 42
     - 19160 / 17107
     - 0.0046
     - 0.039
     - 0.159
     - 0.014
     - 0.029
   * - step cap 4p
     - 37 / 33
     - 17043 / 14628
     - 0.0098
     - 0.086
     - 0.435
     - 0.019
     - 0.071
   * - step cap 10p
     - 44 / 36
     - 18198 / 14529
     - 0.0689
     - 0.529
     - 0.760
     - 0.068
     - 0.062
   * - t_start 3 ns
     - 50 / 52
     - 19052 / 18878
     - 0.0002
     - 0.003
     - 0.002
     - 0.000
     - 0.028
   * - t_start 2 ns
     - 35 / 39
     - 17437 / 17276
     - 0.0003
     - 0.004
     - 0.003
     - 0.000
     - 0.030
   * - 5 LO periods
     - 41 / 42
     - 17159 / 17005
     - 0.0001
     - 0.002
     - 0.000
     - 0.000
     - 0.013

The solver settings save nothing, because the cap holds the step. A larger
cap saves iterations but shifts the edges, by 0.16 ps at 3p and 0.44 ps at
4p, beyond the limit. The span is the lever, and shortening it moves no
figure by more than 0.004 ps. The power moves by up to 0.03 %, because the
power is integrated over the time points inside the window and its ends fall
at other points.

The two span settings together (t_start of 3 ns and 5 LO periods, 7.58 ns in
place of 14.75 ns at 1.2 GHz) were then run on the four rows of each corner
(clock duty 50, 49.5 and 50.5 %, and 85 C) with
``signoff sim signoff/helder_mixer.toml lo --corner typical --at f_lo=1.2e9 --at high_range=1 --samples 0 -j 1``,
at slow_cold in the same way, on two mismatch samples at typical
(``--at clk_duty=0.5 --at temp=27 --samples 2``), in the low range at
0.9 GHz, and on the merged row at fast_cold and slow_hot. CPU is the sum
over the runs, and the iterations are those of the plain run or of each
sample.

.. list-table::
   :header-rows: 1

   * - Runs
     - Setting
     - CPU (s)
     - Iterations
     - Duty (%)
     - Gap (ps)
     - Edge (ps)
     - Skew (ps)
     - Power (%)
   * - typical, 1.2 GHz, four rows
     - 3 ns, 5 periods
     - 102 (248)
     - 12292 (23919)
     - 0.0004
     - 0.003
     - 0.002
     - 0.000
     - 0.042
   * - slow_cold, 1.2 GHz, four rows
     - 3 ns, 5 periods
     - 104 (255)
     - 12178 (23705)
     - 0.0004
     - 0.003
     - 0.002
     - 0.000
     - 0.014
   * - typical, 1.2 GHz, samples 1 and 2
     - 3 ns, 5 periods
     - 66 (118)
     - 12349, 12415 (24035, 24160)
     - 0.0004
     - 0.003
     - 0.003
     - 0.000
     - 0.049
   * - typical, 0.9 GHz, low range
     - 3 ns, 5 periods
     - 35 (71)
     - 14499 (28125)
     - 0.0006
     - 0.007
     - 0.005
     - 0.000
     - 0.019
   * - fast_cold, 1.2 GHz, merged row
     - 3 ns, 5 periods
     - 26 (45)
     - 12886 (25084)
     - 0.0002
     - 0.002
     - 0.001
     - 0.001
     - 0.067
   * - slow_hot, 1.2 GHz, merged row
     - 3 ns, 5 periods
     - 26 (43)
     - 12065 (23461)
     - 0.0006
     - 0.006
     - 0.004
     - 0.000
     - 0.012
   * - typical, 1.2 GHz, four rows
     - 3 ns, 5 periods, cap 3p
     - 109 (248)
     - 9828 (23919)
     - 0.0034
     - 0.029
     - 0.160
     - 0.017
     - 0.071
   * - slow_cold, 1.2 GHz, four rows
     - 3 ns, 5 periods, cap 3p
     - 100 (255)
     - 8783 (23705)
     - 0.0066
     - 0.056
     - 0.157
     - 0.025
     - 0.028

The figures of the former deck are in parentheses. The lo deck now settles
for 3 ns and measures 5 LO periods. Each run takes about 49 % fewer
iterations, which is about 24 of the 50 CPU-minutes of the bench in a
sign-off, estimated from these runs and not yet seen in a clean-clone run.
The 3p cap would save another 20 % of the iterations and stays inside the
limits, but it shifts every edge by about 0.15 ps, half the allowance, while
the span alone moves nothing by more than 0.01 ps. We kept the 2p cap.

A divider that fails now fails in a shorter window. At slow_hot and 85 C the
deck still reads order errors and negative gaps at 1.4 and 1.45 GHz. At
1.45 GHz the former deck stopped the measurement (G0 lost pulses in 10
periods), while the new one prints figures that fail every row.
records/divider_speed.txt and records/crossings.txt were written again with
the new span. The crossings moved by at most 0.003 ps and 0.0005 percentage
points, and the divider still toggles at 1.35 GHz and fails at 1.4 GHz.

The desense deck was studied in the same way, at typical with both blocker
levels, with
``signoff sim CONFIG desense --corner typical --at f_lo=1e9 --at high_range=1 --at blocker_dbm=-15 -j 1``
and again at -5 dBm. Its runs are held by the error control more than by
the cap. The former deck (10p, reltol 1e-3, gear) takes steps of 7.6 ps on
average over its 163 ns,
with about 3.8 iterations for each and some 900 steps rejected in the run
without the blocker. CPU and iterations cover both runs of the deck (without
and with the blocker), and a setting must hold gain_db, gain_blocked_db and
desense_db within 0.005 dB.

.. list-table::
   :header-rows: 1

   * - Setting
     - Blocker (dBm)
     - CPU (s)
     - Iterations
     - gain_db
     - gain_blocked_db
     - desense_db
     - Largest change (dB)
   * - 10p, reltol 1e-3, gear (former)
     - -15
     - 424
     - 159742
     - 10.5415
     - 10.5335
     - 0.0080
     -
   * - 10p, reltol 1e-3, gear (former)
     - -5
     - 424
     - 159030
     - 10.5415
     - 10.4322
     - 0.1093
     -
   * - step cap 20p
     - -15
     - 275
     - 143676
     - 10.5195
     - 10.4787
     - 0.0408
     - 0.055
   * - step cap 20p
     - -5
     - 266
     - 145723
     - 10.5195
     - 10.4357
     - 0.0838
     - 0.026
   * - trapezoidal integration
     - -15
     - 400
     - 156090
     - 10.5582
     - 10.5497
     - 0.0085
     - 0.017
   * - trapezoidal integration
     - -5
     - 400
     - 156058
     - 10.5582
     - 10.4484
     - 0.1098
     - 0.017

Neither setting holds the figures, and neither saves more than about 10 % of the
iterations (the lower CPU of the 20p runs is the load of the machine). The
20p cap moves the desense_db of the -15 dBm row from 0.008 to 0.041 dB, so
that figure is at the level of the solver's own error. At slow_cold the
former deck took 385 s at -15 dBm and 378 s at -5 dBm (desense_db 0.041 and
0.517 dB), and no setting was run there, since none held at typical. The
desense deck is unchanged. Its settling (50 ns) and its margins (13 ns) serve the
measurement, as described under Blocker residue read as drift, and were not
shortened.

CPU with the tuning bank
------------------------

The bank added 16 switches, 8 inverters and 16 rhigh pull-ups to the core,
and every macro deck evaluates them at each Newton iteration. On a 60 ns
stretch of the conversion deck at typical (one run at a time, ``rusage all``)
the matrix load time grew from 30 s to 51 s for about the same 31,000 to
33,000 iterations, and the first full sign-off run with the bank and the
centring rows at 0.9 GHz took about 200 CPU-minutes for the macro's spec
and faults alone. We then changed one setting at a time and compared each
figure with that run:

- KLU in place of Sparse 1.3 in every transient deck. The conversion bench
  at 1.2 GHz, typical, printed every figure to the last digit for 9 % less
  CPU (253 s against 277 s).
- 25 ns of settling and a 20p step cap in the conversion and model decks.
  gain_db, sideband_db and ratio moved by at most 0.008 dB (0.6 GHz at
  typical and slow_cold, 1.2 GHz at slow_hot). 20 ns had moved the sideband
  by 0.03 dB in an earlier trial, so it was not taken.
- Ten LO periods in the s11 bench in place of twenty. S11 moved by 0.0003 dB
  at 0.6 GHz, typical. 30 ns of settling in place of 40 ns moved s11_1200
  at slow_cold by 0.09 dB and was not taken.
- 40 ns of settling and a 20p step cap in the desense bench. The -15 dBm
  figure at typical fell from 0.009 to -0.002 dB, and the -5 dBm run at
  slow_cold failed its 5 % drift check, so the desense deck is unchanged.
- The fit bench of the sign-off runs only the high range's first offset,
  which gives fit_stacking_ratio (1.9312 at typical, as in the whole fit),
  because the model bench runs the whole fit at every corner anyway. This
  takes the fit bench and the readout_slip_model fault from about 90 s to
  about 35 s a corner.
- One inverter a bit serves both ends of the bank, eight transistors fewer,
  which took a 60 ns stretch of the conversion deck from 54.8 s to 51.5 s.

CPU line of .ci/run read as zero
--------------------------------

The first version of the CPU line piped bash's ``times`` into awk and printed 0 s, because a
builtin in a pipe runs in a subshell that has no children. ``.ci/run`` now writes ``times`` to a
file in its own shell and reads that file.

Skews on fixed edge pairs
-------------------------

The lo bench reads the divider outputs I, IB, Q and QB at half supply. Each
skew pairs an edge of the true node with the opposite edge of its complement
in the same divider transition, which must lie within a quarter LO period of
it. A skew is the true node's crossing minus the complement's, so a positive
skew means that the true node crosses late. Over the five measured periods
each figure keeps the pair of largest magnitude with its sign.

.. list-table::
   :header-rows: 1

   * - Figure
     - Edges
   * - skew_i_rise_ps
     - I rising against IB falling
   * - skew_i_fall_ps
     - I falling against IB rising
   * - skew_q_rise_ps, skew_q_fall_ps
     - the same for Q and QB
   * - skew_i_ps, skew_q_ps
     - the larger magnitude of the rise and fall skews, never negative

An edge of a true node with no complement edge within a quarter period fails
the measurement, and so does a run that holds some of the four divider
outputs but not all.

The former measurement paired each crossing with the nearest opposite
crossing and kept the largest difference with its sign. The rise and fall
skews of this divider are close to equal and opposite, so the printed sign
followed whichever was larger by a few femtoseconds. records/crossings.txt
holds such rows, for example fs_hot with skew_i_ps of +8.43 ps against
skew_q_ps of -8.43 ps while the four phases are alike. With the fixed pairs,
the lo bench at typical, 1.2 GHz, high range (``make gate-edges`` at commit
5d8c15b, extracted core) prints a rise skew of +5.76 ps and a fall skew of
-5.76 ps for I and for Q alike. Records written before commit e25ed7a hold
the former signed skew_i_ps and skew_q_ps.

Gate edges of the fit and core benches
--------------------------------------

The fit and the core bench drive the switch gates from 25 % pulse sources
(bench_phase in the bench parts) through a drive resistance, with the gate
edges of the LO path at the same corner. These edges were once copied into
both benches from an lo run, and would have gone stale without any check
failing after a change to the LO path. They now come from simulations.

- The fit (``python3 -m measure.fit``) first runs the lo bench's own deck,
  with its includes taken from the project and the sign-off header and
  netlist in front, at the fit's corner and at the LO of each range
  (1.2 GHz high range, 0.6 GHz low range, both with the deck's 3 ns of
  settling and five periods). The fit bench runs the high range only. The
  worst 10 to 90 % rising and falling edges at the switch gates are measured
  as in the lo bench and printed as high_edge_rise_ps, high_edge_fall_ps and
  the same for low. The fit bench therefore lists lo_divider and lo_driver
  among its cells.
- The drive resistance is not simulated. The former tables held fixed
  estimates (38 ohm at typical, 28 to 55 ohm over the corners, twice that in
  the low range) with no derivation in the notes or the history, at about
  0.8 ohm per ps of rising edge. It is now 0.79 ohm per ps of the high
  range's measured rising edge, which gives 38 ohm at typical, and twice that
  in the low range, where one of the two equal driver segments drives. The
  fit prints it as high_r_drive_ohm and low_r_drive_ohm.
- The core bench's configuration holds only the switch core, so the bench
  cannot run the LO path. It includes ``benches/gate_edges.sp``, which
  ``make gate-edges`` writes from ``records/gate_edges.txt``, the lo bench
  at the four sign-off corners at 1.2 GHz in the high range. The deck picks
  the corner by its supply (1.2, 1.08 or 1.32 V within 5 mV) and, at 1.08 V,
  by a temperature below or above 20 C. Any other supply stops the run with
  an error. The crossing corners at 1.2 V take the typical edges. The bench
  prints the edges it used as edge_rise_ps, edge_fall_ps and r_drive_ohm.
  ``tests/test_gate_edges.py`` fails when the table and the record disagree,
  so ``make gate-edges`` must be run after every change to the LO path.

Both benches were run at typical before and after the change, with
``signoff sim signoff/switch_core.toml core --corner typical -j 1`` and
``signoff sim signoff/helder_mixer.toml fit --corner typical -j 1`` (the
extracted core, LO path and bb_bias on the schematic, commit 59c87ed against
5d8c15b). The core bench with the former typical values (44 ps, 40 ps,
38 ohm) put into the generated table gave exactly the figures of the former
deck, so the remaining change comes from the edges of the present LO path.

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Former
     - From the LO path
   * - core edges, rise / fall (ps) and drive (ohm)
     - 44 / 40, 38
     - 48.21 / 45.35, 38.09
   * - core ratio
     - 1.9321
     - 1.9307
   * - core gain_db
     - 10.391
     - 10.420
   * - fit high_ratio (fit_stacking_ratio)
     - 1.9312
     - 1.9310

CPU with the floorplan and the rebalanced LO path
-------------------------------------------------

The LO path is in every macro deck, so its rework changes every deck's CPU.
We ran each deck once at typical (1.0 GHz, high range, and the lo deck at
1.2 GHz) on commit 59c87ed and on the reworked design, side by side on the
same machine while it carried about eight other jobs, and read ngspice's
analysis time.

.. list-table::
   :header-rows: 1

   * - Deck
     - 59c87ed (s)
     - Reworked (s)
   * - conversion (both sidebands)
     - 176.5
     - 150.1
   * - s11
     - 118.6
     - 86.6
   * - desense, two runs
     - 224.1 and 228.6
     - 255.9 and 243.3
   * - lo
     - 17.0
     - 28.2

The lo deck takes the same 4013 time points as before, and a second pair of
runs with less load beside them read 17.9 and 22.9 s, so part of the rise is
the load of the machine. The fit bench now runs the lo deck before its fit
(Gate edges of the fit and core benches), which took it from about 28 s to
53 to 59 s of user time at typical. The clean-clone run in the README gives
the CPU of the whole of CI.

CPU with the drawn blocks
-------------------------

The merged extraction keeps each LO block's device count that of its
schematic and adds only capacitors, so the extracted LO path costs the macro
decks little. We ran the conversion deck (typical, 1.0 GHz, high range) and the
lo deck (typical, 1.2 GHz) at 6f7435f side by side on the same machine, once
with every block extracted and once with lo_divider and lo_driver on their
schematics:

=====================  ==================  ===================
Deck                   Every block drawn   LO path schematic
=====================  ==================  ===================
conversion             112.5 s             122.3 s
lo                     14.7 s              14.2 s
=====================  ==================  ===================

These are user times of ``signoff sim``, and the two differ by less than the
spread between repeated runs on a loaded machine. The other additions:

- ``signoff run signoff/lo_path.toml`` takes about 1.1 CPU-minutes, its
  bench 4 runs of about 15 s and its two layout slips a layout build and an
  LVS each.
- ``signoff run signoff/bb_bias.toml`` takes about 0.25 CPU-minutes.
- The phase slip now extracts the drawn blocks again (``make extracted``),
  which takes a few seconds of the fault's 70 s.
- The macro's sign-off run at 6f7435f took 102.9 CPU-minutes with 4 jobs,
  while other jobs ran beside it.

``.ci/run`` prints the CPU time of the whole clean-clone run.

Side configurations left on the LO schematic
--------------------------------------------

When the macro's configuration took the layouts of all four blocks, the
configurations of the crossings and of the bank cases still named only the
switch core as drawn, so their benches would have simulated lo_divider and
lo_driver from their schematics, which no longer carry wire estimates. The
first crossings run of the drawn LO path was stopped for this before it wrote
its record. Both configurations now take every block's layout and extraction
from ``[library]``, as the macro's does. The sizing configuration takes the
drawn LO blocks too and keeps bb_bias from its copy at each length.

Junction areas in femto units
-----------------------------

Magic wrote the shared source of the divider's keepers as ``as=57f``, and
``layout/merge_fingers.py`` only read the p, u and n prefixes, so the merge
stopped. It now reads f as well.
