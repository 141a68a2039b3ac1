Real-number model
=================

``model/helder_mixer.sv`` is a real-number SystemVerilog model of the whole macro for the
microcontroller's top-level simulations. It has the pins of ``circuits/helder_mixer.sp`` in the
same order, takes its gain, baseband bandwidth, stacking ratio and input impedance for each range
from a parameter file, and runs in Icarus Verilog 13 (``iverilog -g2012``) and in Verilator 5.046
(``verilator --binary --timing``). The parameter file is
written by the fit from block simulations at one corner. Every state is updated in closed form
over its step, so the figures do not depend on the step (5 ps by default).

Design
------

We model the macro as four sampled paths behind ideal RF pins, a stacked readout with a fixed
ratio, one baseband pole and a compressing envelope. The symbols below are those of the
parameter file.

LO phases
~~~~~~~~~

A 2-bit divider state advances on every rising edge of CLKP and of CLKN, so each of the four
phases lasts a quarter of the LO period T_LO, in the order PH0, PH90, PH180, PH270. T_LO is measured
over the last four counted edges. Every phase is off when no edge has come for 2 ns, or when CLKP
and CLKN have been equal for more than 50 ps in the last 2 ns. A clock whose CLKN is stuck or
follows CLKP therefore gives no conversion. The model converts again when the clock resumes, and
the circuit may not (datasheet, Pins).

Sampling
~~~~~~~~

The differential pin voltage is v_rf = RFP - RFN. While phase k is high, the differential path
voltage p_k moves toward v_rf with tau_s = r_switch c_path, and the other three hold. Over a step of
length dt, with v_rf taken as linear from u_0 to u_1 and slope s = (u_1 - u_0)/dt, the exact update is

   p_k <- u_1 - s tau_s + (p_k - u_0 + s tau_s) exp(-dt/tau_s)

A step is split at every clock edge, so the phase windows are exact. For a tone at f_LO the value
held at the end of a window, over the tone amplitude, is

   H = (exp(j w W) - exp(-W/tau_s)) / ((1 + j w tau_s)(1 - exp(-W/tau_s))),   W = T_LO/4

which tends to 1 for fast tracking and to sin(pi/4)/(pi/4) = 0.900 for slow tracking. The model
divides \|H\| out, using the measured T_LO, so the pin-referred gain is exactly gain_db.

Readout
~~~~~~~

Each path voltage is read at the end of its own phase (s_k), as the readout switches do on the
opposite phase. The path-capacitor amplitudes and the stacked readout are

   path_i = c g (s_0 - s_2) / 2,   path_q = c g (s_1 - s_3) / 2,   g = 10^(gain_db/20) / (ratio \|H\|)

   readout_i = ratio path_i,   readout_q = ratio path_q

where c is the compression factor below. With this sign, BBQ leads BBI by 90 degrees for a tone
above f_LO and lags it for a tone below, as for the transistor circuit. path_i, path_q, readout_i
and readout_q are signals of the model, so a testbench can read the ratio. With every phase off the
readout is zero and the baseband decays to VCM.

Baseband pole and outputs
~~~~~~~~~~~~~~~~~~~~~~~~~

A first-order low pass with tau_bb = 1/(2 pi bandwidth_hz) takes readout_i to v_i (and likewise Q),
updated exactly for an input held over the step. The outputs are BBIP = VCM + v_i/2,
BBIN = VCM - v_i/2, BBQP = VCM + v_q/2 and BBQN = VCM - v_q/2.

VCM rises toward vcm_share (VDD - VSS) with time constant vcm_tau after EN rises. A part that is
enabled when the simulation starts begins at its operating point, as the transistor benches do.

Compression
~~~~~~~~~~~

An envelope follower takes the peak of \|v_rf\| with instant attack and release with tau_bb. The
gain is multiplied by c = 1/sqrt(1 + (peak/compression_v)^2). The envelope of a wanted tone with a
blocker beats at their offset, and the beat mixes the downconverted blocker onto the IF. With a
-5 dBm blocker this cross term costs about as much again as the mean of c alone.

