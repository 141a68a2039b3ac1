# helder-mixer datasheet

helder-mixer is the receive front end of a sub-GHz wireless microcontroller on IHP SG13G2. It is a fully passive, differential 4-path bottom-plate N-path filter/mixer. A 1:2 transformer on the board steps the 50 ohm antenna up to a 200 ohm differential source at RFP and RFN. Each bottom plate is read during the opposite LO phase, when it sits at twice its own sampled voltage, so the baseband is nearly doubled with no active stage. The only supply current is the dynamic current of the LO path and about 25 uA of bias. The macro gives 8.6 to 12.1 dB of conversion gain from the 50 ohm port over the LO range of 0.6 to 1.2 GHz and every corner.

## Block diagram

```
 50 ohm port ── 1:2 transformer ── RFP/RFN ── switch_core ── BBIP BBIN BBQP BBQN ── bb_bias (R_T to VCM, EN)
   (board)      (Q 20, CT to VSS)                 │ G0 G90 G180 G270
 CLKP/CLKN (2 f_LO) ── lo_divider ── PH0..PH270 (25 %) ── 4 x lo_driver (HIGH_RANGE)
```

| Block | Contents |
|---|---|
| lo_divider | static CMOS divide-by-two with latches that write both storage nodes at once, four 25 % phase gates |
| lo_driver | two tapered segments, the second enabled by HIGH_RANGE (four instances) |
| switch_core | eight 8 pF path capacitors, four bottom-plate switches, eight readout switches on the opposite phase, four 3.5 pF readout capacitors, RF-node capacitors. Drawn, 429.2 x 205.4 um |
| bb_bias | rhigh divider for VCM at 0.2 VDD with an EN header, 10 pF decoupling, four terminations R_T |

## Pins

| Pin | Direction | Level and use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLKP, CLKN | input | rail-to-rail complementary clock at 2 f_LO, CLKP high for 49.5 to 50.5 % of the period at half supply |
| HIGH_RANGE | input, static | 1 for an LO of 0.9 to 1.2 GHz, 0 for 0.6 to 0.9 GHz |
| EN | input, static | 1 for operation. With EN low, VCM and the baseband nodes rest at VSS |
| RFP, RFN | analog input | secondary of a 1:2 transformer whose centre tap is at VSS |
| BBIP, BBIN, BBQP, BBQN | analog output | I and Q baseband, BBQ leading BBI by 90 degrees for a tone above the LO, at most 0.3 pF each |
| VCM | analog output | baseband common mode, 0.2 VDD |

## Conditions

Every figure below holds for these conditions unless its row says otherwise.

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, typical 1.2 V |
| Temperature | -40 to 85 C, typical 27 C |
| Corners | typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs), slow_hot (ss, 1.08 V, 85 C, passives bcs), fast_cold (ff, 1.32 V, -40 C, passives bcs) |
| Source | 50 ohm port, transformer of L1 = 20 nH per winding, k = 0.98, Q = 20 at f_LO |
| Wanted tone | -40 dBm available at f_LO + 10 MHz (and f_LO - 10 MHz), gain referred to half the source's open-circuit voltage |
| Clock | 2 f_LO through 100 ohm with 40 ps edges |
| Load | 0.3 pF on each baseband node |

## Characteristics

Minimum and maximum are taken over the four corners. The Source column says whether a figure comes from the extracted core (the drawn switch core, extracted for capacitance, with the LO path and bb_bias on the schematic), from the schematic, or from the real-number model, and which run made it. The sign-off run is the clean-clone run of `.ci/run` at commit 6eda03b.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, smaller sideband | 0.6 GHz, low range | 10.04 | 11.48 | 12.06 | dB | extracted core, sign-off run |
| Conversion gain, smaller sideband | 1.2 GHz, high range | 8.59 | 9.72 | 10.29 | dB | extracted core, sign-off run |
| Conversion gain, smaller of I and Q | 1.0 GHz, high range | 9.35 | 10.54 | 11.26 | dB | extracted core, sign-off run |
| Stacking ratio | 1.2 GHz, high range | 1.822 | 1.936 | 1.950 | V/V | extracted core, sign-off run |
| S11 | 0.6 GHz, low range | -14.95 | -12.41 | -8.03 | dB | extracted core, sign-off run |
| S11 | 1.0 GHz, high range | -17.06 | -14.11 | -9.03 | dB | extracted core, sign-off run |
| S11 | 1.2 GHz, high range | -15.75 | -13.00 | -8.83 | dB | extracted core, sign-off run |
| Upper minus lower sideband | 0.6 GHz, low range | 0.62 | 0.84 | 1.10 | dB | extracted core, sign-off run |
| Upper minus lower sideband | 1.2 GHz, high range | -0.93 | -0.63 | -0.40 | dB | extracted core, sign-off run |
| I/Q phase error | 0.6 and 1.2 GHz | | 0.08 | 0.24 | deg | extracted core, sign-off run |
| Desensitization, -15 dBm blocker at f_LO + 80 MHz | 1.0 GHz, high range | 0.004 | 0.008 | 0.041 | dB | extracted core, sign-off run |
| Desensitization, -5 dBm blocker at f_LO + 80 MHz | 1.0 GHz, high range | 0.046 | 0.109 | 0.517 | dB | extracted core, sign-off run |
| LO phase high time, phase furthest from 23.5 % | 1.2 GHz, high range | 23.02 | 23.67 | 23.98 | % | LO path schematic, sign-off run |
| Gap between phases | 1.2 GHz, high range | 8.3 | 10.9 | 16.0 | ps | LO path schematic, sign-off run |
| LO phase high time, phase furthest from 23.5 % | 0.9 GHz, low range | 22.81 | 23.74 | 24.05 | % | LO path schematic, sign-off run |
| Gap between phases | 0.9 GHz, low range | 10.3 | 13.6 | 23.6 | ps | LO path schematic, sign-off run |
| Supply power | 1.2 GHz, high range | | 4.35 | | mW | LO path schematic, sign-off run |
| Supply power | 0.9 GHz, low range | | 2.45 | | mW | LO path schematic, sign-off run |
| DSB noise figure, estimate from .noise on the LTI equivalent | 1.0 GHz, high range | 5.13 | 6.00 | 7.43 | dB | extracted core, sign-off run |
| Input 1 dB compression, wanted tone | 1.0 GHz, high range, typical | | 1.2 | | dBm | model, `make linearity-model` |
| Blocker at f_LO + 80 MHz for 1 dB of desensitization | 1.0 GHz, high range, typical | | 4.8 | | dBm | model, `make linearity-model` |
| RF -3 dB bandwidth | 0.6 GHz, low range, typical | | 70.5 | | MHz | model, `make bandpass-model` |
| RF -3 dB bandwidth | 1.2 GHz, high range, typical | | 72.7 | | MHz | model, `make bandpass-model` |
| EN wake-up, VCM within 1 % | EN rising with the clock running | 1.89 | 3.15 | 4.94 | us | model, fitted VCM time constant of each corner times ln 100 |

The 3-sigma figures of the LO timing over the 10 fixed-seed mismatch samples at typical are in the README. At 1.2 GHz they miss the specification (gap -0.14 ps, shortest high time 21.92 %, longest 25.53 %), and at 0.9 GHz they hold (0.20 ps, 22.39 %, 24.91 %).

## Model

The real-number SystemVerilog model (`model/helder_mixer.sv`, notes in `doc/notes/model.rst`) serves top-level simulations. It has the macro's pins and takes the parameters of each range from a parameter file that the fit bench writes at a corner. The fit simulates the extracted switch core and bb_bias alone, with its gates driven by 25 % pulses that have the LO path's edges at that corner, through the bench port. The model bench then compares the model's gain with the whole macro on transistors at the conditions of the two gain rows. Its error stays within 0.22 dB, against the specification's 1 dB.

