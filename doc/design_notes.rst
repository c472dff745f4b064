Design notes
============

Each note records a design failure met while building the circuit, with its
cause and the fix. The figures come from schematic simulations, either the
project's benches run with ``signoff sim`` or scratch decks of one block, at
tt unless a corner is named. The figures of the loop coefficients come from the
behavioural model in ``design/fir_fit.py``.

Loop coefficients
-----------------

NTF peak above the architecture's bound
  Cause: the NRZ coefficients k1 = 0.75 and k2 = 0.18 give a peak NTF gain of
  2.517, above the bound of 2.5 that was meant to select them.
  Fix: k2 = 0.175 (peak 2.487). The FIR fit then gives k1' = 1.0125 and
  Gm2 = 9.57 uS with C2 = 110 pF.

R and C scaled together in the fit script
  Cause: the behavioural loop multiplied C1 and C2 by the R x C spread and
  divided Gm and IFS by it, so the first integrator's gain went as the square
  of the spread, and Gm2 was left unscaled. Its "0.9 V a side at 0.78" was
  mostly this error.
  Fix: every quantity set by a resistor (Gm, IFS, Gm2, Ra, Rb and the
  compensation currents) is scaled by the kit's resistor ratio and C1 and C2
  by its capacitor ratio, at five cases from tt to the highest R x C. A test
  checks that the x1 step of one DAC period and Gm2 Ts/C2 go as exactly
  1/(R x C) with R and C unequal.

SQNR scatter of one record
  Cause: one 65536-sample record at one tone phase scatters the SQNR by about
  1 dB, so two loops that differ only in scale gave 85.8 and 84.0 dB at the
  highest R x C.
  Fix: the fit script pools the tone and noise powers of four records at
  four phases. Over twelve phases the old and the new scaling give 84.5 and
  84.2 dB with exact taps, within the scatter of each other. With the drawn
  taps, the summer's lag and C2 of 76.4 pF the script gives 84.8 dB over four
  phases, against 85.4 dB for the first cut's scaling in the same estimator.

Loop swings
  Cause: in the first cut gm2 kept 90% of its Gm only to 0.3 V differential
  at tt, while x1 reached 0.56 V differential there and about 1 V at
  fast_hot. A behavioural loop with gm2's measured compression (a scratch
  variant of the fit script's loop) gave smaller swings than the linear loop,
  not larger, so compression alone did not explain fast_hot (see the
  comparator note below).
  Fix: C1 = 60 pF a side halves x1, Ra = 3 MOhm and Rb = 1.5 MOhm weight x2
  up so that x2 is halved again, and gm2 runs at 3.18 uS into 76.4 pF with 30
  degeneration units, so its linear range is three times wider. The loop's
  coefficients are unchanged. The fit script gives at most 0.33 V a side for
  x1 and 0.19 V for x2 at the lowest R x C with a -6 dBFS tone.

gm2 tails in triode
  Cause: with the lvt input pair and x1 at 0.55 V a side, the tail sinks had
  108 mV at tt and 74 mV at slow_cold, and Gm rose by up to 22% at 0.7 V
  differential. The 3.3 V native device has no model above l = 0.908 um, and
  at l = 0.9 its Gm moved with the supply.
  Fix: an nfet_05v0_nvt pair at l = 10, which leaves the tails at least
  0.25 V. Gm2 at tt is 3.18 uS, 2.8% under the fit's 3.27 uS for 76.4 pF,
  which 29 units would meet only by losing the slow_cold range (0.9685
  against 0.97).

Comparator decisions at fast_hot
  Cause: the StrongARM regenerates in about 0.2 ns at ff and 85 C. At the
  loop benches' default reltol the time step skipped the regeneration and the
  comparator took decisions of up to 66 mV the wrong way (55 of 319 in one
  loop run, and an inverted band from -30 to +40 mV in a staircase test of
  the comparator alone). The loop then swung x1 to 0.48 V a side at fast_hot.
  At tt, slow_cold and ff at -40 C the same test gave no wrong decision.
  Fix: the loop benches first ran at reltol = 1e-4, which gives no wrong
  decision in the staircase and x1 of 0.21 V a side at fast_hot, but doubled
  the loop transient's time. Gear integration also resolved the comparator
  but made the delay chain slip four bits at fast_hot, so it was not kept.
  The loop benches now run at the default reltol with four breakpoints after
  every rising clock edge, at 0.5, 0.75, 1.0 and 1.25 ns, where the input
  pair integrates and the latch regenerates (from 0.8 ns at fast_hot to
  1.8 ns at slow_cold for 1 mV). Each decision was compared with the sign of
  y 2 ns before its edge, over 319 edges of a loop run. The default reltol
  alone gave 48 wrong decisions of up to 57 mV at fast_hot and 20 of up to
  4.9 mV at slow_cold with 85 C. With the breakpoints, eight runs at tt,
  slow_cold, fast_hot and both R x C extremes, at -50, +10 and +50 mV, gave
  one wrong decision, with y at 1.1 mV at tt, where reltol = 1e-4 gave none.
  A run takes 25 000 to 29 000 points against 48 000 to 51 000.

Summing node settling
  Cause: the first summer used res_high_po 1 um wide and 4.6 mm long, whose
  own capacitance (about 0.24 pF at each end) made each y node a 0.4 us RC,
  so a step on y was still 8% unsettled at the next rising edge.
  Fix: minimum-width resistors (w = 0.35 um, l = 1506 um), which settle y in
  about 55 ns with the wire load.

First integrator
----------------

PMOS threshold
  Cause: pfet_01v8 has a threshold near 1.0 V at low current (above 1.1 V at
  slow_cold), which left the degenerated loads no headroom at 1.62 V and put
  the vgcm reference device in triode.
  Fix: pfet_01v8_lvt for the loads and every PMOS of the first integrator.

Virtual-ground common-mode error
  Cause: the common-mode amplifier's tail was not twice the current that the
  load diode lacks at balance, which left a 48 mV error.
  Fix: the tail is ratioed to that current, with matched degeneration.

HD3 limited by the tail current
  Cause: with gm/Id at the weak-inversion limit, gm x Rdeg is about 13 at tt,
  and HD3 was -81.4 dBc at tt and -75.4 dBc at fast_hot with 20 uA tails. The
  constant-gm bias also drops the tails to about 17 uA at slow_cold.
  Fix: 25 uA tails, which cost 10 uA of supply current.

OTA distortion
  Cause: the 150 kOhm load of the HD3 bench cut ota1's gain to 53 dB, and the
  third harmonic of the virtual-ground error lands on x1.
  Fix: longer channels, 2 MOhm common-mode sense and a longer output device.

OTA phase margin
  Cause: the larger input pair and output device moved the second pole in,
  leaving 44 to 59 degrees.
  Fix: output device l = 1.5 um, nulling resistor 28 kOhm, Miller capacitor
  1.8 pF.

Virtual-ground loop phase margin
  Cause: the gate pole of the two 1000 um2 load devices on a 3 uA diode sat
  near crossover (51 degrees).
  Fix: 100 kOhm of degeneration on the common-mode pair.

Total power
  Cause: the blocks came out above the architecture's current budget
  (gm_input 54 uA with its 25 uA tails, gm2 23.5 uA, bias 20 uA, DAC 11 uA and
  ota1 31.5 uA), for 252.8 uW at tt against 250 uW.
  Fix: ota1's output sinks go from 10 uA to 8 uA, still above the 6 uA that C1
  and the loads need at fast_hot by hand estimate (input and DAC current into
  one virtual ground plus the summer and sense loads). Total power is then 244.8 uW at tt. HD3 at
  fast_hot moves from -85.3 to -82.7 dBc and the first integrator's phase
  margin there from 69.5 to 69.1 degrees.

