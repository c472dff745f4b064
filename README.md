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
driving the virtual ground of a two-stage Miller OTA with MIM integrating
capacitors. The second integrator is a Gm-C stage, and both integrator outputs
meet at a resistive summing node ahead of a StrongARM comparator. The delay
chain is SystemVerilog mapped to sky130_fd_sc_hd cells. Its four flops drive
the main taps into the virtual ground and a compensation DAC into the summing
node. The taps come from a least-squares fit, so the loop gain in z equals that
of the NRZ design (`design/fir_fit.py`).

## Results

All figures below come from the schematic (every block simulated at transistor
level from its SPICE netlist, with estimated wire loads and no extracted
layout), from one `signoff run signoff/sabrereadout.toml` in a clean clone
(`make test`). Each is the worst over the corners and mismatch samples that the
row names. The model rows are not built yet.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| bitstream mean at +50 mV | 0.47 to 0.53 | 0.508 (0.500 at tt and fast_hot) | slow_cold | schematic | met |
| bitstream mean at -50 mV | -0.53 to -0.47 | -0.500 | tt | schematic | met |
| input-referred noise, 10 Hz to 1 kHz (.noise estimate) | at most 3.5 uV | 2.64 uV | fast_hot | schematic | met |
| HD3 of the input Gm at -6 dBFS, 1 kHz | at most -80 dBc | -82.7 dBc | fast_hot | schematic | met |
| PSRR at 1 kHz, 20 mismatch samples a corner | at least 60 dB | 66.6 dB | slow_cold, sample 7 | schematic | met |
| offset sigma, 30 mismatch samples | at most 2.5 mV | 1.62 mV | tt | schematic | met |
| total power | at most 250 uW | 244.8 uW | tt | schematic | met |
| phase margin, first integrator | at least 60 deg | 69.1 deg | fast_hot | schematic | met |
| phase margin, common-mode loops (vgcm, ota1, gm2) | at least 45 deg | 69.5 deg | fast_hot | schematic | met |
| phase margin, bias regulation loop | at least 45 deg | 67.5 deg | fast_hot | schematic | met |
| start-up time after a 10 us ramp | at most 50 us | 8.4 us | slow_cold | schematic | met |
| SNDR, -6 dBFS, 1 ns rms jitter | at least 75 dB | | | model | not built |
| model against transistors | at most 0.02 | | | model | not built |

The loop benches of the same run also print the peak x1 swing. It is 0.28 V a side at tt and
0.66 V a side at fast_hot, where the fit script's behavioural loop predicts
the large swing of fast R x C.

The full list of rows that are not met yet, and of parts not built yet, is
`signoff/pending`.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

| command | what it does |
|---|---|
| `make` | builds the delay chain netlist and runs the loop bench at tt, printing the bitstream mean |
| `make test` | CI's checks: build, the project's tests, `signoff run` on every configuration, and the pending list |
| `make fit` | prints the FIR fit and the component values |

`make test` installs numpy, scipy and pytest with pip first. CI runs
`bash .ci/run`, which checks for the tools and then runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top cell `sabrereadout`, the fit script and its inputs |
| `rtl/` | the delay chain in SystemVerilog, its Yosys script and the SPICE netlist generator |
| `benches/` | ngspice testbenches, one for each row of the sign-off configuration |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own scripts, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes |
