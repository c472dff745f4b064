Sabrereadout datasheet
======================

Sabrereadout is the readout channel of a SKY130 sensor chip. It is a
second-order continuous-time delta-sigma modulator with a one-bit quantiser
and a four-tap FIR DAC in its feedback, clocked at 512 kHz. It converts a
differential input of 100 mV peak full scale at a 0.9 V common mode in a
10 Hz to 1 kHz band into a bitstream, whose mean is the input over full
scale. The sensor sees only gates. The DAC's full scale is set by VREF across
a resistor matched to the input Gm's degeneration, so full scale tracks Gm
over process and temperature.

Block diagram
-------------

::

    INP ─┐              vgp/vgn               x1                   x2
    INN ─┴─► gm_input ───────► ota1 (C1) ─────┬──► gm2 (C2) ───────┐
                 ▲                  ▲          │                    │
                 │ vgcm loop        │ main     └── Ra ──► y ◄── Rb ─┘
                 │                  │ taps              ▲   │
    VREF ─► bias ┴──► dac_array ──► dac_switches ─ comp ┘   ▼
                                        ▲          taps  comparator ◄── CLK rise
                                        │                     │ SR latch
                                        └── q, qb ◄── delay_chain ◄── CLK fall, RST_N
                                                          BS ◄┘

The first integrator is a degenerated nfet_01v8_lvt Gm with split tail sinks
into the virtual grounds of a two-stage Miller OTA with 60 pF MIM capacitors.
The second is a Gm-C stage (3.2 uS into 76 pF) with a native input pair. Both
outputs meet at a resistive summing node ahead of a StrongARM comparator with
an SR latch. The comparator decides on the rising clock edge, and the delay
chain shifts on the falling edge. Its four flops drive the main taps into the
virtual grounds and the compensation taps into the summing node, so that the
loop gain in z equals that of the NRZ design.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - INP, INN
     - analog in
     - differential input at a 0.9 V common mode, 100 mV differential peak full scale; MOS gates only
   * - VREF
     - analog in
     - 0.9 V reference from the bench; a MOS gate, which sets the DAC unit current across the internal Rref
   * - CLK
     - digital in
     - 512 kHz clock; rising edge for the comparator, falling edge for the delay chain
   * - RST_N
     - digital in
     - active low; holds the delay chain at q = 0101 (newest bit first), which gives zero DAC output
   * - BS
     - digital out
     - bitstream, the chain's newest bit, valid after each falling edge; 1 stands for +full scale
   * - STROBE
     - digital out
     - word strobe of the cycle counter, high for one clock period in 64 (falling edge to falling edge); the decimator's word edge
   * - DOUT[19:0]
     - digital out
     - decimated word of the sinc3 decimator, two's complement, 8 kS/s
   * - DVALID
     - digital out
     - high for the one clock period after the rising edge on which DOUT takes a new word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 512
     -
     - kHz
   * - VREF
     -
     - 0.9
     -
     - V
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Input, differential peak
     - -100
     -
     - 100
     - mV
   * - Source resistance, each input (as in the benches)
     -
     - 1
     -
     - kOhm

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V,
-40 C) and fast_hot (ff, low R and C, 1.98 V, 85 C). The highest R x C is
slow_cold at 85 C and the lowest is fast_hot at -40 C and 1.62 V.

Electrical characteristics
--------------------------

Every figure is the worst over the three corners, the project's rows at the
lowest and highest R x C, and the mismatch samples that the row names. The
figures come from ``signoff run signoff/sabrereadout.toml`` in the
clean-clone CI run of 7ee3760 (spec/table.md, 2026-12-24). The changes after
it, and the figures that they move, are given in the README and in the
design notes. The decimator, the counter and the bias's smaller reference
outputs came after it. Their figures are in the section on the decimator
and in the README, from the clean-clone run of 546cac3. The model rows use the model's own
block runs at the same corner, with the extracted DAC array. The crossing
runs of the design notes add the cases that no row reaches.

