Design notes
============

Each note records a design failure met while building the circuit, with its
cause and the fix.

Loop coefficients
-----------------

NTF peak above the plan's bound
  Cause: the NRZ coefficients k1 = 0.75 and k2 = 0.18 give a peak NTF gain of
  2.517, above the bound of 2.5 that was meant to select them.
  Fix: k2 = 0.175 (peak 2.487). The FIR fit then gives k1' = 1.0125 and
  Gm2 = 9.57 uS with C2 = 110 pF.

Swing at fast R x C
  Cause: the behavioural loop of ``design/fir_fit.py`` at a -6 dBFS, 250 Hz
  tone swings x1 to 0.34 V a side at nominal R x C but to about 0.9 V a side
  at R x C of 0.78 (fast_hot). Both integrator gains rise together there while
  the compensation taps, set by a current into a resistor, stay put, so the
  one-bit loop loses margin and the states grow faster than 1/(R x C). The NRZ
  loop does the same (0.51 V to 0.83 V), so the FIR DAC is not the cause.
  Fix: none yet. The swing test at 0.78 stays in as a listed miss, and the
  loop benches print the peak x1 swing at every corner.
