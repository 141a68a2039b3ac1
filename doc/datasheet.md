# helder-mixer datasheet

helder-mixer is the receive front end of a sub-GHz wireless microcontroller on IHP SG13G2. It is a fully passive, differential 4-path bottom-plate N-path filter/mixer. A 1:2 transformer on the board steps the 50 ohm antenna up to a 200 ohm differential source at RFP and RFN. Each bottom plate is read during the opposite LO phase, when it sits at twice its own sampled voltage, so the baseband is nearly doubled with no active stage. The only supply current is the dynamic current of the LO path and about 25 uA of bias. A four-bit capacitor bank on RFP and RFN, set from f_LO on the static pins TUNE0 to TUNE3, keeps the passband centred on the LO over the octave. The macro gives 8.3 to 11.3 dB of conversion gain from the 50 ohm port at the sign-off points from 0.6 to 1.2 GHz and every corner, with every block drawn and extracted.

## Block diagram

```
 50 ohm port ── 1:2 transformer ── RFP/RFN ── switch_core ── BBIP BBIN BBQP BBQN ── bb_bias (R_T to VCM, EN)
   (board)      (Q 20, CT to VSS)                 │ G0 G90 G180 G270, TUNE0..TUNE3
 CLKP/CLKN (2 f_LO) ── lo_divider ── PH0..PH270 (25 %) ── 4 x lo_driver (HIGH_RANGE)
```

| Block | Contents |
|---|---|
| lo_divider | static CMOS divide-by-two with latches that write both storage nodes at once, four 25 % phase gates |
| lo_driver | two tapered segments, the second enabled by HIGH_RANGE (four instances) |
| switch_core | eight 8 pF path capacitors, four bottom-plate switches, eight readout switches on the opposite phase, four 3.5 pF readout capacitors, a four-bit binary-weighted tuning bank from each RF node to VSS. Drawn, 459.0 x 205.4 um |
| bb_bias | rhigh divider for VCM at 0.2 VDD with an EN header, 10 pF decoupling, four terminations R_T (about 1.6 kohm at typical) |

## Pins

The top level's ports are in the order VDD VSS CLKP CLKN RFP RFN HIGH_RANGE EN TUNE0 TUNE1 TUNE2 TUNE3 BBIP BBIN BBQP BBQN VCM.

| Pin | Direction | Level and use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLKP, CLKN | input | rail-to-rail complementary clock at 2 f_LO, CLKP high for 49.5 to 50.5 % of the period at half supply. CLKP and CLKN stay complementary also while the clock is stopped or starting. With both pins at one level the divider can keep every phase low after the clock resumes |
| HIGH_RANGE | input, static | 1 for an LO of 0.9 to 1.2 GHz, 0 for 0.6 to 0.9 GHz |
| EN | input, static | 1 for operation. With EN low, VCM and the baseband nodes rest at VSS |
| TUNE0 to TUNE3 | input, static | tuning code of the RF bank at CMOS levels, TUNE0 the LSB, from the table in Tuning code |
| RFP, RFN | analog input | secondary of a 1:2 transformer whose centre tap is at VSS |
| BBIP, BBIN, BBQP, BBQN | analog output | I and Q baseband, BBQ leading BBI by 90 degrees for a tone above the LO, at most 0.3 pF each |
| VCM | analog output | baseband common mode, 0.2 VDD |

## Tuning code

Each RF node carries a binary-weighted bank to VSS. A high TUNE bit switches its capacitor to VSS, and a low bit leaves its plate held at VDD. In the extracted core at typical, the bank adds 0.141 pF per side with all bits off and 0.1415 pF per side for each step of the code (small-signal run at 0.6 GHz on the extraction of the core before the two ends shared one inverter a bit, notes Switch core and baseband bias, section Tuning bank).

The code is chosen from f_LO alone and is the same at all corners and in both ranges (at 0.9 GHz both ranges take code 4). It is

code = floor(6.148 GHz^2 / f_LO^2 - 3.25), limited to 0 to 15,

which is the function bank_code that every testbench applies. Over the band it gives:

| f_LO (MHz) | Code | TUNE3..TUNE0 | Bank capacitance per side (pF) |
|---|---|---|---|
| 600.0 to 615.1 | 13 | 1101 | 1.98 |
| 615.1 to 634.9 | 12 | 1100 | 1.84 |
| 634.9 to 656.8 | 11 | 1011 | 1.70 |
| 656.8 to 681.2 | 10 | 1010 | 1.56 |
| 681.2 to 708.4 | 9 | 1001 | 1.41 |
| 708.4 to 739.2 | 8 | 1000 | 1.27 |
| 739.2 to 774.5 | 7 | 0111 | 1.13 |
| 774.5 to 815.3 | 6 | 0110 | 0.99 |
| 815.3 to 863.3 | 5 | 0101 | 0.85 |
| 863.3 to 920.9 | 4 | 0100 | 0.71 |
| 920.9 to 991.8 | 3 | 0011 | 0.57 |
| 991.8 to 1082.1 | 2 | 0010 | 0.42 |
| 1082.1 to 1200.0 | 1 | 0001 | 0.28 |

The boundaries are rounded to 0.1 MHz, and at an exact boundary the larger code holds. Codes 0, 14 and 15 are not used from 0.6 to 1.2 GHz.

The function comes from the bank sizing sweep (`make sizing-sweep`), which ran the conversion and s11 benches on the extracted core without the bank, with an ideal capacitance added at each RF pin and R_T drawn 4.5 um long. At typical the passband was centred by 0.870 pF GHz^2 / f_LO^2 - 0.397 pF per side. The code rounds that capacitance, less the bank's 0.141 pF with all bits off, to a whole number of steps, rounding up from 0.45 of a step. The capacitance that centres the passband at slow_cold and slow_hot lies within 0.07 pF (half a step) of the typical one at each point of the sweep, so one table serves every corner.

| f_LO (GHz), range | typical (pF) | slow_cold (pF) | slow_hot (pF) | Sideband change per step (dB) |
|---|---|---|---|---|
| 0.6, low | 2.02 | 2.01 | 1.95 | 0.06 to 0.11 |
| 0.75, low | 1.17 | 1.19 | 1.15 | 0.08 to 0.15 |
| 0.9, low | 0.70 | 0.73 | 0.70 | 0.10 to 0.19 |
| 0.9, high | 0.65 | 0.70 | 0.66 | 0.09 to 0.18 |
| 1.05, high | 0.38 | 0.43 | 0.40 | 0.11 to 0.22 |
| 1.2, high | 0.21 | 0.24 | 0.22 | 0.13 to 0.26 |

The capacitances are the zero crossing of the upper less the lower sideband, interpolated linearly between the two added capacitances of each point in the record of the 4.5 um termination. The last column is the slope between those two points over the three corners, times one step.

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
| Tuning code | the code of f_LO from Tuning code |
| Load | 0.3 pF on each baseband node |

## Characteristics

Minimum and maximum are taken over the four corners. The Source column says whether a figure comes from the transistors with every block extracted (each drawn block extracted for capacitance with its fingers merged, and the wiring between the blocks estimated in the top level, with the merged devices simulated with the kit's pre-layout gate estimate turned on, pre_layout=1, which the kit's extraction turns off) or from the real-number model, and which run made it. The sign-off run is the run of `signoff run signoff/helder_mixer.toml` at commit 6f7435f, and the core bench's row comes from `signoff run signoff/switch_core.toml` at the same commit.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, smaller sideband | 0.6 GHz, low range | 8.89 | 10.54 | 11.07 | dB | every block extracted, sign-off run |
| Conversion gain, smaller sideband | 1.2 GHz, high range | 8.27 | 10.55 | 11.03 | dB | every block extracted, sign-off run |
| Conversion gain, smaller of I and Q | 1.0 GHz, high range | 8.79 | 10.76 | 11.34 | dB | every block extracted, sign-off run |
| Stacking ratio | 1.2 GHz, high range | 1.689 | 1.887 | 1.914 | V/V | every block extracted, sign-off run |
| Stacking ratio, core and bb_bias alone | 1.2 GHz, 25 % gate pulses | 1.735 | 1.897 | 1.919 | V/V | extracted core with the schematic bb_bias, core bench of the switch_core sign-off run |
| S11 | 0.6 GHz, low range | -18.46 | -14.46 | -9.31 | dB | every block extracted, sign-off run |
| S11 | 1.0 GHz, high range | -16.07 | -12.73 | -8.07 | dB | every block extracted, sign-off run |
| S11 | 1.2 GHz, high range | -14.90 | -11.68 | -7.35 | dB | every block extracted, sign-off run |
| Upper minus lower sideband (centring) | 0.6 GHz, low range | -0.22 | -0.01 | 0.09 | dB | every block extracted, sign-off run |
| Upper minus lower sideband (centring) | 0.9 GHz, low range | -0.16 | -0.01 | 0.03 | dB | every block extracted, sign-off run |
| Upper minus lower sideband (centring) | 0.9 GHz, high range | -0.16 | -0.04 | 0.00 | dB | every block extracted, sign-off run |
| Upper minus lower sideband (centring) | 1.2 GHz, high range | -0.09 | -0.09 | 0.00 | dB | every block extracted, sign-off run |
| I/Q phase error | 0.6 and 1.2 GHz | | 0.13 to 0.14 | 0.52 | deg | every block extracted, sign-off run |
| Desensitization, -15 dBm blocker at f_LO + 80 MHz | 1.0 GHz, high range | 0.005 | 0.018 | 0.068 | dB | every block extracted, sign-off run |
| Desensitization, -5 dBm blocker at f_LO + 80 MHz | 1.0 GHz, high range | 0.085 | 0.201 | 0.750 | dB | every block extracted, sign-off run |
| LO phase high time, phase furthest from 23.5 % | 1.2 GHz, high range | 22.36 | 23.35 | 23.99 | % | every block extracted, sign-off run |
| Gap between phases | 1.2 GHz, high range | 8.0 | 12.8 | 18.8 | ps | every block extracted, sign-off run |
| LO phase high time, phase furthest from 23.5 % | 0.9 GHz, low range | 22.70 | 23.68 | 24.09 | % | every block extracted, sign-off run |
| Gap between phases | 0.9 GHz, low range | 9.3 | 13.6 | 23.4 | ps | every block extracted, sign-off run |
| Supply power | 1.2 GHz, high range | | 4.37 | | mW | every block extracted, sign-off run |
| Supply power | 0.9 GHz, low range | | 2.48 | | mW | every block extracted, sign-off run |
| DSB noise figure, estimate from .noise on the LTI equivalent | 1.0 GHz, high range | 5.18 | 6.09 | 7.90 | dB | every block extracted, sign-off run |
| Input 1 dB compression, wanted tone | 1.0 GHz, high range, typical | | 0.1 | | dBm | model, `make linearity-model` on the typical fit of commit 6f7435f (transistors in Linearity and harmonic response) |
| Blocker at f_LO + 80 MHz for 1 dB of desensitization | 1.0 GHz, high range, typical | | 3.7 | | dBm | model, `make linearity-model` on the typical fit of commit 6f7435f (transistors in Linearity and harmonic response) |
| RF -3 dB bandwidth | 0.6 GHz, low range, typical | | 70.9 | | MHz | model, `make bandpass-model` on the typical fit of commit 6f7435f |
| RF -3 dB bandwidth | 1.2 GHz, high range, typical | | 65.2 | | MHz | model, `make bandpass-model` on the typical fit of commit 6f7435f |
| EN wake-up, VCM within 1 % | EN rising with the clock running | 1.89 | 3.15 | 4.95 | us | model, fitted VCM time constant of each corner times ln 100 |

