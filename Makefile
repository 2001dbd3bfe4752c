# ----------------------------------------------------------------------------
# Makefile : builds netlists, sequencer and tests of aticyc
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := ota cmfb caparray pairsw otareset digitlatch comparator refladder phasegen bias swlatch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := ota cmfb caparray
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
FOLDED   := build/extracted/ota_folded.spice
PYTHON   ?= python3
CONFIG   := signoff/aticyc.toml

.PHONY: all netlists layouts plots rtl logic test test-measure test-rtl conversion signoff crossings accuracy converge datasheet clean

all: netlists layouts rtl

netlists: $(NETLISTS)

layouts: $(LAYOUTS) $(FOLDED)

rtl: build/rtl/aticyc_seq.vvp

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# run inside build/layout, so that Magic's side files stay out of the tree
build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	@mkdir -p build/layout
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null
	@test -s $@

# one device for each drawn multi-finger device, to keep the conversion decks short
build/extracted/%_folded.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

build/rtl/aticyc_seq.vvp: rtl/aticyc_seq_cosim.sv rtl/aticyc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/seq_tb.vvp: tests/rtl/seq_tb.sv rtl/aticyc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all test-measure test-rtl

test-measure:
	$(PYTHON) -m pytest -q tests

logic:
	sh tests/logic/run_logic.sh

plots: layouts
	$(PYTHON) doc/plots/layout_plots.py

test-rtl: build/rtl/seq_tb.vvp
	vvp -n $< | tee build/rtl/seq_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/rtl/seq_tb.log

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

conversion: all
	signoff sim $(CONFIG) conv_fast --corner tt --samples 0 --out build/sim/conversion
	cat build/sim/conversion/spec/conv_fast/tt/post.log

signoff: all
	signoff run $(CONFIG)

# codes and settling with a 1 ns largest step and gear integration, outside CI
accuracy: all
	signoff sim accuracy/accuracy.toml conv_fast settle --corner tt --at tmax=1n --out build/sim/accuracy -j 2

# conv_edges runs in two parts at each corner
EDGE_RUNS := tt_part_0,tt_part_1,ss_cold_part_0,ss_cold_part_1,ff_hot_part_0,ff_hot_part_1

# conv_edges with gear, reltol 1e-4 and a 1 ns largest step, and the CI deck
# compared with it, outside CI; a missed code row must not stop the comparison
converge: all
	-signoff sim converge/converge.toml conv_edges --corner tt,ss_cold,ff_hot --out build/sim/converge -j 6
	-signoff sim $(CONFIG) conv_edges --corner tt,ss_cold,ff_hot --samples 0 --out build/sim/edges -j 6
	$(PYTHON) benches/residues.py build/sim/converge build/sim/edges --corners $(EDGE_RUNS)

# crossings of the supply, temperature and passive ranges, outside CI
crossings: all
	signoff run crossings/crossings.toml -j 2 -v

# datasheet tables and plots from the last whole sign-off runs in build/signoff
datasheet:
	$(PYTHON) doc/datasheet_tables.py --runs build/signoff --signoff signoff --out doc/datasheet_figures.rst --converter aticyc aticyc ota cmfb caparray
	$(PYTHON) doc/plots/datasheet_plots.py build/signoff/aticyc

clean:
	rm -rf build
