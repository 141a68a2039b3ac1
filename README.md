# helder-mixer

helder-mixer is the receive front end of a sub-GHz wireless microcontroller on IHP SG13G2. It is a fully passive, differential 4-path bottom-plate N-path filter/mixer. The baseband is read from the bottom plates of the path capacitors during the opposite LO phase, when each plate sits at twice its own sampled voltage. This capacitive stacking nearly doubles the baseband with no active stage, so the only supply current is the LO path's and a small bias current (first reference document below, Section II). The LO runs from 0.6 to 1.2 GHz, the supply from 1.08 to 1.32 V and the temperature from -40 to 85 C.

The transformer's magnetising inductance resonates with the capacitance at RFP and RFN, and that resonance must follow the LO over the octave to keep the passband centred on it. A four-bit binary-weighted capacitor bank on each RF node does this. Its code is set on the static pins TUNE0 to TUNE3 and depends on f_LO alone.

```
 50 ohm port ── 1:2 transformer ── RFP/RFN ── switch_core ── BBIP BBIN BBQP BBQN ── bb_bias (R_T to VCM, EN)
   (board)      (Q 20, CT to VSS)                 │ G0 G90 G180 G270, TUNE0..TUNE3
 CLKP/CLKN (2 f_LO) ── lo_divider ── PH0..PH270 (25 %) ── 4 x lo_driver (HIGH_RANGE)

 switch_core, phase k:  RFP ── CP[k] ── AP[k] ──┬── Sbp[k] (G k) ──┬── AN[k] ── CN[k] ── RFN
                                                └── Sro (G k+180) ── BB   └── Sro (G k+180) ── BB
 tuning bank, bit b:    RFP ── CKP[b] ── KP[b] ── switch (TUNE b) ── VSS, and the same on RFN
```

| Block | File | Contents |
|---|---|---|
| lo_divider | `circuits/lo_divider.sp` | clock inverters, two pass-gate latches that write both storage nodes at once, buffers on I, IB, Q and QB, four 25 % phase gates |
| lo_driver | `circuits/lo_driver.sp` | two equal tapered segments, segment B enabled by HIGH_RANGE with a split-gate last stage (four instances) |
| switch_core | `circuits/switch_core.sp`, drawn by `layout/switch_core.py` | eight 8 pF path capacitors, four shared bottom-plate switches, eight readout switches on the opposite phase, four 3.5 pF readout capacitors, eight 200 kohm plate bleeds, and on each RF node a four-bit binary-weighted tuning bank to VSS (0.1415 pF a step, half of every bit at each end of the core) |
| bb_bias | `circuits/bb_bias.sp` | rhigh divider for VCM at 0.2 VDD with an EN header, 10 pF VCM decoupling, four rhigh terminations R_T (4.5 um long, about 1.6 kohm at typical) |
| helder_mixer | `circuits/helder_mixer.sp` | the top level, with estimated wire loads outside the drawn core |

## Layout

The switch core is drawn by one KLayout script from the kit's PCells, and `make layout` writes `build/gds/switch_core.gds` and the picture below. The core measures 459.0 x 205.4 um (94283 um^2). The RFP path capacitors form the upper row and the RFN ones the lower row, with the switches in a strip between them and the I and Q halves drawn as mirror images, so every phase and both sides see the same wiring. The gate lines G0 to G270 leave the core together through a channel on its centre line, between the I and Q capacitor columns, and their ports lie side by side on TopMetal2 at the middle of the lower edge, where the LO path is to be placed. The tuning bank stands at both ends of the core above the readout capacitors, and TUNE0 to TUNE3 run the full width over the switch strip. The placement, the matching and the extracted capacitance of each net are described in the notes Switch core and baseband bias (sections Layout, Gate channel and Tuning bank).

![switch core layout](doc/switch_core_layout.png)

The core is checked by `signoff` with the kit's DRC and with LVS against its schematic. It is extracted for capacitance only (Magic), and every bench simulates the extracted core in place of the schematic. `make extracted` writes that netlist with the fingers of each switch merged into one device, because Magic's netlist has one device per finger and took about three times the CPU time for the same figures within 0.05 dB. The wiring outside the core, and the resistance of the core's gate lines, remain estimates in the top level.

## Results

The helder-mixer datasheet in `doc/` gives every characteristic with its minimum, typical and maximum over the corners, the tuning code against f_LO, the real-number model and its agreement with the transistors, and the plots. The figures below come from the clean-clone run of `.ci/run` at commit a5965a0 (`signoff run` on both configurations). Every bench simulates the drawn switch core as extracted (capacitance only, fingers merged), with the tuning bank at the code of f_LO, the LO path and bb_bias on the schematic with their own wire estimates, and the floorplan's wire loads between the blocks. The macro configuration ended SIGNOFF OPEN, and the core's configuration ended SIGNOFF PASS. Limits are the specification's, except for the rows marked as the project's own. The 3-sigma rows read the 10 fixed-seed mismatch samples at typical as a distribution (mean less 3 sigma for a minimum, mean plus 3 sigma for a maximum).

| Row | Limit | typical | Worst corner | Netlist |
|---|---|---|---|---|
| gain_low, 0.6 GHz, low range | at least 7 dB | 10.53 dB | 8.90 dB (slow_hot) | extracted core |
| gain_high, 1.2 GHz, high range | at least 7 dB | 10.56 dB | 8.41 dB (slow_hot) | extracted core |
| stacking_ratio, 1.2 GHz | at least 1.6 | 1.886 | 1.706 (slow_hot) | extracted core |
| stacking_ratio_core, core alone, 1.2 GHz | at least 1.6 | 1.897 | 1.737 (slow_hot) | extracted core (core bench) |
| s11_600 | at most -7 dB | -14.49 dB | -9.23 dB (slow_cold) | extracted core |
| s11_1000 | at most -7 dB | -12.60 dB | -7.99 dB (slow_cold) | extracted core |
| s11_1200 | at most -7 dB | -11.56 dB | -7.70 dB (slow_cold) | extracted core |
| function_typical, smaller of I and Q, 1.0 GHz | at least 7 dB | 10.76 dB | | extracted core |
| function, every corner | at least 7 dB | 10.76 dB | 8.81 dB (slow_hot) | extracted core |
| desensitization, -15 dBm blocker | at most 1 dB | 0.018 dB | 0.061 dB (slow_cold) | extracted core |
| desensitization_strong, -5 dBm (stretch) | at most 1 dB | 0.20 dB | 0.70 dB (slow_cold) | extracted core |
| lo_duty_high, 1.2 GHz | 22 to 25 % | 23.32 % | 23.17 (slow_hot) to 23.95 % (slow_cold) | LO path schematic, extracted core as load |
| lo_gap_high, 1.2 GHz | at least 0 ps | 13.1 ps | 7.7 ps (slow_cold) | LO path schematic, extracted core as load |
| lo_duty_low, 0.9 GHz | 22 to 25 % | 23.63 % | 22.39 (slow_cold) to 23.99 % (fast_cold) | LO path schematic, extracted core as load |
| lo_gap_low, 0.9 GHz | at least 0 ps | 13.9 ps | 10.3 ps (fast_cold) | LO path schematic, extracted core as load |
| lo_duty_high_mismatch and lo_duty_low_mismatch, 10 samples | 22 to 25 % | 22.03 to 24.59 % and 22.49 to 24.44 % | | LO path schematic, extracted core as load |
| lo_gap_high_mismatch and lo_gap_low_mismatch, 10 samples | at least 0 ps | 6.2 to 12.9 ps and 7.1 to 13.3 ps | | LO path schematic, extracted core as load |
| power_high, 1.2 GHz | at most 4.5 mW | 3.76 mW | | LO path schematic, extracted core as load |
| power_low, 0.9 GHz | at most 3 mW | 2.20 mW | | LO path schematic, extracted core as load |
| model_agreement, model against the whole macro, upper sideband | at most 1 dB | 0.11 dB | 0.21 dB (slow_hot) | model against extracted core |
| centring_600_low, 0.6 GHz, low range (own) | -0.5 to 0.5 dB | -0.01 dB | -0.22 (slow_cold) to 0.09 dB (fast_cold) | extracted core |
| centring_900_low, 0.9 GHz, low range (own) | -0.5 to 0.5 dB | -0.01 dB | -0.16 (slow_cold) to 0.03 dB (fast_cold) | extracted core |
| centring_900_high, 0.9 GHz, high range (own) | -0.5 to 0.5 dB | -0.04 dB | -0.14 (slow_cold) to 0.01 dB (fast_cold) | extracted core |
| centring_1200_high, 1.2 GHz, high range (own) | -0.5 to 0.5 dB | -0.07 dB | -0.08 (slow_cold) to -0.04 dB (slow_hot) | extracted core |
| lo_gap_high_3sigma, mean less 3 sigma (own) | at least 0 ps | 3.28 ps | | LO path schematic, extracted core as load |
| lo_duty_min_high_3sigma (own) | at least 22 % | 21.56 %, missed | | LO path schematic, extracted core as load |
| lo_duty_max_high_3sigma (own) | at most 25 % | 25.24 %, missed | | LO path schematic, extracted core as load |
| lo_duty_high_hot_wcs, slow_cold at 85 C (own) | 22 to 25 % | | 22.23 % (slow_cold at 85 C) | LO path schematic, extracted core as load |
| noise_figure, estimate (stretch) | at most 7 dB | 6.09 dB | 7.90 dB (slow_hot), missed | extracted core, LTI equivalent |