Input impedance
~~~~~~~~~~~~~~~

The differential impedance at RFP-RFN for a tone at f is Z = 1/Y with

   Y = j 2 pi f C + 1 / (r_switch + r_path / (1 + j (f - f_LO)/zin_bandwidth_hz))

   C = c_rf + (code - tune_code) c_rf_step

where code is the value on TUNE3 to TUNE0 and c_rf and tune_code belong to the selected range.

The terminations reach the pins through the switches, so r_path and its pole are the baseband
impedance seen from the RF side, in series with r_switch and in parallel with the RF-node
capacitance. The pole of this impedance (11 to 26 MHz over the corners) lies far below the
baseband pole of the pin-referred gain (76 to 146 MHz), because it is set by the baseband nodes
together with the path capacitors that they share charge with. f_LO is the measured LO, or the range's fitted f_lo before the clock has been seen. The RF
pins themselves are ideal voltage inputs. A testbench applies the voltage that its source develops
across Z, and calls ``dut.input_impedance(f, resistance, reactance)`` for it.

Parameter file
--------------

One ``key value`` pair per line, with no comments. The model stops with ``$fatal`` on a missing
file, a missing, unknown or repeated key, an unparsable line or a value out of range. The file
is named by ``+helder_params=PATH``, or else by the module parameter PARAMS_FILE. The range keys
come twice, with the prefix ``low_`` or ``high_``, and HIGH_RANGE selects the set.

================  =====  ==================================================================
Key               Unit   Meaning
================  =====  ==================================================================
f_lo              Hz     LO at which the range was fitted
gain_db           dB     BBIP - BBIN amplitude over RFP - RFN amplitude, baseband pole taken out
bandwidth_hz      Hz     baseband pole
ratio                    readout amplitude over path-capacitor amplitude
c_rf              F      differential RF-node capacitance at tune_code
tune_code                tuning code of the fit, an integer from 0 to 15
r_path            ohm    in-band differential resistance of the paths, switch excluded
zin_bandwidth_hz  Hz     pole of r_path
c_rf_step         F      differential capacitance of one code of the tuning bank (global)
r_switch          ohm    path switch resistance (global)
c_path            F      differential path capacitance, two 8 pF in series, 4e-12 (global)
compression_v     V      differential pin voltage at which the gain is down 3 dB (global)
vcm_share                VCM over VDD - VSS (global)
vcm_tau           s      VCM time constant after EN rises (global)
================  =====  ==================================================================

``tests/cases/hand_entered_params.txt`` holds hand-entered test values near the transistor
circuit at typical (5.3 dB of pin-referred gain, a ratio of 1.93, baseband poles of 40 and 45 MHz,
impedance poles of 15 and 20 MHz, and 1.2 pF at code 13 and 0.3 pF at code 1 with 75 fF a code).
It serves the tests and stands in for the fitted file until the fit has run.

Pins and faults
---------------

==========  =========  =====================================================================
Pin         Type       Use
==========  =========  =====================================================================
VDD, VSS    real       VDD - VSS outside 1.08 to 1.32 V gives one ``$error``, discharges the
                       model and holds every output at 0 V until it returns
CLKP, CLKN  logic      complementary clock at 2 f_LO
RFP, RFN    real       a value that is not a finite number is taken as 0, with one warning
HIGH_RANGE  logic      picks the parameter set. An LO outside 0.6 to 0.9 GHz (low) or 0.9 to
                       1.2 GHz (high), with 2 % slack, gives one warning once the clock and
                       range have been steady for four edges
EN          logic      low discharges the paths and holds every output at VSS. X or Z counts
                       as low, with one warning
TUNE0 to    logic      tuning code, TUNE0 the LSB. It sets the RF-node capacitance of the
TUNE3                  input impedance only. An X or Z bit counts as low, with one warning
BBIP to     real       baseband outputs, never X, Z or NaN
BBQN, VCM
==========  =========  =====================================================================

Tuning pins and Verilator
-------------------------

