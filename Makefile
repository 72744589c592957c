# whelkmux build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := prot tgate ota bias precharge

# xschem refuses to start without a settings folder, and clashes when many start at once
XSCHEM = mkdir -p "$$HOME/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists cosim test clean
.SECONDEXPANSION:

all: netlists cosim

netlists: $(LEAVES:%=build/%.spice) $(LEAVES:%=build/lvs/%.spice)

# simulation view, with the estimated wire loads
build/%.spice: blocks/$$*/$$*.sch | build
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# LVS view, without the wire loads
build/lvs/%.spice: blocks/$$*/$$*.sch | build/lvs
	$(XSCHEM) --tcl 'set lvs_ignore 1; set lvs_netlist 1' -o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

build build/lvs:
	mkdir -p $@

# sequencer
cosim:
# end of sequencer

test: all
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build

# sizing
.PHONY: sizing
sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
# end of sizing