The LO path is also held at the edges of the clock duty, in phase order and under mismatch. These rows are the project's own, except the four mismatch rows, which are the specification's.

| Row | Conditions | Figure | Limit |
|---|---|---|---|
| lo_order_high, lo_order_low | 1.2 GHz high range, 0.9 GHz low range, every corner | 0 phases out of order | no phase out of order |
| lo_duty_high_clock | clock duty 49.5 and 50.5 %, 1.2 GHz | 21.65 (slow_hot), missed, to 24.24 % (fast_cold) | 22 to 25 % |
| lo_gap_high_clock | clock duty 49.5 and 50.5 %, 1.2 GHz | 8.0 ps (fast_cold) | at least 0 ps |
| lo_duty_low_clock | clock duty 49.5 and 50.5 %, 0.9 GHz | 22.40 (slow_cold) to 24.35 % (fast_cold) | 22 to 25 % |
| lo_gap_low_clock | clock duty 49.5 and 50.5 %, 0.9 GHz | 9.3 ps (fast_cold) | at least 0 ps |
| lo_duty_high_hot_wcs | slow_cold at 85 C, 1.2 GHz | 21.54 %, missed | 22 to 25 % |
| lo_duty_high_mismatch, lo_gap_high_mismatch | 10 samples at typical, 1.2 GHz | 22.17 to 24.52 %, 6.3 to 13.0 ps | 22 to 25 %, at least 0 ps |
| lo_duty_low_mismatch, lo_gap_low_mismatch | 10 samples at typical, 0.9 GHz | 22.65 to 24.84 %, 7.0 to 12.1 ps | 22 to 25 %, at least 0 ps |
| lo_gap_high_3sigma, lo_duty_min_high_3sigma, lo_duty_max_high_3sigma | mean less or plus 3 sigma of the 10 samples, 1.2 GHz | 2.40 ps, 21.88 % (missed), 24.87 % | at least 0 ps, at least 22 %, at most 25 % |
| lo_gap_low_3sigma, lo_duty_min_low_3sigma, lo_duty_max_low_3sigma | mean less or plus 3 sigma of the 10 samples, 0.9 GHz | 5.61 ps, 22.18 %, 25.08 % (missed) | at least 0 ps, at least 22 %, at most 25 % |

Every figure of this table comes from the lo bench of the sign-off run, with every block extracted. With pre_layout=0 the LO gaps are smaller and the supply power is lower. At 1.2 GHz in the high range, two phases overlapped in some mismatch samples at typical. The lo_divider notes (Timing at 3 sigma on the drawn LO path) give the trade between the four missed rows, which are the project's own.

The loss terms that the conversion bench prints at 1.2 GHz in the high range, referred to the available voltage of the source (sign-off run, every block extracted):

| Term | typical | slow_hot |
|---|---|---|
| port voltage (port_db) | 1.24 dB | 1.74 dB |
| differential RF voltage (rf_db) | 5.95 dB | 6.53 dB |
| path-capacitor amplitude (cap_db) | 5.04 dB | 3.72 dB |
| stacking ratio | 1.887 | 1.689 |
| baseband I, upper sideband | 10.55 dB | 8.27 dB |
| baseband I, lower sideband | 10.64 dB | 8.27 dB |

## Model

The real-number SystemVerilog model (`model/helder_mixer.sv`, notes Real-number model) serves top-level simulations. It has the macro's pins, TUNE0 to TUNE3 included, and takes the parameters of each range from a parameter file that the fit writes at a corner (`make fit` at typical). The code on the TUNE pins moves the model's RF-node capacitance by the fitted capacitance of one step, and its gain and baseband pole stay those of the fit. The fit simulates the extracted switch core and bb_bias alone, with the bank at the code of each range's LO (13 at 0.6 GHz, 1 at 1.2 GHz) and its gates driven by 25 % pulses that have the LO path's edges at that corner, through the bench port. The model bench then compares the model's gain with the whole macro on transistors at the conditions of the two gain rows, with the code that the macro deck applied. Its error stays within 0.33 dB, against the specification's 1 dB.

| Corner | Low range, model / transistors (dB) | High range, model / transistors (dB) | gain_error_db | gain_error_lower_db |
|---|---|---|---|---|
| typical | 10.42 / 10.54 | 10.47 / 10.55 | 0.11 | 0.79 |
| slow_cold | 11.00 / 11.07 | 11.14 / 11.03 | 0.12 | 1.22 |
| slow_hot | 8.93 / 8.92 | 8.60 / 8.27 | 0.33 | 0.91 |
| fast_cold | 10.28 / 10.38 | 10.17 / 10.34 | 0.17 | 0.70 |

These gains are of the upper sideband, from the model bench of the sign-off run (every block extracted). model_agreement holds gain_error_db. gain_error_lower_db is the same error with the tone 10 MHz below the LO, and no row holds it. It is larger than the upper sideband's at every corner, because the model reads high below the LO (next paragraph), and it can pass 1 dB. The fit drives the switches with 25 % pulses that meet with no gap, while the LO path leaves a gap between the phases. In the clean-clone run at 6eda03b, before the tuning bank, the fit's RF pin voltage was 0.11 to 0.37 dB lower than the conversion bench's at the same corner and its gain from the pins to the baseband 0.06 to 0.35 dB higher, and the two nearly cancelled.

With the bank, the transistor points of `make bandpass-transistor` lie within 0.3 dB of each other on the two sides of the LO out to 100 MHz (every block extracted, commit 6f7435f), while the model's curve peaks 6 to 8 MHz below the LO (typical fit of the same commit, doc/bandpass.png). Before the bank the model read up to 1.9 dB high below the LO. Its sideband balance is not that of the macro (notes Real-number model).

The fitted parameters at each corner (the fit that the model bench runs in the sign-off run, extracted core and bb_bias):

| Parameter | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Pin-referred gain, low / high range (dB) | 4.78 / 4.94 | 4.49 / 4.42 | 2.94 / 2.78 | 5.06 / 5.32 |
| Baseband pole of that gain, low / high (MHz) | 98.8 / 109.1 | 64.4 / 55.9 | 85.3 / 80.4 | 107.7 / 133.8 |
| Stacking ratio, low / high | 1.888 / 1.898 | 1.874 / 1.870 | 1.740 / 1.736 | 1.900 / 1.919 |
| RF-node capacitance, low (code 13) / high (code 1) (pF) | 1.443 / 0.453 | 1.438 / 0.429 | 1.324 / 0.442 | 1.407 / 0.456 |
| Capacitance of one step (fF) | 82.5 | 84.1 | 73.5 | 79.2 |
| Input impedance at f_LO + 10 MHz, low range (ohm) | 58.7 - j113.6 | 44.3 - j125.9 | 72.3 - j122.6 | 67.1 - j106.8 |
| Input impedance at f_LO + 10 MHz, high range (ohm) | 92.8 - j137.5 | 77.2 - j171.0 | 111.3 - j145.1 | 99.2 - j119.3 |
| Impedance pole, low / high (MHz) | 21.0 / 18.0 | 12.4 / 10.8 | 27.5 / 26.1 | 27.5 / 23.9 |
| Switch resistance (ohm) | 41.3 | 65.3 | 64.6 | 29.8 |
| VCM time constant (ns) | 683 | 1073 | 409 | 541 |

The input impedance and the RF-node capacitance are differential, at RFP-RFN. The input impedance rows are computed from the fitted parameters of that corner, as the admittance j w C_rf + 1 / (R_switch + R_path / (1 + j df / f_z)) at df = 10 MHz. The fitted stacking ratio at 1.2 GHz is also held to the specification's 1.6 (the row fit_stacking_ratio, 1.736 at slow_hot and 1.898 at typical), so a slip of the readout switches, which the model's agreement cannot see, still fails.

## Tuning bank in operation

Two cases of the bank are recorded by `make bank-cases` (records/bank_cases.txt, every block extracted, 1.0 GHz in the high range, code 2, commit 6f7435f).

| Case | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| -5 dBm blocker at f_LO + 80 MHz: desensitization (dB) | 0.20 | 0.75 | 0.62 | 0.08 |
| Off bits' plates, lowest to highest (V) | 1.08 to 1.34 | 0.91 to 1.27 | 0.91 to 1.26 | 1.22 to 1.44 |
| On bit's plates, lowest to highest (mV) | -19 to 27 | -23 to 30 | -23 to 29 | -16 to 23 |
| Off switch, largest gate-drain voltage (V) | 1.35 | 1.27 | 1.27 | 1.45 |
| Code stepped 2 to 3, 3 to 0 and 0 to 2: time for I to settle within 1 % (ns) | 6.3, 15.5, 12.9 | 12.3, 23.4, 19.5 | 1.8, 11.8, 9.9 | 5.1, 11.6, 9.8 |
| Largest jump of the I common mode at a step (mV) | 4.0 | 4.7 | 2.5 | 0.2 |
| LO phase order errors, largest phase shift after a step (ps) | 0, 0.32 | 0, 0.04 | 0, 0.03 | 0, 0.69 |

Under the -5 dBm blocker an off bit's plate stays at least 0.9 V above VSS, so its drain junction stays reverse biased and its switch off (gate-source at most 16 mV). The off switch's gate-drain voltage is VDD plus the RF swing, 1.45 V at fast_cold with its 1.32 V supply, which Ratings sets against the kit's rating. While the code steps the divider keeps its phase order. Code 0 reads 0.3 to 0.6 dB more gain than code 2 for the tone 10 MHz above the LO at 1.0 GHz. The code table centres the passband rather than peaking the upper sideband, and the lower sideband was not run at code 0.

## Linearity and harmonic response

Every row comes from the make target in its Run column, run at typical, 1.0 GHz in the high range (code 2), from commit 6f7435f, with every block extracted. Each target's record in `records/` holds every run and the derived figures. The notes Typical sweeps on transistors (section Characterisation at 1.0 GHz) describe the runs. The model's figures come from `make linearity-model` on the typical fit of the same commit, whose compression constant was fitted to the 0.11 dB that the transistors of an earlier core lost to a -5 dBm blocker.

| Parameter | Conditions | Transistors | Model | Unit | Run |
|---|---|---|---|---|---|
| Input 1 dB compression, wanted tone at f_LO + 10 MHz | interpolated between -4 and -2 dBm | -3.43 | 0.14 | dBm | `make linearity-transistor` |
| Blocker at f_LO + 80 MHz for 1 dB of desensitization | interpolated between 1 and 3 dBm | 1.01 | 3.65 | dBm | `make linearity-transistor` |
| Out-of-band IIP3, tones at f_LO + 80 and f_LO + 150 MHz | extrapolated from the product's fitted slope of 2.90 at -10, -5 and 0 dBm a tone | 19.5 | | dBm | `make intermod-transistor` |
| Out-of-band IIP3, same tones, slope of 3 assumed | from each level alone, -10 / -5 / 0 dBm a tone | 18.0 / 18.2 / 18.5 | | dBm | `make intermod-transistor` |
| Response at 3 f_LO + 10 MHz, against f_LO + 10 MHz | same available power, larger of I and Q | -9.16 | | dB | `make harmonics-transistor` |
| Response at 5 f_LO + 10 MHz, against f_LO + 10 MHz | same available power, larger of I and Q | -18.35 | | dB | `make harmonics-transistor` |
| LO leakage into the 50 ohm port at f_LO | no RF, high range | -83.9 | | dBm | `make lo-leakage-transistor` |
| LO leakage into the 50 ohm port at 2 f_LO | no RF, high range | -104.0 | | dBm | `make lo-leakage-transistor` |
| Image rejection, worst of 10 mismatch samples | worse of the tones at f_LO + 10 MHz and f_LO - 10 MHz | 37.3 (37.3 to 49.7, sigma 3.4) | | dB | `make mismatch-transistor` |
| Differential DC offset of I, largest of 10 samples | mean over one IF period | -0.074 (-0.074 to 0.024, sigma 0.034) | | mV | `make mismatch-transistor` |
| Differential DC offset of Q, largest of 10 samples | mean over one IF period | 0.135 (0.055 to 0.135, sigma 0.028) | | mV | `make mismatch-transistor` |