The bank switches capacitance from RFP and RFN to VSS, so in the model the code moves the RF-node
capacitance of the input impedance and nothing else. Gain, poles and ratio stay those of the range.
In the schematic run at typical (working tree over c83a8d2) the fit ran the low range at code 13
and the high range at code 1, with 1.309 and 0.287 pF, so one code is 85.2 fF. That is 10 fF more
than the bank's MIM capacitors alone, so c_rf_step also carries whatever else differs between the
two ranges' fits. The model bench in the same run read

================  ==============  ==============
Figure            Low, 0.6 GHz    High, 1.2 GHz
================  ==============  ==============
Model, upper      11.090 dB       11.732 dB
Macro, upper      11.203 dB       11.850 dB
Model, lower      11.864 dB       12.095 dB
Macro, lower      11.021 dB       11.463 dB
================  ==============  ==============

so gain_error_db was 0.12 dB and gain_error_lower_db 0.84 dB, as the model's lower side is known
to read high (see Results).

Verilator 5.032 and 5.046 build the model without a warning at their default lint. They differ
from Icarus in ways that the model and its testbench had to avoid:

- ``$sscanf`` returns -1 once its format runs past the end of the line, so the reader splits each
  line itself and checks the number's form before ``atoreal``.
- NaN == NaN is true, so a finite value is tested as -1e30 < x < 1e30.
- ``$abs`` does not exist.
- ``$error`` stops the run. The self-checking testbench raises one on purpose, so it runs with
  ``+verilator+error+limit+2``, and a top level that must ride through a supply fault needs the
  same.
- ``$finish`` returns to the caller, so a failure branch after it must be an ``else``.
- A comment whose first word is verilator is read as a pragma.

The testbench is built with ``--binary --timing -Wno-ZERODLY``, because its clock delays are
computed at run time. With ``-CFLAGS -O0`` the build takes about 10 s and the 1.1 us run 1.4 s.
At Verilator's default -Os the build takes 21 s and the run 0.15 s, against 5.9 s in vvp.

Running it from a top level
---------------------------

The model needs ``timescale 1ps/1fs`` (it sets its own) and a parameter file::

   helder_mixer #(.PARAMS_FILE("helder_params.txt")) mixer (
       .VDD(vdd), .VSS(vss), .CLKP(clkp), .CLKN(clkn), .RFP(rfp), .RFN(rfn),
       .HIGH_RANGE(high_range), .EN(en),
       .TUNE0(tune[0]), .TUNE1(tune[1]), .TUNE2(tune[2]), .TUNE3(tune[3]),
       .BBIP(bbip), .BBIN(bbin), .BBQP(bbqp), .BBQN(bbqn), .VCM(vcm));

In Icarus, ``iverilog -g2012 model/helder_mixer.sv top.sv`` and ``vvp a.out +helder_params=PATH``.
In Verilator, ``verilator --binary --timing model/helder_mixer.sv top.sv --top-module top`` and
``obj_dir/Vtop +helder_params=PATH``. The RF pins
should be updated at least once per model step. The model samples them every STEP_PS and
interpolates linearly in between. Raising STEP_PS to 10 ps moves the gain at 1.2 GHz by 0.004 dB
and cuts the run time by 40 %.

Testbench and runner
--------------------

``benches/model_tb.sv`` drives the model from Thevenin sources at the RF pins. It computes each
tone's pin voltage as Vth Z/(Z + Zth) with the model's own input impedance at the tone, once the
model has measured the clock, and writes ``time bbip bbin bbqp bbqn vcm rf`` at a fixed step.
Phasors are peak values referred to cos(2 pi f t) at absolute time t.

==============================  ==============  ===========================================
Plusarg                         Default         Meaning
==============================  ==============  ===========================================
helder_params                                   parameter file
f_lo                            1e9             LO, the clock runs at 2 f_lo
high_range, en, clock           1               pin levels, clock 0 holds CLKP low
tune_code                       0               code on TUNE3 to TUNE0
en_rise                         0               time (s) at which EN rises, low before
vdd                             1.2             VDD, with VSS at 0
f_tone                          1.01e9          tone frequency
tone_vth_re, tone_vth_im        0               differential Thevenin voltage (V)
tone_zth_re, tone_zth_im        0               Thevenin impedance (ohm)
f_blocker, blocker_vth_re, ...  0               a second source the same way, off at 0
rf_start                        4/f_lo          time (s) at which the sources are applied
stop, sample                    130e-9, 1e-11   end time and record step (s)
out                             model_tb.txt    record
==============================  ==============  ===========================================

It prints ``zin_re``, ``zin_im`` and ``pin_amplitude`` at the tone, the same with the prefix
``blocker_`` for the blocker, ``lo_zin_re`` and ``lo_zin_im`` at f_LO, ``lo_frequency``, and
``c_rf``, the model's RF-node capacitance at the applied code.

``measure/model.py`` holds the bench port as equations (50 ohm source, the coupled-inductor
transformer of ``benches/common.sp``, solved as a 3 by 3 complex system) and ``run_model``. It
gives the Thevenin equivalent at RFP-RFN for a source of available voltage va (``thevenin``), and
the impedance and S11 at the 50 ohm port for a load across RFP-RFN (``port_impedance``,
``reflection_db``). ``run_model`` compiles the model and testbench once per working folder, waits
out 12 time constants of the baseband pole, and fits the baseband I and Q tones at
\|f_tone - f_LO\| over whole IF periods (100 ns at most). It returns gain_db and gain_q_db (referred to va),
i_amplitude, q_amplitude, iq_phase_deg, pin_amplitude, pin_gain_db, zin, zin_lo, lo_frequency,
tune_code and c_rf. The tuning pins take the code that is passed, or else the code that the benches
apply at f_LO. ``bank_code`` evaluates that code with ngspice from the bank_code function of
``benches/common.sp``, so the formula lives in one place. A failed compile or run, a ``$fatal`` or
``$error`` of the model, a truncated or garbled record or a value that is not a finite number
raises MeasurementError. From the shell::

   python3 -m measure.model_command run --params tests/cases/hand_entered_params.txt --high-range 1 --f-lo 1.2e9 --f-tone 1.21e9

Checks
------

``make test`` runs ``tests/model_check.sv``, a self-checking testbench of the model with the
hand-entered file, in Icarus and in Verilator through pytest. A simulator that is missing fails its
tests. The testbench checks the RF-node capacitance at the fitted code and two other codes in each
range against the file. It drives 10 mV at the pins and checks the I and Q amplitude at a 10 MHz IF
against gain_db and the pole within 2 % at 1.2 and 0.6 GHz, BBQ leading BBI by 90 degrees above the
LO and lagging below, the ratio of readout_i to path_i, no conversion with the clock held, with
CLKN equal to CLKP and with CLKN stuck low, zero outputs with EN low and with VDD at 1.0 V, and
that no output is NaN or infinite. It prints PASS or stops with ``$fatal``. Because the outputs are
real, X and Z cannot appear on them, and a stand-in model whose BBIP is NaN
(``tests/cases/broken_mixer.sv``) must make the testbench fail in both simulators. The pytest tests
also compare the bench port equations with an ngspice AC run of ``bench_port``
(``tests/cases/bench_port_ac.sp``) within 0.1 %, and check the runner on a garbled, incomplete or
missing parameter file, a truncated record and an output that is NaN. The model's tests took about
42 s of the 60 s that ``make test`` took, with two Verilator builds of about 12 s each among them.

Sweeps
------

Each target runs the model with ``MODEL_PARAMS``, by default the fit's file at typical
(``build/fit/typical/helder_params.txt``) and the hand-entered file until that exists, and writes
its record even when a point fails. Every point sets the tuning pins to the code that the benches
apply at its LO. A fitted file without tuning keys is refused, so ``make fit`` must be run again
after the tuning bank was added.

===================  ========================  ===================================================
Target               Record                    Contents
===================  ========================  ===================================================
bandpass-model       records/bandpass_model    gain against f_tone, f_LO +-150 MHz in 10 MHz steps,
                                               0.6 GHz low range and 1.2 GHz high range, with
                                               the peak and the centre (midpoint of the -3 dB
                                               points, linear in dB between sweep points)
sweep-port-model     records/port_model        S11 at f_LO and gain at f_LO + 10 MHz for L1 of
                                               15, 20 and 25 nH, k of 0.95 and 0.98 and c_rf
                                               and c_rf_step scaled by 0.5, 1 and 1.5
wake-up-model        records/wake_up_model     time from EN rising until VCM stays within 1 %
linearity-model      records/linearity_model   1 dB compression of the wanted tone and the
                                               blocker level (f_LO + 80 MHz) that costs it 1 dB,
                                               1.0 GHz high range
===================  ========================  ===================================================

``python3 -m measure.model_command fit-compression --params PATH`` picks compression_v so that the model
loses 0.11 dB to a -5 dBm blocker at 1.0 GHz, the figure of the transistor desense bench at typical
(extracted core, clean-clone run at commit 2cf2fe7). On the typical fit it gave 1.12 V, which the
fit writes as a constant at every corner, and the -15 dBm figure is the check.

Fit
---

The fit bench (``python3 -m measure.fit``, decks ``benches/fit.sp`` and ``benches/fit_probe.sp``)
simulates the extracted switch core and bb_bias alone at the corner. The gates are driven by
25 % pulses through a drive resistance, with the worst 10 to 90 % edges at the switch gates that
the fit measures first, in a run of the lo bench's deck at the same corner and at the range's LO
(1.2 GHz in the high range, 0.6 GHz in the low range). The drive resistance is an estimate of
0.79 ohm per ps of the high range's rising edge, twice that in the low range, where one of the two
equal driver segments drives (notes Testbenches and measurement, section Gate edges of the fit and
core benches). The fit prints the edges and resistances it used. The tone comes
through the bench port, and sense sources give the current into each RF pin. The tuning pins
carry the code that bank_code of the bench parts gives at the range's LO, and the deck prints it.
Each range runs twice, with the tone 10 MHz above its LO (one IF period) and 40 MHz above it (two
periods), both after 30 ns of settling.

- gain_db comes from the ratio of the baseband I amplitude to the RF pin amplitude at the two
  offsets, which also gives bandwidth_hz as a first-order pole. The 10 MHz figure is referred
  back to DC with that pole.
- ratio is the stacking ratio at the 10 MHz offset, measured as in the conversion bench.
- The impedance at the pins at 10 MHz fixes r_path and zin_bandwidth_hz for a trial c_rf, and c_rf
  is chosen so that the 40 MHz impedance is matched best. The miss there is printed
  (zin_far_miss_pct, 0.5 to 9.7 % over the corners).
- tune_code is the code that the deck applied, and c_rf_step is the difference of the two
  ranges' c_rf over the difference of their codes. The fit stops when both ranges use one code,
  or when c_rf does not grow with the code.
- A static copy of the core with G0 high gives r_switch from a 10 uA probe current. A copy with
  every gate high gives the capacitance that VCM charges and the resistance that it charges
  through, from its admittance at 100 kHz, and vcm_tau is their product.

The fit takes about 1.5 CPU-minutes at typical, of which the two LO runs take about 40 s. The
model bench repeats it, simulates both sidebands
of the whole macro at the conditions of gain_low and gain_high (``benches/macro.sp``), and runs the
model at the same conditions with the code that the macro deck applied. It prints gain_error_db for
the upper sideband, which model_agreement holds, and gain_error_lower_db for the tone 10 MHz below
the LO, which no row holds. With the upper sideband alone the bench took 4.2 (slow_hot) to 6.4
CPU-minutes (fast_cold) a corner in the clean-clone run at 6eda03b. At typical on the schematic,
with the tuning bank, it took 5.7 CPU-minutes with the upper sideband alone and 9.6 with both (user
and system time of ``signoff sim ... model --corner typical --schematic``, working tree over
c83a8d2). With the readout slip planted the fit's ratio at 1.2 GHz reads 1.30 at typical, while the
model's agreement, refitted from the slipped circuit, cannot see it.