| Corner | Low range, model / transistors (dB) | High range, model / transistors (dB) | gain_error_db |
|---|---|---|---|
| typical | 12.18 / 12.32 | 9.52 / 9.72 | 0.20 |
| slow_cold | 13.06 / 13.15 | 10.14 / 10.29 | 0.15 |
| slow_hot | 10.63 / 10.66 | 8.54 / 8.59 | 0.05 |
| fast_cold | 11.84 / 11.98 | 9.36 / 9.58 | 0.22 |

These gains are of the upper sideband, from the model bench of the sign-off run (extracted core). The model reads low at every corner. The fit drives the switches with 25 % pulses that meet with no gap, while the LO path leaves gaps of 8 to 24 ps. Against the conversion bench of the sign-off run at the same corner, the fit's RF pin voltage is 0.11 to 0.37 dB lower and its gain from the pins to the baseband 0.06 to 0.35 dB higher, and the two nearly cancel.

Around the LO the model's bandpass follows the transistor points within 0.7 dB above the LO out to 60 MHz, and reads up to 1.9 dB high below it, so its sideband balance is not that of the macro (doc/notes/model.rst).

The fitted parameters at each corner (fit bench of the sign-off run, extracted core and bb_bias on the schematic):

| Parameter | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Pin-referred gain, low / high range (dB) | 5.38 / 5.43 | 5.14 / 5.16 | 4.03 / 4.10 | 5.57 / 5.69 |
| Baseband pole of that gain, low / high (MHz) | 97.9 / 144.4 | 75.6 / 98.0 | 93.1 / 127.6 | 100.1 / 146.5 |
| Stacking ratio, low / high | 1.925 / 1.938 | 1.922 / 1.925 | 1.830 / 1.840 | 1.929 / 1.949 |
| Input impedance at f_LO + 10 MHz, low range (ohm) | 95.4 - j144.4 | 78.0 - j172.0 | 113.7 - j141.3 | 103.7 - j130.7 |
| Input impedance at f_LO + 10 MHz, high range (ohm) | 59.6 - j109.2 | 42.5 - j123.6 | 68.0 - j115.2 | 69.0 - j100.9 |
| Impedance pole, low / high (MHz) | 17.7 / 20.1 | 10.7 / 11.6 | 24.9 / 25.5 | 22.9 / 26.2 |
| Switch resistance (ohm) | 26.8 | 42.5 | 42.0 | 19.4 |
| VCM time constant (ns) | 683 | 1073 | 409 | 542 |

The input impedance is differential, at RFP-RFN, and includes the RF-node capacitance. The fitted stacking ratio at 1.2 GHz is also held to the specification's 1.6 (the row fit_stacking_ratio), so a slip of the readout switches, which the model's agreement cannot see, still fails.

## Plots

The bandpass response of the model around the LO in both ranges, with transistor points:

![bandpass response](bandpass.png)

Conversion gain and S11 against the LO, both ranges:

![gain and S11 against the LO](gain_s11_vs_lo.png)

The LO phases at the switch gates, 1.2 GHz, high range, typical:

![LO phases at the switch gates](lo_phases.png)

## Layout

The switch core is drawn by `layout/switch_core.py` from the kit's PCells and measures 429.2 x 205.4 um (88158 um^2). The RFP path capacitors form the upper row and the RFN ones the lower row, with the switches in a strip between them and the I and Q halves drawn as mirror images. It passes DRC with no error and matches its schematic in LVS (the sign-off of `signoff/switch_core.toml`).

![switch core layout](switch_core_layout.png)

## Known limits

These rows of the specification or of the project are missed and stand in `signoff/pending`:

- The 3-sigma LO timing at 1.2 GHz (figures above), after three recorded sizings of the LO path.
- The high time at ss, 1.08 V, 85 C with the passives at wcs, 21.97 % against 22 %.
- The centring of the passband on the LO, 1.10 dB at 0.6 GHz and -0.93 dB at 1.2 GHz against 0.5 dB, because a fixed RF-node capacitance cannot tune the transformer at both ends of the octave.
- The noise figure estimate, 7.43 dB at slow_hot against the stretch goal of 7 dB.
