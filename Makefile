PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Python from the virtual environment that tools/setup.sh makes
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CELLS := lna_core lna_core_diff output_match
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# main job: its amplifiers in table order, and its simulations at once
TYPICAL_CONFIGS := signoff/sarwi.toml signoff/sarwi_diff.toml
JOBS ?= $(shell nproc)
TYPICAL_OUT ?= build/typical
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Python with KLayout's module, for the steps that read or write GDS
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all netlists layout model plot plots tables typical test pytest signoff rules records crossings feed_sweep linearity search pareto compare clean \
	forms balance_forms power_samples crossings_diff feed_sweep_diff coupling_sweep forms_diff wire_resistance \
	coupling_extracted compression_diff model_record match_record stress_record

all: netlists layout model build/sizing/tables/done

# LEAF CELLS
# xschem comments out the top cell's .subckt lines, so they are restored for plain ngspice.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

netlists: $(NETLISTS)

# VERILOG-A MODEL
# signoff loads the compiled model in every deck and builds nothing, so each target that runs it depends on it.
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

model: build/model/lna.osdi build/model/lna_diff.osdi

# LAYOUT
# Magic draws each cell and writes its GDS, then KLayout adds the rhigh layers that Magic leaves
# out. Magic reports a Tcl error and still exits 0, so the rule checks that a fresh GDS exists.
DRAWN := lna_core lna_core_diff output_match
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

build/layout/lna_core.gds build/layout/lna_core_diff.gds: layout/core.tcl
build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/rhigh_layers.py
	@mkdir -p build/layout
	rm -f build/layout/$*.magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.magic.log 2>&1
	@if grep -q "^Error" build/layout/$*.magic.log || [ ! -s build/layout/$*.magic.gds ]; then \
	  grep -A3 "^Error" build/layout/$*.magic.log; echo "layout: Magic wrote no GDS (build/layout/$*.magic.log)" >&2; exit 1; fi
	$(PYTHON_EXE) layout/rhigh_layers.py --cell $* build/layout/$*.magic.gds $@

layout: $(LAYOUTS)

# The PNG is committed, so it is remade only on request.
plot: $(LAYOUTS)
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done
	$(PYTHON_EXE) layout/plot.py build/layout/lna_core_diff.gds doc/lna_core_diff_rf.png --window 58 0 106 40

# GM/ID TABLES
# The build makes its own copy, which sign-off compares with the committed tables;
# 'make tables' renews the committed ones.
build/sizing/tables/done: sizing/tables.py
	rm -f build/sizing/tables/*.csv
	python3 -m sizing.tables --out build/sizing/tables --work build/sizing
	touch $@

tables: build/sizing/tables/done
	cp build/sizing/tables/*.csv sizing/tables/

# MAIN JOB: TYPICAL BENCHES
# One signoff sim call per configuration, with the benches that its rows read at tt.
typical: netlists layout model
	python3 tools/typical.py --jobs $(JOBS) --out $(TYPICAL_OUT) $(TYPICAL_CONFIGS)

# TESTS AND SIGN-OFF
test: pytest rules signoff

pytest: netlists model
	python3 -m pytest -q tests

signoff: netlists layout model build/sizing/tables/done
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# LAYOUT RULES
# LU.b and the wide-metal spaces, measured again on each drawn cell
rules: layout
	@for cell in $(DRAWN); do \
	  echo "$$cell:"; $(PYTHON_EXE) tools/layout_rules.py build/layout/$$cell.gds --cell $$cell || exit 1; \
	done

# RECORDS OUTSIDE CI
records: netlists layout model
	bash tools/records.sh

crossings: netlists layout model
	bash tools/crossings.sh

# sp, noise and supply with the supply feed from 0.3 to 2 nH, at tt and ss_hot_bcs
feed_sweep: netlists layout model
	python3 tools/feed_sweep.py --record records/feed_sweep.txt

# Gain and IM3 of each model against input power at tt, beside the transistors' tone and two-tone
# benches; about 15 minutes for sarwi
linearity: netlists layout model
	python3 -m model.linearity

# Each amplifier with the output match as its schematic and as extracted, side by side at the five corners
match_record: netlists layout model
	python3 tools/match_record.py sarwi
	python3 tools/match_record.py sarwi_diff

# M2's peak gate-drain and drain-source voltages in the tone bench at -35, -20 and -10 dBm, five corners
# each; about 19 minutes for sarwi and 8 for sarwi_diff
stress_record: netlists layout model
	python3 tools/stress_record.py sarwi
	python3 tools/stress_record.py sarwi_diff

# Both models against the transistors at the five corners: gain, input match, NF and IIP3
model_record: netlists layout model
	python3 tools/model_record.py sarwi
	python3 tools/model_record.py sarwi_diff

# RECORDS OF SARWI_DIFF, SCHEMATIC
# sarwi's own core with repeated single fingers and estimated wire loads, against its extraction
forms: netlists layout model
	python3 tools/forms_record.py

# balance over 20 and 100 samples with one instance or repeated fingers a device
balance_forms: netlists model
	python3 tools/balance_record.py forms

# supply current and the halves' currents over 100 samples
power_samples: netlists model
	python3 tools/balance_record.py power

crossings_diff: netlists model
	bash tools/crossings_diff.sh > records/crossings_diff.txt

feed_sweep_diff: netlists model
	python3 tools/feed_sweep.py --design sarwi_diff --record records/feed_sweep_diff.txt

# k of Ls and Ld from 0.3 to 0.7, and the return of Ls's centre tap from 0 to 1 nH
coupling_sweep: netlists model
	python3 tools/coupling_sweep.py

# k of Ls and Ld from 0.3 to 0.7 on the extracted core, with the halves and with the differential
# inductance held, at tt and the corners that bind Sdd21, Sdd11 and NF
coupling_extracted: netlists layout model
	python3 tools/coupling_sweep.py --sweeps kcoupling,kheld --corners tt,ss_cold,ss_hot,ss_hot_bcs \
	  --out build/coupling_extracted --record records/coupling_extracted_diff.txt

# Gain of the extracted transistors' tone bench from -30 to -10 dBm at tt, and the input P1dB
compression_diff: netlists layout model
	python3 tools/compression.py

# sarwi_diff's core with the schematic's wire loads, against its extraction
forms_diff: netlists layout model
	python3 tools/forms_record.py --design sarwi_diff

# sp and noise with the core's wire resistance extracted, beside the capacitance-only sign-off
VERSION ?= sarwi
wire_resistance: netlists layout model
	python3 tools/rc_record.py $(VERSION)

# DATASHEET CURVES
# Simulates both extracted cores, about five minutes each for sarwi and sarwi_diff, most of it the
# two-tone runs. The Pareto frontier (doc/pareto.png) is made by its own target, pareto, which this
# rule waits for.
plots: netlists layout model plot pareto
	python3 tools/plots.py
	python3 tools/plots.py --design sarwi_diff

# SIZING
# The search writes build/sizing/search.txt and the CSVs of every design and of the frontier.
search:
	python3 -m sizing.search --out build/sizing

# The PNG is committed, so it is remade only on request.
pareto:
	python3 -m sizing.pareto --out doc/pareto.png

# Table I's twelve points and the shipped design, sized and then simulated at tt, two runs at a time.
# The committed copy is records/compare.md; misses go to signoff/pending by hand.
compare:
	python3 -m sizing.compare --out build/compare
	cp build/compare/table.md records/compare.md

clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +
