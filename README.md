# helder-mixer

helder-mixer is the receive front end of a sub-GHz wireless microcontroller on IHP SG13G2. It is a fully passive, differential 4-path bottom-plate N-path filter/mixer. The baseband is read from the bottom plates of the path capacitors during the opposite LO phase, when each plate sits at twice its own sampled voltage. This capacitive stacking nearly doubles the baseband with no active stage, so the only supply current is the LO path's and a small bias current (first reference document below, Section II). The LO runs from 0.6 to 1.2 GHz, the supply from 1.08 to 1.32 V and the temperature from -40 to 85 C.

```
 50 ohm port ── 1:2 transformer ── RFP/RFN ── switch_core ── BBIP BBIN BBQP BBQN ── bb_bias (R_T to VCM, EN)
   (board)      (Q 20, CT to VSS)                 │ G0 G90 G180 G270
 CLKP/CLKN (2 f_LO) ── lo_divider ── PH0..PH270 (25 %) ── 4 x lo_driver (HIGH_RANGE)

 switch_core, phase k:  RFP ── CP[k] ── AP[k] ──┬── Sbp[k] (G k) ──┬── AN[k] ── CN[k] ── RFN
                                                └── Sro (G k+180) ── BB   └── Sro (G k+180) ── BB
```

| Block | File | Contents |
|---|---|---|
| lo_divider | `circuits/lo_divider.sp` | clock inverters, two pass-gate latches that write both storage nodes at once, buffers on I, IB, Q and QB, four 25 % phase gates |
| lo_driver | `circuits/lo_driver.sp` | two equal tapered segments, segment B enabled by HIGH_RANGE with a split-gate last stage (four instances) |
| switch_core | `circuits/switch_core.sp`, drawn by `layout/switch_core.py` | eight 8 pF path capacitors, four shared bottom-plate switches, eight readout switches on the opposite phase, four 3.5 pF readout capacitors, eight 200 kohm plate bleeds, two 0.36 pF capacitors from each RF node to VSS |
| bb_bias | `circuits/bb_bias.sp` | rhigh divider for VCM at 0.2 VDD with an EN header, 10 pF VCM decoupling, four rhigh terminations R_T |
| helder_mixer | `circuits/helder_mixer.sp` | the top level, with estimated wire loads outside the drawn core |

## Layout

The switch core is drawn by one KLayout script from the kit's PCells, and `make layout` writes `build/gds/switch_core.gds` and the picture below. The core measures 429.2 x 205.4 um (88158 um^2). The RFP path capacitors form the upper row and the RFN ones the lower row, with the switches in a strip between them and the I and Q halves drawn as mirror images, so every phase and both sides see the same wiring. The placement, the matching and the extracted capacitance of each net are described in `doc/notes/switch_core.rst`.

![switch core layout](doc/switch_core_layout.png)

The core passes the kit's DRC and matches its schematic in LVS, both run by `signoff`. It is extracted for capacitance only (Magic), and every bench simulates the extracted core in place of the schematic. `make extracted` writes that netlist with the fingers of each switch merged into one device, because Magic's netlist has one device per finger and took about three times the CPU time for the same figures within 0.05 dB. The wiring outside the core, and the resistance of the core's gate lines, remain estimates in the top level.

## Results

The datasheet (`doc/datasheet.md`) gives the characteristics with their minimum, typical and maximum over the corners, the real-number model and its agreement with the transistors, and the plots. The figures below come from the clean-clone run of `.ci/run` at commit 6eda03b (`signoff run` on both configurations), and every phase agrees with the run at 2cf2fe7, made before the lo deck was shortened, to within 0.01 ps and 0.002 percentage points. (At slow_hot with a 49.5 % clock duty in the low range, two phases sit 0.28 points either side of 23.5 %, so the printed lo_duty_low_clock figure changed from one to the other.) Every bench simulates the drawn switch core as extracted (capacitance only, fingers merged), with the LO path and bb_bias on the schematic and the estimated wire loads outside the core. The macro configuration ended SIGNOFF OPEN with every failure on the pending list, and the core's configuration ended SIGNOFF PASS (DRC clean, LVS matched, the planted layout fault caught). Limits are the specification's, except for the rows marked as the project's own. The 3-sigma rows read the 10 fixed-seed mismatch samples at typical as a distribution (mean less 3 sigma for a minimum, mean plus 3 sigma for a maximum).

| Row | Limit | typical | Worst corner | Netlist |
|---|---|---|---|---|
| gain_low, 0.6 GHz, low range | at least 7 dB | 11.48 dB | 10.04 dB (slow_hot) | extracted core |
| gain_high, 1.2 GHz, high range | at least 7 dB | 9.72 dB | 8.59 dB (slow_hot) | extracted core |
| stacking_ratio, 1.2 GHz | at least 1.6 | 1.936 | 1.822 (slow_hot) | extracted core |
| stacking_ratio_core, core alone, 1.2 GHz | at least 1.6 | 1.939 | 1.844 (slow_hot) | extracted core (core bench) |
| s11_600 | at most -7 dB | -12.41 dB | -8.03 dB (slow_cold) | extracted core |
| s11_1000 | at most -7 dB | -14.11 dB | -9.03 dB (slow_cold) | extracted core |
| s11_1200 | at most -7 dB | -13.00 dB | -8.83 dB (slow_cold) | extracted core |
| function_typical, smaller of I and Q, 1.0 GHz | at least 7 dB | 10.54 dB |  | extracted core |
| function, every corner | at least 7 dB | 10.54 dB | 9.35 dB (slow_hot) | extracted core |
| desensitization, -15 dBm blocker | at most 1 dB | 0.008 dB | 0.041 dB (slow_cold) | extracted core |
| desensitization_strong, -5 dBm (stretch) | at most 1 dB | 0.11 dB | 0.52 dB (slow_cold) | extracted core |
| lo_duty_high, 1.2 GHz | 22 to 25 % | 23.67 % | 23.02 (slow_cold) to 23.98 % (fast_cold) | LO path schematic, extracted core as load |
| lo_gap_high, 1.2 GHz | at least 0 ps | 10.9 ps | 8.3 ps (fast_cold) | LO path schematic, extracted core as load |
| lo_duty_low, 0.9 GHz | 22 to 25 % | 23.74 % | 22.81 (slow_cold) to 24.05 % (fast_cold) | LO path schematic, extracted core as load |
| lo_gap_low, 0.9 GHz | at least 0 ps | 13.6 ps | 10.3 ps (fast_cold) | LO path schematic, extracted core as load |
| lo_duty_high_mismatch, 10 samples | 22 to 25 % | 22.59 to 24.88 % |  | LO path schematic, extracted core as load |
| lo_gap_high_mismatch, 10 samples | at least 0 ps | 2.8 to 10.5 ps |  | LO path schematic, extracted core as load |
| lo_duty_low_mismatch, 10 samples | 22 to 25 % | 22.57 to 24.46 % |  | LO path schematic, extracted core as load |
| lo_gap_low_mismatch, 10 samples | at least 0 ps | 4.6 to 12.6 ps |  | LO path schematic, extracted core as load |
| power_high, 1.2 GHz | at most 4.5 mW | 4.35 mW |  | LO path schematic, extracted core as load |
| power_low, 0.9 GHz | at most 3 mW | 2.45 mW |  | LO path schematic, extracted core as load |
| noise_figure, estimate (stretch) | at most 7 dB | 6.00 dB | 7.43 dB (slow_hot), missed | extracted core, LTI equivalent |
| model_agreement, model against the whole macro, upper sideband | at most 1 dB | 0.20 dB | 0.22 dB (fast_cold) | model against extracted core |
| fit_stacking_ratio, the ratio the model is fitted with, 1.2 GHz (own) | at least 1.6 | 1.938 | 1.840 (slow_hot) | extracted core and bb_bias |
| quadrature_low and quadrature_high (own) | at most 10 degrees | 0.07 and 0.08 degrees | 0.24 and 0.09 degrees (slow_cold) | extracted core |
| centring_low, 0.6 GHz (own) | -0.5 to 0.5 dB | 0.84 dB | 0.62 (slow_hot) to 1.10 dB (slow_cold) | extracted core |
| centring_high, 1.2 GHz (own) | -0.5 to 0.5 dB | -0.63 dB | -0.93 (slow_cold) to -0.40 dB (slow_hot), missed | extracted core |
| lo_order_high and lo_order_low (own) | no phase out of order | 0 | 0 | LO path schematic, extracted core as load |
| lo duty with the clock duty at 49.5 and 50.5 % (own) | 22 to 25 % | 23.94 / 23.93 % (1.2 GHz) | 22.24 (slow_cold) to 24.23 % (fast_cold) (1.2 GHz), 22.54 (slow_cold) to 24.30 % (fast_cold) (0.9 GHz) | LO path schematic, extracted core as load |
| lo gap with the clock duty at 49.5 and 50.5 % (own) | at least 0 ps | 10.7 / 11.0 ps (1.2 GHz) | 8.3 ps (fast_cold) (1.2 GHz), 10.3 ps (fast_cold) (0.9 GHz) | LO path schematic, extracted core as load |
| lo_duty_high_hot_wcs, slow_cold at 85 C (own) | 22 to 25 % |  | 21.97 % (slow_cold at 85 C), missed | LO path schematic, extracted core as load |
| lo_gap_high_3sigma, mean less 3 sigma (own) | at least 0 ps | -0.14 ps | missed | LO path schematic, extracted core as load |
| lo_duty_min_high_3sigma (own) | at least 22 % | 21.92 % | missed | LO path schematic, extracted core as load |
| lo_duty_max_high_3sigma (own) | at most 25 % | 25.53 % | missed | LO path schematic, extracted core as load |
| lo_gap_low_3sigma (own) | at least 0 ps | 0.20 ps |  | LO path schematic, extracted core as load |
| lo_duty_min_low_3sigma (own) | at least 22 % | 22.39 % |  | LO path schematic, extracted core as load |
| lo_duty_max_low_3sigma (own) | at most 25 % | 24.91 % |  | LO path schematic, extracted core as load |

Six rows are missed and listed in `signoff/pending` with their analysis: the three 3-sigma LO rows at 1.2 GHz, whose spread needs a faster LO path than three recorded sizings gave inside the power limit, the crossing of slow transistors, 85 C and high-resistance passives (lo_duty_high_hot_wcs), and the two centring rows, which a fixed RF-node capacitance cannot meet at both ends of the octave. The model's gain is within 0.22 dB of the whole macro's at every corner, and below it at each. The fit drives the switches with 25 % pulses that meet with no gap, while the LO path leaves gaps of 8 to 24 ps. Against the conversion bench of the sign-off run, the fit's RF pin voltage is 0.11 to 0.37 dB lower and its gain from the pins 0.06 to 0.35 dB higher.

Against the last full run on the schematic with estimated parasitics (before the core was drawn, with the earlier LO sizing), the extracted core reads:

| Row | Schematic, typical | Extracted, typical | Schematic, worst | Extracted, worst |
|---|---|---|---|---|
| gain_low | 11.40 dB | 11.48 dB | 10.02 dB (slow_hot) | 10.04 dB (slow_hot) |
| gain_high | 9.64 dB | 9.72 dB | 8.41 dB (slow_hot) | 8.59 dB (slow_hot) |
| stacking_ratio | 1.937 | 1.936 | 1.837 (slow_hot) | 1.822 (slow_hot) |
| s11_600 | -12.35 dB | -12.41 dB | -7.80 dB (slow_cold) | -8.03 dB (slow_cold) |
| s11_1000 | -13.95 dB | -14.11 dB | -8.85 dB (slow_cold) | -9.03 dB (slow_cold) |
| s11_1200 | -13.13 dB | -13.00 dB | -8.81 dB (slow_cold) | -8.83 dB (slow_cold) |
| function | 10.50 dB | 10.54 dB | 9.21 dB (slow_hot) | 9.35 dB (slow_hot) |
| desensitization | -0.01 dB | 0.008 dB | 0.04 dB (slow_cold) | 0.041 dB (slow_cold) |
| power_high | 4.00 mW | 4.35 mW | | |

The power rises by 0.20 mW from the LO sizing for mismatch and by about 0.15 mW from the drawn gate lines.

The loss terms that the conversion bench prints at 1.2 GHz, referred to the available voltage of the source (same run):

| Term | typical | slow_hot |
|---|---|---|
| port voltage (port_db) | -0.04 dB | 0.35 dB |
| differential RF voltage (rf_db) | 4.42 dB | 4.86 dB |
| path-capacitor amplitude (cap_db) | 3.98 dB | 3.38 dB |
| stacking ratio | 1.936 | 1.822 |
| baseband I, upper sideband | 9.72 dB | 8.59 dB |
| baseband I, lower sideband | 10.35 dB | 8.99 dB |

The crossings of process, supply, temperature and passives are recorded in `records/crossings.txt` (`make crossings`). The core bench holds a stacking ratio of 1.90 to 1.95 at all eight crossings, and the lo bench meets every row there except the high time at ss, 1.08 V, 85 C with the passives at wcs (21.97 %), which is kept as the row lo_duty_high_hot_wcs.

## Pins

| Pin | Direction | Level and use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLKP, CLKN | input | rail-to-rail complementary clock at 2 f_LO. The CLKP high time at half supply must be 49.5 to 50.5 % of the clock period, because PH0 and PH180 last one half of the clock and PH90 and PH270 the other. |
| HIGH_RANGE | input, static | 1 for an LO of 0.9 to 1.2 GHz (both driver segments), 0 for 0.6 to 0.9 GHz (one segment) |
| EN | input, static | 1 for operation. With EN low, VCM and the baseband nodes rest at VSS. |
| RFP, RFN | analog input | from the secondary of a 1:2 transformer whose centre tap is at VSS |
| BBIP, BBIN, BBQP, BBQN | analog output | I and Q baseband. BBQ leads BBI by 90 degrees for a tone above the LO. Each node may be loaded with 0.3 pF. |
| VCM | analog output | baseband common mode, 0.2 VDD, for the next stage |

## Running it

Two commands do everything on a fresh machine with the tools listed below:

```
make conversion    # the main job: the conversion bench at typical, 1.0 GHz, high range
make test          # the tests of the measurement code
```

