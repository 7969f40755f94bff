# ----------------------------------------------------------------------------
# Makefile    Illstep build, benches and sign-off
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

VENV     := $(CURDIR)/.venv
PYTHON   := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

CELLS    := illstep_core illstep_bias illstep_dac illstep_cbias illstep_wake
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/illstep.toml
SIM      := build/signoff/illstep.sim
ALL_CODES := $(shell seq -s ' ' 0 31)

.PHONY: all netlists venv test check typical wakeup clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem wants ~/.xschem, and runs that start together need undo in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ----------------------------------------------------------------------------
# Python
# ----------------------------------------------------------------------------

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

check: netlists venv
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Long sweeps
# ----------------------------------------------------------------------------

# sparam and noise as in sign-off, compression over all 32 codes
typical: netlists venv
	@mkdir -p runs
	{ echo "make typical, $$(date -u '+%Y-%m-%d %H:%M UTC'), tt, schematic netlists"; \
	  signoff sim $(CONFIG) sparam --corner tt --samples 0 && \
	  signoff sim $(CONFIG) noise --corner tt --samples 0 && \
	  signoff sim $(CONFIG) compression --corner tt --samples 0 && \
	  rm -rf build/typical/compression && mkdir -p build/typical && \
	  cp -r $(SIM).compression/spec/compression/tt build/typical/compression && \
	  sed -i 's/^set codes = .*/set codes = ( $(ALL_CODES) )/' build/typical/compression/run.sp && \
	  ( cd build/typical/compression && \
	    SPICE_USERINIT_DIR=$(CURDIR)/$(SIM).compression/spice ngspice -b run.sp > run.log ) && \
	  echo "compression, all 32 codes:" && \
	  SIGNOFF_DIR=$(CURDIR)/build/typical/compression $(PYTHON) benches/compression.py; \
	} 2>&1 | tee runs/typical.txt; test $${PIPESTATUS[0]} -eq 0

wakeup: netlists venv
	@mkdir -p runs
	{ echo "make wakeup, $$(date -u '+%Y-%m-%d %H:%M UTC'), schematic netlists"; \
	  for corner in tt slow_cold fast_hot; do \
	    signoff sim $(CONFIG) wakeup --corner $$corner --samples 0 || exit 1; \
	  done; } 2>&1 | tee runs/wakeup.txt; test $${PIPESTATUS[0]} -eq 0

clean:
	rm -rf build
