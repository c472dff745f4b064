SIGNOFF_CONFIG := signoff/sabrereadout.toml
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all build deps fit loop test pytest signoff pending clean model-sweep datasheet-plots decimator-plot

all: loop

build: build/delay_chain.sp build/cycle_counter.sp build/decimator.sp layout

fit: deps
	$(PYTHON) design/fir_fit.py

loop: build
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# each stage's wall time is printed, so that a CI log records it
STAGE = @start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(call STAGE,deps)
	$(call STAGE,build)
	$(call STAGE,pytest)
	$(call STAGE,signoff)
	$(call STAGE,pending)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(SIGNOFF_CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	signoff run signoff/dac_array.toml | tee build/signoff_dac_array.log
	@tail -n 1 build/signoff_dac_array.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# the decimator's response from the rtl's own impulse response in the logic bench
decimator-plot: deps
	SIGNOFF_DIR=$(abspath build/logic) $(PYTHON) benches/logic.py
	$(PYTHON) rtl/tb/decimator_response.py build/logic/decimator_rtl_impulse.txt doc/decimator_response.png

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

DELAY_CHAIN_PORTS := clk rst_n d q0 q1 q2 q3 qb0 qb1 qb2 qb3 bs VDD VSS

build/delay_chain.sp: rtl/delay_chain.sv rtl/delay_chain.tcl rtl/spice_netlist.py
	mkdir -p build
	yosys -q -l build/delay_chain.yosys.log -c rtl/delay_chain.tcl
	$(PYTHON) rtl/spice_netlist.py build/delay_chain.json --ports "$(DELAY_CHAIN_PORTS)" --no-cells -o $@

CYCLE_COUNTER_PORTS := clk rst_n count0 count1 count2 count3 count4 count5 strobe VDD VSS

build/cycle_counter.sp: rtl/cycle_counter.sv rtl/cycle_counter.tcl rtl/spice_netlist.py
	mkdir -p build
	yosys -q -l build/cycle_counter.yosys.log -c rtl/cycle_counter.tcl
	$(PYTHON) rtl/spice_netlist.py build/cycle_counter.json --top cycle_counter --ports "$(CYCLE_COUNTER_PORTS)" --no-cells -o $@

DECIMATOR_PORTS := clk rst_n bs strobe $(foreach bit,$(shell seq 0 19),dout$(bit)) dvalid VDD VSS

build/decimator.sp: rtl/decimator.sv rtl/decimator.tcl rtl/spice_netlist.py
	mkdir -p build
	yosys -q -l build/decimator.yosys.log -c rtl/decimator.tcl
	$(PYTHON) rtl/spice_netlist.py build/decimator.json --top decimator --ports "$(DECIMATOR_PORTS)" --no-cells -o $@

clean:
	rm -rf build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# magic falls back to its prompt on a script error, so stdin is closed and the
# missing GDS fails the target
layout:
	mkdir -p build
	rm -f build/dac_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl < /dev/null > build/dac_array.magic.log 2>&1
	test -s build/dac_array.gds

layout-png: layout
	klayout -zz -r layout/png.py

# once-off crossings of the corners, outside CI; each case's log lands in build/crossings, and a
# missed row is printed with the rest rather than stopping the sweep
CROSSING_BENCHES := noise hd3 psrr ota_loop cm_loops bias_loop startup gm2_range ota1_swing loop
CROSSINGS := build/crossings

.PHONY: crossings
crossings: build
	mkdir -p $(CROSSINGS)
	-signoff sim $(SIGNOFF_CONFIG) $(CROSSING_BENCHES) --corner slow_cold --at temp=-40 --out $(CROSSINGS)/slow_cold > $(CROSSINGS)/slow_cold.log
	-signoff sim $(SIGNOFF_CONFIG) $(CROSSING_BENCHES) --corner fast_hot --at vdd=1.62 --out $(CROSSINGS)/fast_hot_low_supply > $(CROSSINGS)/fast_hot_low_supply.log
	-signoff sim $(SIGNOFF_CONFIG) $(CROSSING_BENCHES) --corner fast_hot --at temp=-40 --at vdd=1.62 --out $(CROSSINGS)/lowest_rc > $(CROSSINGS)/lowest_rc.log
	-signoff sim crossings/ss_low_rc.toml $(CROSSING_BENCHES) --corner ss_low_rc --at temp=-40 --out $(CROSSINGS)/ss_low_rc > $(CROSSINGS)/ss_low_rc.log
	-signoff sim crossings/ff_high_rc.toml $(CROSSING_BENCHES) --corner ff_high_rc --at temp=85 --out $(CROSSINGS)/ff_high_rc > $(CROSSINGS)/ff_high_rc.log
	-signoff sim $(SIGNOFF_CONFIG) $(CROSSING_BENCHES) --corner slow_cold --at temp=85 --out $(CROSSINGS)/highest_rc > $(CROSSINGS)/highest_rc.log
	-signoff sim $(SIGNOFF_CONFIG) offset --corner slow_cold --at temp=-40 --samples 30 --out $(CROSSINGS)/offset_slow_cold > $(CROSSINGS)/offset_slow_cold.log
	-signoff sim $(SIGNOFF_CONFIG) offset --corner fast_hot --at temp=85 --samples 30 --out $(CROSSINGS)/offset_fast_hot > $(CROSSINGS)/offset_fast_hot.log
	grep -h -E '^row ' $(CROSSINGS)/*.log

# the model at the worst case, the highest R x C (slow_cold at 85 C), and at tt, each from its own
# block runs; the sweeps record every amplitude in doc/, those that overload too, and reach past
# full scale to find the largest input that the loop still takes
WORST := build/worst
WORST_RUN := $(WORST)/spec/model_extreme/slow_cold_temp_85.0
TYPICAL := build/typical
TYPICAL_RUN := $(TYPICAL)/spec/model_extreme/tt_temp_27.0
SWEEP_LEVELS := --low -20 --high 2 --step 1

$(WORST_RUN)/parameters_mismatch.json: build
	rm -rf $(WORST)
	signoff sim $(SIGNOFF_CONFIG) model_extreme --corner slow_cold --at temp=85 --out $(WORST) > $(WORST).log
	test -s $@

# the row's own temperature would follow --corner, so tt is pinned to its 27 C
$(TYPICAL_RUN)/parameters_mismatch.json: build
	rm -rf $(TYPICAL)
	signoff sim $(SIGNOFF_CONFIG) model_extreme --corner tt --at temp=27 --out $(TYPICAL) > $(TYPICAL).log
	test -s $@

model-sweep: deps $(WORST_RUN)/parameters_mismatch.json $(TYPICAL_RUN)/parameters_mismatch.json
	cd model && $(PYTHON) sweep.py --parameters $(abspath $(WORST_RUN))/parameters_mismatch.json $(SWEEP_LEVELS) \
		--out ../doc/model_sweep.csv
	cd model && $(PYTHON) sweep.py --parameters $(abspath $(TYPICAL_RUN))/parameters_mismatch.json $(SWEEP_LEVELS) \
		--out ../doc/model_sweep_tt.csv

# the datasheet's curves from those runs and the drawn array
datasheet-plots: model-sweep layout-png
	cd model && $(PYTHON) plots.py $(abspath $(WORST_RUN)) ../doc/model_sweep.csv ../doc ../doc/model_sweep_tt.csv

# long transistor loops with a tone, outside ci, four side by side on one thread each (about
# 90 minutes); the model runs on the same inputs from the block runs of the sweeps above
SPECTRUM := build/spectrum
SPECTRUM_CASES := tt_6dbfs/spec/spectrum_6dbfs/tt highest_rc_6dbfs/spec/spectrum_6dbfs/slow_cold_temp_85.0 \
	highest_rc_8dbfs/spec/spectrum_8dbfs/slow_cold_temp_85.0 tt_3dbfs/spec/spectrum_3dbfs/tt
SPECTRUM_RAWS := $(foreach case,$(SPECTRUM_CASES),$(SPECTRUM)/$(case)/spectrum.raw)

.PHONY: spectrum spectrum-runs
spectrum: deps $(WORST_RUN)/parameters_mismatch.json $(TYPICAL_RUN)/parameters_mismatch.json
	$(MAKE) -j4 spectrum-runs
	$(PYTHON) spectrum/spectrum.py --runs $(SPECTRUM) --parameters tt $(TYPICAL_RUN)/parameters_mismatch.json \
		--parameters highest_rc $(WORST_RUN)/parameters_mismatch.json --csv doc/spectrum.csv \
		--plot doc/spectrum_transistors.png

spectrum-runs: $(SPECTRUM_RAWS)

$(SPECTRUM)/%/spec/spectrum_6dbfs/tt/spectrum.raw $(SPECTRUM)/%/spec/spectrum_3dbfs/tt/spectrum.raw: | build
	mkdir -p $(SPECTRUM)
	signoff sim spectrum/spectrum.toml $(word 5,$(subst /, ,$@)) --corner tt --out $(SPECTRUM)/$* > $(SPECTRUM)/$*.log
	test -s $@

$(SPECTRUM)/%/spec/spectrum_6dbfs/slow_cold_temp_85.0/spectrum.raw $(SPECTRUM)/%/spec/spectrum_8dbfs/slow_cold_temp_85.0/spectrum.raw: | build
	mkdir -p $(SPECTRUM)
	signoff sim spectrum/spectrum.toml $(word 5,$(subst /, ,$@)) --corner slow_cold --at temp=85 --out $(SPECTRUM)/$* > $(SPECTRUM)/$*.log
	test -s $@