.. list-table::
   :header-rows: 1
   :widths: 34 16 30 20

   * - Parameter
     - Limit
     - Worst case
     - Source
   * - SNDR, -6 dBFS at 257.8 Hz, 10 Hz to 1 kHz, 1 ns rms jitter
     - at least 75 dB
     - 79.863 dB at slow_cold
     - model
   * - SNDR at the highest R x C (project row)
     - at least 75 dB
     - 80.417 dB at slow_cold temp=85
     - model
   * - SNDR, stretch goal
     - at least 80 dB
     - 79.863 dB at slow_cold (missed, stretch row, gates nothing)
     - model
   * - model against transistors, bitstream mean at -50, +10, +50 mV
     - at most 0.02
     - 0.0078685 at tt
     - model against schematic + extracted array
   * - model's HD3 against the Gm's current in the hd3 circuit (project row)
     - at most 2 dB
     - 1.7614 dB at fast_hot
     - model against schematic + extracted array
   * - bitstream mean at +50 mV
     - at least 0.47, at most 0.53
     - 0.49215 at tt
     - schematic + extracted array
   * - bitstream mean at +50 mV, lowest R x C
     - at least 0.47, at most 0.53
     - 0.49997 at fast_hot temp=-40 vdd=1.62
     - schematic + extracted array
   * - bitstream mean at +50 mV, highest R x C
     - at least 0.47, at most 0.53
     - 0.49998 at slow_cold temp=85
     - schematic + extracted array
   * - bitstream mean at -50 mV
     - at least -0.53, at most -0.47
     - -0.50004 at tt
     - schematic + extracted array
   * - input-referred noise, 10 Hz to 1 kHz (.noise estimate), worse of DAC at 1010 with 0 V and 1111 with +100 mV
     - at most 3.5 uV
     - 3.0294 uV at fast_hot
     - schematic + extracted array
   * - the same at the highest R x C (project row)
     - at most 3.5 uV
     - 3.1539 uV at slow_cold temp=85
     - schematic + extracted array
   * - noise at 1111 over noise at 1010, tt (project row)
     - at most 1.15
     - 1.2436 at tt (not met, pending)
     - schematic + extracted array
   * - HD3 of the input Gm at -6 dBFS, 1 kHz
     - at most -80 dBc
     - -84.854 dBc at slow_cold
     - schematic + extracted array
   * - PSRR at 1 kHz, 20 mismatch samples a corner, worse DAC state
     - at least 60 dB
     - 80.893 dB at slow_cold sample 2
     - schematic + extracted array
   * - nominal PSRR at 1111 (project row)
     - at least 80 dB
     - 82.436 dB at slow_cold
     - schematic + extracted array
   * - DAC array's share of the PSRR (project row)
     - at least 80 dB
     - 83.491 dB at slow_cold
     - schematic + extracted array
   * - switch gates' share of the PSRR (project row)
     - at least 80 dB
     - 95.573 dB at slow_cold
     - schematic + extracted array
   * - offset sigma, 30 mismatch samples
     - at most 2.5 mV
     - 1.2077 mV at tt, sigma of 30 samples
     - schematic + extracted array
   * - total power
     - at most 250 uW
     - 245.32 uW at tt
     - schematic + extracted array
   * - phase margin, first integrator
     - at least 60 deg
     - 66.346 deg at fast_hot
     - schematic + extracted array
   * - phase margin, common-mode loops (vgcm, ota1, gm2)
     - at least 45 deg
     - 61.532 deg at fast_hot
     - schematic + extracted array
   * - phase margin, bias regulation loop
     - at least 45 deg
     - 50.8 deg at fast_hot (clean-clone run of 546cac3)
     - schematic + extracted array
   * - start-up time after a 10 us ramp
     - at most 50 us
     - 33.682 us at slow_cold
     - schematic + extracted array
   * - bitstream mean at +50 mV after 100 cycles at +200 mV (project row)
     - at least 0.47, at most 0.53
     - 0.49215 at tt
     - schematic + extracted array
   * - gm2 Gm at +-0.35 V a side over Gm at zero (project row)
     - at least 0.97
     - 0.9737 at slow_cold
     - schematic
   * - ota1 gain with x1 at +-0.35 V a side, fast_hot at 1.62 V (project row)
     - at least 70 dB
     - 71.897 dB at fast_hot vdd=1.62
     - schematic
   * - DAC array main full scale over Iref (``signoff/dac_array.toml``)
     - -
     - - (-)
     - extracted array
   * - DAC compensation unit over main unit (project row)
     - -
     - - (-)
     - extracted array
   * - peak x1 a side, +-50 mV, every corner and both R x C extremes (project rows)
     - at most 0.35 V
     - 0.27043 V at fast_hot temp=-40 vdd=1.62
     - schematic + extracted array
   * - peak x2 a side, +-50 mV, every corner and both R x C extremes (project rows)
     - at most 0.35 V
     - 0.15311 V at fast_hot temp=-40 vdd=1.62
     - schematic + extracted array
   * - wrong decisions, both loop benches, every corner and both R x C extremes (project rows)
     - 0
     - 0
     - schematic + extracted array
   * - delay chain against its reference model, mismatches
     - at most 0
     - 0
     - Icarus
   * - delay chain after the stock OpenROAD flow, setup slack
     - at least 0 ns
     - 868.15 ns
     - routed layout
   * - delay chain after the stock OpenROAD flow, hold slack
     - at least 0 ns
     - 0.246 ns
     - routed layout

The model's HD3 lies within 1.76 dB of the transistors' at the corners. The
SNDR record holds 120 noise bins in the band, and a pure tone through the
same window reads at least 45.5 dB above the model's SNDR. Jitter of 1 ns rms
is drawn on every DAC edge.

Supply rejection
----------------

The PSRR with the DAC at 1111 and +100 mV is split by feeding each block of
the first integrator from a supply of its own (``psrr_paths``, nominal
devices, schematic + extracted array, clean-clone run of 8313541). Each
figure is the signal gain over that block's supply gain, with the phase of
the supply gain against the signal gain, and the total is their complex sum.

.. list-table::
   :header-rows: 1

   * - Supply of
     - tt
     - slow_cold
     - fast_hot
   * - array
     - 86.1 dB (-118 deg)
     - 83.5 dB (-119 deg)
     - 85.3 dB (-136 deg)
   * - gates
     - 121.6 dB (98 deg)
     - 95.6 dB (-96 deg)
     - 115.9 dB (91 deg)
   * - bias
     - 86.3 dB (2 deg)
     - 91.0 dB (3 deg)
     - 86.6 dB (2 deg)
   * - gm
     - 97.2 dB (1 deg)
     - 93.2 dB (2 deg)
     - 97.6 dB (1 deg)
   * - switches
     - 122.1 dB (-96 deg)
     - 122.8 dB (-91 deg)
     - 123.3 dB (-97 deg)
   * - ota
     - 136.8 dB (74 deg)
     - 133.4 dB (55 deg)
     - 138.3 dB (84 deg)
   * - next
     - 131.8 dB (89 deg)
     - 123.9 dB (120 deg)
     - 133.1 dB (88 deg)
   * - total
     - 84.9 dB
     - 82.5 dB
     - 87.8 dB

The worst of 20 mismatch samples a corner is 80.9 dB at slow_cold.


Decimator
---------

The decimator is a third-order CIC filter that decimates the bitstream by 64
to 20-bit words at 8 kS/s. It is synthesised to sky130_fd_sc_hd cells from
``rtl/decimator.sv`` and sits beside the modulator's top cell, which holds
the 6-bit cycle counter (``rtl/cycle_counter.sv``) whose wrap is the word
strobe. The integrators take BS on the rising edge of CLK, half a period
after the delay chain has changed it, with BS = 1 counted as +1 and BS = 0
as -1. The combs run on the rising edge that sees STROBE high, and DOUT
takes the new word on that edge. Wrap-around arithmetic is exact for a CIC,
so every register is 20 bits wide.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Source
   * - Word format
     - 20 bits, two's complement; +2^18 at a bitstream of all ones, -2^18 at all zeros
     - RTL and gates, logic bench
   * - Word rate
     - 8 kS/s (CLK / 64)
     -
   * - Words after reset that hold the filter's fill
     - 3 (exact from the fourth word on)
     - logic bench
   * - Latency of a bit to the first word that holds it
     - 3 clock periods; group delay 97.5 clock periods (190 us)
     - logic bench, impulse response
   * - Response at 1 kHz
     - -0.673 dB
     - RTL impulse response
   * - Attenuation over 7 kHz to 9 kHz (aliases into the band)
     - at least 51.4 dB (least at 7 kHz)
     - RTL impulse response
   * - Cell area
     - 8223 um2 (counter 345 um2)
     - stock OpenROAD flow, routed (clean-clone run of 546cac3)
   * - Power at tt
     - 2.65 uW
     - power bench, kit cells on their own supply (clean-clone run of 546cac3)
   * - SNDR of the words, 250 Hz at -6 dBFS, highest R x C
     - 80.24 dB (bitstream 80.46 dB); 79.91 dB at slow_cold
     - model with its bit-true decimator (clean-clone run of 546cac3)

