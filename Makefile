# ingtot build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)
CORNER ?= tt
OP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSING_BENCHES ?= zin booster_loop lf_loop pulse kickback noise inject tia_loop readout startup vcm_loop
CROSSING_CORNERS := ss_cold_high,ss_hot_low,ff_cold_high,ff_hot_low
REPLAY_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
CROSSING_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
CHARACTERISE_BENCHES ?= readout_range tot dark settling power zin_phase psrr tot_threshold
CHARACTERISE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CHARACTERISE_TT_ONLY := tot_threshold

.PHONY: all readout venv layout merged wires wires-check model plots test check signoff sim op crossings replay characterise clean

all: readout

# Python measurements
$(PYTHON): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# Drawn blocks, each written under build/layout/BLOCK
# Every layout/BLOCK.tcl but the shared procedures and the merged extraction is a block.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(sort $(basename $(notdir $(filter-out layout/lib.tcl layout/merge.tcl layout/ingtot.tcl layout/ingtot_pair.tcl,$(wildcard layout/*.tcl)))))
layout: $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds) $(if $(wildcard layout/ingtot.tcl),build/layout/ingtot/ingtot.gds)

define block_layout
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/lib.tcl
	rm -rf build/layout/$(1)
	mkdir -p build/layout/$(1)
	cd build/layout/$(1) && $$(MAGIC) ../../../layout/$(1).tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -i -e "error" -e "must be at least" build/layout/$(1)/magic.log
	@test -s $$@ && echo "layout: wrote $$@"
endef
$(foreach block,$(BLOCKS),$(eval $(call block_layout,$(block))))

# Merged extractions of the drawn blocks whose parallel fingers merge, for their extracted key in
# signoff/ingtot.toml
MERGED := fe_core bias_gen tia discriminator
merged: $(foreach block,$(MERGED),build/merged/$(block).spice)

define block_merged
build/merged/$(1).spice: build/layout/$(1)/$(1).gds layout/merge.tcl
	rm -rf build/merged/work/$(1)
	mkdir -p build/merged/work/$(1)
	cd build/merged/work/$(1) && BLOCK=$(1) $$(MAGIC) ../../../../layout/merge.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -i "error" build/merged/work/$(1)/magic.log
	@grep -q "^\.ends $(1)" $$@ && echo "merged: wrote $$@"
endef
$(foreach block,$(MERGED),$(eval $(call block_merged,$(block))))

# Whole macro from the drawn blocks, with its LEF and a pair of abutted macros
build/layout/ingtot/ingtot.gds: layout/ingtot.tcl layout/ingtot_pair.tcl layout/lib.tcl $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds)
	rm -rf build/layout/ingtot
	mkdir -p build/layout/ingtot
	cd build/layout/ingtot && $(MAGIC) ../../../layout/ingtot.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	cd build/layout/ingtot && $(MAGIC) ../../../layout/ingtot_pair.tcl < /dev/null > pair.log 2>&1 || { tail -20 pair.log; exit 1; }
	@! grep -i -e "error" -e "must be at least" build/layout/ingtot/magic.log build/layout/ingtot/pair.log
	@test -s $@ && test -s build/layout/ingtot/ingtot.lef && test -s build/layout/ingtot/ingtot_pair.gds
	@echo "layout: wrote $@, ingtot.lef and ingtot_pair.gds"

# Top-level wire loads for the channel benches, from the drawn macro less its leaves
# (benches/wire_values.inc is committed)
wires wires-check: layout merged $(PYTHON)
	@set -e; for cell in macro:ingtot fe_core pz_filter tia discriminator bias_gen test_inject; do \
	  signoff extract signoff/$${cell%%:*}.toml $${cell##*:}; done
	$(PYTHON) -m meas.wires $(if $(filter wires,$@),write,check) build/extracted benches/wire_values.inc

# Behavioural model, compiled for ngspice
model: build/model/ingtot.osdi

build/model/ingtot.osdi: model/ingtot.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ && echo "model: wrote $@"

# Plots for the documents, outside CI, after make signoff and make characterise ($(PYTHON_EXE) has the
# klayout module)
plots: layout $(PYTHON)
	@set -e; for cell in fe_core ingtot; do \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$cell/$$cell.gds doc/$${cell}_layout.png \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp; done
	$(PYTHON) -m doc.plots build/signoff/ingtot doc
	$(PYTHON) -m doc.plots characterisation doc/characterisation.rst doc

# Main function at one corner
readout: $(PYTHON) layout merged model
	signoff sim signoff/ingtot.toml readout --corner $(CORNER) -j 1

# One bench while designing: make sim BENCH=pulse CORNER=ss_cold
sim: $(PYTHON) layout merged model
	signoff sim signoff/ingtot.toml $(BENCH) --corner $(CORNER) -j 1

# Operating point of the front end and the TIA at each corner
op: $(PYTHON)
	@set -e; for corner in $(OP_CORNERS); do \
	  signoff sim sweeps/op.toml op --corner $$corner --schematic -j 1 --out build/op/$$corner; \
	  cat build/op/$$corner/spec/op/$$corner/op_table.txt; echo; done

# Shortest bench of each block at the corner crossings, outside CI
# A bench that signoff does not know fails here before any simulation. A run that fails or misses
# a row still leaves its log, and the collector refuses a figure missing at any crossing.
crossings: $(PYTHON)
	$(PYTHON) -m meas.crossings check sweeps/crossings.toml $(CROSSING_BENCHES)
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) $(addprefix crossing-,$(CROSSING_BENCHES))
	$(PYTHON) -m meas.crossings write sweeps/crossings.toml build/crossings doc/crossings.rst $(CROSSING_BENCHES)

# The corners of one bench share a build folder, so they run one after another.
crossing-%: $(PYTHON)
	@mkdir -p build/crossings
	@echo "crossings: $*"
	@signoff sim sweeps/crossings.toml $* --corner $(CROSSING_CORNERS) --schematic -j 1 --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1; status=$$?; cat build/crossings/$*.log; test $$status -le 1

# Model replay at each corner, outside CI: the transistors' copy in place of the model's
replay: $(PYTHON) layout merged model
	rm -rf build/replay
	@set -e; for corner in $(REPLAY_CORNERS); do \
	  signoff sim sweeps/replay.toml replay --corner $$corner -j 1 --out build/replay/$$corner; done
	$(PYTHON) -m meas.replay doc/replay.rst $(foreach corner,$(REPLAY_CORNERS),build/replay/$(corner)/spec/replay/$(corner)/replay.csv)

# Channel characterisation for the datasheet, outside CI, on the extracted core
# A run that fails prints no figures at its corner, and the record refuses a figure missing at any
# corner. The power bench's row is judged at every corner here, so a missed row alone passes.
characterise: $(PYTHON) layout merged model
	rm -rf build/characterise
	$(PYTHON) -m meas.characterise check sweeps/characterise.toml build/characterise $(CHARACTERISE_BENCHES)
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) $(addprefix characterise-,$(CHARACTERISE_BENCHES))
	$(PYTHON) -m meas.characterise write sweeps/characterise.toml build/characterise doc/characterisation.rst \
	  $(CHARACTERISE_BENCHES)

# The corners of one bench share a build folder, so they run one after another.
characterise-%: $(PYTHON)
	@mkdir -p build/characterise
	@echo "characterise: $*"
	@signoff sim sweeps/characterise.toml $* --corner $(if $(filter $*,$(CHARACTERISE_TT_ONLY)),tt,$(CHARACTERISE_CORNERS)) \
	  -j 1 --out build/characterise/$* > build/characterise/$*.log 2>&1; status=$$?; cat build/characterise/$*.log; \
	  test $$status -le 1

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout merged model
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run $$config -j $(JOBS); done

check: test wires-check signoff

clean:
	rm -rf build spec
