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

Every figure below was measured on the schematic (blocks as transistors, with the estimated parasitics and wire loads) by the full sign-off run `signoff run signoff/helder_mixer.toml`, which ends SIGNOFF OPEN. No layout has been drawn or extracted yet, so rows that the specification holds on the extracted core are met on the schematic only. Limits are the specification's, except for the rows marked as the project's own.

| Row | Limit | typical | Worst corner | Bench |
|---|---|---|---|---|
| gain_low, 0.6 GHz, low range | at least 7 dB | 11.40 dB | 10.02 dB (slow_hot) | conversion |
| gain_high, 1.2 GHz, high range | at least 7 dB | 9.64 dB | 8.41 dB (slow_hot) | conversion |
| stacking_ratio, 1.2 GHz | at least 1.6 | 1.937 | 1.837 (slow_hot) | conversion |
| s11_600 | at most -7 dB | -12.35 dB | -7.80 dB (slow_cold) | s11 |
| s11_1000 | at most -7 dB | -13.95 dB | -8.85 dB (slow_cold) | s11 |
| s11_1200 | at most -7 dB | -13.13 dB | -8.81 dB (slow_cold) | s11 |
| function_typical, smaller of I and Q, 1.0 GHz | at least 7 dB | 10.50 dB | | conversion |
| function, every corner | at least 7 dB | 10.50 dB | 9.21 dB (slow_hot) | conversion |
| desensitization, -15 dBm blocker | at most 1 dB | -0.01 dB | 0.04 dB (slow_cold) | desense |
| desensitization_strong, -5 dBm (stretch) | at most 1 dB | 0.09 dB | 0.50 dB (slow_cold) | desense |
| lo_duty_high, 1.2 GHz | 22 to 25 % | 23.89 % | 24.11 % (fast_cold), 23.13 % (slow_cold) | lo |
| lo_gap_high, 1.2 GHz | at least 0 ps | 9.2 ps | 7.5 ps (fast_cold) | lo |
| lo_duty_low, 0.9 GHz | 22 to 25 % | 24.11 % | 24.39 % (fast_cold), 23.25 % (slow_cold) | lo |
| lo_gap_low, 0.9 GHz | at least 0 ps | 9.9 ps | 6.8 ps (fast_cold) | lo |
| lo_duty_high_mismatch, 10 samples | 22 to 25 % | 22.66 to 24.91 % | | lo |
| lo_gap_high_mismatch, 10 samples | at least 0 ps | 0.9 ps (worst sample) | | lo |
| lo_duty_low_mismatch, 10 samples | 22 to 25 % | 24.01 to 24.89 % | | lo |
| lo_gap_low_mismatch, 10 samples | at least 0 ps | 1.7 ps (worst sample) | | lo |
| power_high, 1.2 GHz | at most 4.5 mW | 4.00 mW | | lo |
| power_low, 0.9 GHz | at most 3 mW | 2.22 mW | | lo |
| noise_figure, estimate (stretch) | at most 7 dB | 5.99 dB | 7.48 dB (slow_hot), missed | noise |
| model_agreement | at most 1 dB | no model yet | | |
| quadrature_low and quadrature_high (own) | at most 10 degrees from BBQ leading BBI by 90 | 0.04 degrees | 0.21 degrees (slow_cold) | conversion |
| centring_low, 0.6 GHz (own) | -0.5 to 0.5 dB | 0.82 dB | 1.14 dB (slow_cold), missed | conversion |
| centring_high, 1.2 GHz (own) | -0.5 to 0.5 dB | -0.62 dB | -0.83 dB (slow_cold), missed | conversion |
| lo_order_high and lo_order_low (own) | no phase out of order | 0 | 0 | lo |
| lo duty and gap with the clock duty at 49.5 and 50.5 % (own) | 22 to 25 %, at least 0 ps | 24.15 %, 9.1 ps | 22.65 % (slow_cold), 5.9 ps (slow_hot) | lo |

The loss terms that the conversion bench prints at 1.2 GHz, referred to the available voltage of the source:

| Term | typical | slow_hot |
|---|---|---|
| port voltage (port_db) | 0.02 dB | 0.20 dB |
| differential RF voltage (rf_db) | 4.48 dB | 4.65 dB |
| path-capacitor amplitude (cap_db) | 3.89 dB | 3.13 dB |
| stacking ratio | 1.937 | 1.837 |
| baseband I, upper sideband | 9.64 dB | 8.41 dB |
| baseband I, lower sideband | 10.26 dB | 8.87 dB |

The differential RF voltage sits 1.4 to 1.5 dB below the ideal 6 dB step-up of the transformer, and the path-capacitor amplitude sits 0.6 dB (typical) to 1.5 dB (slow_hot) below the differential RF voltage. The stacking ratio then adds 5.3 to 5.7 dB.

The open items are listed in `signoff/pending`. The main ones are the drawn and extracted switch core, the model, the datasheet, the runs at the crossings, and the centring of the passband, which a fixed RF-node capacitance cannot give at both ends of the octave.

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

`make s11`, `make desense`, `make lo` and `make noise` run one bench of the macro at one corner (`CORNER=slow_hot` picks another), and `make core` runs the drawn core alone. Each of them first draws and extracts the core (`make layout`, `make extracted`). `make signoff` runs the full sign-off of the macro, and `make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (records/crossings.txt). `.ci/run` installs the Python packages and make, runs the tests, draws and extracts the core, and then runs `signoff run` on both configurations in `signoff/`: `helder_mixer.toml` (kind models, the whole macro with the extracted core) and `switch_core.toml` (kind analog, the drawn core alone with DRC, LVS and its own bench).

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

The full sign-off on 8 cores took 2077 s of wall time for `.ci/run`, of which the spec check took 1627 s and the two planted faults 442 s. The CPU times below are ngspice's analysis times in that run, with all 8 cores busy.

| Bench | Decks | CPU in all | One deck at typical |
|---|---|---|---|
| conversion | 12 | 72 min | 6.6 min at 1.0 GHz (two sideband runs of 3.2 and 3.4 min) |
| s11 | 12 | 36 min | 3.6 min at 1.0 GHz (two tone phases) |
| desense | 8 | 61 min | 7.8 min at -15 dBm (runs without and with the blocker) |
| lo | 44 | 25 min | 0.6 min at 1.2 GHz |
| noise | 4 | under 1 s each | |

A conversion run is a little over the 3 CPU-minute aim under full load. Most of it is the LO path, about 160 transistors switching at up to 2.4 GHz, while the core and bias alone take about 9 s for the same transient.

## References

- V. K. Purushothaman, E. A. M. Klumperink, B. Trullas Clavera, B. Nauta, "A Fully Passive RF Front End With 13-dB Gain Exploiting Implicit Capacitive Stacking in a Bottom-Plate N-Path Filter/Mixer", IEEE Journal of Solid-State Circuits, vol. 55, no. 5, 2020.
- R. Dellink, "Performance Comparison of Capacitive Stacking Techniques for Radio Frequency Mixers", University of Twente.