.. figure:: decimator_response.png

   Magnitude response of the decimator from the RTL's own impulse response
   (half the difference of pairs of logic-bench runs that differ in one bit),
   with the 1 kHz droop and the 7 kHz to 9 kHz alias band marked. Made by
   ``rtl/tb/decimator_response.py`` from the logic bench's output
   (``make decimator-plot``).

Typical curves
--------------

.. figure:: spectrum_highest_rc.png

   Bitstream spectrum from the model at the highest R x C (slow_cold at
   85 C) with its own block runs and one mismatch draw of the DAC taps, one
   record of 65536 samples, Blackman window, 257.8 Hz at -6 dBFS with 1 ns rms
   clock jitter. Made by ``model/plots.py`` (``make datasheet-plots``).

.. figure:: sndr_against_amplitude.png

   SNDR, SQNR (noise and jitter off) and HD3 against input amplitude over
   10 Hz to 1 kHz from the model at the highest R x C, with tt in light
   lines, four records pooled at each level, as recorded in
   ``doc/model_sweep.csv`` and ``doc/model_sweep_tt.csv``. The Gm's polynomial
   is fitted over +-140 mV. The loop overloads at 0 dBFS. The dips at -8 dBFS
   and from -5 dBFS to -2 dBFS at the highest R x C are the single-bit loop's
   own third harmonic (73.4 dB at -4 dBFS). Made by ``model/sweep.py`` and
   ``model/plots.py`` (``make datasheet-plots``).

.. figure:: noise_density.png

   Input-referred noise density of the first integrator with its DAC from
   ``.noise`` on the schematic at the same case, with the DAC at 1010 and 0 V
   and at 1111 and +100 mV, and the white plus 1/f fit that the model draws
   its noise sequence from. Made by ``model/plots.py``
   (``make datasheet-plots``).

.. figure:: spectrum_transistors.png

   Bitstream spectra of the transistor loop with the extracted array (solid)
   and of the model on the same input with noise and jitter off (dashed),
   8192 cycles, Hann window, 250 Hz at -6 dBFS at tt and at -8 dBFS at the
   highest R x C. The transistor runs are from the tree of 51b7abd, before
   the bias's reference outputs were cut, with device noise silent in the
   transient. Made by
   ``spectrum/spectrum.py`` (``make spectrum``), figures in the design notes.

.. figure:: dac_array_layout.png

   DAC unit array as drawn by ``layout/dac_array.tcl``, picture made by
   ``layout/png.py`` (``make layout-png``).

Offset and the bitstream mean
-----------------------------

The offset is not trimmed. With a full scale of 100 mV the bitstream mean
moves by 0.01 for each millivolt of offset. The offset sigma over 30
mismatch samples is 1.32 mV at tt, 1.08 mV at slow_cold and 1.55 mV at
fast_hot, so a 3-sigma part at fast_hot (4.65 mV) reads near 0.453 or 0.547
for +50 mV. The bitstream mean rows are judged without mismatch.

Open items
----------

Two rows of the project's own stand in ``signoff/pending``. The total power
with the cycle counter and the decimator reads 241.48 uW at tt (238.83 uW of
modulator and 2.65 uW of decimator, clean-clone run of 546cac3), which meets
the specification's 250 uW but not the project's 240 uW, kept so that a
chopped mode has room. With the DAC at
1111 and +100 mV the noise is 1.24 times that at 1010 and 0 V at tt, against
1.15, although both states meet the noise row. The bias regulation loop has
7.4 dB to 8.0 dB of gain margin and the sources' compensation unit spreads by
about 2% sigma over mismatch, which no row reads (design review, E1 and E3).
The loop overloads at 0 dBFS, and at the highest R x C its SNDR falls to
73.4 dB at -4 dBFS (model, design notes).