OTA gain at full swing and low supply
  Cause: at fast_hot with 1.62 V and x1 held at 0.35 V a side, the output
  PMOS on the high side had 0.36 V across it and its output conductance
  doubled, and the first-stage loads (w = 8 um, l = 4 um) had 0.42 V across
  them against the 0.30 V they need. ota1's gain there was 69.4 dB against
  the project's 70 dB.
  Fix: the loads and their common-mode diodes are twice as wide, at the same
  2:1 ratio, so the loads need 0.23 V and their conductance halves. The gain
  there is 71.9 dB with the same currents. A longer output device took the
  first integrator's phase margin under 60 degrees, and wider loads with the
  diodes left as they were brought the x1 common-mode loop to 40 degrees.
  With the fix the x1 common-mode loop's margin at fast_hot is 62.0 degrees
  against 68.6.

Second integrator and comparator
--------------------------------

Mirror ratios
  Cause: a wide device carries far less than its width ratio to a narrow one
  (a w = 20 um PMOS gave 5.3 times a w = 2 um one), because the kit bins its
  models by width.
  Fix: every mirror ratio is a count of unit devices.

gm2 body effect
  Cause: with the pair's bulk at VSS, Gm2 fell to 8.6 uS with ten resistor
  units between the sources.
  Fix: eight units.

gm2 output resistance and common-mode range
  Cause: the fold sources had little drain voltage and short cascodes (38 MOhm
  a side), and with 250 kOhm degeneration the common-mode sense saturated under
  large differential swing, pulling the output common mode to 0.68 V.
  Fix: longer units and cascodes with a low-voltage cascode reference (79 MOhm),
  and 1 MOhm degeneration in the sense pairs.

gm2 common-mode stability and offset
  Cause: the long output sinks loaded the CMFB node (3 to 25 degrees of
  margin), and channel-length mismatch in the CMFB mirror gave -20 to -36 mV of
  common-mode error.
  Fix: 3.6 pF to ground on each output, and l = 2 um for the CMFB mirror.

Comparator latch
  Cause: a NAND SR latch driven directly from the StrongARM outputs stuck at
  one value even at 1 mV of input.
  Fix: two inverters between each StrongARM output and the latch.

Comparator decisions in simulation
  Cause: at ngspice's default reltol, decisions at 10 uV came out at random.
  Fix: block benches of the comparator use reltol = 1e-5, and the loop benches
  hold the step short around each decision (see the note on decisions at
  fast_hot).

Delay chain
-----------

Falling-edge set flop
  Cause: the kit has no falling-edge flop with a set input.
  Fix: the Yosys script maps to positive-edge flops behind one clock inverter.

Shared bs and q0 net
  Cause: bs and q0 are one net in the RTL, which a SPICE port list cannot
  carry.
  Fix: a buffer between them.

Hold race in the chain
  Cause: the first netlist had a set flop (dfstp) for the stages that reset to
  1 and reset flops (dfrtp) for the others, with each q wired straight to the
  next D. In loop runs at -50 mV the set flop's output reached the next reset
  flop within its hold window in 3 of 128 cycles, so q1 took the new bit and
  the chain dropped one. The DAC then carried different bits on tap 0 than on
  taps 1 to 3 (0.242 against 0.258 ones at -50 mV, from the saved device
  currents), which biased the bitstream mean. The loop benches gave no sign of
  it beyond that bias.
  Fix: the Yosys script legalises to reset flops only, so the stages that
  reset to 1 store the inverse. Every stage is then the same cell with an
  inverter in its D path. The loop benches print ``chain_slip_bits``, the
  number of bits by which q1, one period later, differs from BS.

Bias and DAC
------------

Iref sink headroom
  Cause: the architecture had the NMOS regulation device sink iref from the DAC's PMOS
  diode with Rref in its source. The PMOS diode leaves the iref node at only
  0.70 V at slow_cold, below the 0.9 V across Rref.
  Fix: Rref is driven from a PMOS pass device, and a half-size copy feeds a
  degenerated NMOS sink that takes 6 uA from iref. It costs 3 uA.

Iref across corners
  Cause: the iref node moves from 0.70 V to 1.32 V across the corners, which
  moved the sink by 0.55%.
  Fix: self-cascode sink legs over resistor degeneration with their drains
  held near 1.0 V (error -0.33% to 0%).

Regulation loop phase margin
  Cause: a 0.8 pF Miller capacitor gave 11 to 26 degrees.
  Fix: 3.2 pF, which gives 67 to 78 degrees with the real loads.

Start-up pull-up
  Cause: the first pull-up (three lvt devices) gave up to 0.56 uA against
  0.5 uA that the sense devices could sink, so it could hold the core away
  from its operating point.
  Fix: six long pfet_01v8 (about 120 nA) against two sense units.

Start-up bench operating point
  Cause: at ss with low R and C the operating point at full supply did not
  converge by Newton, gmin or source stepping, and ngspice's last fallback
  ran a transient from the supply waveform's value at time zero, 0 V. That
  point read as a core at zero current. With ng held at 0 V the start-up
  device carries over 100 uA at every corner, and a supply sweep from 0 V
  stays on the running branch, so the bias was left as it is.
  Fix: the bench holds the supply flat for the operating point and refuses
  one whose supply node is off by more than 1 mV. The case then gives
  7.15 us, and the corners give the same times as before.

pfet_01v8 model check
  Cause: pfet_01v8 at w = 0.42 um and l = 20 um has a negative Pclm at ss,
  which is a fatal model-check error.
  Fix: w = 0.6 um.

Compensation reference across process
  Cause: with one unit a main tap, the first compensation diodes were wide
  single devices of another width bin than the w = 1.5 um tap units, fed by
  fifth-size devices of another geometry than the main unit. The compensation
  unit then moved by -17% at ss to +16% at ff against the main units, and the
  behavioural loop lost about 5 dB of SQNR at ff with high resistors and
  capacitors at 85 C.
  Fix: twelve main units in series feed a diode of 29 compensation units, and
  four units copy that current into a pmos diode of four units. The unit moves
  by -3.1% to +2.1% across the three corners on the extracted array.

Full scale with one unit a tap
  Cause: a tap of one or two units against the old 5/34 ratio needs 6.8 or
  13.6 reference units, and rounding moves the +50 mV mean by 0.015 to 0.022.
  Fix: Rref of 17 units and a parallel pair (17.5 units), so Iref is 6.184 uA
  and exactly seven main units. The fit asks 0.5718 for the main full scale
  over Iref and the array gives 4/7 = 0.5714.

Latch-up rules in the array
  Cause: Magic's rule LU.3 wants every p-diffusion within 15 um of an n-tap,
  which the wide compensation diodes and two pmos rows broke, and a dropped
  p-tap ring round the main nmos row gave 23 LU.2 errors.
  Fix: n-tap strips between the pmos rows, compensation units of one size,
  and the p-tap ring restored.

Compensation tap output resistance
  Cause: single weak-inversion units moved 0.14% to 0.47% for 50 mV at their
  output.
  Fix: one cascode a tap (about 0.005%).

Loop transient time
  Cause: the DAC array written as 446 repeated unit instances made one loop
  transient take 676 s at tt.
  Fix: each group of identical units in parallel is one instance with m and
  mult both set to the unit count, which keeps the current and the mismatch of
  that many units. The loop transient then takes about 206 s. The drawn array
  now has one unit a main tap and 163 extracted devices (147 of the schematic
  and 16 dummies), and one loop transient with it took 3.5 minutes of wall
  time at tt at the default reltol, against 3.1 minutes for the schematic
  array.

