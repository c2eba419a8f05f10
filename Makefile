SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := core tail_dac bias coarse_bank fine_array peak_det comparator buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(wildcard layout/*.tcl)
MERGED := $(LAYOUTS:layout/%.tcl=build/merged/%.spice)
# the fine array's merged netlist with its wiring capacitors lumped (layout/lump.py)
REDUCED := build/reduced/fine_array.spice
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists layouts pictures rtl logic flow stress sim test unit signoff crossings worst reenable powerup landing band-changes search-plot model-records clean
.DELETE_ON_ERROR:
.PRECIOUS: build/extracted/%.spice

all: netlists layouts rtl stress

netlists: $(NETLISTS)

# STRESS PROBES OF THE WHOLE-DCO BENCHES
stress: build/bench/stress.spice

# A drawn block's probes name the nets and devices of the netlist that
# signoff/dco.toml simulates: merged, and for the fine array also lumped.
DCO_DRAWN := build/merged/core.spice build/merged/tail_dac.spice $(REDUCED)

build/bench/stress.spice: bench/stress_probes.py bench/harness.spice spice/dco.spice spice/coil.spice $(NETLISTS) $(DCO_DRAWN)
	$(PYTHON) bench/stress_probes.py $@ bench/harness.spice spice/dco.spice spice/coil.spice $(NETLISTS) $(DCO_DRAWN)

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

layouts: $(LAYOUTS:layout/%.tcl=build/layout/%.gds) $(MERGED) $(REDUCED)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 || { tail -n 20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's netlist has one device a gate finger. merge.py joins the fingers of
# each device again, which the block's configuration names as its extracted netlist.
# Where that configuration names it through [vars] extracted, the var is emptied
# here, since the merged file does not exist before the extraction.
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* -j 1 $$(grep -q '^extracted = ' signoff/$*.toml && echo -D extracted=)
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/merged/%.spice: build/extracted/%.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@

# The fine array with its 5,700 wiring capacitors lumped into some 840:
# signoff/dco.toml names it as its extracted netlist, and bench/cells.spice
# includes it in the configurations that do not list the array.
build/reduced/%.spice: build/merged/%.spice layout/lump.py
	$(PYTHON) layout/lump.py $< $@

# Pictures of the layouts for the datasheet, committed
pictures: $(LAYOUTS:layout/%.tcl=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# MAIN JOB AND TESTS
# One search at the nominal VTH of bench/harness.spice, not at the VTH of every row
VTH := $(shell sed -n 's/^\.param vth=\([0-9.]*\).*/\1/p' bench/harness.spice)

sim: all
	@test -n "$(VTH)" || { echo "no .param vth in bench/harness.spice"; exit 1; }
	signoff sim signoff/dco.toml search --corner tt --at coarse=32 --at vth=$(VTH) --samples 0

unit: all
	$(PYTHON) -m pytest -q tests

# Every configuration at the same time: the drawn blocks on one core each, the
# whole DCO on all of them, since it holds nearly all the runs. Each prints its
# own verdict, in this order once all have ended; the run fails if any fails.
CONFIGS := $(LAYOUTS:layout/%.tcl=signoff/%.toml) signoff/dco.toml
CORES ?= $(shell nproc)

signoff: all
	@mkdir -p build/logs
	status=0; \
	for config in $(CONFIGS); do \
	    cores=1; [ $$config = signoff/dco.toml ] && cores=$(CORES); \
	    signoff run -j $$cores $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: unit
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# DESIGN RUNS OUTSIDE CI
# Results, failures included, are written to doc/ and committed.
crossings: all
	$(PYTHON) bench/record.py doc/crossings.rst crossings

worst: all
	$(PYTHON) bench/record.py doc/crossings_worst.rst worst $(CORNER)

reenable: all
	$(PYTHON) bench/record.py doc/reenable.rst reenable

# VDD from 0 V with EN low, then the search: the stated ramp and wait at both
# ends of the band, one faster ramp and one earlier EN
powerup: all
	$(PYTHON) bench/record.py doc/powerup.rst powerup

# The search's landing at every coarse code, trip at nominal and 3 sigma either side
landing: all
	$(PYTHON) bench/landing_record.py doc/landing_record.rst

# Direct band changes at ff_hot: a forced-code screen from the last code of each
# eighth and from the coarse codes whose landing codes swing highest, then the
# worst three with the search
band-changes: all
	$(PYTHON) bench/band_record.py doc/band_change_record.rst 0 48

# The typical search from EN for the datasheet (doc/search_transient.png)
search-plot: all
	$(PYTHON) bench/plot_search.py

clean:
	rm -rf build

# SEARCH LOGIC
rtl: build/rtl/dco_search.vvp

build/rtl/dco_search.vvp: rtl/dco_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

logic:
	$(PYTHON) bench/logic_check.py

# The kit's stock OpenROAD flow, routed and timed at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py

# MODEL RECORDS
# The model bench at tt, ss_cold and ff_hot, then frequency against every coarse
# code and phase noise against offset; results in doc/model_records.rst and two
# PNG plots. Needs matplotlib.
model-records: all
	$(PYTHON) -m model.records doc/model_records.rst
