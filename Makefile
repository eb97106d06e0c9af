# FAGUS build and checks

CONFIG := signoff/fagus.toml
XSCHEM_CELLS := fagus_div_cml23 fagus_c2s fagus_div_srpt23
NETLISTS := $(XSCHEM_CELLS:%=build/netlist/%.spice)
JOBS ?= $(shell nproc)
PYTHON ?= python3
LOOP_TT := build/signoff/fagus.sim.loop/spec/loop/tt
LOOP_FULL_TT := build/signoff/fagus.sim.loop_full/spec/loop_full/tt

.PHONY: all netlists loop loop-full model logic noise-plot cml-wire crossings plot test pytest signoff clean

all: loop plot

# divider leaves from their schematics
netlists: $(NETLISTS)

# top_is_subckt makes the sheet's own .subckt line; without it xschem comments it out
build/netlist/%.spice: ip/xschem/%.sch ip/xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# typical-corner closed loop and its plot
loop: netlists
	signoff sim $(CONFIG) loop --corner tt

plot:
	$(PYTHON) bench/plot_lock.py $(LOOP_TT) doc/lock_tt.png

# whole transistor loop at typical, 80 reference cycles (about 40 minutes); no row reads it
loop-full: netlists
	signoff sim $(CONFIG) loop_full --corner tt
	$(PYTHON) bench/plot_lock.py $(LOOP_FULL_TT) doc/lock_full_tt.png full

# the blocks measured at typical and the model on them; the logic bench
model: netlists
	signoff sim $(CONFIG) model --corner tt

logic:
	signoff sim $(CONFIG) logic

# phase noise by source at typical, an estimate (doc/phase_noise_tt.png)
noise-plot: netlists
	signoff sim $(CONFIG) noise_plot --corner tt

# the CML cell's margins at cmlwire = 1 and 2 at every corner (doc/cml_wire.md)
cml-wire: netlists
	signoff sim $(CONFIG) divider -j $(JOBS) --out build/cml_wire/divider
	signoff sim $(CONFIG) cml_wire --at cmlwire=1,2 -j $(JOBS) --out build/cml_wire/cml_wire
	$(PYTHON) bench/cml_wire_report.py build/cml_wire doc/cml_wire.md

# each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md)
crossings: netlists
	$(PYTHON) bench/crossings.py -j $(JOBS)

# continuous integration
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: netlists
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