The fit once took its edges from a table copied from an lo run at commit 2cf2fe7, with the
low range's edges taken at 0.9 GHz. We ran the model bench and the fit bench at typical before
and after the fit took its edges from the LO path (``signoff sim signoff/helder_mixer.toml model
--corner typical -j 1`` and the same for fit, extracted core, commit 59c87ed against 5d8c15b). The
machine carried other work at a load of 6 to 7 on 8 cores, so the CPU of equal work scattered by
up to 30 %, and the analysis times of the LO runs are the measure of what was added.

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Table
     - LO path
   * - high range rise / fall (ps), drive (ohm)
     - 48 / 45, 38
     - 48.21 / 45.35, 38.09
   * - low range rise / fall (ps), drive (ohm)
     - 73 / 66, 76
     - 74.27 / 67.14, 76.17
   * - fit bench high_ratio
     - 1.9312
     - 1.9310
   * - model bench gain_error_db (dB)
     - 0.1793
     - 0.1775
   * - fit bench, user CPU and wall time (s)
     - 27.8, 28.9
     - 52.6 to 58.7, 53.3 to 60.1
   * - model bench, user CPU and wall time (s)
     - 458.7, 467.9
     - 404.8, 406.7
   * - LO runs, ngspice analysis time (s)
     -
     - 14.5 to 31.2 (1.2 GHz), 25.8 (0.6 GHz)

The LO runs add about 40 s of analysis to the model bench and 20 to 30 s to the fit bench at each
corner, and the fit bench runs again at every corner under the readout_slip_model fault, which
comes to about 6 CPU-minutes over a sign-off, estimated from these runs at typical only.

We first wrote the impedance with the pole of the pin-referred gain. The fit then gave a negative
shunt conductance, because the impedance around the LO falls with a pole of 11 to 26 MHz while
the gain from the pins has its pole near 100 MHz, so the impedance has a pole of its own. A
third run with the tone 10 MHz below the LO was tried to fit both sides, with an offset of the
impedance's centre from the LO as a fourth term. A grid search over c_rf of 0.3 to 1.5 pF and
centre offsets of -15 to +15 MHz matched the other two offsets at best within 8.3 % (low range)
and 4.3 % (high range), with both terms at the edge of the grid, so the fit keeps the two offsets above the LO,
and the model's passband is close to symmetric about the LO where the transistor circuit's is
not (see below).

The first sweep with the fitted file failed at 20 MHz from the LO in both ranges, with a
baseline drift of 14 %. The fitted baseband poles (98 and 144 MHz) settle so fast that the
runner started its window 27 ns in, while the drift measurement averages over 50 ns at that
offset and so reached back to before the tone began. The window now starts only after the
tone's start, the pole's settling and half the averaging length have all passed.

Results
-------

The records come from one run of each target with the parameter file of the fit at typical
(``make fit`` at commit 2a89952, extracted core with the tuning bank at the code of each range's
fit frequency).

==========================================  ==================  ==================
Figure (records/bandpass_model.txt)         Low range, 0.6 GHz  High range, 1.2 GHz
==========================================  ==================  ==================
Peak gain (from va)                         11.34 dB            11.42 dB
Peak offset from f_LO                       -9.2 MHz            -7.9 MHz
-3 dB points                                553.6, 628.3 MHz    1157.5, 1226.3 MHz
Centre offset from f_LO                     -9.0 MHz            -8.1 MHz
==========================================  ==================  ==================

With the bank the model's passband sits about 8 to 9 MHz below the LO in both ranges, where the
transistor conversion bench reads the two sidebands within 0.2 dB of each other at every corner.
The model's lower side reads high, as it did before the bank (by up to 1.9 dB at 1.2 GHz in the
bandpass records made then), and the model bench now prints that error as gain_error_lower_db.
The model's lower side should therefore not be trusted closer than about 1 to 2 dB.

At 1.0 GHz, high range, the wanted tone compresses by 1 dB at 0.7 dBm, and a blocker at
f_LO + 80 MHz costs it 1 dB at 4.5 dBm (records/linearity_model.txt). compression_v is 1.12 V,
fitted before the bank.

=======================  ==================  ======================================
Blocker                  Model               Transistors (desense bench, extracted
                                             core, typical, clean-clone run at
                                             commit 2cf2fe7, fixed RF capacitance)
=======================  ==================  ======================================
-5 dBm                   0.120 dB            0.11 dB
-15 dBm                  0.012 dB            0.008 dB
=======================  ==================  ======================================

VCM settles within 1 % 3.15 us after EN rises, which is vcm_tau ln(100) for the fitted time
constant (records/wake_up_model.txt).

Over the port sweep (records/port_model.txt), the model with the bench's transformer (20 nH,
k = 0.98) and the fitted c_rf reads S11 of -14.8 dB at 0.6 GHz and -13.6 dB at 1.2 GHz, against
-16.1 and -13.6 dB from the s11 bench at typical (``make sweep-gain-s11``, extracted core). S11 at
0.6 GHz ranges from -9.1 dB (25 nH, k of 0.98, 1.5 times c_rf) to -20.1 dB (15 nH, k of 0.95),
and the gain at 1.2 GHz falls with L1 and c_rf (11.5 dB at 15 nH and half c_rf, 8.9 dB at 25 nH
and 1.5 times c_rf).

The step was checked on one point (1.2 GHz, tone 10 MHz above, high range): 10.2558 dB at 2 ps,
10.2548 dB at 5 ps and 10.2511 dB at 10 ps, in 3.0, 1.3 and 0.8 s of wall time. The wall times
of the targets with the typical fit, with other simulations running, were 63 s for bandpass-model, 40 s for
sweep-port-model, 8 s for wake-up-model and 31 s for linearity-model (the run times in the records). The testbench alone
runs 130 ns at 1.2 GHz in 1.2 s of vvp.

What the model leaves out
-------------------------

- The LO path's real edges and duty. Every phase is exactly one clock half period, and \|H\| is
  computed for a 25 % window, so the gap, the overlap and the duty of the transistor LO path act only
  through the fitted gain at the fitted LO.
- Noise of every kind.
- Harmonics beyond the conversion of the fundamental. The sampler also converts tones near 3 f_LO
  and 5 f_LO, but nothing there is fitted, and the gain near those harmonics should not be trusted.
- Port-level impedance at the LO harmonics, and LO leakage to the port. Z is the equation above,
  valid near f_LO.
- Nonlinearity other than the envelope compression: no second-order products, no DC offset and no
  I/Q mismatch.
- Any baseband load other than the one that the fit was run with.

Design failures
---------------

Slow first cut in Icarus
~~~~~~~~~~~~~~~~~~~~~~~~

The first cut took 5.9 s for 130 ns at 1.2 GHz with a 2 ps step. A profile of vvp showed most of
the time in loads of real variables and in task and system-function calls, each of which costs
far more than the arithmetic. The step work was gathered into one task, the decays over a whole
step are kept until the step or range changes, EN, HIGH_RANGE and the supplies are applied only
when they change, and the testbenches turn each tone as a phasor instead of calling $cos and $sin.
With the default step raised to 5 ps a run of that length takes about 1.2 s.

Band warning at a change of range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The self-checking testbench switches the clock and HIGH_RANGE together, and the model warned
that a 1.2 GHz LO was outside the low range, because the period was still measured over edges of
the old clock. The band is now judged only after four edges with the same range and period.

VCM starting from zero
~~~~~~~~~~~~~~~~~~~~~~

With EN high from time 0, VCM first rose from 0 V with vcm_tau, so every run sat 0.8 us away from
its operating point (0.027 V instead of 0.24 V in a 150 ns run). A part enabled from the start now
begins at its operating point, and only a rising EN starts the wake-up.
