Design review
=============

The architecture was reviewed before circuit work by reviewers who saw only the
specification and the architecture. Each finding below was shown with a concrete
failing case. A second reading of the architecture against the specification added
the findings numbered S1 to S4. A review of the first circuit and of the plan for the drawn core and the
model, before the switch core was drawn, added R1 to R6. A review of the plan for
the RF tuning bank and for CI on a two-core machine added T1 to T3, whose failing
case T3 was checked by transistor runs of the macro with an ideal capacitor at the
RF pins. A review of the plan for the LO floorplan and the timing at 3 sigma added
L1, and a review of the plan for the drawn LO path and bias added D1 to D5. The failing cases of
R1 to R4 were measured on the schematic. The figures in the other failing cases are the reviewers' hand
calculations, and the figures in the fix column name their run. The last column names the test or run in this project that covers each
finding. Rows of the specification are named as in
its sign-off table, and rows that this project adds are listed in
``signoff/helder_mixer.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single-ended latch gives its complement one inverter later (20 to
       35 ps). At 1.2 GHz PH180 then reads 25.9 % and two gaps are -8 ps.
     - serious
     - Both storage nodes of each latch are written at once through clocked
       pass gates, with a weak cross-coupled keeper. I, IB, Q and QB have
       identical buffers.
     - lo_duty_* and lo_gap_* rows with their mismatch rows. The lo bench
       prints skew_i_ps and skew_q_ps.
   * - 2
     - With L1 = 15 nH and k = 0.95 the magnetising reactance alone takes S11
       to -5.4 dB at 0.6 GHz.
     - serious
     - The bench transformer has L1 of 20 to 25 nH, k of about 0.98 and
       Q = 20 at f_lo. About 1 pF per side at the RF nodes tunes out part of
       the magnetising reactance.
     - s11_600, s11_1000 and s11_1200 at every corner.
   * - 3
     - A bench that starts from a supply ramp measures while VCM is still
       charging through about 10 kohm and 67 pF. The leak into the IF bin
       makes the stacking ratio read anywhere from 0.45 to 1.9.
     - serious
     - Every bench starts from the DC operating point with an ``.ic`` on one
       storage node of each latch. The measurement rejects a window whose
       baseline moves by more than 5 % of the tone, and the ratio is taken
       differentially.
     - ``tests/test_measure.py`` (drifting baseline must fail). The
       conversion bench prints drift_pct.
   * - 4
     - The readout switch against R_T and the droop between refreshes cap
       the stacking ratio near 1.35 to 1.6, not the 1.85 assumed.
     - serious
     - Readout switches of about 30 um, CP of about 8 pF, CR of 3 to 4 pF
       and R_T of about 1.3 kohm, with both limits in the budget.
     - stacking_ratio at every corner. The conversion bench prints
       ratio_lower and the ratio at 0.6 GHz.
   * - 5
     - The corners missed the worst case for gain, which is slow switches
       with low-resistance passives.
     - serious
     - slow_hot is ss, 1.08 V, 85 C with res and cap at bcs.
     - Every row at the locked corners.
   * - 6
     - With the transformer, the ratio and the switch divider counted, the
       gain at the worst corner falls to 5.9 to 7.4 dB.
     - serious
     - The budget was rebuilt, and the conversion bench prints each loss
       term (port_db, rf_db, cap_db, ratio).
     - gain_low, gain_high and function at every corner.
   * - 7
     - S11 read at f_lo + 10 MHz looks up to 1 dB better than at f_lo.
     - moderate
     - A separate s11 bench with the tone exactly at f_lo, at two tone
       phases, over whole LO periods.
     - s11 rows.
   * - 8
     - The edge targets broke the 4.5 mW budget at 3 fF/um of gate.
     - moderate
     - Gate capacitance from the model, last stage at a fanout of 2 to 2.5.
     - power_high and power_low. The lo bench prints edge_rise_ps and
       edge_fall_ps.
   * - 9
     - A readout slip refits the model from the slipped circuit, so
       model_agreement cannot catch it.
     - moderate
     - The slip (readout switches on the adjacent phase) is a planted fault.
       It costs only 1.9 dB at typical (10.4 to 8.5 dB at 1.0 GHz, conversion
       bench on the schematic), so function_typical does not see it, and the
       fault is aimed at stacking_ratio, where the ratio falls from 1.94 to
       1.30. The model's own check comes with the model and must be aimed at
       the fitted ratio for the same reason.
     - The ``readout_slip`` fault, and the ``readout_slip_model`` fault, the
       same patch aimed at fit_stacking_ratio, the stacking ratio that the
       model is fitted with (1.30 under the slip at typical, fit bench).
   * - 10
     - The divider has about 190 of 208 ps at slow_hot, so a 3 GHz clock is
       out of reach.
     - moderate
     - Buffered latch outputs and an aim of 2.8 GHz at slow_hot, printed and
       not held. The recorded sweep (schematic) shows the divider toggling
       with a 2.7 GHz clock, while at 2.8 GHz the switch gates lose pulses,
       short of the
       aim.
     - ``make divider-speed``, recorded in ``records/divider_speed.txt``.
   * - S1
     - The divider loop can be crossed so that Q leads I. The phases then
       fire as PH90, PH0, PH270, PH180, and every amplitude row still
       passes, but BBQ lags BBI above the LO and the wanted and image
       channels are exchanged.
     - serious
     - The conversion bench prints iq_error_deg, the distance from BBQ
       leading BBI by 90 degrees above the LO and lagging it below. The lo
       bench counts phases that do not rise a quarter period after the one
       before.
     - The quadrature_low and quadrature_high rows and the lo_order_high and
       lo_order_low rows. Tests with I and Q exchanged and with Q negated.
   * - S2
     - At 0.6 GHz the magnetising susceptance is not fully tuned out, so the
       passband centre can sit a few MHz above the LO. A gain taken only at
       f_lo + 10 MHz then hides the lower side.
     - serious
     - The conversion bench runs both sidebands. gain_db is the smaller of
       the two, and sideband_db (upper minus lower) is held within 0.5 dB.
     - gain_low and gain_high, and the centring rows. With the fixed RF-node
       capacitance the two centring rows missed (1.14 dB at 0.6 GHz and
       -0.83 dB at 1.2 GHz, slow_cold, schematic). The tuning bank (T3) now
       centres the passband, and the rows are held at 0.6 GHz, at 0.9 GHz in
       both ranges and at 1.2 GHz.
   * - S3
     - PH0 and PH180 last one half of the clock and PH90 and PH270 the
       other, so the clock duty sets the phase duty directly. A 45 % clock
       at 2.4 GHz gives 21.2 and 26.2 %.
     - serious
     - The permitted CLKP duty is stated in the README's pin table. The lo
       rows are also run at both ends of that range.
     - The lo_duty_*_clock and lo_gap_*_clock rows.
   * - S4
     - One duty figure for four phases can pass a two-sided limit unless its
       worst case is defined.
     - moderate
     - duty_pct is the high time furthest from 23.5 %.
     - Tests with one short phase and with one long phase, each in both
       orders.
   * - R1
     - Over the 10 mismatch samples at typical and 1.2 GHz each adjacent
       gap has a sigma of 3.3 to 5.0 ps around 9.2 ps, and the longest high
       time 0.37 % around 24.3 %. At 3 sigma two phases overlap and the
       longest phase passes 25 %, so a few percent of parts would fail
       while the 10 samples pass.
     - serious
     - One-device offsets ranked the contributors (lo_divider notes). The
       pMOS of the phase gates and of the driver's second stage are longer,
       the phase-gate resistor has four times the area and a wider NAND pMOS
       re-centres the gap, for 0.20 mW at 1.2 GHz (schematic). The 0.9 GHz
       rows now hold. After three recorded sizings the 1.2 GHz rows still
       miss (gap -0.14 ps, shortest high time 21.92 %, longest 25.53 %, lo
       bench with the extracted core, clean-clone run at 6eda03b) and stand
       on the pending list.
     - The lo_gap_*_3sigma, lo_duty_min_*_3sigma and lo_duty_max_*_3sigma
       rows (statistic 3sigma over the 10 samples, both ranges).
   * - R2
     - A conversion deck took 5.6 CPU-minutes at typical against a plan of
       3, and Magic's netlist of the drawn core, with every finger a device
       of its own, took a conversion sideband to about three times the
       schematic's CPU.
     - moderate
     - reltol is 1e-3 in the conversion and desense decks and 3e-4 in the
       s11 deck, which moves no figure by more than 0.02 dB at typical (the
       comparison is in the bench notes). The benches simulate the extracted
       core with the fingers of each switch merged into one device, which
       reads 0.05 dB more gain than Magic's own netlist on the core bench.
     - The comparison tables in the bench and switch_core notes. ``.ci/run``
       prints its wall time.
   * - R3
     - The schematic's 240 fF bottom-plate estimate gave most of the 1.2 pF
       per RF side that tunes the transformer at 0.6 GHz. The drawn plate
       has about 50 fF, so the extracted RF node would fall to about 0.5 pF
       and s11_600 at slow_cold to about -6.5 dB.
     - serious
     - Two cap_cmim of 15.54 um square on each RF node, sized from the
       extraction so that the effective RF-node capacitance is again
       1067 fF. On the extracted core s11_600 at slow_cold read -8.03 dB
       and gain_high at slow_hot 8.59 dB (clean-clone run at 6eda03b). The
       tuning bank (T3) has since taken the place of these capacitors.
     - s11_600, s11_1000, s11_1200 and gain_high at every corner, on the
       extracted core.
   * - R4
     - desense_db read -0.01 dB at typical, and a lone maximum met only by
       being negative fails.
     - moderate
     - On the extracted core every corner reads above zero (0.004 to 0.041 dB
       with the -15 dBm blocker in the clean-clone run at 6eda03b), so
       desense_db is held as printed and is not listed in as_printed.
     - The desensitization row at every corner.
   * - R5
     - The model bench simulates the whole macro, and a fault aimed at one of
       its rows reruns it at every corner. Added to a CI of 43 to 45 minutes
       this takes it past 45 minutes on 8 cores.
     - serious
     - The model bench simulated one sideband of the macro in each range, 4.2
       to 6.4 CPU-minutes a corner in the clean-clone run at 6eda03b. It now
       simulates both, to print the lower sideband's error as well. The
       model's fault is aimed at the short fit bench, which runs only the
       high range's first offset. The lo deck settles for 3 ns
       and measures 5 LO periods, which halves its Newton iterations and moves
       no figure by more than 0.01 ps.
     - The CI wall time that ``.ci/run`` prints. The lo study in the bench
       notes.
   * - R6
     - A signed gain_error_db would read negative whenever the model is low,
       and a lone maximum met only by being negative fails.
     - moderate
     - gain_error_db is the larger magnitude of the two ranges' differences.
       Each range's model and transistor gains are printed beside it.
     - model_agreement at every corner (0.05 to 0.22 dB, the model low at
       every corner, clean-clone run at 6eda03b). A test of the worst error
       with the ranges in both orders.
   * - T1
     - Two tones at f_LO + 10 MHz and f_LO - 10 MHz in one run, separated in
       I + jQ, give each sideband the mean of the I and Q gains and not the
       gain of differential I. With Q 3 dB low at slow_hot the function row
       reads 7.98 dB and passes where one tone per run reads 6.35 dB and
       fails, and a BBQP/BBQN swap exchanges the sidebands unseen.
     - serious
     - Not adopted. Every bench keeps one tone per run, and the CPU is
       saved elsewhere (T2).
     - The conversion bench, whose gain_iq_db is the smaller of the I and Q
       gains of one tone. The measurement tests with I and Q swapped in sign
       and order.
   * - T2
     - The savings planned for a two-core CI reached about 190 CPU-minutes
       against the 193 that the clean-clone run measured, before the bank and
       the centring rows at 0.9 GHz were added, and a macro job count of
       nproc - 1 runs serially on two cores.
     - serious
     - The readout slip is aimed at stacking_ratio_core on the core bench.
       The macro gets nproc - 1 jobs and never fewer than two. The transient
       decks use KLU, which printed the conversion figures of Sparse to the
       last digit for 9 % less CPU, and the s11 bench measures ten LO
       periods (within 0.001 dB of twenty). A settling of 20 ns in the
       conversion bench and of 30 ns in the desense bench was tried and
       rejected (0.03 dB and 0.09 dB moved). The first sign-off run with the bank took about 200
       CPU-minutes for the macro alone, and the clean-clone run of ``.ci/run`` at c1651a0,
       with these savings and one inverter a bit in the bank, took 168 CPU-minutes in all
       (1554 s on 8 cores).
     - The CPU time that ``.ci/run`` prints. The CPU table in the README.
   * - T3
     - A bank sized on the bare core's 0.34 pF of wiring would leave 0.6 GHz
       short by about 1 pF and 1.2 GHz over by about two steps. With the
       core's RF capacitors removed, s11_1200 reads -6.81 dB at slow_cold.
     - moderate
     - The bank was sized from transistor runs (``make sizing-sweep``, ideal
       capacitance at each RF pin of the core without the bank, records
       ``records/bank_sizing_*.txt``). With R_T drawn 4.5 um the passband
       centres with 0.870 pF GHz^2 / f_LO^2 - 0.397 pF added at typical, and
       slow_cold and slow_hot centre within 0.07 pF of it. R_T drawn 5 um
       leaves s11_1200 at -7.59 dB at slow_cold, and 4 um reads 0.86 dB less
       gain than 5 um at slow_hot (0.6 GHz). The bank has four bits of 0.1415 pF per side and
       0.141 pF with every bit off (extracted), and the code table follows
       from both.
     - The centring rows at 0.6 GHz, at 0.9 GHz in both ranges and at
       1.2 GHz at every corner, the s11 rows at every corner. In the clean-clone run at c1651a0 the
       centring rows read -0.20 to 0.07 dB over the corners, and the worst S11
       is -8.60 dB (s11_1200, slow_cold).
   * - L1
     - The core's gate ports sit at its two outer ends, about 330 um apart.
       One divider and four drivers cannot all be within the 40 um and 50 um
       that the top level assumed, so each PH or G line grows by about 280 um
       (33 to 56 fF), which takes power_high to 4.58 mW or more, and on a PH
       line triples the RC of the phase gate's rising edge.
     - serious
     - The four gate lines leave the core together at its centre line through
       a channel between the I and Q halves, and the LO path sits under the
       core at the channel mouth. The top level's estimates follow that
       floorplan (5 fF on each PH and G line, 12 ohm of gate-line resistance),
       and both LO blocks carry wire estimates of their own. The switches were
       narrowed by a third and the driver's output stage with them, which pays
       for the wiring.
     - power_high and power_low, and every LO row, with the drawn channel
       extracted and the new estimates (lo bench, final sizing: 3.76 mW at
       1.2 GHz and 2.20 mW at 0.9 GHz at typical). The README names the
       clean-clone run that holds them.
   * - D1
     - The phase slip patches only the divider's schematic. Once lo_divider is
       drawn, the clean layout no longer matches the slipped schematic and the
       run breaks, and the decks' ``.ic`` and probes reach inner nets that a
       rebuilt layout keeps only if they are labelled.
     - moderate
     - The patch changes the schematic and ``layout/lo_divider.py`` alike. The
       latch storage nodes and I, IB, Q and QB are labelled in the divider's
       top cell. The decks set the divider's state on the latch outputs IL and
       QL, since the macro's configuration does not reach the storage nodes of
       the flat extracted divider (notes lo_divider, State set on a node the
       extracted divider lacks).
     - The phase_slip fault of the macro's configuration, caught on
       lo_gap_high with the divider drawn and extracted again.
   * - D2
     - lo_gap_path on a lumped capacitor needs the same charge on both edges,
       where the real gate needs less on the rise and more on the fall, and
       reads about 3 ps more gap at typical and 5 ps at slow_hot.
     - moderate
     - The bench of the LO path alone (``benches/lo_path.sp``) loads each driver
       with the extracted core, its switches and bank, RF and baseband held at
       VCM, through the top level's 12 ohm channel resistance.
     - lo_gap_path in ``signoff/lo_path.toml``, 8.1 to 19.0 ps over the four
       corners in its sign-off run at 7afe2a0.
   * - D3
     - The LO blocks carried no wire loads of their own, and power_high had
       0.13 mW left. Drawn wiring of 1.5 to 3 fF a net would take power_high
       over 4.5 mW and add about 0.5 ps of gap for each fF on a phase gate's
       rising edge.
     - serious
     - The estimates went in first (L1), then the blocks were drawn. Their
       extraction came out one and a half to three times the estimates, the
       divider lost its sequence at the slow corners and segment B of the
       driver fell behind segment A there. The latches, the phase gates, the
       buffers and segment B were sized again against the extraction (notes
       lo_divider, Sizing for the drawn wiring, and lo_driver, Segment B late
       at the slow corners).
     - power_high, power_low and every LO row with all four blocks extracted,
       in the macro's sign-off run named in the README.
   * - D4
     - The extracted LO path in every macro deck, the low band's rows and the
       2 f_LO and 3 f_LO responses in CI would take it from 158.7 to 215 to
       260 CPU-minutes, over the 200 that a two-core machine allows.
     - serious
     - Each addition is measured before it lands. The merged fingers keep the
       extracted LO path's device count that of the schematic, so its
       capacitors add little CPU, and the configurations of the LO path and the
       bias each take about a minute. The low band and the harmonic responses
       are not in CI yet.
     - The CPU time that ``.ci/run`` prints. The CPU table of the notes
       Testbenches and measurement.
   * - D5
     - A phase slip built with make layout redraws the GDS, but the benches
       simulate the merged extraction, which only make extracted writes, so the
       slipped schematic meets a clean netlist and the run breaks.
     - moderate
     - The phase slip's build is make extracted, as the readout slip's is.
     - The phase_slip fault, whose re-extraction counts in the CI time.
