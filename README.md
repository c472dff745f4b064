# Sabrereadout

Sabrereadout is the readout channel of a SKY130 sensor chip: a second-order
continuous-time delta-sigma modulator with a one-bit quantiser and a four-tap
FIR DAC in the feedback. It converts a 100 mV differential full-scale input at
a 0.9 V common mode in a 10 Hz to 1 kHz band with a 512 kHz clock, from one
supply of 1.62 V to 1.98 V, over -40 C to 85 C. The sensor sees only gates.

```
 INP ─┐                 vgp/vgn                 x1                    x2
 INN ─┴─► gm_input ──────────►  ota1 (C1) ───────┬──► gm2 (C2) ─────────┐
              ▲                     ▲              │                     │
              │  vgcm loop           │ main taps    └── Ra ──► y ◄── Rb ──┘
              │                     │                          ▲   │
 VREF ─► bias ─┴──► dac_array ──► dac_switches ──── comp taps ──┘   ▼
                                     ▲                        comparator ◄── CLK (rise)
                                     │                             │  SR latch
                                     └── Q[3:0], QB[3:0] ◄── delay_chain ◄── CLK (fall), RST_N
                                                               BS ◄─┘
```

The first integrator is a degenerated nfet_01v8_lvt Gm stage with split tails
driving the virtual ground of a two-stage Miller OTA with 60 pF MIM integrating
capacitors. The second integrator is a Gm-C stage (3.2 uS into 76 pF) with a
native input pair, and both integrator outputs meet at a resistive summing
node (3 MOhm from x1, 1.5 MOhm from x2) ahead of a StrongARM comparator. The delay
chain is SystemVerilog mapped to sky130_fd_sc_hd cells. Its four flops drive
the main taps into the virtual ground and a compensation DAC into the summing
node. The taps come from a least-squares fit, so the loop gain in z equals that
of the NRZ design (`design/fir_fit.py`). The DAC unit array is the drawn
block: one unit a main tap against seven in the reference diode, compensation
taps of 4, 8, 5 and 2 units, common-centroid with dummies and guard rings
(`layout/dac_array.tcl`), and every loop bench runs its extracted netlist.
Each unit is two long devices in series under a true cascode whose gate sits on
a line of its own (referred to VDD for the sources, to VSS for the sinks), and
the sinks stand on 200 kOhm of res_high_po, so neither the supply nor the
switch node moves a tap, and the shared reference adds little noise. The
bias's own supply paths are cascoded too, and `benches/psrr_paths.sp` splits
the supply rejection by block.

![DAC array layout](doc/dac_array_layout.png)

The layout picture is made from the built GDS by `make layout-png` (`layout/png.py`).

A sinc3 decimator (`rtl/decimator.sv`) turns the bitstream into 20-bit words
at 8 kS/s (DOUT, DVALID). A 6-bit cycle counter of kit cells in the top cell
gives its word strobe (STROBE), so the counter runs in every transistor loop,
and the decimator's kit cells run in the power bench on their own supply. The
delay chain, the counter and the decimator each have a self-checking
testbench with a reference model and a reset test in Icarus, on the RTL and
on the gates, and go through the stock OpenROAD flow. The model has a
bit-true twin of the decimator, which matches the RTL word for word in
`tests/test_decimator.py`, and prints the SNDR of the words beside that of
the bitstream.

## Results

The figures below come from one clean-clone run of `bash .ci/run` on commit
7ee3760 (2026-12-24), which ended `SIGNOFF FAIL` only because the model's HD3
row had become met under its pending entry, with the extracted DAC array in every bench that holds
it. Every other block is simulated at transistor level from its schematic with
estimated wire loads, so the source column says "schematic + extracted array".
The model rows come from the model with its own block runs at each corner.
Each figure is the worst over the corners, the project's rows at the extremes
of R x C and the mismatch samples that the row names. That run ran beside the
four long transistor spectra of `make spectrum`, so its stage times (in the
design notes) are longer than a run alone. `doc/datasheet.rst` gives the full
table with its curves.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| SNDR, -6 dBFS at 257.8 Hz, 10 Hz to 1 kHz, 1 ns rms jitter | at least 75 dB | 79.863 dB | slow_cold | model | met |
| SNDR at the highest R x C (project row) | at least 75 dB | 80.417 dB | slow_cold temp=85 | model | met |
| SNDR, stretch goal | at least 80 dB | 79.863 dB | slow_cold | model | missed, stretch row, gates nothing |
| model against transistors, bitstream mean at -50, +10, +50 mV | at most 0.02 | 0.0078685 | tt | model against schematic + extracted array | met |
| model's HD3 against the Gm's current in the hd3 circuit (project row) | at most 2 dB | 1.7614 dB | fast_hot | model against schematic + extracted array | met |
| bitstream mean at +50 mV | at least 0.47, at most 0.53 | 0.49215 | tt | schematic + extracted array | met |
| bitstream mean at +50 mV, lowest R x C | at least 0.47, at most 0.53 | 0.49997 | fast_hot temp=-40 vdd=1.62 | schematic + extracted array | met |
| bitstream mean at +50 mV, highest R x C | at least 0.47, at most 0.53 | 0.49998 | slow_cold temp=85 | schematic + extracted array | met |
| bitstream mean at -50 mV | at least -0.53, at most -0.47 | -0.50004 | tt | schematic + extracted array | met |
| input-referred noise, 10 Hz to 1 kHz (.noise estimate), worse of DAC at 1010 with 0 V and 1111 with +100 mV | at most 3.5 uV | 3.0294 uV | fast_hot | schematic + extracted array | met |
| the same at the highest R x C (project row) | at most 3.5 uV | 3.1539 uV | slow_cold temp=85 | schematic + extracted array | met |
| noise at 1111 over noise at 1010, tt (project row) | at most 1.15 | 1.2436 | tt | schematic + extracted array | not met, pending |
| HD3 of the input Gm at -6 dBFS, 1 kHz | at most -80 dBc | -84.854 dBc | slow_cold | schematic + extracted array | met |
| PSRR at 1 kHz, 20 mismatch samples a corner, worse DAC state | at least 60 dB | 80.893 dB | slow_cold sample 2 | schematic + extracted array | met |
| nominal PSRR at 1111 (project row) | at least 80 dB | 82.436 dB | slow_cold | schematic + extracted array | met |
| DAC array's share of the PSRR (project row) | at least 80 dB | 83.491 dB | slow_cold | schematic + extracted array | met |
| switch gates' share of the PSRR (project row) | at least 80 dB | 95.573 dB | slow_cold | schematic + extracted array | met |
| offset sigma, 30 mismatch samples | at most 2.5 mV | 1.2077 mV | tt, sigma of 30 samples | schematic + extracted array | met |
| total power | at most 250 uW | 245.32 uW | tt | schematic + extracted array | met |
| phase margin, first integrator | at least 60 deg | 66.346 deg | fast_hot | schematic + extracted array | met |
| phase margin, common-mode loops (vgcm, ota1, gm2) | at least 45 deg | 61.532 deg | fast_hot | schematic + extracted array | met |
| phase margin, bias regulation loop | at least 45 deg | 50.8 deg | fast_hot | schematic + extracted array, clean-clone run of 546cac3 | met |
| start-up time after a 10 us ramp | at most 50 us | 33.682 us | slow_cold | schematic + extracted array | met |
| bitstream mean at +50 mV after 100 cycles at +200 mV (project row) | at least 0.47, at most 0.53 | 0.49215 | tt | schematic + extracted array | met |
| gm2 Gm at +-0.35 V a side over Gm at zero (project row) | at least 0.97 | 0.9737 | slow_cold | schematic | met |
| ota1 gain with x1 at +-0.35 V a side, fast_hot at 1.62 V (project row) | at least 70 dB | 71.897 dB | fast_hot vdd=1.62 | schematic | met |
| DAC array main full scale over Iref (`signoff/dac_array.toml`) | 0.5690 to 0.5747 | 0.5714 | slow_cold | extracted array (signoff sim of 9fffbdc) | met, DRC and LVS clean |
| DAC compensation unit over main unit (project row) | 0.002593 to 0.002866 | 0.0028217 | fast_hot | extracted array (signoff sim of 9fffbdc) | met |
| peak x1 a side, +-50 mV, every corner and both R x C extremes (project rows) | at most 0.35 V | 0.27043 V | fast_hot temp=-40 vdd=1.62 | schematic + extracted array | met |
| peak x2 a side, +-50 mV, every corner and both R x C extremes (project rows) | at most 0.35 V | 0.15311 V | fast_hot temp=-40 vdd=1.62 | schematic + extracted array | met |
| wrong decisions, both loop benches, every corner and both R x C extremes (project rows) | 0 | 0 |  | schematic + extracted array | met |
| delay chain against its reference model, mismatches | at most 0 | 0 |  | Icarus | met |
| delay chain after the stock OpenROAD flow, setup slack | at least 0 ns | 868.15 ns |  | routed layout | met |
| delay chain after the stock OpenROAD flow, hold slack | at least 0 ns | 0.246 ns |  | routed layout | met |

Four planted faults are each caught: the start-up device left out of the
bias (row `startup`), both tail sinks of the input Gm at a tenth of their
width (row `sndr_highest_rc`), the delay chain's reset pattern typed in the
wrong order (row `logic_failures`) and a reference unit of the drawn DAC array
strapped to main tap 0 (LVS of `signoff/dac_array.toml`).

Changes after that run: the bias's cascode gates take VREF through a
1 MOhm, 5 pF low-pass, because VREF reached the regulation loop through
them; the model bench's Gm sweep runs at tolerances that the
cold corner can meet; the bias's reference outputs for the input Gm and ota1
run at 2 and 1 units instead of 5 and 2; and the cycle counter and the
decimator were added.

A clean-clone run of `bash .ci/run` on 546cac3, which holds all of these,
ran with the machine to itself apart from one last helper run. The counter
makes each transistor loop about 2.6 times slower and the power bench with
the decimator's kit cells takes about 32 minutes, so its sign-off stage took
3488 s. It ended `SIGNOFF FAIL` because the model bench at slow_cold had not
finished its transistor loops within the bench's 45-minute time-out, so the
model rows there gave no figure; the time-out is now 120 minutes. Every
other row was met or stands in `signoff/pending`, the four planted faults were caught (190 s), and the DAC array's own
configuration did not run, because `make` stopped at the first. The figures
of that run:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| total power | at most 250 uW | 241.48 uW (238.83 uW modulator, 2.65 uW decimator) | tt | schematic + extracted array + kit cells |
| total power with the logic (project row) | at most 240 uW | 241.48 uW, not met, pending | tt | the same |
| noise, worse DAC state | at most 3.5 uV | 3.028 uV at fast_hot, 3.159 uV at the highest R x C | | schematic + extracted array |
| noise at 1111 over 1010 (project row) | at most 1.15 at tt | 1.243, not met, pending | tt | schematic + extracted array |
| PSRR, 20 mismatch samples a corner | at least 60 dB | 81.82 dB | slow_cold | schematic + extracted array |
| HD3 of the input Gm | at most -80 dBc | -85.06 dBc | slow_cold | schematic + extracted array |
| offset sigma, 30 samples | at most 2.5 mV | 0.99 mV | tt | schematic + extracted array |
| bias loop phase margin | at least 45 deg | 50.8 deg | fast_hot | schematic + extracted array |
| gm2's Gm at 0.35 V a side over Gm at zero | at least 0.97 | 0.9737 | slow_cold | schematic |
| SNDR, model | at least 75 dB | 81.24 dB at fast_hot, 81.63 dB at tt; slow_cold timed out (80.01 dB printed before its loops) | | model |
| SNDR, highest R x C (project row) | at least 75 dB | 80.46 dB | slow_cold at 85 C | model |
| SNDR of the decimated words, highest R x C (project row) | at least 75 dB | 80.24 dB | slow_cold at 85 C | model with its bit-true decimator |
| bitstream SNDR less the words' SNDR (project row) | at most 1 dB | 0.22 dB | slow_cold at 85 C | model |
| model's HD3 against the Gm's current (project row) | at most 2 dB | 1.84 dB | fast_hot | model against schematic |
| logic against the reference models, each of delay chain, counter and decimator | 0 mismatches, 0 unknowns after reset, at least 1000 cycles | 0, 0, at least 2000 cycles | | Icarus, RTL and gates |
| stock OpenROAD flow, each design | slack at least 0 ns, no violation | setup 481.9 ns, hold 0.246 ns, 0 violations | slow and fast corners | routed layout |

A clean-clone run on e870ee8, which changed only documents, ran with the
machine to itself. Its model bench finished within the 120 minutes (71
minutes at slow_cold), but it ended `SIGNOFF FAIL` after 5194 s of sign-off
because the loop benches at fast_hot, -40 C and 1.62 V passed signoff's
30-minute time-out for a deck under the load of the other runs; the
positive loop deck there, run alone on one thread, took 649 s and printed
figures within those rows' limits (mean 0.49999, x1 peak 0.310 V, no wrong
decision). The design notes give its times.

The two rows not met are the project's own, each in `signoff/pending` with
its figure and attempts; the pending list also holds three finds of the
reviews and the time of CI. The stretch row is printed and gates nothing.

`make spectrum` ran on the tree of 51b7abd, before the bias's reference
outputs were cut and before the counter; its figures are in the design notes
and `doc/spectrum.csv`.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys, Magic (and KLayout for the layout picture), and
`signoff`, the project's sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

| command | what it does |
|---|---|
| `make` | builds the netlists of the delay chain, counter and decimator and the DAC array's GDS and runs the loop bench at tt, printing the bitstream mean |
| `make test` | CI's checks: build, the project's tests, `signoff run` on both configurations, and the pending list |
| `make fit` | prints the FIR fit, the component values and the behavioural loop at five cases of the kit's R and C |
| `make layout` | draws the DAC array with Magic into `build/dac_array.gds` |
| `make layout-png` | makes `doc/dac_array_layout.png` from the built GDS with KLayout |
| `make crossings` | runs the block benches and the loop once at the crossings of the corners, outside CI (about 50 minutes on 8 cores) |
| `make model-sweep` | runs the model's block runs at the highest R x C and at tt and records SNDR, SQNR and HD3 against input amplitude from -20 dBFS to +2 dBFS in `doc/model_sweep.csv` and `doc/model_sweep_tt.csv` |
| `make spectrum` | runs four transistor loops with a tone (8192 or 4096 cycles, about 90 minutes side by side) and the model on the same input, into `doc/spectrum.csv` and `doc/spectrum_transistors.png` |
| `make decimator-plot` | runs the logic bench and draws `doc/decimator_response.png` from the RTL's own impulse response |
| `make datasheet-plots` | makes the datasheet's curves in `doc/` from the sweep, the same block runs and the built GDS |

`make test` installs numpy, scipy, pytest and matplotlib with pip first.
Magic and KLayout are needed for the layout, Icarus Verilog for the logic
bench, and OpenROAD with the kit's stock flow (`$FLOW_HOME`) for the logic
blocks' flow. CI runs `bash .ci/run`, which checks for the tools and then runs
`make test`, printing each stage's time.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top cell `sabrereadout`, the fit script and its inputs |
| `rtl/` | the delay chain, cycle counter and decimator in SystemVerilog, their Yosys scripts, the SPICE netlist generator, and their testbenches with reference models in `rtl/tb/` |
| `model/` | the behavioural model of the loop, its block-run decks, the model bench, the amplitude sweep and the datasheet's plots |
| `flow/` | the script and configurations that take the delay chain, counter and decimator through the stock OpenROAD flow |
| `benches/` | ngspice testbenches, one for each row of the sign-off configuration |
| `layout/` | the Magic script of the DAC array and the script of its picture |
| `signoff/` | the sign-off configurations (the modulator, and the DAC array alone), the locked limits and the pending list |
| `spectrum/` | the configuration of the long tone runs and the script that compares their spectra with the model's |
| `crossings/` | configurations of the two crossings that no locked corner reaches (ss with low R and C, ff with high R and C) |
| `tests/` | tests of the project's own scripts, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the model's sweep and the datasheet's pictures |
