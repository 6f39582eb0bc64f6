# lizboostsizer

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGIC := magic -dnull -noconsole -rcfile layout/magicrc
CONFIG := signoff/boost_ota.toml
LAYOUTS := pair_unit dummy_unit guard_segment_n guard_segment_p input_pair

DEVICES := pfet_01v8_lvt nfet_01v8_lvt nfet_03v3_nvt
CORNERS := tt ss ff sf fs
TABLES := build/tables/sky130
STACK_DEVICES := nfet_01v8_lvt pfet_01v8_lvt
STACK_STAMPS := $(foreach device,$(STACK_DEVICES),$(foreach corner,$(CORNERS),$(TABLES)/$(device)/stacks/$(corner)/done))
TABLE_STAMPS := $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),$(TABLES)/$(device)/$(corner)/done)) \
	$(foreach device,$(DEVICES),$(TABLES)/$(device)/avt.txt) $(STACK_STAMPS)
TABLE_SOURCES := design/devices.tcl characterise/common.tcl
JOBS ?= $(shell nproc)

.PHONY: all layout netlist check tables plots size booster op startup unit test signoff clean

all: tables size layout netlist plots signoff

# Paint the leaf cells and tile the pair into build/gds
layout:
	@mkdir -p build
	@SECONDS=0; $(MAGIC) layout/make.tcl < /dev/null > build/layout.log 2>&1; status=$$?; \
	grep '^layout:' build/layout.log; \
	if [ $$status -ne 0 ]; then tail -20 build/layout.log; exit $$status; fi; \
	for cell in $(LAYOUTS); do [ -s build/gds/$$cell.gds ] || { echo "layout: build/gds/$$cell.gds is missing"; exit 1; }; done; \
	echo "stage layout: $${SECONDS} s"

SIZING := build/sizing/corners.tcl
SIZER_SOURCES := $(wildcard sizer/*.tcl) signoff/boost_ota.limits.toml signoff/boost_ota.toml design/devices.tcl
NETLIST_STAMP := build/netlist.stamp

# Size the amplifier from the limits and the tables
size: tables
	@SECONDS=0; tclsh sizer/size.tcl && echo "stage size: $${SECONDS} s"

# The sizing that the benches read, made again only when the sizer, the
# limits or the tables changed
$(SIZING): $(SIZER_SOURCES) $(TABLE_STAMPS)
	@SECONDS=0; tclsh sizer/size.tcl && echo "stage size: $${SECONDS} s"

# Type the schematic netlists
netlist:
	@SECONDS=0; tclsh netlist/make.tcl && mkdir -p build && touch $(NETLIST_STAMP) && echo "stage netlist: $${SECONDS} s"

$(NETLIST_STAMP): design/boost_ota.sizes netlist/make.tcl design/devices.tcl
	@SECONDS=0; tclsh netlist/make.tcl && mkdir -p build && touch $@ && echo "stage netlist: $${SECONDS} s"

# Each booster alone on its cascodes, at tt and at its tightest window,
# against the sizer's gain and w_aux
booster: $(SIZING) $(NETLIST_STAMP)
	@SECONDS=0; tclsh benches/booster.tcl && echo "stage booster: $${SECONDS} s"

# VDS - Vdsat of every device of the block at every locked corner, and the
# supply current against the sizer's
op: $(SIZING) $(NETLIST_STAMP)
	@SECONDS=0; tclsh benches/op.tcl && echo "stage op: $${SECONDS} s"

# Supply ramp at every corner, two runs at once, against the DC solution
# and timed for every bias voltage
startup: $(SIZING) $(NETLIST_STAMP)
	@SECONDS=0; tclsh benches/startup.tcl && echo "stage startup: $${SECONDS} s"

# Guard rings and dummies of the built pair, the tap pieces, and the
# symmetry of the pair's extracted wiring capacitance
check: layout
	@SECONDS=0; \
	$(PYTHON_EXE) layout/check_layout.py pair build/gds/input_pair.gds && \
	$(PYTHON_EXE) layout/check_layout.py segment build/gds/guard_segment_n.gds guard_segment_n vdd && \
	$(PYTHON_EXE) layout/check_layout.py segment build/gds/guard_segment_p.gds guard_segment_p vss && \
	signoff extract $(CONFIG) input_pair && \
	$(PYTHON_EXE) layout/check_symmetry.py build/extracted/input_pair.spice && \
	echo "stage check: $${SECONDS} s"

# gm/ID and stack tables, one ngspice run of each kind a device and
# corner, as many at once as there are cores
tables:
	@SECONDS=0; $(MAKE) --no-print-directory -j$(JOBS) table-runs && echo "stage tables: $${SECONDS} s"

.PHONY: table-runs
table-runs: $(TABLE_STAMPS)

$(TABLES)/%/done: characterise/tables.tcl $(TABLE_SOURCES)
	@tclsh characterise/tables.tcl $(subst /, ,$*)

$(TABLES)/%/avt.txt: characterise/mismatch.tcl $(TABLE_SOURCES)
	@tclsh characterise/mismatch.tcl $*

# Stamps of the stack tables, which also match the pattern above. The stack
# run sources the DC run's deck helpers, so it depends on tables.tcl too.
$(STACK_STAMPS): $(TABLES)/%/done: characterise/stacks.tcl characterise/tables.tcl $(TABLE_SOURCES)
	@tclsh characterise/stacks.tcl $(filter-out stacks,$(subst /, ,$*))

# gm/ID plots of every device at tt, ss and ff
plots: tables
	@SECONDS=0; tclsh sizer/plots.tcl && echo "stage plots: $${SECONDS} s"

# Tcltest suite
unit: layout netlist tables
	@SECONDS=0; tclsh tests/all.tcl && echo "stage unit: $${SECONDS} s"

# The whole sign-off on what was just built
signoff: layout netlist
	@SECONDS=0; signoff run $(CONFIG); status=$$?; echo "stage signoff: $${SECONDS} s"; exit $$status

test: tables size layout netlist check booster op startup plots unit signoff

clean:
	rm -rf build
