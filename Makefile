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

.PHONY: all netlists cosim gds demo test leakage crossings datasheet clean
.DELETE_ON_ERROR:

all: netlists cosim gds

netlists: $(NETLISTS)

$(BUILD)/home/.xschem:
	mkdir -p $@

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/nfet.sym xschem/pfet.sym | $(BUILD)/home/.xschem
	mkdir -p $(@D)
	rm -f $@
	$(XSCHEM) -o $(abspath $(@D)) $< > $(BUILD)/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# the array's layout, drawn by a script in KLayout's Python module; it takes
# a second, so it is always redrawn
GDS := $(BUILD)/gds/cap_array.gds

gds:
	@test -n "$(PYTHON_EXE)" || { echo "make gds: PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 1; }
	mkdir -p $(dir $(GDS))
	$(PYTHON_EXE) layout/cap_array.py $(GDS)

# vlnggen builds in its working folder and names the library after the first
# .v file it is given, so the wrapper is linked in under that name. It exits
# with 0 even when Verilator fails, so the library is removed first and checked.
COSIM := $(BUILD)/cosim/sar_cosim.so

cosim: $(COSIM)

$(COSIM): rtl/sar_cosim.sv rtl/sar_logic.sv
	rm -rf $@ $(@D)/sar_cosim_obj_dir
	mkdir -p $(@D)
	ln -sf $(abspath rtl/sar_cosim.sv) $(@D)/sar_cosim.v
	cd $(@D) && ngspice -n -b -- vlnggen --top-module sar_cosim sar_cosim.v \
		$(abspath rtl/sar_logic.sv) > vlnggen.log 2>&1
	test -f $@

# eight DC inputs through the whole converter at typical
demo: all
	signoff sim signoff/parsa.toml convert --corner tt
	grep '^input' $(BUILD)/signoff/parsa.sim.convert/spec/convert/tt/run.log

# power-down current of each leaf on its own supply, at ff_hot
leakage: all
	signoff sim signoff/parsa.toml leakage --corner ff_hot

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	signoff sim crossings/crossings.toml sampling bias comparator dac_weights convert -j 4 --out $(BUILD)/crossings

# the datasheet's plots, outside CI: the whole converter at tt (waves), the
# drawn array, and the model bench's curves
VENV := $(BUILD)/venv
PLOTS := doc/plots
WAVES := $(BUILD)/signoff/datasheet.sim.waves/spec/waves/tt/waves.txt
CURVES := $(BUILD)/signoff/parsa.sim.model/spec/model/tt/curves.json

$(VENV)/datasheet.stamp: doc/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r $<
	touch $@

datasheet: all $(VENV)/datasheet.stamp
	signoff sim doc/datasheet.toml waves --corner tt
	$(VENV)/bin/python doc/plots.py waves $(WAVES) $(PLOTS)
	$(PYTHON_EXE) doc/array_plot.py $(GDS) $(PLOTS)/array.png
	signoff sim signoff/parsa.toml model --corner tt
	$(VENV)/bin/python doc/plots.py model $(CURVES) $(PLOTS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pytest, then every sign-off configuration whole; each prints its verdict last
test: all
	$(PYTHON) -m pytest -q tests
	@# the drawn array's configuration runs beside the converter's, whose log streams
	status=0; pids=""; \
	for config in $(filter-out signoff/parsa.toml,$(CONFIGS)); do \
		signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/parsa.toml || status=$$?; \
	for pid in $$pids; do wait $$pid || status=$$?; done; \
	for config in $(filter-out signoff/parsa.toml,$(CONFIGS)); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf $(BUILD)