The gate lines now leave the core through a channel at its centre line, the switches are a third narrower and the driver's output stage with them, and both LO blocks carry wire estimates of their own. Against the clean-clone run at c1651a0, before that rework, the rows with the least margin move as below. The worst corner of every gain row stays slow_hot and of every S11 row slow_cold.

| Row | c1651a0, typical / worst | a5965a0, typical / worst |
|---|---|---|
| gain_low, 0.6 GHz | 10.51 / 9.19 dB | 10.53 / 8.90 dB |
| gain_high, 1.2 GHz | 10.55 / 8.85 dB | 10.56 / 8.41 dB |
| stacking_ratio | 1.928 / 1.804 | 1.886 / 1.706 |
| s11_1000 | -14.85 / -9.15 dB | -12.60 / -7.99 dB |
| s11_1200 | -13.59 / -8.60 dB | -11.56 / -7.70 dB |
| power_high, 1.2 GHz | 4.37 mW | 3.76 mW |
| power_low, 0.9 GHz | 2.47 mW | 2.20 mW |

The rows marked missed stand in `signoff/pending` with their analysis. The two high-time rows at 3 sigma at 1.2 GHz are missed after three recorded attempts on the LO path (notes lo_divider, section Floorplan, wire estimates and timing at 3 sigma), while the gap row at 3 sigma and the hot wcs crossing are now met. The noise figure is a stretch row and gates nothing. The quadrature, clock-duty, phase-order and 0.9 GHz 3-sigma rows, the fitted stacking ratio and the loss terms of the conversion bench are in the datasheet.

The crossings of process, supply, temperature and passives are recorded in `records/crossings.txt` (`make crossings`, commit 3404f44, whose circuits are those of a5965a0). The core bench holds a stacking ratio of 1.83 to 1.92 at all eight crossings, and the lo bench meets every row at all of them, with the shortest high time 22.23 % at ss, 1.08 V, 85 C with the passives at wcs.

## Pins

| Pin | Direction | Level and use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLKP, CLKN | input | rail-to-rail complementary clock at 2 f_LO. The CLKP high time at half supply must be 49.5 to 50.5 % of the clock period, because PH0 and PH180 last one half of the clock and PH90 and PH270 the other. |
| HIGH_RANGE | input, static | 1 for an LO of 0.9 to 1.2 GHz (both driver segments), 0 for 0.6 to 0.9 GHz (one segment) |
| EN | input, static | 1 for operation. With EN low, VCM and the baseband nodes rest at VSS. |
| TUNE0 to TUNE3 | input, static | tuning code of the RF bank, TUNE0 the LSB. Each high bit adds its capacitance from RFP and from RFN to VSS. The code depends on f_LO alone and is listed in the datasheet, section Tuning code. |
| RFP, RFN | analog input | from the secondary of a 1:2 transformer whose centre tap is at VSS |
| BBIP, BBIN, BBQP, BBQN | analog output | I and Q baseband. BBQ leads BBI by 90 degrees for a tone above the LO. Each node may be loaded with 0.3 pF. |
| VCM | analog output | baseband common mode, 0.2 VDD, for the next stage |

## Running it

Two commands do everything on a fresh machine with the tools listed below:

```
make conversion    # the main job: the conversion bench at typical, 1.0 GHz, high range
make test          # the tests of the measurement code
```

`make s11`, `make desense`, `make lo` and `make noise` run one bench of the macro at one corner (`CORNER=slow_hot` picks another), and `make core` runs the drawn core alone. Each of them first draws and extracts the core (`make layout`, `make extracted`). `make signoff` runs the full sign-off of the macro, and `make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (records/crossings.txt). `make divider-speed` sweeps the lo bench at slow_hot from 1.2 to 1.45 GHz and states the highest f_LO at which the gaps stay positive (records/divider_speed.txt), and `make gate-edges` writes the core bench's gate-edge table from the lo bench at the four sign-off corners.

`make sizing-sweep` is the sweep that the tuning bank was sized from. It runs the conversion and s11 benches at typical, slow_cold and slow_hot with all bank bits off and an ideal capacitance added at each RF pin, for R_T drawn 4, 4.5 and 5 um long, and writes `records/bank_sizing_4u.txt`, `records/bank_sizing_4.5u.txt` and `records/bank_sizing_5u.txt`. Its runs add up to about 11 hours of ngspice analysis time, measured while the machine carried about twice as many jobs as cores (the status lines of the three records), and CI does not run it.

`make bank-cases` runs the bank at its 1.0 GHz code under a -5 dBm blocker at f_LO + 80 MHz, and with the code stepped while the LO runs, at the four sign-off corners (`cases/helder_mixer.toml`), and writes `records/bank_cases.txt`. The datasheet's section Tuning bank in operation gives its figures.

The real-number model of the macro (`model/helder_mixer.sv`, described in the notes Real-number model) takes its parameters from the fit bench, and `make fit` writes them for the typical corner. `make bandpass-model`, `make sweep-port-model`, `make wake-up-model` and `make linearity-model` run the model with that file and write their records in `records/`. `make sweep-gain-s11`, `make bandpass-transistor` and `make lo-phases` run the typical sweeps of gain, S11 and sideband balance against f_LO, of the bandpass around f_LO and of the LO phases at the switch gates on transistors, and write their records in `records/` (described in the notes Typical sweeps on transistors). `make linearity-transistor`, `make intermod-transistor`, `make harmonics-transistor`, `make lo-leakage-transistor` and `make mismatch-transistor` characterise the macro on transistors at typical, 1.0 GHz in the high range: compression and blocker desensitization, out-of-band IIP3, the response at 3 and 5 f_LO, LO leakage at the port, and image rejection and baseband DC offset over the 10 mismatch samples. Each writes its record in `records/` with the figures derived from its runs, CI runs none of them, and the datasheet's section Linearity and harmonic response gives their figures. `make plots` draws the datasheet's plots from those records. It needs matplotlib, which CI does not install, from `requirements-doc.txt`.

`.ci/run` installs the Python packages, make, Icarus Verilog and Verilator, runs the tests, draws and extracts the core, and then runs `signoff run` on both configurations in `signoff/`: `helder_mixer.toml` (kind models, the whole macro with the extracted core) and `switch_core.toml` (kind analog, the drawn core alone with DRC, LVS, its own bench and the readout slip aimed at stacking_ratio_core). Its last lines give the wall time and the CPU time of the whole job (`ci cpu time`, user and system time of the script and every child process).

The project needs these tools, which come with the machine image and are not installed by the project:

- `signoff`, the sign-off command. It runs every bench at every corner and holds each figure to its limit, and it runs the kit's DRC, LVS and extraction on the drawn core (KLayout, Magic and netgen). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `PDK_ROOT`.
- KLayout's Python module, in the Python named by `PYTHON_EXE`, for the layout script.
- Python 3 with numpy and pytest (`requirements.txt`, from PyPI).

## Benches and measurement

Every bench is a plain ngspice deck in `benches/` that simulates the whole macro on transistors, starting from the DC operating point with an `.ic` on one storage node of each latch. The clock comes through 100 ohm with 40 ps edges, and the static pins through 1 kohm. TUNE0 to TUNE3 carry the code that the function bank_code of the bench parts (`benches/common.sp`) gives for f_LO, unless a run sets tune_code. Each baseband node carries 0.3 pF. The 50 ohm port feeds a coupled-inductor transformer (L1 = 20 nH, k = 0.98, Q = 20 at f_LO, centre tap at VSS), also in the bench parts. The figures are computed by the Python package `measure`, which reads the waveforms that each deck writes and prints `name = number` lines.

| Bench | What it runs | Main figures |
|---|---|---|
| conversion | tone at f_LO + 10 MHz and then at f_LO - 10 MHz, -40 dBm available | gain_db (the smaller sideband, differential I), gain_iq_db, ratio, sideband_db (upper less lower), iq_error_deg, and the loss terms port_db, rf_db and cap_db |
| s11 | tone exactly at f_LO, at two tone phases, over ten LO periods | s11_db (the worse phase) |
| desense | wanted tone with and without a CW blocker at f_LO + 80 MHz | desense_db |
| core | the drawn core alone at 1.2 GHz with bb_bias, its gates driven by 25 % pulses through the drivers' output resistance, with the gate edges that the lo bench measures at the same corner (`benches/gate_edges.sp`, written by `make gate-edges`) | ratio, gain_db, and the edges it used (edge_rise_ps, edge_fall_ps, r_drive_ohm) |
| lo | no RF, clock only | duty_pct (the phase furthest from 23.5 %), gap_ps, order_errors, edge times, skews, power_mw |
| noise | LTI equivalent with harmonic shunt resistance, element values probed from the blocks at the same corner | nf_db, an estimate from .noise |

Gain is referred to the available voltage of the 50 ohm source, which is half its open-circuit voltage. A measurement window covers whole IF periods (one 100 ns period, after 30 ns of settling in the conversion bench and 50 ns in the desense bench) or whole LO periods, and a window whose baseline moves by more than 5 % of the tone is rejected.

## Simulation time

The CPU times come from the clean-clone run of `.ci/run` at commit a5965a0, which took 1475 s of wall time on 8 cores and printed a CPU time of 9754 s (162.6 CPU-minutes). The macro's spec check took 1333 s and its two planted faults 75 s, while the core's configuration ran beside it on one core (spec 211 s, faults 182 s). The times below are ngspice's analysis times in that run, with every core busy, which inflates them against a quiet machine. The clean-clone run at c1651a0, before the LO rework, took 168.3 CPU-minutes, with conversion at 57.1, s11 18.5, desense 38.3, lo 14.5, model 25.2 and fit 1.8 minutes.

| Bench | Runs | CPU in all |
|---|---|---|
| conversion | 20 | 50.6 min |
| s11 | 12 | 21.1 min |
| desense | 8 | 33.7 min |
| lo | 45 | 14.5 min |
| model | 4 | 25.9 min |
| fit | 4 | 2.5 min |
| noise | 4 | under 1 s each |
| core (switch_core configuration) | 4 | 2.9 min |

The fit and model benches now run the lo deck at their corner for the gate edges, which adds about 0.7 CPU-minutes to the fit bench in all. The spec check takes about 148 CPU-minutes. The conversion, s11 and desense decks run at a looser reltol than the sign-off default, and the extracted core is simulated with the fingers of each switch merged. The lo deck settles for 3 ns and measures 5 LO periods, which halved its cost against the former 6 ns and 10.5 periods and moves no duty by more than 0.001 percentage points, no time by more than 0.01 ps and the power by no more than 0.07 % (notes Testbenches and measurement, section Simulation time of the lo bench). The model bench runs the fit, both sidebands of the whole macro in each range and the model in a row at each corner. The transient decks are solved with KLU, the conversion and model decks settle for 25 ns with a 20p step cap, the s11 deck measures ten LO periods, and the fit bench runs only the part of the fit that gives fit_stacking_ratio, which together took the first run with the bank from about 200 CPU-minutes for the macro alone to the figure above (notes Testbenches and measurement, section CPU with the tuning bank).

## References

- V. K. Purushothaman, E. A. M. Klumperink, B. Trullas Clavera, B. Nauta, "A Fully Passive RF Front End With 13-dB Gain Exploiting Implicit Capacitive Stacking in a Bottom-Plate N-Path Filter/Mixer", IEEE Journal of Solid-State Circuits, vol. 55, no. 5, 2020.
- R. Dellink, "Performance Comparison of Capacitive Stacking Techniques for Radio Frequency Mixers", University of Twente.
