PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Python from the virtual environment that tools/setup.sh makes
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CELLS := lna_core output_match
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp noise tone twotone supply power startup
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists tables typical test pytest signoff records feed_sweep clean

all: netlists

# LEAF CELLS
# xschem comments out the top cell's .subckt lines, so they are restored for plain ngspice.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

netlists: $(NETLISTS)

# GM/ID TABLES
# The build makes its own copy, which sign-off compares with the committed tables;
# 'make tables' renews the committed ones.
build/sizing/tables/done: sizing/tables.py
	python3 -m sizing.tables --out build/sizing/tables --work build/sizing
	touch $@

tables: build/sizing/tables/done
	cp build/sizing/tables/*.csv sizing/tables/

# MAIN JOB: TYPICAL BENCHES
typical: netlists
	@for bench in $(BENCHES); do \
	  signoff sim signoff/sarwi.toml $$bench --corner tt --samples 0 | grep "^$$bench tt" || exit 1; \
	done

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: netlists
	python3 -m pytest -q tests

signoff: netlists build/sizing/tables/done
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDS OUTSIDE CI
records: netlists
	bash tools/records.sh

# sp, noise and supply with the supply feed from 0.3 to 2 nH, at tt and ss_hot_bcs
feed_sweep: netlists
	python3 tools/feed_sweep.py

clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +
