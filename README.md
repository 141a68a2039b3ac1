# helder-mixer

helder-mixer is the receive front end of a sub-GHz wireless microcontroller on IHP SG13G2. It is a fully passive, differential 4-path bottom-plate N-path filter/mixer. The baseband is read from the bottom plates of the path capacitors during the opposite LO phase, when each plate sits at twice its own sampled voltage. This capacitive stacking nearly doubles the baseband with no active stage, so the only supply current is the LO path's and a small bias current (first reference document below, Section II). The LO runs from 0.6 to 1.2 GHz, the supply from 1.08 to 1.32 V and the temperature from -40 to 85 C. A four-bit capacitor bank on RFP and RFN, set from f_LO on the static pins TUNE0 to TUNE3, keeps the passband centred on the LO over the octave.

```
 50 ohm port ── 1:2 transformer ── RFP/RFN ── switch_core ── BBIP BBIN BBQP BBQN ── bb_bias (R_T to VCM, EN)
   (board)      (Q 20, CT to VSS)                 │ G0 G90 G180 G270, TUNE0..TUNE3
 CLKP/CLKN (2 f_LO) ── lo_divider ── PH0..PH270 (25 %) ── 4 x lo_driver (HIGH_RANGE)
```

Every block is drawn by a short KLayout script from the kit's PCells (`layout/`), checked with the kit's DRC and with LVS against its schematic (`circuits/`), and simulated extracted for capacitance with the fingers of each transistor merged. The merged devices are simulated with the kit's pre-layout gate estimate turned on (pre_layout=1), which the kit's extraction turns off. Only the wiring between the blocks is still an estimate, in the top level `circuits/helder_mixer.sp`.

| Block | Contents | Drawn size |
|---|---|---|
| lo_divider | divide-by-two with two pass-gate latches, buffers on I, IB, Q and QB, four 25 % phase gates | 58.4 x 12.2 um (711 um^2) |
| lo_driver | two tapered segments on one output, the second enabled by HIGH_RANGE, placed four times | 24.0 x 19.9 um (476 um^2) |
| switch_core | eight 8 pF path capacitors, bottom-plate and readout switches, four 3.5 pF readout capacitors, the four-bit tuning bank on each RF node | 459.0 x 205.4 um (94283 um^2) |
| bb_bias | VCM at 0.2 VDD with an EN header, 10 pF decoupling in two MIMs, four matched terminations R_T | 154.0 x 59.3 um (9132 um^2) |

![switch core layout](doc/switch_core_layout.png)

## Results

The rows below come from the sign-off run of `signoff/helder_mixer.toml` at commit 6f7435f, with every block extracted. Limits are the specification's. Against the LO path on its schematic with wire estimates (clean-clone run at a5965a0), the drawn and resized LO path takes power_high from 3.76 to 4.37 mW, and the notes lo_divider (Schematic against extraction) set every LO row of the two runs side by side. The helder-mixer datasheet (`doc/datasheet.md`) gives every other row with its minimum, typical and maximum over the corners, the tuning code, the model, the ratings and the plots.

| Row | Limit | typical | Worst corner |
|---|---|---|---|
| Gain, 0.6 GHz, low range | at least 7 dB | 10.54 dB | 8.89 dB (slow_hot) |
| Gain, 1.2 GHz, high range | at least 7 dB | 10.55 dB | 8.27 dB (slow_hot) |
| S11, 0.6 GHz | at most -7 dB | -14.46 dB | -9.31 dB (slow_cold) |
| S11, 1.0 GHz | at most -7 dB | -12.73 dB | -8.07 dB (slow_cold) |
| S11, 1.2 GHz | at most -7 dB | -11.68 dB | -7.35 dB (slow_cold) |
| Desensitization, -15 dBm blocker at f_LO + 80 MHz | at most 1 dB | 0.018 dB | 0.068 dB (slow_cold) |
| LO high time, 1.2 GHz | 22 to 25 % | 23.35 % | 22.36 % (slow_hot) |
| LO gap, 1.2 GHz | at least 0 ps | 12.8 ps | 8.0 ps (fast_cold) |
| LO high time, 0.9 GHz | 22 to 25 % | 23.68 % | 22.70 % (slow_cold) |
| LO gap, 0.9 GHz | at least 0 ps | 13.6 ps | 9.3 ps (fast_cold) |
| LO high time, 10 mismatch samples, 1.2 GHz | 22 to 25 % | 22.17 to 24.52 % | |
| LO high time, 10 mismatch samples, 0.9 GHz | 22 to 25 % | 22.65 to 24.84 % | |
| LO gap, 10 mismatch samples, 1.2 GHz | at least 0 ps | 6.3 to 13.0 ps | |
| LO gap, 10 mismatch samples, 0.9 GHz | at least 0 ps | 7.0 to 12.1 ps | |
| Power, 1.2 GHz | at most 4.5 mW | 4.37 mW | |
| Power, 0.9 GHz | at most 3 mW | 2.48 mW | |
| Model against transistors, upper sideband | at most 1 dB | 0.11 dB | 0.33 dB (slow_hot) |

With pre_layout=0 the LO gaps are smaller and the supply power is lower. At 1.2 GHz in the high range, two phases overlapped in some mismatch samples at typical.

The macro's configuration ends SIGNOFF OPEN. Every row that fails stands in `signoff/pending` with its analysis: four LO rows of the project's own at the slow corners and at 3 sigma, which miss by 0.1 to 0.5 % (lo_divider notes, Timing at 3 sigma on the drawn LO path), the divider's top clock at slow_hot and the stretch goal of the noise figure. The configurations of the drawn blocks (`switch_core.toml`, `lo_path.toml`, `bb_bias.toml`) end SIGNOFF PASS.

## Running it

Two commands do the main work on a fresh machine with the tools listed below:

```
make conversion    # the conversion bench at typical, 1.0 GHz, high range, on the extracted blocks
make test          # the tests of the measurement code
```

`make signoff` runs the full sign-off of the macro, and `.ci/run` runs the tests, draws and extracts every block, and signs off the macro and each drawn block. Its last lines give the wall time and the CPU time of the whole job. The other make targets run single benches, the recorded sweeps and the characterisation, and the notes Testbenches and measurement describe them.

The project needs these tools, which come with the machine image and are not installed by the project:

- `signoff`, the sign-off command. It runs every bench at every corner and holds each figure to its limit, and it runs the kit's DRC, LVS and extraction on the drawn blocks (KLayout, Magic and netgen). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `PDK_ROOT`.
- KLayout's Python module, in the Python named by `PYTHON_EXE`, for the layout scripts.
- Python 3 with numpy and pytest (`requirements.txt`, from PyPI).

## References

- V. K. Purushothaman, E. A. M. Klumperink, B. Trullas Clavera, B. Nauta, "A Fully Passive RF Front End With 13-dB Gain Exploiting Implicit Capacitive Stacking in a Bottom-Plate N-Path Filter/Mixer", IEEE Journal of Solid-State Circuits, vol. 55, no. 5, 2020.
- R. Dellink, "Performance Comparison of Capacitive Stacking Techniques for Radio Frequency Mixers", University of Twente.