Loop
----

Bitstream mean bias
  Cause: the first loop runs at tt gave +0.492 at +50 mV and -0.531 at
  -50 mV, so the negative row missed by 0.001, although the static transfer of
  gm_input with the DAC gives a full scale of 99.7 mV and the mean at zero
  input was below 1e-4. 1024-cycle runs gave +0.491 and -0.525. A 0.53 kOhm
  trim in series with Rdeg was tried first and moved the means to +0.477 and
  -0.520. Saving the device currents of the DAC switches then showed that
  tap 0 and taps 1 to 3 carried different bits, which led to the hold race of
  the delay chain (see the delay chain notes).
  Fix: the chain was mended and the trim taken out again. The means are then
  +0.508 and -0.500 at tt, and +0.500 at slow_cold and fast_hot.

Run times
  Clean-clone runs of ``bash .ci/run`` with an empty HOME on 8 cores, each
  stage as ``make test`` prints it:

  .. list-table::
     :header-rows: 1

     * - Tree
       - tests
       - ``signoff run`` (spec check, faults)
       - whole run
       - CPU
     * - model with three loops at once in each model bench
       - 54 s
       - 2007 s (1892 s, 100 s)
       - 34.4 min
       - 215 min
     * - rows that need loops first, trtol = 20
       - 61 s
       - 1762 s (1652 s, 96 s)
       - 30.5 min
       - 192 min
     * - block runs at once, -50 mV swings from the model bench, trtol = 20
       - 39 s
       - 1438 s (1356 s, 69 s)
       - 24.7 min
       - 163 min
     * - the same at the default trtol
       - 40 s
       - 1960 s (1875 s, 70 s)
       - 33.4 min
       - 223 min
     * - the model bench's loops one after another
       - 33 s
       - 1842 s (1757 s, 70 s)
       - 31.3 min
       - 174 min
     * - breakpoints at each decision in place of reltol = 1e-4
       - 51 s
       - 917 s (812 s, 89 s)
       - 16.2 min
       - 105 min
     * - breakpoints every 0.1 ns, decisions counted, overload bench, two DAC states (this tree, 20db4c9)
       - 81 s
       - 1448 s (1305 s, 128 s)
       - 25.6 min
       - not recorded
     * - cascoded DAC array of 204 extracted devices, psrr_paths (7ee3760), beside the four spectrum runs
       - 56 s
       - 3140 s (2961 s, 178 s)
       - 53.3 min, the modulator's check alone; its failed row stopped the DAC array's
       - not recorded
     * - the same with the bias's gate low-pass (8313541), beside three spectrum runs and a review's runs
       - 48 s
       - 2500 s (2344 s, 154 s)
       - 42.5 min, the modulator's check alone
       - not recorded
     * - cycle counter in the loop, decimator in the power bench (546cac3), one helper's runs beside it
       - 57 s
       - 3488 s (3298 s, 190 s)
       - 59.1 min, the modulator's check alone; its model bench at slow_cold passed its 45-minute time-out
       - not recorded
     * - the same with only documents changed (e870ee8), the machine to itself
       - 88 s
       - 5194 s (4906 s, 287 s)
       - 88.4 min, the modulator's check alone; its loop benches at fast_hot, -40 C and 1.62 V passed their 30-minute time-out
       - not recorded

  In the run of 546cac3 the longest transient that finished was the power
  bench at tt, 2156 s of analysis. The model bench's loops at slow_cold
  did not finish in 45 minutes, so the longest transient of that run is
  longer than that and was not measured.

  In the run of e870ee8 the longest transient that finished was the power
  bench at tt, 2765 s of analysis (48 minutes from its deck to its log),
  and the model bench took 71 minutes at slow_cold. The loop transients
  took 17 to 26 minutes each with the load average near eight, against
  692 s for one loop alone at tt. The loop deck at fast_hot, -40 C and
  1.62 V did not finish in 30 minutes under that load; the same deck alone
  on one thread took 649 s and printed figures within its rows' limits.

  The last two runs shared the machine with the long spectrum transients, so
  they are longer than a run alone would be; a run alone was not made on the
  final tree in this session. The loop transients dominate. At reltol = 1e-4 a loop run of 324 cycles
  took about 300 s of analysis when few runs shared the machine, and 1000 s
  to 1150 s while the model benches' loops and block runs oversubscribed the
  8 cores. With the breakpoints at each decision (see the note on decisions
  at fast_hot) a run took 290 s to 380 s with six runs sharing the machine,
  against 570 s to 650 s at reltol = 1e-4 under the same load. In the last
  run the longest transient was the model bench's -50 mV loop at slow_cold,
  369 s of analysis, and each model bench's three loops one after another
  took 757 s to 808 s. In the run of this tree the longest single transient
  was ``loop_overload`` at slow_cold, 328 s from its deck to its log, and each
  model bench's three loops one after another took 967 s to 1093 s. The DAC
  array's configuration (DRC, LVS, extraction, its row and its layout fault)
  takes about 20 s.

Loop step cap
  Cause: with reltol = 1e-4 the loop transient spends most of its time in
  device evaluation at four to five Newton iterations a point, and a 20 ns
  step cap forced points where nothing moves.
  Fix: a 100 ns cap. At fast_hot the whole 324-cycle run gave the same 256
  bits with either cap, and a 40-period run took 35.5 s against 45.4 s. The
  KLU solver gave no useful gain. The power bench keeps its 20 ns cap, since
  its run is short. With the breakpoints at each decision in place of
  reltol = 1e-4, the 100 ns cap at fast_hot gave the same mean as a 20 ns cap
  (0.49999) and no wrong decision in 25 500 points against 49 000. The bits
  part after 176 cycles, as two runs of a chaotic loop do, and x1's peak was
  0.205 V against 0.240 V.

CI time with the model's loops
  Cause: with the model's nine transistor loops the first clean-clone CI run
  took 34.4 minutes (spec check 1892 s, 215 minutes of CPU), over the 30
  minutes that CI aims at. The rows are run in the order of the
  configuration, so the loop runs of the project's rows at the extremes of
  R x C started last, and the model bench's block runs, one deck after
  another, held back the fault run and the row at the highest R x C.
  Fix: the project's rows that need loop transients come first, the model's
  block runs go all at once (the Gm's DC sweep in its own deck, so that the
  hd3 transient carries one circuit), and the rows on the -50 mV swings at the
  corners read the model bench's -50 mV loop, which is the loop_negative deck,
  so that loop_negative runs only at tt and at the two R x C extremes. The
  model bench at the highest R x C then takes 57 s against 142 s.
  trtol = 20 was tried as well. In decks that run the transient from their
  control block it gave the same bits as the default at tt, at fast_hot and
  at the lowest R x C in a fifth less time, and at slow_cold one decision
  with y at -0.88 mV came out the other way. In the benches as the sign-off
  runs them it moved the mean at fast_hot from 0.49999 to 0.49218 and x1's
  peak there from 0.208 V to 0.255 V, the corner where the comparator needed
  reltol = 1e-4, so it was taken out again. The run stayed at 31 to 34
  minutes until the loop benches held the step short at each decision in
  place of reltol = 1e-4, which brought it to 16.2 minutes.

Model
-----

