PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
PYTHON ?= python3

LEAVES := sample_switch cap_array bp_driver top_reset trim_switch preamp latch bias
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

# xschem needs a writable ~/.xschem, and parallel runs need the in-memory undo
XSCHEM := HOME=$(abspath $(BUILD))/home xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists cosim test signoff clean
.DELETE_ON_ERROR:

all: netlists cosim

netlists: $(NETLISTS)

$(BUILD)/home/.xschem:
	mkdir -p $@

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/nfet.sym xschem/pfet.sym | $(BUILD)/home/.xschem
	mkdir -p $(@D)
	rm -f $@
	$(XSCHEM) -o $(abspath $(@D)) $< > $(BUILD)/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

clean:
	rm -rf $(BUILD)
