# awake-tile PLL

CELLS := refbuf pfd bias cp ugb lpf vforce vco outbuf prescaler mcounter scounter
CORNER ?= tt
PYTHON ?= python3
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist loop test unit signoff clean sim

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/sym/nfet.sym xschem/sym/pfet.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.tmp$$$$.spice $< && \
	  if grep -q '^\.subckt $* ' $(@D)/$*.tmp$$$$.spice; then mv $(@D)/$*.tmp$$$$.spice $@; \
	  else echo "xschem gave no .subckt $* for $<"; rm -f $(@D)/$*.tmp$$$$.spice; exit 1; fi

# one bench at one corner, outside signoff: make sim BENCH=vco CORNER=tt
sim: $(patsubst xschem/%.sch,$(BUILD)/netlist/%.spice,$(wildcard xschem/*.sch))
	$(PYTHON) scripts/run_local.py $(BENCH) $(CORNER)

# the whole loop on transistors at N = 16, settling from a phase error
loop: netlist
	$(PYTHON) scripts/run_local.py loop $(CORNER) --whole

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/pll.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
