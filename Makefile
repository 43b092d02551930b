# Divot build and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := divot_core divot_mirror divot_startup divot_ladder divot_buffer divot_slope
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DECODER := build/decoder/divot_decoder.spice
BENCHES := vref tc psrr noise bgr_loop buf_loop startup supply trim codes
CONFIG := signoff/divot.toml
CORE_CONFIG := signoff/divot_core.toml
# trimmed tempco under mismatch by both trim modes, outside CI
TC_OUT ?= build/tc
TC_SAMPLES := 30
TC_GROUPS := npn mirror amplifier resistors
JOBS ?= 3
TC_SIM = signoff sim $(CONFIG) tc_trimmed --corner tt --samples $(TC_SAMPLES) -j $(JOBS)

.PHONY: all netlists decoder main test crossings tc-mismatch tc-split trim-yield datasheet-plots slope-constants clean

all: netlists decoder layout

netlists: $(NETLISTS)

decoder: $(DECODER)

# xschem needs its folder under HOME, and undo in memory when runs start together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the ladder's schematic is generated, since it is a regular string of units
xschem/divot_ladder.sch: xschem/write_ladder.py
	$(PYTHON) xschem/write_ladder.py $@

build/decoder/divot_decoder.v: decoder/divot_decoder.sv decoder/synth.tcl
	@mkdir -p build/decoder
	@[ $${#TMPDIR} -le 40 ] || { echo "TMPDIR is $${#TMPDIR} characters long; abc can hang on a long TMPDIR, so set a shorter one"; exit 1; }
	yosys -q -l build/decoder/synth.log -c decoder/synth.tcl

$(DECODER): build/decoder/divot_decoder.v decoder/write_spice.py
	$(PYTHON) decoder/write_spice.py $< $@

# every bench once at the typical corner
main: all
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0

# What CI runs. The core's configuration runs beside the macro's, whose runs fill the cores for
# most of their time, and its verdict is printed after the macro's.
test: all
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; \
	echo "signoff run $(CORE_CONFIG):"; cat build/signoff_core.log; \
	exit $$(( status || core_status ))

# once on a finished circuit, outside CI
crossings: all
	$(PYTHON) -m records.crossings

# The record is written even when runs fail, so that failed samples are recorded too.
tc-mismatch: all
	$(PYTHON) -m records.tc_record stamp $(TC_OUT)/mismatch.stamp --jobs $(JOBS)
	status=0; $(TC_SIM) --out $(TC_OUT)/mismatch || status=1; \
	signoff sim $(CONFIG) tc_two_temperature --corner tt --samples $(TC_SAMPLES) -j $(JOBS) --out $(TC_OUT)/two_temperature || status=1; \
	signoff sim $(CONFIG) tc_trimmed --corner tt --samples 0 --out $(TC_OUT)/nominal || status=1; \
	$(PYTHON) -m records.tc_record mismatch $(TC_OUT) $(TC_SAMPLES) doc/tc_mismatch.rst || status=1; \
	exit $$status

# needs the all-groups run of tc-mismatch on the same commit
tc-split: all
	$(PYTHON) -m records.tc_record stamp $(TC_OUT)/split.stamp --jobs $(JOBS)
	status=0; for group in $(TC_GROUPS); do \
	  DIVOT_MISMATCH_GROUP=$$group $(TC_SIM) --out $(TC_OUT)/split_$$group || status=1; \
	done; \
	$(PYTHON) -m records.tc_record split $(TC_OUT) $(TC_SAMPLES) doc/tc_split.rst || status=1; \
	exit $$status

# datasheet curves and figures at the three corners on nominal devices, and the start-up's
# overshoot at every corner of the configuration on 30 mismatch samples
DATASHEET_OUT ?= build/datasheet
DATASHEET_BENCHES := tc startup bgr_loop buf_loop codes vref supply psrr psrr_ac noise

# --corner judges the rows set at typical alone at every corner too, and signoff sim then exits
# non-zero for the supply current at ff_hot. The target's status is the script's instead, which
# fails when any run left a curve or figure missing.
datasheet-plots: all
	-signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(DATASHEET_OUT)
	-signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot,ff_wcs_cold --samples 30 -j $(JOBS) --out $(DATASHEET_OUT)/mismatch
	$(PYTHON) -m records.plot_datasheet $(DATASHEET_OUT)

# 1000 parts drawn from the model fitted at tt, beside the records of tc-mismatch and tc-split, with
# the reading noise of the noise testbench at tt. signoff sim exits non-zero while the noise row is
# unmet, so the target's status is the script's, which fails on a missing figure.
YIELD_OUT ?= build/yield
trim-yield: all
	-signoff sim $(CONFIG) model noise --corner tt --samples 0 -j 2 --out $(YIELD_OUT)/model
	$(PYTHON) -m records.trim_yield $(YIELD_OUT)/model/spec/model/tt/command.log $(YIELD_OUT)/parts \
	  doc/trim_yield.rst --noise $(YIELD_OUT)/model/spec/noise/tt/command.log

# the second trim mode's constants in divot/trim.py, from nominal runs at tt
slope-constants: all
	$(PYTHON) -m records.slope_constants build/slope_constants --jobs $(JOBS)

clean:
	rm -rf build

# Layout of the core, drawn by Magic from one script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/divot_core.gds
CORE_EXTRACTED := build/layout/divot_core.spice

.PHONY: layout layout-plot

layout: $(CORE_GDS) $(CORE_EXTRACTED)

# Magic writes rppd and rhigh without EXTBlock and nSD, which the second step adds
$(CORE_GDS): layout/draw_core.tcl layout/mark_resistors.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_core.tcl > build/layout/draw.log 2>&1
	@grep -q "Generating output for cell divot_core" build/layout/draw.log || { tail -n 20 build/layout/draw.log; exit 1; }
	$(PYTHON) layout/mark_resistors.py build/layout/divot_core_magic.gds $@

# Magic's extraction with selft=0 on every npn13G2 and no dummies, the netlist that is signed off
$(CORE_EXTRACTED): $(CORE_GDS) build/xschem/divot_core.spice layout/core_netlist.py
	signoff extract signoff/divot_core.toml divot_core -D extracted= -j 2
	$(PYTHON) layout/core_netlist.py build/extracted/divot_core.spice $@

layout-plot: $(CORE_GDS)
	$(PYTHON) layout/plot_layout.py $(CORE_GDS) divot_core doc/divot_core_layout.png
