SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := core tail_dac bias coarse_bank fine_array peak_det comparator buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(wildcard layout/*.tcl)
MERGED := $(LAYOUTS:layout/%.tcl=build/merged/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists layouts pictures rtl stress sim test unit signoff clean
.DELETE_ON_ERROR:

all: netlists layouts rtl stress

netlists: $(NETLISTS)

# STRESS PROBES OF THE WHOLE-DCO BENCHES
stress: build/bench/stress.spice

# A drawn block's probes name the nets and devices of its merged extracted netlist,
# which is the one that signoff/dco.toml simulates.
build/bench/stress.spice: bench/stress_probes.py bench/dut.spice spice/dco.spice spice/coil.spice $(NETLISTS) $(MERGED)
	$(PYTHON) bench/stress_probes.py $@ bench/dut.spice spice/dco.spice spice/coil.spice $(NETLISTS) $(MERGED)

# XSCHEM NETLISTS
# xschem writes bus ports comma-separated and bus nets with brackets, so both are
# flattened to plain names (C[5] becomes C5) before signoff or ngspice read them.
build/xschem/%.spice: xschem/%.sch xschem/flatten_buses.awk $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem/raw $<
	@tail -n 1 build/xschem/raw/$*.spice | grep -qx '.end' || { echo "xschem left $@ unfinished"; exit 1; }
	awk -f xschem/flatten_buses.awk build/xschem/raw/$*.spice > $@

# LAYOUTS
# Each drawn block is one Magic script, run in build/layout, which writes BLOCK.gds
# there. extblock.py then adds the rppd markers that Magic leaves out.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layouts: $(LAYOUTS:layout/%.tcl=build/layout/%.gds) $(MERGED)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 || { tail -n 20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's netlist has one device a gate finger. merge.py joins the fingers of
# each device again, which the block's configuration names as its extracted netlist.
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/merged/%.spice: build/extracted/%.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@

# Pictures of the layouts for the datasheet, committed
pictures: $(LAYOUTS:layout/%.tcl=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# MAIN JOB AND TESTS
sim: all
	signoff sim signoff/dco.toml search --corner tt --at coarse=32 --samples 0

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dco.toml

test: unit
	signoff run signoff/dco.toml; status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# SEARCH LOGIC
rtl: build/rtl/dco_search.vvp

build/rtl/dco_search.vvp: rtl/dco_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
