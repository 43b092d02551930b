# Divot build and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := divot_core divot_mirror divot_startup divot_ladder divot_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DECODER := build/decoder/divot_decoder.spice
BENCHES := vref tc psrr bgr_loop buf_loop startup supply trim codes
CONFIG := signoff/divot.toml

.PHONY: all netlists decoder main test clean

all: netlists decoder

netlists: $(NETLISTS)

decoder: $(DECODER)

# xschem needs its folder under HOME, and undo in memory when runs start together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# generated schematics
xschem/divot_ladder.sch: tools/write_ladder.py
	$(PYTHON) tools/write_ladder.py $@

xschem/divot_core.sch xschem/divot_mirror.sch xschem/divot_startup.sch &: tools/write_core.py
	$(PYTHON) tools/write_core.py xschem

build/decoder/divot_decoder.v: rtl/divot_decoder.sv tools/synth_decoder.tcl
	@mkdir -p build/decoder
	TMPDIR=/tmp yosys -q -l build/decoder/synth.log -c tools/synth_decoder.tcl

$(DECODER): build/decoder/divot_decoder.v tools/write_decoder_spice.py
	$(PYTHON) tools/write_decoder_spice.py $< $@

# every bench once at the typical corner
main: all
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0

# what CI runs
test: all
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build

# Layout of the core, drawn by Magic from one script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/divot_core.gds
CORE_EXTRACTED := build/layout/divot_core.spice

.PHONY: layout layout-plot

layout: $(CORE_GDS) $(CORE_EXTRACTED)

# Magic writes rppd and rhigh without EXTBlock and nSD, which the second step adds
$(CORE_GDS): tools/draw_core.tcl tools/mark_resistors.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/draw_core.tcl > build/layout/draw.log 2>&1
	@grep -q "Generating output for cell divot_core" build/layout/draw.log || { tail -n 20 build/layout/draw.log; exit 1; }
	$(PYTHON) tools/mark_resistors.py build/layout/divot_core_magic.gds $@

# Magic's extraction with selft=0 on every npn13G2 and no dummies, the netlist that is signed off
$(CORE_EXTRACTED): $(CORE_GDS) build/xschem/divot_core.spice tools/core_netlist.py
	signoff extract signoff/divot_core.toml divot_core -D extracted= -j 2
	$(PYTHON) tools/core_netlist.py build/extracted/divot_core.spice $@

layout-plot: $(CORE_GDS)
	$(PYTHON) tools/plot_layout.py $(CORE_GDS) divot_core doc/divot_core_layout.png
