Design review
=============

The architecture was reviewed before circuit design by reading it against the
specification and the kit's model files, with hand calculation and small
behavioural loop models. A second reading of the architecture added case S1.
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
