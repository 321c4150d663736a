# ============================================================================
# Makefile    set-up, layouts, netlists, tests and sign-off
# ============================================================================
BUILD    := build
VENV     := $(BUILD)/venv
PY       := $(VENV)/bin/python
STAMP    := $(VENV)/.installed
XHOME    := $(CURDIR)/$(BUILD)/home
SIGNOFFS := primitives rectifier por
CORES    := $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all setup gds netlists schematics test signoff prelayout por-prelayout lock clean

all: setup gds netlists signoff prelayout por-prelayout

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Layouts and netlists
# ----------------------------------------------------------------------------
gds: $(STAMP)
	$(PY) -m rudrect.build --out $(BUILD)/gds
	$(PY) -m rudrect.sizing --out $(BUILD)/sizing.json

# Committed schematics are rewritten from the generator; the tests compare them.
schematics: $(STAMP)
	$(PY) -m rudrect.schematic --out xschem

# xschem exits 1 with no netlist when HOME has no .xschem folder.
netlists: $(STAMP)
	mkdir -p $(XHOME)/.xschem $(BUILD)/netlist
	$(PY) -m rudrect.targets --out $(BUILD)/netlist/targets.spice
	cd xschem && for cell in $$($(CURDIR)/$(PY) -m rudrect.cells); do \
	    HOME=$(XHOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	        -o $(CURDIR)/$(BUILD)/netlist -N $$cell.spice $$cell.sch || exit 1; \
	    test -s $(CURDIR)/$(BUILD)/netlist/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# own layout checks run on every built GDS
test: gds netlists
	$(PY) -m pytest -q
	$(PY) -m rudrect.checks.run $(BUILD)/gds

signoff: gds netlists
	for name in $(SIGNOFFS); do \
	    signoff run signoff/$$name.toml | tee $(BUILD)/signoff-$$name.txt; \
	    tail -n 1 $(BUILD)/signoff-$$name.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

# signoff extract gives every transistor pre_layout=0, which drops the hv gate
# overlap that Magic does not extract either, so the binding rows are run
# again on the sign-off's own netlist with pre_layout=1.
prelayout: $(STAMP)
	$(PY) -m rudrect.study.prelayout --workers $(CORES) --folder $(BUILD)/study/prelayout \
	    --rst $(BUILD)/study/prelayout.rst

# The same for the power-on reset on its netlist from signoff run signoff/por.toml.
por-prelayout: $(STAMP)
	$(PY) -m rudrect.study.por_prelayout --workers $(CORES) --folder $(BUILD)/study/por_prelayout \
	    --rst $(BUILD)/study/por_prelayout.rst

# Refreshes the copies of the locked specification; CI never runs it.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