HD3 of the Gm against its transient
  Cause: the first block run fitted the Gm's polynomial to the current in the
  150 kOhm resistors of the hd3 bench's circuit at DC. There ota1 must hold
  0.64 V a side at 60 mV, and its lower gain at that swing puts a distorted
  error on the virtual grounds, which the Gm's output conductance turns into
  current. The fit gave -86.6 dBc at -6 dBFS and tt, against -92.7 dBc in x1
  and -90.5 dBc in the Gm's output current of the 1 kHz transient. A transient
  at 100 Hz gave -87.3 dBc, so the difference is the test circuit's, and the
  loop itself never takes x1 past 0.3 V a side.
  Fix: the block run sweeps a second gm_input, with its own bias, whose
  outputs are held at the virtual grounds' operating point, and the bench
  compares the model's HD3 with the Gm's output current in the transient
  (0 V sources in series with the Gm's outputs in the first integrator's
  shared circuit). At tt the two are -89.4 dBc and -90.5 dBc.

Gm sweep at slow_cold
  Cause: the DC sweep still drove the hd3 bench's circuit beside the held
  copy, at reltol = 1e-7, and after ota1's loads were widened it stopped at
  slow_cold with a time step too small while ota1 drove 0.64 V into
  150 kOhm. The model bench there gave no figure.
  Fix: the held copy has its own input source, and only that source is
  swept. The circuit beside it sets the virtual grounds' operating point
  alone.

Noise fit with flicker noise alone
  Cause: with the tail sinks of the model fault, flicker noise rules the
  whole band and falls faster than 1/f, and the unbounded least-squares fit
  of white plus 1/f gave a negative white term, so the model bench stopped.
  Fix: a non-negative least-squares fit. The sequence is scaled to the
  ``.noise`` figure over the band in every case, so the fit sets only the
  shape.

Model fault
  Cause: reversed compensation taps move the model's SNDR by about 1 dB, and
  a first try with both tail sinks at l = 1 (a tenth of their area) moved the
  virtual grounds to 0.39 V and Gm to 2.5 uS, a circuit that no longer works
  at all.
  Fix: both tail sinks at w = 10 (a tenth of their width and area). At the
  highest R x C the model's SNDR falls from 80.5 dB to 65.5 dB with 7.0 uV of
  input noise and the virtual grounds at 1.46 V.

Crossing runs
-------------

These runs were made once with ``make crossings`` (``signoff sim`` outside
CI), on the schematic with the extracted DAC array, before ota1's loads were
widened and while the loop benches still ran at reltol = 1e-4. Two crossings that no locked corner reaches have scratch
configurations under ``crossings/``. Each entry is the figure of that case
alone. PSRR is the worst of 20 mismatch samples, the cm_loops figure the
least of its three loops, and the loop figures are at +50 mV.

.. list-table::
   :header-rows: 1

   * - Case
     - noise (uV)
     - HD3 (dBc)
     - PSRR (dB)
     - PM ota / cm / bias (deg)
     - start-up (us)
     - gm2 ratio
     - ota1 gain (dB)
     - mean
     - x1, x2 (V a side)
   * - slow_cold
     - 2.11
     - -85.0
     - 67.2
     - 78.4 / 81.9 / 78.0
     - 4.7
     - 0.973
     - 74.4
     - 0.492
     - 0.120, 0.073
   * - fast_hot at 1.62 V
     - 2.59
     - -90.2
     - 67.9
     - 67.1 / 68.3 / 68.6
     - 1.6
     - 0.998
     - 69.4 (missed)
     - 0.508
     - 0.205, 0.121
   * - lowest R x C (ff, low R and C, -40 C, 1.62 V)
     - 2.05
     - -84.9
     - 67.9
     - 68.8 / 70.2 / 73.9
     - 3.4
     - 0.979
     - 74.3
     - 0.500
     - 0.299, 0.174
   * - ss, low R and C, -40 C, 1.62 V
     - 2.05
     - -84.7
     - 67.1
     - 70.5 / 74.0 / 76.0
     - no value
     - 0.977
     - 74.5
     - 0.500
     - 0.302, 0.169
   * - ff, high R and C, 85 C, 1.98 V
     - 2.67
     - -98.4
     - 68.8
     - 74.9 / 77.7 / 70.3
     - 1.1
     - 0.998
     - 71.9
     - 0.500
     - 0.131, 0.076
   * - highest R x C (ss, high R and C, 85 C, 1.62 V)
     - 2.62
     - -97.3
     - 67.7
     - 75.5 / 79.1 / 72.9
     - 3.7
     - 0.997
     - 74.6
     - 0.500
     - 0.103, 0.072

The offset sigma over 30 mismatch samples is 1.08 mV at slow_cold and 1.55 mV
at fast_hot (1.32 mV at tt in CI). With a full scale of 100 mV the bitstream
mean moves by 0.01 a millivolt of offset, so a 3-sigma part at fast_hot
(4.65 mV) reads near 0.453 or 0.547 at +50 mV against the row's 0.47 to 0.53,
which is judged without mismatch.

At fast_hot with 1.62 V, ota1's gain with x1 held at 0.35 V a side was
69.4 dB against the project's 70 dB, while the loop there reaches only
0.21 V a side. The case is kept as the row
``ota1_gain_at_swing_fast_low_supply``, and ota1's wider first-stage loads
(see the first integrator's notes) bring it to 71.9 dB. The other columns of
the table were not repeated with that change.

At ss with low resistors and capacitors, the start-up bench's operating
point read a tail target of 0.38 mV, so it gave no time, although in the same
ramp Iref came within 0.46% of VREF/Rref. The operating point had not
converged (see the note on the start-up bench's operating point). With the
bench mended the case gives 7.15 us. The earlier runs of the first cut (fast_hot at 1.62 V, and the
0.8 V common mode with a 120% input at slow_cold, -77.0 dBc with each tail sink
above 0.144 V) were made on the old scaling and were not repeated.

DAC reference in its signal states
----------------------------------

Noise and supply rejection at 1111
  The DAC's shared reference (the bias's Iref copy and pass devices, its sink
  legs, the array's feed and sink diode) carries every tap, so its noise and
  its supply-dependent current reach the virtual grounds in proportion to the
  sum of the tap signs. The noise and PSRR benches held the reset pattern
  1010, where that sum is zero, and read 2.38 uV and 165 dB at tt. At 1111
  with the +100 mV that balances it they read 3.84 uV (4.12 uV at the highest
  R x C, over the 3.5 uV limit) and 62.3 dB. The benches now judge the worse
  of 1010 with 0 V and 1111 with +100 mV, and print 1110 with +50 mV beside
  them. The switch gates of these benches follow VDD, as the delay chain's
  outputs do.

  At 1111 the excess noise power at tt came from ``XMcopy`` (32%), the pass
  devices (16%), the array's sink diode (21%), the bias sink legs (17%), the
  regulation amplifier (6%), the bias core through the input Gm's tail (5%)
  and the feed (3%). The supply reached the taps by three paths, found by
  feeding parts of the circuit from a quiet copy of the supply: the input Gm's
  gain through ``ib_gm`` (56 dB alone), the DAC's own output conductance
  (62.8 dB alone) and Iref through the bias (81 dB alone). The core current
  followed the supply by 12.5 %/V, because its l = 1 units had their drains
  on pg.

  Fix in the bias: the core units are cascoded on VREF, with eleven units in
  place of nine to keep 1 uA; the copy and pass devices are w = 40, l = 20
  (800 um2), at a w/l that keeps the amplifier's output near 0.74 V at
  slow_cold; the amplifier pair is w = 16, l = 8 with loads at l = 8; the sink
  legs are w = 16, l = 20 under w = 40, l = 10 cascodes. The noise at 1111
  went to 3.20 uV at tt and 3.49 uV at the highest R x C, and the worst PSRR
  over 20 mismatch samples a corner to 63.8 dB (slow_cold). Power at tt is
  244.4 uW, start-up 11.75 us at slow_cold, the bias loop's phase margin
  51.3 deg at fast_hot (``signoff sim`` of each bench, extracted array).

  Attempts on the way (noise at 1111 and ratio at tt unless named): copy and
  pass at w = 4, l = 20, 3.34 uV and 1.40, with the amplifier's output at
  0.58 V; at w = 8, l = 20, 3.36 uV and 1.41, and w = 16 gained nothing;
  sink legs at w = 4, l = 20, 3.41 uV; the core cascode, PSRR from 62.3 to
  64.6 dB; the DAC cascode devices at l = 2, 5 or 20, no change of the DAC's
  own path (60.8 to 61.0 dB at slow_cold); the array's NMOS unit top device
  at l = 20, no change of the sink diode's noise; the amplifier and sink legs
  enlarged, 3.25 uV, 1.39 and 65.8 dB; copy and pass as stacks of two
  w = 16, l = 20, PSRR 59.2 dB at slow_cold, where the amplifier lost its
  gain; single w = 40, l = 20 devices with cascoded sink legs, 3.20 uV and
  1.37, the design kept; self-cascoded bias outputs, or cascodes gated on the
  amplifier's output, 285 to 210 ppm per 10 mV only, with ``ib_gm`` moved by
  15%.

  Still open: the ratio is 1.35 at tt against the project's 1.15, and the
  nominal PSRR at 1111 is 65.7 dB at tt, 64.5 dB at slow_cold and 67.7 dB at
  fast_hot against 80 dB. The array's sink diode and feed (2.7 and 0.5 of
  7.3 uV2 of excess at the highest R x C) and the DAC sources' output
  conductance remained. The nominal PSRR row is met since the cascodes and
  the bias's supply paths of the next section, and the ratio row is still
  open.

DAC cascodes and the supply paths
---------------------------------

The locked PSRR row read 58.5 dB at slow_cold with the DAC at 1111 and
+100 mV, and the nominal circuit set it. ``psrr_paths`` feeds each block of
the first-integrator bench from a supply of its own and prints each block's
share of the input-referred supply gain with its phase. Its total equals the
psrr bench's nominal figure to five digits at every corner. On the last
landing's tree it read the DAC array 60.8 dB, the switch gates 65.1 dB, the
bias 70.0 dB and gm_input 90.8 dB at slow_cold (total 58.8 dB), and 62.8,
90.8, 71.7 and 102.7 dB at tt (total 65.7 dB). Both leading paths acted
through the self-cascoded units' output resistance. The array now has true
cascodes on lines of its own and the bias was mended path by path, as below.
With every change in, the shares at slow_cold are 83.5 dB for the array,
95.6 dB for the gates and 91.0 dB for the bias, the worst of 20 mismatch
samples is 80.9 dB, and the noise at 1111 is 2.84 uV at tt and 3.15 uV at
the highest R x C (``signoff sim``, extracted array of be6b0a9).

DAC unit on true cascodes
  A unit is two long devices in series under a true cascode. The pmos unit is
  two pfet_01v8_lvt of w = 13, l = 16 under a w = 20, l = 10 cascode on
  ``vcp``, and the nmos unit two nfet_01v8 of w = 10, l = 20 under a
  w = 10, l = 10 cascode on ``vcn``. The lines are made in the array from a
  third of a unit (0.29 uA): six lower pmos devices in series feed an nmos
  diode (``vcn``, referred to VSS), and a copy of that diode pulls the same
  current from a pmos diode (``vcp``, referred to VDD), so both start with
  iref. The reference diode is seven units in wide-swing form, with the lower
  gates on the cascodes' drain (the iref port). With an ideal Iref, the array
  at 1111, the switches in series and the virtual grounds at 1.0 V, the taps'
  supply-dependent current is 1.10, 1.90 and 1.08 nA/V at tt, slow_cold and
  fast_hot, against about 50 nA/V of the self-cascoded units (schematic).

Long single devices
  Cause: the kit's models stop at l = 20.2 um, so a single l = 40 device has
  no model.
  Fix: series stacks of two devices.

Iref node at slow_cold
  Cause: two w = 10, l = 20 pmos devices in series (w/l of 1/4) took the iref
  node to 0.52 V at slow_cold, against about 0.70 V before, which leaves the
  bias's cascoded sink legs no room.
  Fix: w = 13, l = 16 (w/l of 13/32). The iref node sits at 0.68 V at
  slow_cold, 1.01 V at tt and 1.33 V at fast_hot.

Line sizes
  Cause: the first lines left 0.14 V across the lower stacks, which ran in
  triode, and the taps moved by 40 nA/V. nfet_01v8 at w = 0.42 um fails the
  ss model check (negative Pclm).
  Fix: lines re-sized until the lower stack keeps 0.26 V at slow_cold, with
  line devices of w = 0.5 um or more.

Feed and sink diode
  Cause: as series-parallel stacks of four units at one unit's current, the
  sinks read 0.6% to 2% high and the feed 1% low, changing with the corner,
  and the sinks' full scale reached 0.581 against 0.5747.
  Fix: two whole units each, at two units' current (about 1.6 uW). The sinks
  over the sources read 1.0002 at every corner and the full scale 0.5714 to
  0.5716. Units of w = 20 on the nmos side moved the noise from 3.080 to
  3.073 uV only, so w = 10 was kept.

Compensation chain
  Cause: with the main unit's lower devices saturated under a cascode, the
  old chain of twelve self-cascoded units no longer matched a unit.
  Fix: 24 lower devices in series under one cascode on ``vcp`` into a diode
  of 30 compensation units (29 gave +3.7% on the compensation unit, 30 gives
  -0.5% on the sources and -1.3% on the sinks). Every compensation cascode
  and the copy cascode sit on the lines. The extracted compensation unit over
  the main unit is 0.00272 to 0.00274 at tt, 0.00267 to 0.00269 at slow_cold
  and 0.00271 to 0.00279 at fast_hot, and the row ``comp_ratio`` of
  ``signoff/dac_array.toml`` holds it within 5% of 0.002729.

Headroom
  From an operating point with the switch in series, as drain-source voltage
  over saturation voltage: at slow_cold with the virtual ground at 0.98 V and
  1.02 V the pmos stack's drain-side device keeps 0.261/0.147 V and the pmos
  cascode 0.299/0.098 V to 0.262/0.099 V, the nmos stack's drain-side device
  0.235/0.094 V and the nmos cascode 0.613/0.072 V; at fast_hot with 1.62 V
  the pmos cascode keeps 0.209/0.157 V and the compensation source cascode
  0.128/0.069 V. The source-side device of each stack sits in triode, as a
  stack does.

Layout
  The pmos rows are ``{chain x 12, line x 6}``, ``{r r 0 r 1 r r}``,
  ``{f r 2 x 3 r f}`` and ``{chain x 12, cascode, vcp diode}``, where ``x`` is
  a shorted dummy unit that keeps the two main rows' centroids together, and
  the nmos row is ``{0 d 1 2 d 3}`` with the two line diodes. The cascode
  gates run on bars under the rows. The degeneration resistors are snakes of
  the kit's 0.35 um res_high_po, one over each nmos unit at the same offset
  in the row's order, so that each extracts as one device. The block is
  456.3 um by 211.8 um, and the extracted array has 204 devices (163 before
  the cascodes).

Sink degeneration
  Cause: with the cascodes in, the sink diode's lower devices (13.5% of the
  output noise power at tt in the 1111 state) and the sinks' lower devices
  (6.7%) led the array's share, since the sink diode's noise is copied into
  every tap at once.
  Fix: 200 kOhm of res_high_po (w = 0.35 um, l = 200 um) under every sink
  and sink-diode unit. Its drop, 0.9 V/7 x 200 k/145 k, is 0.17 V to 0.18 V
  at every corner because iref comes from the same poly. Lengthening the
  vcn diode alone raised the line by 60 mV only (w = 0.5 um has no model
  past l = 20 um) and left the lower pair 0.137 V at slow_cold, so both line
  stacks now stand on one 300 kOhm, which their two thirds of a unit turn
  into the sinks' own drop. The lower pair keeps 0.261 V (Vdsat 0.092 V) at
  slow_cold and 0.327 V (0.149 V) at fast_hot with 1.62 V. The array's share
  of the noise power at tt fell from 24.2% to 8.2%, and the noise at 1111
  from 3.13 to 2.84 uV at tt and from 3.42 to 3.15 uV at the highest R x C
  (extracted array). The compensation unit rose by 1.7%, since its lower
  devices see 0.18 V more, and lies 1.5% under its row's upper limit at
  fast_hot.

Supply paths of the bias
  The bias's share of the PSRR at 1111 with +100 mV was 71.7 dB at tt,
  70.0 dB at slow_cold and 73.2 dB at fast_hot (``psrr_paths``, extracted
  array of the last landing). Feeding its parts from supplies of their own,
  with each mirror's gate referred to its own supply, put the input Gm's tail
  current first: the ib_gm output units' own output conductance (74.5 dB at
  slow_cold) and the core (79.3 dB). The Iref path netted 78 dB only because
  the regulation amplifier (62.4 dB) and the pass devices (59.3 dB) cancelled
  the copy (54.7 dB).

Iref sink legs
  Cause: the array's reference diode is referred to VDD, so the iref node
  follows the supply, and the self-cascoded sink legs turned that into
  18 nA/V to 20 nA/V of Iref, which every tap copies.
  Fix: a true cascode over each leg on a line referred to VSS (``vcs``), from
  an eighth of the copy's current through a cascode replica and a long
  res_high_po. Iref moves by 5.6 nA/V to 7.5 nA/V, and the nominal PSRR with
  the old array rose from 65.7, 58.8 and 67.6 dB to 72.3, 61.7 and 74.8 dB
  at tt, slow_cold and fast_hot. The first cascodes (w = 40, l = 10) put
  1200 um2 of gate on the line, which its 0.39 uA charged in 20 us, and the
  start-up took 22.7 us at slow_cold; cascodes of w = 10, l = 2 take it back
  to 11.9 us.

Start-up bench integration
  Cause: at the end of the ramp the trapezoidal rule left a displacement
  current ringing from step to step on the DAC's large gate node. It read as
  a 1.2% error of Iref at slow_cold 90 us after the ramp, with every node of
  the bias at its operating point to 1 uV, and the bench gave no time.
  With reltol 1e-4 the error fell to 0.32%.
  Fix: the bench's transient integrates with gear. The error is then 0.016%,
  the same as the operating point.

Input Gm tail current
  Cause: the five ib_gm output units had their drains on the Gm's reference
  diode, so the Gm tails followed VDD by 1.8%/V at tt and 2.7%/V at
  slow_cold.
  Fix: one cascode over the five units on a line referred to VDD (``vcpb``),
  from a quarter of a core unit through a long resistor and a replica of the
  cascode. The first line resistor (w = 0.35, l = 2500) pulled the line to
  0.04 V at slow_cold with the outputs in triode, and the bias share rose by
  0.5 dB only; at l = 1000 the outputs keep 0.37 V to 0.49 V and the share is
  74.4, 73.9 and 75.2 dB.

Regulation amplifier
  Cause: the Miller capacitor from ao to vcmvg. As ao follows VDD, the
  capacitor draws jwC of the ripple from the pair, which at 1 kHz took vcm
  1.8 mV/V at tt and 2.5 mV/V at slow_cold off VREF.
  Fix: the pair's drains are cascoded (lvt, w = 100, l = 1, gates on VREF)
  and the capacitor returns into the cascode's source, which does not follow
  VDD. vcm moves by 41 uV/V to 70 uV/V and Iref by 0.6 nA/V to 1.3 nA/V. The
  bias share is 76.7, 76.0 and 77.0 dB, and the bias loop's phase margin
  rises to 76 deg at fast_hot. The pair keeps about 50 mV of drain-source
  voltage at slow_cold, in weak inversion. Cascode gates on vcmvg left the
  loop with no phase margin.

Core
  Cause: the core's pmos unit had its drain on ng, so the core current
  followed VDD through its output conductance (pg moved 1.07 mV/V against
  VDD at slow_cold).
  Fix: that unit under a cascode on ``vcpb``. pg moves by 0.49 mV/V, ib_gm
  by 0.98%/V at slow_cold, and the bias share is 79.3, 79.8 and 78.3 dB. The
  core current fell by 2% (tail target 0.2047 V against 0.2086 V at tt). The
  start-up takes 9.6, 15.4 and 6.1 us, and the bench gives no time at tt and
  slow_cold with the start-up device left out.

Cascode line of the core
  Cause: the vcpb line's sink (lvt, l = 4) had its drain on the line itself,
  so its current followed VDD and the line moved 71 mV/V against VDD at tt.
  The core's pmos unit then saw its drain voltage change, and pg moved
  0.5 mV/V against VDD.
  Fix: the sink is cascoded on VREF. The line moves 2 mV/V to 6 mV/V, pg
  0.28 mV/V to 0.30 mV/V, and the bias share is 86.3, 91.0 and 86.6 dB at
  tt, slow_cold and fast_hot with the cascoded array. The nominal PSRR at
  1111 is 84.8, 83.4 and 87.6 dB (``psrr`` and ``psrr_paths``, extracted
  array of c7d61fb). The start-up takes 18.8, 26.8 and 6.4 us.

Bias loop bench
  Cause: the bench takes the loop gain from vcm over VREF as H/(1 - H),
  which holds only while VREF enters the loop at the pair's gate alone. With
  the pair's cascodes, the core's cascode and the vcpb sink on VREF, and the
  compensation capacitor on a cascode's source, VREF reached the loop by a
  second path, and the bench read 82.9, 91.4 and 75.9 deg where the loop
  broken at the feedback gate in a scratch copy reads 59.5, 68.4 and 53.7 deg
  (gain margin 7.4 dB to 8.0 dB).
  Fix: those gates take VREF through 1 MOhm and 5 pF. The bench reads 56.4,
  65.2 and 50.8 deg, within 3 deg under the broken loop, and the start-up
  and the PSRR shares do not move.

Reference sink of the array's bench
  Cause: with an ideal Iref, 9 of 30 mismatch samples of the extracted array
  settled at slow_cold with iref at -846 kV or -21 V, where a full scale of
  0.0074 or 0.53 is read.
  Fix: a sink with about 50 mV of compliance. 30 samples at slow_cold read
  full scale 0.568 to 0.574 and the compensation unit over the main unit
  0.00263 to 0.00284.

Copy of the pass devices as stacks
  The copy (5.6% of the output noise power at tt in the 1111 state) was
  drawn as two stacks of two pass units in series, the pass's w/l at four
  times the gate area. The noise went from 3.13 to 3.08 uV at tt and the
  ratio from 1.30 to 1.28, but the stacks carried 2.2% less than half the
  pass current, which moved Iref by as much and left the first integrator
  311 mV off at 1111 with +100 mV. The single w = 40, l = 20 copy was kept.


Noise ratio
  The noise at 1111 over that at 1010 is 1.24 at tt (2.84 uV over 2.29 uV)
  against the project's 1.15, after the cascodes with the old gate area
  kept, the two-unit feed and sink diode and the sinks' degeneration. The
  array is now 8% of the output noise power at tt in the 1111 state, gm_input
  about 45% and the bias about 20% (the copy 5.6%, the core 5% through the
  input Gm's tails, the pass devices 2.8%). The row stays in
  ``signoff/pending``.

Model HD3 against the hd3 circuit
  The model's HD3 at 50 mV and 1 kHz stood 2.07 dB from the transconductor's
  output current in the hd3 circuit at fast_hot. The fit is not the cause.
  Chebyshev fits of order 5 to 13 over +-140 mV, fits of order 5 to 9 over
  +-60 mV to +-100 mV and a cubic spline through the swept points all give
  -99.155 dBc within 0.001 dB, and a gm_input with its outputs held at the
  virtual grounds' operating point gives the same within 0.001 dB at every
  corner. The same copy with its outputs driven to follow the hd3 circuit's
  virtual grounds reproduces the circuit's -101.19 dBc. In that circuit ota1
  drives x1 to 0.53 V a side into 150 kOhm, which leaves 0.48 mV on the
  virtual grounds with a 7.5 uV third harmonic at fast_hot, and the Gm's
  output conductance turns it into current that cancels part of the Gm's own
  third harmonic. The loop takes x1 to 0.22 V at most. The model now takes
  its HD3 at the transient's own 50 mV (the loop's -6 dBFS is 50.12 mV, which
  put 0.04 dB on the model's side), which gives 2.03 dB at fast_hot, 1.06 dB
  at tt and 0.45 dB at slow_cold (``model_extreme`` block runs at each
  corner), and prints the held transient's HD3 and a spline HD3 of the sweep
  beside it. A 75 kOhm DC path, which keeps x1 near 0.27 V, gave 1.42 dB at
  fast_hot in a scratch run, but it changes the circuit of the locked hd3
  row, so it was not taken. With the bias's mends of this section in, the
  clean-clone run of 7ee3760 read 1.76 dB at fast_hot and 0.41 dB at best,
  and the row is met. The fit did not change, so the gain comes from the
  transconductor's operating point (the core current fell by 2%), and the
  margin is small.

Gm sweep at slow_cold
  Cause: with the bias's low-pass on the cascode gates, the held
  transconductor's sweep started cold at -140 mV under reltol = 1e-7 failed
  to converge at slow_cold in the clean-clone run of 8313541 (gmin and
  source stepping and the transient operating point all failed), and the
  model bench gave no figure there.
  Fix: a first sweep walks from the operating point out to -140 mV, so that
  the sweep starts from a solved point. The same deck then converges, and
  its current at zero input matches the earlier run's to 1e-14 A.
  That fix was run on the deck alone, at the operating point that the
  deck's own run left. In the clean-clone runs of 51b7abd the walk itself
  stopped at its first step of -4 mV at slow_cold, so the walk did not
  remove the cause. The cause was the tolerances: abstol of 1e-16 A and
  vntol of 1e-10 V, which the currents of the off devices at -40 C cannot
  meet in a step.
  Fix: abstol 1e-14 A and vntol 1e-9 V. The slow_cold deck of that run
  then converges over the whole sweep, and at fast_hot, where both settings
  converge, no point of the sweep moves by more than 9e-15 A and the fitted
  third-order term by less than 1e-5 of itself.

Comparator decisions
--------------------

Wrong decisions at a 0.25 ns grid
  With breakpoints every 0.25 ns from 0.5 ns to 2 ns after each rising edge,
  the loop at tt decided 5 of 252 decisions the wrong way at +50 mV and 2 of
  249 at -50 mV, all with abs(y) between 1.0 and 1.72 mV. While the latch's
  imbalance is still small, the error control lets the step grow over the
  regeneration: one 116 ps step from 0.88 ns to the 1 ns breakpoint turned an
  imbalance of +15 mV into -92 mV. The comparator alone decides correctly down
  to 0.3 mV. Breakpoints every 0.1 ns from 0.5 ns to 2 ns fix it. On the same
  netlist the tt loop then reads 0 wrong decisions of 250 and a mean of
  0.49996 in place of 0.49215, in 258 s in place of 230 s. Both loop benches
  read 0 wrong decisions at tt, slow_cold, fast_hot and both R x C extremes
  (``signoff sim``, extracted array).

Overload
  After 100 cycles at +200 mV, x1 and x2 reach 0.82 V to 1.01 V a side. Both
  are back under 0.35 V a side to stay 32 to 43 cycles after the release, and
  the mean over 256 cycles after 64 settling cycles is 0.49996 at tt,
  0.49998 at slow_cold and 0.5078 at fast_hot, with no wrong decision over
  the whole run (``loop_overload``, extracted array).

Model over full scale and amplitude
-----------------------------------

Input Gm range
  The model's Gm polynomial was fitted over +-60 mV and held the input at the
  edge beyond it, so the model clipped above -4.4 dBFS and read 64.4 dB at
  -3 dBFS where the transistor loop runs cleanly. The polynomial is now of
  order 7, fitted to a DC sweep of the held transconductor over +-140 mV in
  4 mV steps. The largest residual is 0.0014 ppm of the edge current at the
  highest R x C, and the model's HD3 at 50 mV and 1 kHz lies within 1.06 dB
  of the transconductor's current at tt. Under the sign-off each sweep point
  takes about 1.5 s, so 2 mV steps took the block runs from 85 s to 225 s, and
  4 mV steps keep them at 100 s to 150 s.

DAC reference noise in the model
  The reference's noise is one common factor (1 + n_ref) on every main and
  compensation tap current, since both sets are copies of iref. n_ref is
  sized at each corner from two ``.noise`` runs of the first integrator, 1010
  with 0 V and 1111 with +100 mV: their difference is taken back to current
  with each state's Gm and divided by the main tap sum. After the reference's
  mend it is 21.4 ppm rms in band at tt and 22.9 ppm at the highest R x C
  (``model_extreme``).

Amplitude sweep
  ``make model-sweep`` runs from -20 dBFS to +2 dBFS in 1 dB steps at the
  highest R x C and at tt, with the SQNR (noise and jitter off) and HD3 of
  each record beside its SNDR (``doc/model_sweep.csv``,
  ``doc/model_sweep_tt.csv``, made on the mended reference). The peak SNDR is
  79.7 dB at -6 dBFS at the highest R x C and 82.0 dB at -5 dBFS at tt. The
  loop works up to -1 dBFS at both corners (81.5 dB at the highest R x C,
  76.9 dB at tt) and overloads at 0 dBFS, where x1 runs away to 1.0 V to 1.3 V
  a side and the SNDR falls to 55 dB to 57 dB. Within the 0.35 V swing of the
  project's rows the loop holds up to -2 dBFS at the highest R x C and
  -4 dBFS at tt, for a 257.8 Hz tone.

  The lowest SNDR from -10 dBFS to -3 dBFS is 73.4 dB at -4 dBFS at the
  highest R x C (SQNR 73.4 dB, HD3 -74.0 dBc), under the 75 dB of the SNDR
  row, which names -6 dBFS alone. The cause is the single-bit loop's own
  in-band third harmonic: the fitted linear loop gives 74.4 dB and -74.5 dBc
  at -4 dBFS, and the blocks take about 1 dB more. The dips at -8 dBFS
  (SQNR 78.9 dB) and -5 dBFS (79.3 dB) have the same cause, with HD3 near
  -80 dBc. At tt the SQNR stays between 86.3 dB and 88.8 dB from -10 dBFS to
  -5 dBFS, and the lowest SNDR from -10 dBFS to -3 dBFS is 77.0 dB at
  -3 dBFS. A loop with k2/k1^2 of about 0.39 gains about 4 dB but raises x1
  at the lowest R x C to 0.48 V a side, so it waits for a larger C1 or a
  smaller summer ratio.

Transistor spectra
------------------

  ``make spectrum`` ran the transistor loop with the extracted array for
  8192 cycles after 68 settling cycles, and the model on the same input with
  noise and jitter off, one Hann-window estimator for both, the noise taken
  from the band's second bin on and scaled to the band's bins. Device noise
  is silent in the transient. The table is the run on the tree of 51b7abd
  (cascoded array, bias with its cascode-gate low-pass), with the model's
  parameters from that tree's ``model_extreme`` runs at tt and at the highest
  R x C. The four transistor runs took 2 h 20 min (8192 cycles) side by side
  with a clean-clone run and three other workers on the machine, and 1 h 10
  min for the 4096-cycle case. The earlier run, on the tree before the
  reference's mend, read 86.8, 80.8, 81.2 and 82.0 dB on transistors.

  .. list-table::
     :header-rows: 1

     * - Case
       - Transistors: SNDR, whole band, HD3
       - Model: SNDR, whole band, HD3
       - x1 peak a side, transistors / model
     * - tt, 250 Hz, -6 dBFS
       - 84.9 dB, 83.5 dB, -85.7 dBc
       - 86.3 dB, 68.0 dB, -89.3 dBc
       - 0.177 / 0.157 V
     * - highest R x C, 250 Hz, -6 dBFS
       - 81.3 dB, 81.5 dB, -82.3 dBc
       - 87.5 dB, 87.8 dB, -89.0 dBc
       - 0.129 / 0.105 V
     * - highest R x C, 250 Hz, -8 dBFS
       - 79.5 dB, 66.2 dB, -80.3 dBc
       - 80.7 dB, 81.0 dB, -81.9 dBc
       - 0.101 / 0.093 V
     * - tt, 500 Hz, -3 dBFS (4096 cycles, HD3 out of band)
       - 86.1 dB, 65.4 dB, -76.0 dBc
       - 89.1 dB, 89.0 dB, -69.4 dBc
       - 0.233 / 0.227 V

  The transistors read 1.2 dB to 3.0 dB under the model at tt and at -8 dBFS,
  and 6.2 dB under it at the highest R x C at -6 dBFS, where the model's
  third harmonic (-89.0 dBc) is 6.7 dB below the transistors' (-82.3 dBc).
  One record of 8192 cycles scatters by a few dB with its phase, and the
  earlier tree's model read -88.1 dBc there against -83.6 dBc on
  transistors, so the gap in HD3 at the highest R x C was there before the
  mend and is not closed by it. The model's HD3 row compares the Gm alone at
  1 kHz, and the loop's own third harmonic at 250 Hz lies outside it. The
  whole-band figures of 65 dB to 68 dB come from the record's residual DC in
  the first bin. The -3 dBFS run shows the loop clean at 0.23 V a side.

Decimator and the power row
---------------------------

Power for the decimator
  Cause: the power row had 4.7 uW of margin at tt (245.3 uW) before the
  decimator, whose kit cells take 2.65 uW at tt in the power bench on their
  own supply source, and the project's own row holds the total at 240 uW so
  that a chopped mode has room.
  Attempt 1: gm2's output branches at 3 uA a side (fold sources of 8 units,
  sinks of 3). The power bench read 238.5 uW, but gm2's Gm at 0.35 V a side
  fell to 0.318 of its value at zero at tt, -40 C and 1.62 V, and to 0.709 at
  fast_hot, -40 C and 1.62 V, against 0.97, because the output branch
  starves at full swing where the tail and fold currents come from different
  mirrors.
  Attempt 2: 4 uA a side. gm2's linear range held at tt and fast_hot but
  read 0.9675 at slow_cold against 0.97. Both gm2 attempts were dropped.
  Attempt 3: the bias's reference outputs for the input Gm and ota1 at 2 and
  1 units instead of 5 and 2. Each sets only the tails of a differential
  stage, whose noise is common mode, so the reference diodes in gm_input and
  ota1 were scaled with them at the same current density (ota1's diode at
  w = 2.17 um, because a 2 um device carried 9% more than its share). At
  tt the power bench read 238.65 uW without the decimator, noise 2.846 uV,
  PSRR 83.8 dB worst of 20 samples, and at slow_cold the start-up, bias
  loop, PSRR, HD3, gm2 and ota1 rows were all met (``signoff sim`` of the
  changed tree). This change stands. With the decimator the total is about
  241.5 uW, and the project's row stays in ``signoff/pending``. Gating the
  clock of the comb and output registers at the word rate is the next step.

Decimated SNDR in the model
  Cause: the model's SNDR takes the plain mean out of a record ahead of its
  window, and the three words that hold the filter's fill after reset moved
  that mean enough to leak into the band's lowest bins, 77.3 dB at tt where
  the words read 81.3 dB without them.
  Fix: each record is decimated as the periodic record that its coherent
  tone makes it, with the filter filled from the record's own last 192 bits
  and the fill words dropped. A window-weighted mean changed the figure by
  less than 0.01 dB.

Aliasing of the decimator
  The plan put the aliased quantisation noise 14 dB under the in-band noise.
  The model's ideal loop, with noise off, gives 89.5 dB on the bitstream and
  87.3 dB on the words, and 89.9 dB when the words are filtered at the full
  rate and not decimated, so the aliased part is only about 2 dB under the
  in-band quantisation noise. The thermal noise hides most of it today (a gap
  of 0.22 dB at the highest R x C and 0.39 dB at tt). A chopped mode, whose
  SNDR the quantisation noise would set, will see the gap near 2 dB.

Clock gating of the comb registers
  A scratch run of the decimator's kit cells alone over one word, with ideal
  inputs, puts 1.10 uW in the adders, 0.80 uW in the 60 integrator flops,
  0.70 uW in the 81 comb and output flops (almost all of it clock, since
  they change once a word) and 0.36 uW in the clock buffer and pins. A kit
  clock gate (dlclkp_1 on the strobe) ahead of those 81 flops took their
  share to 0.09 uW and the clock's to 0.21 uW, about 0.5 uW in all, which
  would leave the total near 241 uW, still over the project's 240 uW. The
  RTL was not changed.

Run time of the loop with the counter
  The counter's 27 kit cells add 322 transistors and 1,719 equations to
  every transistor loop, and ngspice spends about three times as long
  loading the matrix: one loop at tt took 692 s against 261 s without the
  counter, side by side on one machine. Every loop deck pays it (loop,
  loop_negative, loop_overload, the model bench's loops and the spectrum).

Run time of the power bench
  With the decimator's kit cells (about 47,000 equations) the power bench
  took 34 minutes of one thread with the default solver and 32 minutes with
  KLU and a 100 ns step cap (which gave the same analog power as 20 ns,
  245.470 uW both), over signoff's default time-out of 30 minutes for a
  deck, so the bench has ``minutes = 60``. It is the longest single run of
  CI.

Clock tree of the decimator
  The stock flow built the decimator's clock tree of 17 clkbuf_16, whose
  share of the flow's power estimate was 3.46 uW. The decimator and counter
  configurations limit the tree to clkbuf_2 and clkbuf_4, which took it to
  2.17 uW. The flow's power figure comes from OpenSTA's propagated
  activities and reads about ten times the power bench's figure for the
  decimator, so the datasheet takes the power bench's.
