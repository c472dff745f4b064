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

![DAC array layout](doc/dac_array_layout.png)

The layout picture is made from the built GDS by `make layout-png` (`layout/png.py`).

## Results

The figures below come from one `bash .ci/run` in a clean clone (`make test`,
`signoff run` on both configurations). Every bench that holds the DAC array
runs its extracted netlist (Magic, capacitance only), and every other block
is simulated at transistor level from its schematic with estimated wire
loads, so the source column says "schematic + extracted array". Each figure is
the worst over the corners, the project's rows at the extremes of R x C and
the mismatch samples that the row names. The crossing runs of the design
notes (crossing runs) add the cases that no row reaches.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| bitstream mean at +50 mV | 0.47 to 0.53 | 0.492 | slow_cold | schematic + extracted array | met |
| bitstream mean at +50 mV, lowest and highest R x C | 0.47 to 0.53 | 0.500 | both | schematic + extracted array | met |
| bitstream mean at -50 mV | -0.53 to -0.47 | -0.500 | tt | schematic + extracted array | met |
| input-referred noise, 10 Hz to 1 kHz (.noise estimate) | at most 3.5 uV | 2.64 uV | fast_hot | schematic + extracted array | met |
| HD3 of the input Gm at -6 dBFS, 1 kHz | at most -80 dBc | -85.0 dBc | slow_cold | schematic + extracted array | met |
| PSRR at 1 kHz, 20 mismatch samples a corner | at least 60 dB | 67.2 dB | slow_cold, sample 7 | schematic + extracted array | met |
| offset sigma, 30 mismatch samples | at most 2.5 mV | 1.32 mV | tt | schematic + extracted array | met |
| total power | at most 250 uW | 244.8 uW | tt | schematic + extracted array | met |
| phase margin, first integrator | at least 60 deg | 66.9 deg | fast_hot | schematic + extracted array | met |
| phase margin, common-mode loops (vgcm, ota1, gm2) | at least 45 deg | 68.6 deg | fast_hot | schematic + extracted array | met |
| phase margin, bias regulation loop | at least 45 deg | 68.0 deg | fast_hot | schematic + extracted array | met |
| start-up time after a 10 us ramp | at most 50 us | 4.7 us | slow_cold | schematic + extracted array | met |
| peak x1 a side, +-50 mV (project rows) | at most 0.35 V | 0.299 V | lowest R x C, -50 mV | schematic + extracted array | met |
| peak x2 a side, +-50 mV (project rows) | at most 0.35 V | 0.174 V | lowest R x C, +50 mV | schematic + extracted array | met |
| gm2 Gm at +-0.35 V a side over Gm at zero (project rows) | at least 0.97 | 0.973 | slow_cold | schematic | met |
| ota1 gain with x1 at +-0.35 V a side (project rows) | at least 70 dB | 71.6 dB | fast_hot | schematic | met at the corners; 69.4 dB at fast_hot with 1.62 V, open |
| DAC array main full scale over Iref (`signoff/dac_array.toml`) | 0.5690 to 0.5747 | 0.5744 | fast_hot | extracted array | met, DRC and LVS clean |
| SNDR, -6 dBFS, 1 ns rms jitter | at least 75 dB | | | model | not built |
| model against transistors | at most 0.02 | | | model | not built |

The fit script's behavioural loop (`make fit`), with R and C scaled apart,
gives an SQNR of 84.8 dB at the highest R x C and peak swings of 0.34 V (x1)
and 0.19 V (x2) a side at the lowest R x C for a -6 dBFS tone.

The full list of rows that are not met yet, and of parts not built yet, is
`signoff/pending`.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys, Magic (and KLayout for the layout picture), and
`signoff`, the project's sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

| command | what it does |
|---|---|
| `make` | builds the delay chain netlist and the DAC array's GDS and runs the loop bench at tt, printing the bitstream mean |
| `make test` | CI's checks: build, the project's tests, `signoff run` on both configurations, and the pending list |
| `make fit` | prints the FIR fit, the component values and the behavioural loop at five cases of the kit's R and C |
| `make layout` | draws the DAC array with Magic into `build/dac_array.gds` |
| `make layout-png` | makes `doc/dac_array_layout.png` from the built GDS with KLayout |
| `make crossings` | runs the block benches and the loop once at the crossings of the corners, outside CI (about 50 minutes on 8 cores) |

`make test` installs numpy, scipy and pytest with pip first. Magic and
KLayout are needed for the layout. CI runs
`bash .ci/run`, which checks for the tools and then runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top cell `sabrereadout`, the fit script and its inputs |
| `rtl/` | the delay chain in SystemVerilog, its Yosys script and the SPICE netlist generator |
| `benches/` | ngspice testbenches, one for each row of the sign-off configuration |
| `layout/` | the Magic script of the DAC array and the script of its picture |
| `signoff/` | the sign-off configurations (the modulator, and the DAC array alone), the locked limits and the pending list |
| `crossings/` | configurations of the two crossings that no locked corner reaches (ss with low R and C, ff with high R and C) |
| `tests/` | tests of the project's own scripts, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes, the layout picture |
