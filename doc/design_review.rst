Design review
=============

The architecture was reviewed before circuit design by reading it against the
specification and the kit's model files, with hand calculation and small
behavioural loop models. A second reading of the architecture added case S1.
The first cut was then reviewed against its own runs (cases V1 to V7), the
plan of work for the corners, the layout and the model was reviewed (W1 to
W5), and the rescaling of the
loop that mends V3 was given to a reviewer with no part in it before it was
built (N1 to N6). That reviewer worked from the specification, the
architecture and the proposed values, with scratch runs of the kit's models
and of the fit script's loop.
The signed-off design was then reviewed by a clean-clone run, by reading every netlist with short noise, AC and comparator decks, and by long transistor loops with a tone (X1 to X6), and the plan for the decimator and the chopped mode by one reviewer with no part in it (Y1 here, the rest with those parts). The landing that judged the DAC in its signal states was reviewed by a clean-clone run, by reading the changed netlists and by a deck with a supply source for each block (Z1 to Z5), and the plan for the DAC cascodes by one reviewer with no part in it, with scratch runs on ideal lines (D1 to D5). The built change was then given to one reviewer with no part in it, who read the netlists and ran scratch decks and short benches (E1 to E3).
Each row gives the failing case, its severity, the fix taken into the
architecture, and the test or run that covers it now. Where the covering run is not built yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gm2 = 10 uS with C2 = 10 pF gives Gm2 Ts/C2 = 1.95 against k2'/k1' = 0.176, and the loop diverges. Lowering Gm2 alone leaves a leak pole near 2.65 kHz through Ra + Rb.
     - serious
     - C2 = 110 pF, and ``design/fir_fit.py`` derives Gm2 from the fit with the summer's load on x2 and recomputes the ratio from the printed values.
     - ``tests/test_fir_fit.py`` (ratio round trip, leak time constant); rows ``bitstream_mean`` and ``bitstream_mean_negative``
   * - R2
     - The main DAC balanced only 48 mV because the split-tail pair delivers 2i differentially, so +50 mV overloads the loop.
     - serious
     - IFS = 3.5 uA into each virtual-ground node, four push-pull taps of 0.88 uA.
     - rows ``bitstream_mean`` and ``bitstream_mean_negative``; full-scale test in ``tests/test_fir_fit.py``
   * - R3
     - With C1 = 14 pF the first integrator swings past the rail at fast_hot.
     - serious
     - C1 = 30 pF a side, and the fit script reports the peak swings for R x C from 0.78 to 1.23. The behavioural loop still reaches about 0.9 V a side at 0.78, which is listed as open (design notes, swing at fast R x C).
     - swing tests in ``tests/test_fir_fit.py`` (0.78 is a listed miss); loop benches print ``x1_peak_v`` at every corner
   * - R4
     - The first integrator has no DC path, so an offset drives ota1 to a rail in the block benches.
     - serious
     - A kit res_high_po across each C1 in those benches alone, with figures referred to the input through the gain of the same bench.
     - benches ``noise``, ``hd3``, ``psrr`` and ``offset``, each printing the x1 operating point
   * - R5
     - The noise budget left out the flicker noise of the degenerated current sources.
     - serious
     - Every current source sized from the kit's flicker parameters, near 1000 um2 of gate.
     - row ``noise`` at every corner, with per-device contributions in its log
   * - R6
     - A PMOS input pair in the bias amplifier cannot work at VREF = 0.6 V at slow_cold.
     - serious
     - VREF = 0.9 V, an nfet_01v8_lvt input pair, Rref of six Rdeg units.
     - rows ``bias_loop`` and ``startup`` at slow_cold
   * - R7
     - A start-up row timed against the current's own final value passes a bias stuck at zero current.
     - serious
     - The start-up bench times the current against VREF/Rref on a bench copy of the Rref unit and gives no value when it never gets there.
     - row ``startup`` at every corner; the planted fault ``startup_device_removed``
   * - R8
     - Tails taken from VREF/Rref let 2/(gm Rdeg) drift with UT and move full scale by up to 4.9%.
     - moderate
     - The Gm tails come from a constant-gm core built with the Rdeg unit.
     - row ``bitstream_mean`` at every corner
   * - R9
     - With the bulks at VSS the tail sink nears triode at slow_cold, and a 0.8 V common mode with a 120% input pushes it there.
     - moderate
     - The pair sits in its own p-well with each bulk tied to its source, and It x Rs = 0.2 V.
     - row ``hd3`` at slow_cold; the 0.8 V common-mode case with a 120% input, run once at slow_cold outside CI (design notes, crossing runs), where each tail sink keeps at least 0.144 V
   * - S1
     - The start-up row watched only the DAC reference. A constant-gm core left at zero current, or settling late, starves the Gm tails while the regulation loop still sets Iref, so the row passes with a dead modulator.
     - serious
     - The start-up bench also times the Gm tail current against its designed value in the same ramp and reports the later of the two times, or no value when either fails.
     - row ``startup`` at every corner
   * - V1
     - The fit script's behavioural loop scaled C1 and C2 by the R x C spread and Gm and IFS by its inverse, which squared the first integrator's scaling, and left Gm2 unscaled.
     - serious
     - ``design/fir_fit.py`` scales every resistor-set quantity (Gm, IFS, Gm2, Ra, Rb, the compensation currents) by the kit's resistor ratio and C1, C2 by its capacitor ratio, at five cases from the architecture's table.
     - ``test_scaled_steps_go_as_one_over_rc`` (the x1 step for one DAC period and Gm2 Ts/C2 scale by exactly 1/(R x C), with R and C unequal in both orders) and ``test_cases_take_the_kit_values``
   * - V2
     - No row was judged at the extremes of R x C (0.737 and 1.312).
     - serious
     - Project rows at fast_hot with -40 C and 1.62 V and at slow_cold with 85 C.
     - rows ``bitstream_mean_lowest_rc``, ``bitstream_mean_highest_rc``, ``noise_highest_rc`` and the swing rows at both extremes
   * - V3
     - gm2 compressed at every corner (90% of its Gm at 0.3 V differential at tt), while x1 reached 0.56 V differential at tt and more than 1 V at fast_hot.
     - serious
     - C1 doubled to 60 pF, Ra = 2 Rb so that x2 is halved again, and gm2 rebuilt at 3.27 uS with 29 degeneration units and a native input pair that keeps the tail sinks saturated. See the design notes (loop swings) for what remains at fast_hot.
     - rows ``gm2_linear_input``, ``gm2_linear_output``, ``ota1_gain_at_swing`` and the swing rows; ``test_integrator_swing`` at all five cases
   * - V4
     - The ideal loop's SQNR at the highest R x C is near 85 dB, which leaves little for noise and distortion.
     - moderate
     - No change required. The rescaling keeps the loop's coefficients, and the fit script pools four tone phases, because one record scatters by about 1 dB.
     - ``test_sqnr_every_case``; the fit script's SQNR at the highest R x C (84.8 dB over four phases with the drawn compensation taps and the summer's lag, against 85.4 dB for the first cut's scaling in the same estimator)
   * - V5
     - Total power was 244.8 uW of 250 uW, so current could not be added for V3.
     - moderate
     - The mend adds no current. gm2 keeps its 5 uA tails.
     - row ``power``
   * - V6
     - The array drawn as 446 separate units made one loop transient take 676 s.
     - moderate
     - One unit a main tap, seven reference units, compensation taps of 4, 8, 5 and 2 units. The extracted array holds 163 devices.
     - the extracted loop transient's time, in the design notes
   * - V7
     - The offset sigma (1.62 mV at tt) moves the bitstream mean at +50 mV by about 0.016 a sigma.
     - minor
     - No change required, since the row is judged without mismatch. The offset is recorded at slow_cold and fast_hot.
     - crossing runs in the design notes
   * - W1
     - The loop rows, the R x C rows, the model's three loops at each corner, three more for a model row at the highest R x C and a model fault rerun at each corner make about 27 loop transients, near 30 minutes of CI on 8 cores.
     - serious
     - A second model bench (``model_extreme``) runs the block runs and the model without transistor loops and serves the row at the highest R x C, and the model fault is aimed at that one-point row. The loop transient runs with a 100 ns step cap and at the default reltol, with breakpoints at each comparator decision in place of reltol = 1e-4, which halves its points, the model's block runs go all at once, the rows that need loop transients are run first, and the -50 mV swing rows at the corners read the model bench's own -50 mV loop, so 17 loop transients remain. The clean-clone CI run takes 16.2 minutes.
     - each stage's time in the CI log (``make test`` prints it), recorded in the design notes (run times)
   * - W3
     - Reversed compensation taps move the model's SNDR by about 1 dB, so such a fault is caught only by chance.
     - serious
     - The model fault draws both tail sinks of the input transconductor at a tenth of their width and area. At the highest R x C the block runs then give 7.0 uV of input noise against 2.6 uV, the virtual grounds move from 0.97 V to 1.46 V and the Gm's HD3 rises to -68 dBc, and the model's SNDR falls from 80.6 dB to 65.6 dB.
     - fault ``gm_tail_sinks_tenth_area`` on row ``sndr_highest_rc``
   * - W5
     - White noise in a 65536-sample record scatters an SNR estimate by 0.6 dB rms, so a 0.5 dB known-answer test of a correct SNDR function fails often.
     - moderate
     - The test's noise has equal-amplitude bins at seeded random phases, so its in-band power is known exactly. The ideal model is compared with the fit script's loop on the same stepper.
     - ``tests/test_model.py``
   * - W2
     - No row read the loop's swings, and the DC mean stays near 0.5 while x2 clips.
     - serious
     - Rows on ``x1_peak_v`` and ``x2_peak_v`` of both loop benches at every corner and both R x C extremes, limited to 0.35 V a side, the range over which gm2 keeps 97% of its Gm and ota1 70 dB of gain.
     - rows ``x1_swing*`` and ``x2_swing*``
   * - W4
     - A main tap over Iref was 5/34, which one or two units a tap cannot draw exactly.
     - serious
     - Rref of 17 units and a parallel pair (17.5 units), so Iref is exactly seven main units. The fit asks 0.5718 and the array gives 4/7 = 0.5714.
     - row ``full_scale`` of ``signoff/dac_array.toml`` at every corner, on the extracted array
   * - N1
     - The compensation diodes were wide single devices of another width bin than the tap units, fed by fifth-size devices of another geometry, so the compensation-to-main ratio moved by -17% to +16% across process. At ff with high resistors and capacitors at 85 C the behavioural loop lost about 5 dB of SQNR.
     - serious
     - The compensation reference is twelve main units in series into a diode of 29 compensation units, copied by four units into a pmos diode of four units. The unit stays within -3.1% to +2.1% of tt at the three corners.
     - ``benches/dac_ratio.sp`` prints the compensation unit currents on the extracted array at every corner; crossing runs
   * - N2
     - About three times the degeneration gives 4.09 uS, not 3.19 uS.
     - moderate
     - The degeneration count was set from gm2's own bench (29 units, 3.27 uS at tt against the fit's 3.269 uS with C2 of 76.4 pF).
     - ``gm2_range`` prints ``gm2_us`` at every corner
   * - N3
     - With the lvt pair the tail sinks go into triode at large negative swing, so Gm expands by up to 29% at 0.6 V differential.
     - moderate
     - A native nfet_05v0_nvt pair, l = 10, which leaves at least 0.25 V across the tail sinks.
     - row ``gm2_linear_input`` at every corner and at the lowest R x C
   * - N4
     - The drawn compensation taps differ from the fit by up to 6%, which the fit script never saw.
     - minor
     - The fit script rounds the taps to whole units of a least-squares unit and runs every case with them.
     - ``test_built_taps_known_unit``; the fit script's cases
   * - N5
     - The y node carries about 123 fF, not 80 fF, and its lag was not modelled.
     - minor
     - ``node_f`` = 123 fF, and the behavioural loop carries y as a lagging state.
     - the fit script's cases
   * - N6
     - The source half of the main full scale reads -0.53% at slow_cold with the real bias.
     - minor
     - None. The row holds each half at the three corners on the array alone, and the mean moves by at most 0.002.
     - row ``full_scale`` of ``signoff/dac_array.toml``
   * - X1
     - The noise bench held the DAC at 1010, where the shared reference's noise cancels. At 1111 with +100 mV the noise was 3.84 uV at tt and 4.12 uV at the highest R x C.
     - serious
     - The bench judges the worse of 1010 with 0 V and 1111 with +100 mV and prints 1110 beside them. Larger copy, pass, amplifier and sink devices in the bias bring 1111 to 3.20 uV at tt and 3.49 uV at the highest R x C. The model carries the reference's noise as one factor on every tap. The ratio of the two states is 1.35 at tt against 1.15, so that row stays open.
     - rows ``noise`` and ``noise_highest_rc`` on the worse state; row ``noise_signal_ratio`` (pending)
   * - X2
     - The PSRR bench held 1010, where the nominal circuit cancels to 165 dB. At 1111 it read 62.4 dB.
     - serious
     - The bench judges the worse state with 20 mismatch samples a corner. The bias core is cascoded on VREF, which took most of the supply dependence out of the input Gm's tail. The worst sample is 63.8 dB. The DAC sources' output conductance still holds the nominal figure at 64.5 dB to 67.7 dB against 80 dB.
     - row ``psrr`` on the worse state; row ``psrr_signal_nominal`` (pending)
   * - X3
     - Nothing counted wrong decisions, and slow_cold regenerates past the last breakpoint.
     - moderate
     - Breakpoints every 0.1 ns from 0.5 ns to 2 ns after each rising edge, since a 0.25 ns grid let decisions of 1 mV to 1.7 mV flip at tt. Both loop benches count the decisions against the sign of y 2 ns before the edge. An overload bench drives twice full scale for 100 cycles.
     - rows ``wrong_decisions*`` and ``overload_mean``
   * - X4
     - No transistor run had a spectrum.
     - moderate
     - ``make spectrum`` runs four tone records on transistors beside the model on the same input and estimator.
     - ``make spectrum``, recorded in the design notes
   * - X5
     - The model's Gm was fitted over +-60 mV, so the model clipped above -4.4 dBFS.
     - moderate
     - Gm fitted over +-140 mV with a polynomial of order 7, and the sweep reaches +2 dBFS. The loop overloads at 0 dBFS.
     - ``make model-sweep``; ``make spectrum`` at -3 dBFS
   * - X6
     - The loop's own third harmonic lowers the SQNR at amplitudes beside -6 dBFS at the highest R x C.
     - moderate
     - None in the loop for now, since a more aggressive loop raises x1 at the lowest R x C past 0.35 V. The sweep records SQNR and HD3 beside each SNDR, and the design notes give 73.4 dB at -4 dBFS as the lowest from -10 dBFS to -3 dBFS.
     - ``make model-sweep``; ``make spectrum`` at -8 dBFS
   * - Y1
     - A tap sum of two is not the worst case for the shared reference.
     - serious
     - The noise and PSRR benches judge 1111 with +100 mV, which bounds every DC input within full scale.
     - as X1 and X2
   * - Z1
     - The PSRR row missed at slow_cold, 58.5 dB at 1111 with +100 mV, nominal 58.8 dB. The array's own supply gave 60.8 dB and the switch gates 65.1 dB, both through the self-cascoded units' output resistance.
     - serious
     - True cascodes on every DAC unit, the feed and both reference diodes, on lines of their own. In the bias, cascodes on the Iref sink legs, on the ib_gm outputs and on the core's pmos unit, and the regulation amplifier's compensation capacitor returned into a cascode's source. ``psrr_paths`` prints each block's share.
     - rows ``psrr``, ``psrr_signal_nominal``, ``psrr_array_share`` and ``psrr_gates_share``
   * - Z2
     - The README's table mixed figures of several runs, and gave the stretch row as met at 80.49 dB where the run read 79.29 dB.
     - serious
     - The README, the datasheet and this table take their figures from one clean-clone run, named by its commit.
     - the records of this landing
   * - Z3
     - The reference's noise, now a factor on every tap in the model, took the SNDR at slow_cold under the stretch row. At 1111 the array's sink diode gave 18% of the output noise power at tt.
     - moderate
     - Feed and sink diode of two units each and 200 kOhm under every sink and sink-diode unit. The array's share fell to 8%, and the noise at 1111 to 2.84 uV at tt.
     - rows ``noise``, ``noise_highest_rc``, ``noise_signal_ratio`` (pending) and ``sndr_stretch``
   * - Z4
     - The model's HD3 stood 2.07 dB from the transistors' at fast_hot.
     - moderate
     - None in the fit. Every fit order and basis and a spline give the model's HD3 within 0.001 dB, and the model matches a held transconductor. The gap comes from the hd3 circuit's virtual-ground swing at 0.53 V of x1, which the loop never reaches. The model takes its HD3 at the transient's 50 mV, and with the mended bias the gap is 1.76 dB.
     - row ``model_hd3_agreement``
   * - Z5
     - The transistor spectra ran on the tree before the reference's mend and with the 0.25 ns breakpoint grid.
     - moderate
     - ``make spectrum`` was started on the cascoded array. Its three 8192-cycle runs did not finish in the session, so the recorded spectra are still the earlier tree's.
     - ``make spectrum`` (listed in ``signoff/pending``)
   * - D1
     - Cascodes in the array alone leave its share near 68 dB, because the iref node follows VDD and the bias's self-cascoded sink legs turn that into 19 nA/V of Iref.
     - serious
     - True cascodes on the sink legs on a VSS-referred line. Iref moves by 6 nA/V, and by about 1 nA/V with the amplifier's mend.
     - row ``psrr_array_share``
   * - D2
     - With the upper device a cascode, the lower device alone sets the tap's flicker, and the noise at the highest R x C would pass 3.5 uV.
     - serious
     - Two long devices in series under each cascode (pmos w = 13, l = 16, nmos w = 10, l = 20), with the lines generated in the array.
     - rows ``noise`` and ``noise_highest_rc``
   * - D3
     - Each added feed unit at a unit's current costs 1.63 uW against little margin in the power row.
     - serious
     - Series-parallel stacks at one unit's current moved the sinks by up to 2%, so the feed and sink diode are two whole units (about 1.6 uW), the lines run at a third of a unit, and the sinks are degenerated.
     - row ``power``
   * - D4
     - The compensation chain no longer matched a unit whose lower device is saturated (-19% at slow_cold).
     - moderate
     - 24 lower devices under one cascode on the pmos line into a diode of 30 units, every compensation cascode on the lines.
     - row ``comp_ratio`` of ``signoff/dac_array.toml``
   * - D5
     - A kit low-pass on a gate line adds more thermal noise than the flicker it removes below about a gigaohm.
     - moderate
     - No gate-line low-pass.
     - none needed
   * - E1
     - The bias-loop bench read 75.9 deg at fast_hot, where the loop broken at the feedback gate reads 53.7 deg, because VREF also reached the loop through the new cascode gates. The gain margin is 7.4 dB to 8.0 dB, and no row reads it.
     - moderate
     - The cascode gates take VREF through a low-pass, and the bench reads within 3 deg under the broken loop. No gain-margin row yet.
     - row ``bias_loop``; the gain margin is listed in ``signoff/pending``
   * - E2
     - The array's bench settled with iref at -846 kV in 9 of 30 mismatch samples at slow_cold, with its ideal Iref.
     - moderate
     - A reference sink with 50 mV of compliance in the bench.
     - rows of ``signoff/dac_array.toml``
   * - E3
     - The compensation unit of the sources spreads by 1.8% to 2.4% sigma over mismatch, from the four-unit copy into its pmos diode, and 3 to 8 of 30 samples a corner fall outside the row's 5%.
     - minor
     - None yet. The row is judged without mismatch, and the design notes give about 5 dB of SQNR for a 16% error.
     - listed in ``signoff/pending``
   * - Y3
     - The power row had 5.2 uW of margin, and the decimator's logic takes about 4 to 5 uW at 512 kHz, but no power bench held it.
     - serious
     - The Gm and OTA reference outputs of the bias run at 2 and 1 units (6.7 uW less), and the decimator's kit-cell netlist is in the power bench on its own supply source.
     - rows ``power`` and ``power_with_logic``
   * - Y4
     - The chop and the word strobe were to come from the decimator's counter, which no transistor run holds, so a chopped loop could not run on transistors without an ideal pulse source between blocks.
     - serious
     - A 6-bit cycle counter of kit cells in the top cell, on CLK and RST_N, whose wrap is the strobe (pin STROBE) and whose bit 5 toggles every 32 cycles.
     - the loop benches, which hold the counter; rows ``logic_*`` and ``flow_*`` on the counter
   * - Y5
     - The decimator would take BS on the falling edge that changes it, across two separately built blocks, with about 0.1 ns of hold margin at the fast corner and no flow timing that path.
     - moderate
     - BS is taken on the rising edge, and the decimator's constraints take BS's and STROBE's input delays from the routed delay chain and counter in the same flow run.
     - row ``flow_hold`` on the decimator; the logic bench on gates
   * - F1
     - The datasheet and README gave the bias loop 75.873 deg, read before the VREF low-pass of E1; the loop has 50.8 deg at fast_hot.
     - moderate
     - The figure is taken from the clean-clone run of 546cac3.
     - row ``bias_loop``