The model reads 3.6 dB optimistic for the compression and 2.6 dB for the blocker, because its compression constant was fitted at -5 dBm, where the loss is still small. On transistors the compression is in the stacking. From -40 to -2 dBm the wanted tone's amplitude across the path capacitor rises by 0.6 dB while the stacking ratio falls from 1.893 to 1.499. The transistor desensitization is 0.20 dB at -5 dBm, 0.58 dB at -1 dBm, 1.00 dB at 1 dBm and 1.72 dB at 3 dBm.

The IIP3 is an extrapolation. The product rises 2.90 dB for each dB of the two tones over the three levels, so the fitted line meets the tone level 1.0 to 1.5 dB above the intercepts that a slope of 3 gives at each level.

The board transformer of the testbench is a lumped coupled-inductor model whose Q is fitted at f_LO, and the harmonic responses include that model's behaviour at 3 and 5 f_LO. The third harmonic's response lands on the image side (BBQ lags BBI) and the fifth's on the wanted side, as a 4-phase mixer with 25 % phases gives. The third is within 0.4 dB of the ideal 1/3 of such a mixer, while the fifth is 4.4 dB below its ideal 1/5, as the RF nodes' capacitance and the transformer model filter at 5 GHz.

The leakage at 2 f_LO is a port voltage of 2.0 uV, near the simulator's voltage tolerance of 1 uV, and is the order of magnitude only. Both leakage figures come from the nominal circuit (no mismatch).

The mismatch samples run with the kit's mismatch libraries, whose resistor part centres every rhigh sample one standard deviation off nominal. R_T is rhigh, so the image rejection (through the baseband pole of each path) and the DC offset are taken with R_T shifted in every sample. The nominal circuit's offset was not run.

The same targets on commit 3404f44, with the LO path on its schematic, gave -3.46 dBm, 1.03 dBm, 19.8 dBm, -9.14 dB, -18.49 dB, -84.0 dBm, -103.2 dBm and 37.9 dB for the rows above in order.

## Plots

The plots are drawn by `make plots` from the records of commit 6f7435f. The bandpass response of the model (typical fit, records/bandpass_model.txt) around the LO in both ranges, with transistor points (every block extracted, records/bandpass_transistor.txt):

![bandpass response](bandpass.png)

Conversion gain, S11 and the upper less the lower sideband against the LO in both ranges, with the tuning code of each point (every block extracted, typical, records/sweep_gain_s11.txt):

![gain, S11 and sideband against the LO](gain_s11_vs_lo.png)

The LO phases at the switch gates, 1.2 GHz, high range, typical (every block extracted, records/lo_phases.txt):

![LO phases at the switch gates](lo_phases.png)

## Layout

Every block is drawn by a KLayout script of its own in `layout/` from the kit's PCells (the kit's import and the picture are shared in `layout/kit.py`), checked by `signoff` with the kit's DRC and with LVS against its schematic, and extracted for capacitance with the fingers of each transistor merged. Every bench simulates the four extractions, with the model setting given in Characteristics. The wiring between the blocks is still an estimate in the top level.

