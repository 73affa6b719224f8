# awake-tile PLL

CELLS := refbuf pfd bias cp ugb lpf vforce vpreset vwin vco outbuf prescaler mcounter scounter
CORNER ?= tt
PYTHON ?= python3
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist loop test unit signoff clean sim crossings blocks model model-bin logic rtl-check figures

all: netlist model-bin

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/sym/nfet.sym xschem/sym/pfet.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.tmp$$$$.spice $< && \
	  if grep -q '^\.subckt $* ' $(@D)/$*.tmp$$$$.spice; then mv $(@D)/$*.tmp$$$$.spice $@; \
	  else echo "xschem gave no .subckt $* for $<"; rm -f $(@D)/$*.tmp$$$$.spice; exit 1; fi

# one bench at one corner, outside signoff: make sim BENCH=vco CORNER=tt
sim: $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(wildcard xschem/*.sch)) model-bin
	$(PYTHON) scripts/run_local.py $(BENCH) $(CORNER)

# one bench at every crossing of the corners, outside signoff: make crossings BENCH=pump
crossings: netlist model-bin
	$(PYTHON) scripts/crossings.py $(BENCH) all

# the whole loop on transistors at N = 16, settling from a phase error
loop: netlist
	$(PYTHON) scripts/run_local.py loop $(CORNER) --whole

# block benches at one corner, writing the model's parameters to model/params/$(CORNER).json
blocks: netlist
	$(PYTHON) scripts/blocks.py --corner $(CORNER) --write-params

# the real-number model around the logic RTL; the packages come before pll_model.sv, so the files are listed.
# touch, because Verilator may leave an unchanged binary with its old time.
MODEL_SOURCES := $(wildcard rtl/*.sv) $(wildcard model/*.sv)
model-bin: $(BUILD)/model/Vpll_model

$(BUILD)/model/Vpll_model: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing --assert -O2 --timescale 1ps/1fs --top-module pll_model -Mdir $(BUILD)/model \
	  -o Vpll_model model/ring_vco.sv model/divider.sv model/pfd_pump.sv model/loop_filter.sv model/vforce.sv \
	  model/vpreset.sv model/vwin.sv model/pll_model.sv $(wildcard rtl/*.sv)
	@touch $@

model: model-bin
	$(PYTHON) scripts/model.py --corner $(CORNER)

# the logic's self-checking bench around the model and the Icarus reset test
logic: model-bin
	$(PYTHON) benches/logic.py

# synthesis with no latch and no warning that check reports
rtl-check:
	yosys -q -p 'read_slang rtl/*.sv; synth -top pll_logic; check -assert; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch t:$$sr'

unit: model-bin
	$(PYTHON) -m pytest -q tests

signoff: netlist model-bin
	signoff run signoff/pll.toml

test: unit rtl-check bringup signoff

# doc/signoff_figures.md and doc/cpu_time.md from the last sign-off run (RUN=its folder, COMMIT=its commit,
# BEFORE=an earlier figures document to set each figure against)
RUN ?= $(BUILD)/signoff/pll
figures:
	$(PYTHON) scripts/figures_table.py $(RUN)/spec/values.csv $(if $(COMMIT),--commit $(COMMIT)) $(if $(BEFORE),--before $(BEFORE))
	$(PYTHON) scripts/cpu_table.py $(RUN)/spec --commit $(or $(COMMIT),$(shell git rev-parse --short HEAD))

clean:
	rm -rf $(BUILD)

# the logic through the stock ORFS flow, timed at the slow and fast corners, outside signoff
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py --folder $(BUILD)/flow

# the C bring-up code against the model on model/params/$(CORNER).json, in build/run/bringup/$(CORNER)
.PHONY: bringup
BRINGUP_RUN := $(BUILD)/run/bringup/$(CORNER)

$(BUILD)/sw/bringup: $(wildcard sw/*.c sw/*.h)
	@mkdir -p $(@D)
	gcc -std=c11 -O2 -Wall -Wextra -Werror -o $@ $(filter %.c,$^)

bringup: model-bin $(BUILD)/sw/bringup
	@mkdir -p $(BRINGUP_RUN)
	$(PYTHON) sw/params_text.py model/params/$(CORNER).json $(BRINGUP_RUN)/params.txt $(BRINGUP_RUN)/gains.txt
	$(BUILD)/sw/bringup --model $(BUILD)/model/Vpll_model --params $(BRINGUP_RUN)/params.txt \
	  --gains $(BRINGUP_RUN)/gains.txt --folder $(BRINGUP_RUN)

.PHONY: noise

# the jitter budget at one corner outside sign-off, with its plot doc/phase_noise_$(CORNER).png
NOISE_RUN ?= $(BUILD)/run/noise/$(CORNER)
noise: netlist model-bin
	$(PYTHON) -m noise --corner $(CORNER) --folder $(NOISE_RUN)
