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
| switch_core | `circuits/switch_core.sp` | eight 8 pF path capacitors, four shared bottom-plate switches, eight readout switches on the opposite phase, four 3.5 pF readout capacitors, estimated parasitics |
| bb_bias | `circuits/bb_bias.sp` | rhigh divider for VCM at 0.2 VDD with an EN header, 10 pF VCM decoupling, four rhigh terminations R_T |
| helder_mixer | `circuits/helder_mixer.sp` | the top level, with estimated wire loads between blocks |

## Results

RESULTS_TABLE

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

`make s11`, `make desense`, `make lo` and `make noise` run one bench at one corner (`CORNER=slow_hot` picks another), and `make signoff` runs the full sign-off. `.ci/run` installs the Python packages and make, runs the tests and then the full sign-off.

The project needs these tools, which come with the machine image and are not installed by the project:

- `signoff`, the sign-off command. It runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `PDK_ROOT`.
- Python 3 with numpy and pytest (`requirements.txt`, from PyPI).

## Benches and measurement

Every bench is a plain ngspice deck in `benches/` that simulates the whole macro on transistors, starting from the DC operating point with an `.ic` on one storage node of each latch. The clock comes through 100 ohm with 40 ps edges, the static pins through 1 kohm, and each baseband node carries 0.3 pF. The 50 ohm port feeds a coupled-inductor transformer (L1 = 20 nH, k = 0.98, Q = 20 at f_LO, centre tap at VSS) in `benches/common.sp`. The figures are computed by the Python package `measure`, which reads the waveforms that each deck writes and prints `name = number` lines.

| Bench | What it runs | Main figures |
|---|---|---|
| conversion | tone at f_LO + 10 MHz and then at f_LO - 10 MHz, -40 dBm available | gain_db (the smaller sideband, differential I), gain_iq_db, ratio, sideband_db, iq_error_deg, and the loss terms port_db, rf_db and cap_db |
| s11 | tone exactly at f_LO, at two tone phases | s11_db (the worse phase) |
| desense | wanted tone with and without a CW blocker at f_LO + 80 MHz | desense_db |
| lo | no RF, clock only | duty_pct (the phase furthest from 23.5 %), gap_ps, order_errors, edge times, skews, power_mw |
| noise | LTI equivalent with harmonic shunt resistance, element values probed from the blocks at the same corner | nf_db, an estimate from .noise |

Gain is referred to the available voltage of the 50 ohm source, which is half its open-circuit voltage. A measurement window covers whole IF periods (one 100 ns period after 30 ns of settling) or whole LO periods, and a window whose baseline moves by more than 5 % of the tone is rejected.

## References

- V. K. Purushothaman, E. A. M. Klumperink, B. Trullas Clavera, B. Nauta, "A Fully Passive RF Front End With 13-dB Gain Exploiting Implicit Capacitive Stacking in a Bottom-Plate N-Path Filter/Mixer", IEEE Journal of Solid-State Circuits, vol. 55, no. 5, 2020.
- R. Dellink, "Performance Comparison of Capacitive Stacking Techniques for Radio Frequency Mixers", University of Twente.
