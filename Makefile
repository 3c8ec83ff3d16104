# ------------------------------------------------------------------
# Makefile    builds and checks the agate library
# ------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= $(error PDK_ROOT is not set)
PDK        ?= sky130A
PYTHON     ?= python3

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG     := signoff/library.toml

LOGIC      := agate_inv_1 agate_inv_4 agate_nand3_1 agate_nor3_1 agate_nand2_1 agate_nor2_1 \
              agate_aoi21_1 agate_oai21_1
PHYSICAL   := agate_tap_1 agate_fill_1 agate_fill_2 agate_fill_4
CELLS      := $(LOGIC) $(PHYSICAL)
DECODER    := agate_decoder_6to64
SHEETS     := $(wildcard cells/$(DECODER)/*.sch cells/$(DECODER)/*.sym)
GENERATOR  := $(wildcard agate/macro/layout.py agate/macro/__main__.py)

# Signed-off corners, and any others of char/corners.toml on request
SIGNED     := tt_025C_0v50 ss_n40C_0v50
CORNER     ?= $(SIGNED)
MACRO_LIBS := $(SIGNED:%=lib/$(DECODER)_%.lib)

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
GDS        := $(CELLS:%=build/gds/%.gds)
BUILT_LEF  := $(CELLS:%=build/lef/%.lef)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
LIBERTY    := $(SIGNED:%=build/lib/agate_%.lib)
VERILOG    := $(CELLS:%=build/verilog/%.v)
TECH_LEF   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK      := build/block/agate_block
KIT_CELLS  := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand3_1 \
              sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
              sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1
CHARACTER  := agate/characterizer/characterize.py agate/characterizer/common.py \
              agate/characterizer/liberty.py agate/characterizer/spice.py \
              char/corners.toml char/cells.toml $(EXTRACTED) $(BUILT_LEF) $(CONFIG)

# ==================================================================
# Views
# ==================================================================

.PHONY: all schematics layouts lef extract macro liberty verilog views compare block compare-block \
        decode decode-leaves decode-macro vmin loads macro-liberty macro-verilog macro-views \
        macro-signoff standin top top-drc block-timing signoff signoff-decoder signoff-library \
        rules test check clean
.DELETE_ON_ERROR:
.SECONDARY:

all: schematics layouts lef extract macro

schematics: $(SCHEMATICS) build/schematic/$(DECODER).spice
layouts: $(GDS)
lef: $(BUILT_LEF)
extract: $(EXTRACTED)
liberty: $(CORNER:%=build/lib/agate_%.lib)
verilog: $(VERILOG)

# xschem exits 1 with no netlist when several start together and HOME
# lacks .xschem, so the folder is made first and undo kept in memory.
# top_is_subckt makes the .subckt line live, in the symbol's pin order.
# Make puts the stem only in the first % of a prerequisite, so the cell's
# folder and file names are expanded a second time.
.SECONDEXPANSION:
build/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(abspath cells) \
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > build/schematic/$*.xschem.log 2>&1
	@test -s $@ || { cat build/schematic/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ || { echo "$@: no .subckt line or a symbol missing"; exit 1; }

# The decoder's sheets place the leaves' symbols
build/schematic/$(DECODER).spice: $(SHEETS) $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).sch cells/$(cell)/$(cell).sym)

# One Magic run writes the cell's .mag, GDS and LEF
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/agate_template.tcl
	@mkdir -p build/mag build/gds build/lef
	$(MAGIC) $< > build/mag/$*.magic.log 2>&1 < /dev/null || { cat build/mag/$*.magic.log; exit 1; }
	@grep -q "^AGATE DRC 0$$" build/mag/$*.magic.log || { grep -A20 "^AGATE DRC" build/mag/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice $(CONFIG)
	@mkdir -p $(@D)
	signoff extract $(CONFIG) $* > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }

# One characteriser run spreads both signed-off corners over its pool
$(LIBERTY) &: $(CHARACTER)
	$(PYTHON) -m agate.characterizer.characterize $(SIGNED)

build/lib/agate_%.lib: $(CHARACTER)
	$(PYTHON) -m agate.characterizer.characterize $*

$(VERILOG) &: $(LIBERTY) agate/characterizer/verilog.py char/cells.toml
	$(PYTHON) -m agate.characterizer.verilog

# The hd cells of the comparison, from the kit's layouts
build/extracted/sky130_fd_sc_hd__%.spice: $(CONFIG)
	@mkdir -p $(@D)
	signoff extract $(CONFIG) sky130_fd_sc_hd__$* > build/extracted/sky130_fd_sc_hd__$*.log 2>&1 \
	    || { cat build/extracted/sky130_fd_sc_hd__$*.log; exit 1; }

compare: $(KIT_CELLS:%=build/extracted/%.spice) agate/studies/compare.py $(CHARACTER)
	$(PYTHON) -m agate.studies.compare

# The minimum-supply sweep of the leaves, their hd cells and the macro
# took 56 minutes on eight cores, so it runs only on request
vmin: $(EXTRACTED) $(KIT_CELLS:%=build/extracted/%.spice) build/extracted/$(DECODER).spice \
      verilog/$(DECODER).v agate/studies/vmin.py char/cells.toml char/corners.toml
	$(PYTHON) -m agate.studies.vmin

# Only make views refreshes the committed views, so that signoff's
# rebuilt check compares them with a separate build
views: $(BUILT_LEF) $(LIBERTY) $(VERILOG) build/layout/$(DECODER).tcl build/lef/$(DECODER).lef \
       build/verilog/$(DECODER).v
	@mkdir -p lib verilog layout
	cp $(BUILT_LEF) build/lef/$(DECODER).lef lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) build/verilog/$(DECODER).v verilog/
	cp build/layout/$(DECODER).tcl layout/

# ==================================================================
# Decoder macro
# ==================================================================

# The generator writes the Tcl into build/; Magic runs the committed
# copy in layout/, which the rebuilt check holds to the fresh one
macro: build/layout/$(DECODER).tcl build/gds/$(DECODER).gds build/extracted/$(DECODER).spice

build/layout/$(DECODER).tcl: $(GENERATOR) $(BUILT_LEF) $(GDS)
	$(PYTHON) -m agate.macro --lef-dir build/lef --output $@

build/gds/$(DECODER).gds build/lef/$(DECODER).lef &: layout/$(DECODER).tcl cells/agate_template.tcl $(GDS)
	@mkdir -p build/mag build/gds build/lef
	$(MAGIC) $< > build/mag/$(DECODER).magic.log 2>&1 < /dev/null || { cat build/mag/$(DECODER).magic.log; exit 1; }
	@grep -q "^AGATE DRC 0$$" build/mag/$(DECODER).magic.log || { grep -A20 "^AGATE DRC" build/mag/$(DECODER).magic.log; exit 1; }

build/extracted/$(DECODER).spice: build/gds/$(DECODER).gds build/schematic/$(DECODER).spice signoff/decoder.toml
	@mkdir -p $(@D)
	signoff extract signoff/decoder.toml $(DECODER) > build/extracted/$(DECODER).log 2>&1 \
	    || { cat build/extracted/$(DECODER).log; exit 1; }

# ==================================================================
# Macro timing views
# ==================================================================

# The macro's Liberty takes about an hour on eight cores, so it is built
# only on request, and CI holds the committed files to the extracted
# macro with the stand-in below. The Verilog model is written from the
# committed Liberty, so CI rebuilds it.
macro-liberty: $(SIGNED:%=build/lib/$(DECODER)_%.lib)

$(SIGNED:%=build/lib/$(DECODER)_%.lib) &: build/extracted/$(DECODER).spice build/lef/$(DECODER).lef \
        agate/macro/characterize.py agate/macro/liberty.py char/decoder.toml char/corners.toml
	$(PYTHON) -m agate.macro.characterize $(SIGNED)
	$(PYTHON) -m agate.macro.liberty $(SIGNED)

macro-views: macro-liberty
	cp $(SIGNED:%=build/lib/$(DECODER)_%.lib) lib/

macro-verilog: build/verilog/$(DECODER).v

build/verilog/$(DECODER).v: cells/$(DECODER)/$(DECODER).v $(MACRO_LIBS) agate/macro/verilog.py
	$(PYTHON) -m agate.macro.verilog --output $@

# The whole sign-off of the macro with its Liberty
macro-signoff: all macro-liberty macro-verilog
	signoff run signoff/decoder_timing.toml

# OpenSTA and Yosys read the committed Liberty, and one toggle of each
# input class on the extracted macro is held to it. The toggles are
# simulated in the sessions of the decode bench, so this follows a run
# of signoff/decoder.toml on the same netlist.
BENCH_DIR  := build/signoff/decoder/spec/decode

standin: build/extracted/$(DECODER).spice
	$(PYTHON) -m agate.macro.standin --from-bench $(BENCH_DIR)

# Every internal net against its driver's max_capacitance
loads: build/extracted/$(DECODER).spice build/schematic/$(DECODER).spice
	$(PYTHON) -m agate.macro.loads --schematic build/schematic/$(DECODER).spice \
	    --extracted $< --liberty lib/agate_tt_025C_0v50.lib lib/agate_ss_n40C_0v50.lib

# ==================================================================
# Routed block
# ==================================================================

$(BLOCK).v: build/schematic/$(DECODER).spice agate/block/netlist.py char/cells.toml
	@mkdir -p $(@D)
	$(PYTHON) -m agate.block.netlist $< --output $@

$(BLOCK)_hd.v: build/schematic/$(DECODER).spice agate/block/netlist.py char/cells.toml
	@mkdir -p $(@D)
	$(PYTHON) -m agate.block.netlist $< --library hd --output $@

block: $(BLOCK).v $(BLOCK).odb $(BLOCK).def $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def &: flow/agate_block.tcl $(BLOCK).v $(BUILT_LEF) lef/agate_site.lef
	TECH_LEF=$(TECH_LEF) CELL_LEFS="lef/agate_site.lef $(BUILT_LEF)" NETLIST=$(BLOCK).v OUT_DIR=$(@D) \
	    openroad -exit -no_init $< > $(BLOCK).openroad.log 2>&1 || { tail -20 $(BLOCK).openroad.log; exit 1; }
	@grep '^AGATE' $(BLOCK).openroad.log

$(BLOCK).gds: flow/stream.py $(BLOCK).def $(BUILT_LEF) $(GDS)
	$(PYTHON) flow/stream.py $(BLOCK).def --lef $(TECH_LEF) lef/agate_site.lef $(BUILT_LEF) \
	    --gds $(GDS) --output $@

# ==================================================================
# Decoder top
# ==================================================================

# The macro as a hard macro, driven by agate_inv_4 and routed to its
# pins, timed with the committed Liberty of the leaves and the macro
TOP        := build/top/agate_top
LEAF_LIBS  := lib/agate_tt_025C_0v50.lib lib/agate_ss_n40C_0v50.lib
RCX_RULES  := $(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.$(PDK).nom.calibre

top: $(TOP).odb

$(TOP).odb $(TOP).def $(TOP).spef $(TOP).timing.rpt &: flow/agate_top.tcl flow/agate_top.v $(BUILT_LEF) \
        lef/agate_site.lef lef/$(DECODER).lef $(LEAF_LIBS) $(MACRO_LIBS)
	@mkdir -p $(@D)
	TECH_LEF=$(TECH_LEF) CELL_LEFS="lef/agate_site.lef $(BUILT_LEF)" MACRO_LEF=lef/$(DECODER).lef \
	    NETLIST=flow/agate_top.v RCX_RULES=$(RCX_RULES) OUT_DIR=$(@D) \
	    LEAF_LIB_TT=$(word 1,$(LEAF_LIBS)) LEAF_LIB_SS=$(word 2,$(LEAF_LIBS)) \
	    MACRO_LIB_TT=$(word 1,$(MACRO_LIBS)) MACRO_LIB_SS=$(word 2,$(MACRO_LIBS)) \
	    openroad -exit -no_init $< > $(TOP).openroad.log 2>&1 || { tail -20 $(TOP).openroad.log; exit 1; }
	@grep '^AGATE' $(TOP).openroad.log

# The top's GDS from its DEF, the leaves' GDS and the macro's, through
# the kit's KLayout deck
$(TOP).gds: flow/stream.py $(TOP).def $(BUILT_LEF) lef/$(DECODER).lef $(GDS) build/gds/$(DECODER).gds
	$(PYTHON) flow/stream.py $(TOP).def --lef $(TECH_LEF) lef/agate_site.lef $(BUILT_LEF) \
	    lef/$(DECODER).lef --gds $(GDS) build/gds/$(DECODER).gds --output $@

top-drc: $(TOP).gds agate/verify/kitdrc.py
	$(PYTHON) -m agate.verify.kitdrc $< --report $(TOP).drc.lyrdb --threads $(shell nproc)

# The decoder's arcs on the routed block from the leaves' Liberty, with
# the block's extracted wires and without them
block-timing: $(BLOCK).timing.rpt
	@grep '^AGATE' $(BLOCK).timing.log

$(BLOCK).spef $(BLOCK).timing.rpt &: flow/block_timing.tcl $(BLOCK).odb $(LEAF_LIBS)
	BLOCK_DB=$(BLOCK).odb RCX_RULES=$(RCX_RULES) OUT_DIR=$(@D) \
	    LEAF_LIB_TT=$(word 1,$(LEAF_LIBS)) LEAF_LIB_SS=$(word 2,$(LEAF_LIBS)) \
	    openroad -exit -no_init $< > $(BLOCK).timing.log 2>&1 || { tail -20 $(BLOCK).timing.log; exit 1; }

# ==================================================================
# Routed block beside hd
# ==================================================================

FLOW_HOME  ?= $(error FLOW_HOME is not set)
HD_LEF      = $(FLOW_HOME)/platforms/sky130hd/lef
HD_LEFS     = $(HD_LEF)/sky130_fd_sc_hd.tlef $(HD_LEF)/sky130_fd_sc_hd_merged.lef
HD_RUN     := build/hd/results/sky130hd/agate_block_hd/base

# Greatest difference of the two blocks' achieved utilisations
UTIL_SPREAD := 0.01

# The flow resumes from whatever it finds under build/hd, so every run
# starts from an empty folder. It gets none of this make's flags, because
# its recipes break on command-line values that hold quotes, and so runs
# one step at a time.
$(HD_RUN)/6_final.def: $(BLOCK)_hd.v flow/hd/config.mk flow/hd/constraint.sdc
	rm -rf build/hd
	@mkdir -p build/hd
	env -u MAKEFLAGS -u MFLAGS $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/hd/config.mk \
	    > build/hd/flow.log 2>&1 || { tail -40 build/hd/flow.log; exit 1; }

compare-block: $(HD_RUN)/6_final.def $(BLOCK).def $(BUILT_LEF) agate/block/stats.py
	$(PYTHON) -m agate.block.stats compare --agate $(BLOCK).def \
	    --agate-lef $(TECH_LEF) lef/agate_site.lef $(BUILT_LEF) \
	    --hd $(HD_RUN)/6_final.def --hd-lef $(HD_LEFS) --tolerance $(UTIL_SPREAD) \
	    --output doc/block_comparison.rst
	$(PYTHON) -m pytest -q -rs tests/test_blockstats.py -k openroad

# ==================================================================
# Decode bench runs
# ==================================================================

LEAVES     := build/leaves/$(DECODER)_leaves.spice

# Any corners of char/corners.toml, into build/decode/
decode: build/schematic/$(DECODER).spice agate/macro/decode.py
	$(PYTHON) -m agate.macro.decode --netlist $< --corner $(CORNER)

# The schematic hierarchy with every leaf from its extraction, which is
# what the macro's layout will bring to the bench
$(LEAVES): build/schematic/$(DECODER).spice $(EXTRACTED) agate/macro/leaves.py agate/block/netlist.py
	$(PYTHON) -m agate.macro.leaves $< --output $@

decode-leaves: $(LEAVES) agate/macro/decode.py
	$(PYTHON) -m agate.macro.decode --netlist $< --corner $(CORNER)

# The extracted macro, as signoff simulates it. Its netlist has the
# schematic's file name, so it gets a folder of its own.
decode-macro: build/extracted/$(DECODER).spice agate/macro/decode.py
	$(PYTHON) -m agate.macro.decode --netlist $< --corner $(CORNER) \
	    --workdir build/decode/$(DECODER)_extracted

# ==================================================================
# Checks
# ==================================================================

SIGNED_OFF := all $(LIBERTY) $(VERILOG) macro-verilog block

# The library's run comes last, so that its verdict ends the log
signoff: signoff-decoder signoff-library

signoff-decoder: $(SIGNED_OFF)
	signoff run signoff/decoder.toml

signoff-library: $(SIGNED_OFF)
	signoff run $(CONFIG)

# licon.9 is in neither the kit's deck nor Magic's rules. poly.7 is not
# in the deck that signoff runs, and Magic's rules report no error for a
# diffusion step 0.15 um beside a gate, so the cells, the macro and the
# routed block are checked for it here.
rules: layouts build/gds/$(DECODER).gds $(BLOCK).gds
	$(PYTHON) -m agate.verify.licon9 $(GDS) --tap build/gds/agate_tap_1.gds
	$(PYTHON) -m agate.verify.poly7 $(GDS) build/gds/$(DECODER).gds $(BLOCK).gds

# The minimum-supply tests probe the hd inverter at ss
test: build/extracted/sky130_fd_sc_hd__inv_1.spice
	$(PYTHON) -m pytest -q -rs tests

# The parts run one after another, each with its wall time, which the
# README's budget table quotes. The stand-in reads the decoder sign-off's
# decode runs, so it follows it.
CHECKS     := signoff-decoder signoff-library standin top top-drc loads rules test

check:
	@for part in $(CHECKS); do \
	    start=$$SECONDS; \
	    $(MAKE) --no-print-directory $$part || exit 1; \
	    printf -- '---- check %s: %d s\n' $$part $$((SECONDS - start)); \
	done

clean:
	rm -rf build