`make s11`, `make desense`, `make lo` and `make noise` run one bench of the macro at one corner (`CORNER=slow_hot` picks another), and `make core` runs the drawn core alone. Each of them first draws and extracts the core (`make layout`, `make extracted`). `make signoff` runs the full sign-off of the macro, and `make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (records/crossings.txt).

The real-number model of the macro (`model/helder_mixer.sv`, described in `doc/notes/model.rst`) takes its parameters from the fit bench, and `make fit` writes them for the typical corner. `make bandpass-model`, `make sweep-port-model`, `make wake-up-model` and `make linearity-model` run the model with that file and write their records in `records/`. `make sweep-gain-s11`, `make bandpass-transistor` and `make lo-phases` run the typical sweeps of gain and S11 against f_LO, of the bandpass around f_LO and of the LO phases at the switch gates on transistors, and write their records in `records/` (described in the notes Typical sweeps on transistors). `make plots` draws the datasheet's plots from those records. It needs matplotlib, which CI does not install, from `requirements-doc.txt`.

`.ci/run` installs the Python packages, make and Icarus Verilog, runs the tests, draws and extracts the core, and then runs `signoff run` on both configurations in `signoff/`: `helder_mixer.toml` (kind models, the whole macro with the extracted core) and `switch_core.toml` (kind analog, the drawn core alone with DRC, LVS and its own bench).

The project needs these tools, which come with the machine image and are not installed by the project:

- `signoff`, the sign-off command. It runs every bench at every corner and holds each figure to its limit, and it runs the kit's DRC, LVS and extraction on the drawn core (KLayout, Magic and netgen). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `PDK_ROOT`.
- KLayout's Python module, in the Python named by `PYTHON_EXE`, for the layout script.
- Python 3 with numpy and pytest (`requirements.txt`, from PyPI).

## Benches and measurement

Every bench is a plain ngspice deck in `benches/` that simulates the whole macro on transistors, starting from the DC operating point with an `.ic` on one storage node of each latch. The clock comes through 100 ohm with 40 ps edges, the static pins through 1 kohm, and each baseband node carries 0.3 pF. The 50 ohm port feeds a coupled-inductor transformer (L1 = 20 nH, k = 0.98, Q = 20 at f_LO, centre tap at VSS) in `benches/common.sp`. The figures are computed by the Python package `measure`, which reads the waveforms that each deck writes and prints `name = number` lines.

| Bench | What it runs | Main figures |
|---|---|---|
| conversion | tone at f_LO + 10 MHz and then at f_LO - 10 MHz, -40 dBm available | gain_db (the smaller sideband, differential I), gain_iq_db, ratio, sideband_db, iq_error_deg, and the loss terms port_db, rf_db and cap_db |
| s11 | tone exactly at f_LO, at two tone phases | s11_db (the worse phase) |
| desense | wanted tone with and without a CW blocker at f_LO + 80 MHz | desense_db |
| core | the drawn core alone at 1.2 GHz with bb_bias, its gates driven by 25 % pulses through the drivers' output resistance, with the gate edges that the lo bench measures at the same corner | ratio, gain_db |
| lo | no RF, clock only | duty_pct (the phase furthest from 23.5 %), gap_ps, order_errors, edge times, skews, power_mw |
| noise | LTI equivalent with harmonic shunt resistance, element values probed from the blocks at the same corner | nf_db, an estimate from .noise |

Gain is referred to the available voltage of the 50 ohm source, which is half its open-circuit voltage. A measurement window covers whole IF periods (one 100 ns period, after 30 ns of settling in the conversion bench and 50 ns in the desense bench) or whole LO periods, and a window whose baseline moves by more than 5 % of the tone is rejected.

## Simulation time

The clean-clone run of `.ci/run` at commit 6eda03b took 2521 s of wall time on 8 cores, 42 minutes against an aim of 45. The macro's spec check took 1898 s with 7 cores and its three planted faults 591 s, run side by side, while the core's configuration ran beside it on one core. The CPU times below are ngspice's analysis times in that run, with every core busy, which inflates them against a quiet machine.

| Bench | Runs | CPU in all | One run |
|---|---|---|---|
| conversion | 12 | 62 min | about 5 min (two sideband runs) |
| s11 | 12 | 42 min | about 3.5 min (two tone phases) |
| desense | 8 | 54 min | about 7 min (runs without and with the blocker) |
| lo | 45 | 24 min | about 0.5 min |
| model | 4 | 21 min | 4.2 (slow_hot) to 6.4 min (fast_cold): the fit, the model and one sideband of the whole macro in each range |
| fit | 4 | 3.3 min | under 1 min |
| noise | 4 | under 1 s each | |
| core (switch_core configuration) | 4 | 1.4 min | 0.35 min |

The spec check takes about 206 CPU-minutes. The conversion, s11 and desense decks run at a looser reltol than the sign-off default, and the extracted core is simulated with the fingers of each switch merged. The lo deck settles for 3 ns and measures 5 LO periods, which halved its cost against the former 6 ns and 10.5 periods and moves no duty by more than 0.001 percentage points, no time by more than 0.01 ps and the power by no more than 0.07 % (study in `doc/notes/benches.rst`). The model bench runs five simulations in a row at each corner and finishes last, because the runs start in the order of the rows that use them and model_agreement comes late in the locked table.

## References

- V. K. Purushothaman, E. A. M. Klumperink, B. Trullas Clavera, B. Nauta, "A Fully Passive RF Front End With 13-dB Gain Exploiting Implicit Capacitive Stacking in a Bottom-Plate N-Path Filter/Mixer", IEEE Journal of Solid-State Circuits, vol. 55, no. 5, 2020.
- R. Dellink, "Performance Comparison of Capacitive Stacking Techniques for Radio Frequency Mixers", University of Twente.