| Block | Size (um) | Area (um^2) | Configuration | Matching in the drawing |
|---|---|---|---|---|
| switch_core | 459.0 x 205.4 | 94283 | `signoff/switch_core.toml` | I and Q halves mirrored, four gate lines of equal length through a channel at the centre line, half of each bank bit at each end |
| lo_divider | 58.4 x 12.2 | 711 | `signoff/lo_path.toml` | both latches one cell, the four buffers and the four phase gates one cell each in one orientation, CK/CKB, the latch outputs and I, IB, Q, QB matched within 0.03 fF |
| lo_driver | 24.0 x 19.9 | 476 | `signoff/lo_path.toml` | one cell placed four times, both output pairs on one OUT riser |
| bb_bias | 154.0 x 59.3 | 9132 | `signoff/bb_bias.toml` | the four R_T in one row with a shorted dummy at each end, the 10 pF in two equal MIMs |

The switch core's RFP path capacitors form the upper row and the RFN ones the lower row, with the switches in a strip between them. The gate lines G0 to G270 leave through a channel on the core's centre line, and their ports lie side by side at the middle of the lower edge, where the LO path is placed: the four drivers in a row with the divider below them. The tuning bank is split in two, with half of every bit at each end of the core on the Metal5 level above the readout capacitors. TUNE0 to TUNE3 and VDD run the full width of the core on TopMetal1 over the strip centre. The notes Switch core and baseband bias (sections Tuning bank and Drawn bias), lo_divider (Drawn divider) and LO driver (Drawn driver) give the extracted capacitance of each net.

![switch core layout](switch_core_layout.png)

![lo_divider layout](lo_divider_layout.png)

![lo_driver layout](lo_driver_layout.png)

![bb_bias layout](bb_bias_layout.png)

## Ratings

The switches, the bank and the LO path use sg13_lv_nmos and sg13_lv_pmos, the kit's 1.2 V thin-oxide devices. The SG13G2 Process Specification (Rev. 1.2, section 2.1, NMOS) rates the thin-oxide nMOS for a gate-source voltage of at most 1.65 V at 125 C and gives a drain-source breakdown of at least 2.0 V. The largest voltage across a thin-oxide device in the macro is the off bank bit under a blocker. The bank case with a -5 dBm blocker at f_LO + 80 MHz reads at most 1.45 V from gate to drain on an off bit, at fast_cold with its 1.32 V supply (`make bank-cases`, records/bank_cases.txt, commit 6f7435f). That is within the 1.65 V rating by 0.20 V, and the plate stays below the 2.0 V breakdown to VSS. The gate-drain figure is compared with the specification's gate-source rating because the oxide between gate and drain sees the same field. The specification does not state a gate-drain rating of its own, and no lifetime figure at these voltages was read.

## Known limits

These rows of the project stand in `signoff/pending`, and every row of the specification is met:

- Four LO rows of the project's own at 1.2 GHz and 0.9 GHz: the shortest high time at 3 sigma (21.88 %), the longest at 3 sigma in the low range (25.08 %), the high time at slow_hot with the clock duty at 50.5 % (21.65 %), and the high time at ss, 1.08 V, 85 C with the passives at wcs (21.54 %). The lo_divider notes (Timing at 3 sigma on the drawn LO path) give the trade between them.
- The noise figure estimate, 7.90 dB at slow_hot against the stretch goal of 7 dB.
- The divider's top clock at slow_hot. `make divider-speed` keeps positive gaps up to 1.30 GHz (records/divider_speed.txt), short of the project's aim of a 2.8 GHz clock.

The tuning code is a function of f_LO alone. It does not follow the corner, and its steps are 0.1415 pF, so the centring keeps an error of up to about half a step plus the spread between corners (see Tuning code). The earlier core, with a fixed RF-node capacitance, missed the centring at both ends of the octave, and the bank was added for this.
