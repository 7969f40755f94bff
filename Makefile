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

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists venv layout test check typical corners crossed wakeup schematic mismatch_terms model touchstone datasheet clean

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
# Drawn core
# ----------------------------------------------------------------------------

# Magic exits 0 even when the script stops on an error. The script deletes
# its outputs first, so a missing GDS or trace table is the failure. The
# inductance runs before the core's sign-off, because its bench includes it.
layout: build/layout/illstep_core.gds

build/layout/illstep_core.gds: layout/illstep_core.tcl build/xschem/illstep_core.spice $(VENV)/stamp
	@mkdir -p build/layout
	PYTHON_EXE=$(PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) layout/illstep_core.tcl \
	  < /dev/null > build/layout/magic.log
	@test -s build/layout/illstep_core.gds && test -s build/layout/illstep_core_traces.txt || \
	  { echo "layout/illstep_core.tcl wrote no GDS, see build/layout/magic.log"; exit 1; }
	$(PYTHON) -m illstep.inductance build/layout/illstep_core_traces.txt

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

# Every configuration in signoff/ is run whole. The pending list is printed
# whatever the verdict, and the worst status is kept.
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

check: netlists venv layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do \
	  PYTHON_EXE=$(PYTHON) signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Long sweeps
# ----------------------------------------------------------------------------

# Each sweep runs its signoff sims side by side through illstep.sweeps, which
# writes the record (header, then all that every run printed) before it
# fails on any failed run. Every sim has its own --out. The cores of each
# sweep add up to 8. A shorter trial can set CODES, the *_J core counts,
# MISMATCH_SAMPLES and PARALLEL (runs at once) on the command line, and the
# record's header then shows them.
SWEEPS   := $(PYTHON) -m illstep.sweeps
RECORD    = $(SWEEPS) run $(if $(PARALLEL),--parallel $(PARALLEL))
SWEEP     = "make $@$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
CODES    := $(shell seq -s , 0 31)
TT_SIM   := signoff sim $(CONFIG) --samples 0 --corner tt
PARALLEL :=

# dwell check of one code at tt: a swept run, then the levels within 2 dB of
# its compression point and the first level held for 204 periods (17 ns,
# three times the pair's 5.5 ns self-heating)
HELD     := --at lead_periods=204 --at hold_periods=204
dwell     = $(TT_SIM) compression -j 1 --at code=$(1) --out $(TYPICAL)/swept_$(1); \
            window=$$($(SWEEPS) window $(TYPICAL)/swept_$(1) $(1)) && \
            { $(TT_SIM) compression -j 1 --at code=$(1) $(HELD) $$window --out $(TYPICAL)/held_$(1); \
              $(SWEEPS) dwell $(TYPICAL)/swept_$(1) $(TYPICAL)/held_$(1) $(1); }


# ----------------------------------------------------------------------------
# make typical: sparam, noise and all 32 codes' compression at tt, dwell check
# ----------------------------------------------------------------------------

TYPICAL  := build/typical
TYPICAL_J := 5

typical: netlists venv layout
	@rm -rf $(TYPICAL) && mkdir -p $(TYPICAL)
	$(RECORD) runs/typical.txt $(SWEEP) \
	  '$(TT_SIM) sparam noise -j 1 --out $(TYPICAL)/small' \
	  '$(TT_SIM) compression -j $(TYPICAL_J) --at code=$(CODES) --out $(TYPICAL)/compression' \
	  '$(call dwell,0)' \
	  '$(call dwell,31)'

# ----------------------------------------------------------------------------
# make corners: the same at slow_cold and fast_hot, and the mismatch seeds
# ----------------------------------------------------------------------------

CORNERS  := build/corners
EXTREMES := --corner slow_cold,fast_hot --samples 0
CORNERS_J := 4
MISMATCH_J := 3
MISMATCH_SAMPLES := 10

corners: netlists venv layout
	@rm -rf $(CORNERS) && mkdir -p $(CORNERS)
	$(RECORD) runs/corners.txt $(SWEEP) \
	  'signoff sim $(CONFIG) sparam noise $(EXTREMES) -j 1 --out $(CORNERS)/small' \
	  'signoff sim $(CONFIG) compression $(EXTREMES) -j $(CORNERS_J) --at code=$(CODES) --out $(CORNERS)/compression' \
	  'signoff sim $(CONFIG) sparam --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_J) --out $(CORNERS)/mismatch'

# ----------------------------------------------------------------------------
# make crossed: the shortest bench of each block at the crossed corners
# ----------------------------------------------------------------------------

# The crossings live in a configuration under build/, which CI does not run.
CROSSED  := build/crossed
CROSSINGS := slow_hot fast_cold hbt_wcs hbt_bcs
# longest first, so the four cores stay busy to the end
CROSSED_BENCHES := wakeup sparam steer_law supply bias_loop

# The configuration is written at every run, so it always includes $(CONFIG)
define crossings
# crossed.toml    Illstep corners crossed, written by make crossed
include = "$(CONFIG)"

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 2.375
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "fast_cold"
process = "ff"
vdd     = 2.625
temp    = -40
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "hbt_wcs"
process = "tt"
vdd     = 2.5
temp    = 27
hbt     = "wcs"

[[corner]]
name    = "hbt_bcs"
process = "tt"
vdd     = 2.5
temp    = 27
hbt     = "bcs"
endef
export crossings

CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSINGS),'signoff sim \
  build/crossed.toml $(bench) --corner $(corner) --samples 0 -j 1 --out $(CROSSED)/$(bench)_$(corner)'))

write_crossings = @mkdir -p build && echo "$$crossings" > build/crossed.toml && signoff validate build/crossed.toml

crossed: netlists venv layout
	@rm -rf $(CROSSED) && mkdir -p $(CROSSED)
	$(write_crossings)
	$(SWEEPS) run --parallel $(or $(PARALLEL),4) runs/crossed.txt $(SWEEP) $(CROSSED_RUNS)

# ----------------------------------------------------------------------------
# make model: the model at the corners and crossings, every state
# ----------------------------------------------------------------------------

# The model testbench and the noise testbench at the locked corners, then at
# the crossings, then the record of every state, the noise budget, the
# dynamic range against make typical's and make corners' compression points,
# and the errors across parts against make corners' mismatch seeds.
MODEL    := build/model
comma    := ,
empty    :=
space    := $(empty) $(empty)

model: netlists venv layout
	@rm -rf $(MODEL) && mkdir -p $(MODEL)
	$(write_crossings)
	$(SWEEPS) run --parallel 1 runs/model.txt $(SWEEP) \
	  'signoff sim $(CONFIG) model noise --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out $(MODEL)/corners' \
	  'signoff sim build/crossed.toml model noise --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 -j 2 --out $(MODEL)/crossed' \
	  '$(PYTHON) -m illstep.model_record $(MODEL)/corners $(MODEL)/crossed --out $(MODEL)/report --compression runs/typical.txt runs/corners.txt --seeds runs/corners.txt'

# ----------------------------------------------------------------------------
# make wakeup: the wake-up time at every corner
# ----------------------------------------------------------------------------

wakeup: netlists venv layout
	@rm -rf build/wakeup && mkdir -p build/wakeup
	$(RECORD) runs/wakeup.txt $(SWEEP) \
	  'signoff sim $(CONFIG) wakeup --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/wakeup'

# ----------------------------------------------------------------------------
# make schematic: every bench at tt on the schematic netlists
# ----------------------------------------------------------------------------

# The figures beside the sign-off run's, where the core is extracted. Two
# benches run at once; sparam, compression, wakeup and stability start
# their own ngspice processes (four, three, two and four).
SCHEMATIC := build/schematic

schematic: netlists venv
	@rm -rf $(SCHEMATIC) && mkdir -p $(SCHEMATIC)
	$(RECORD) runs/schematic.txt $(SWEEP) \
	  'signoff sim $(CONFIG) sparam compression wakeup stability noise supply bias_loop --schematic --corner tt --samples 0 -j 2 --out $(SCHEMATIC)'

# ----------------------------------------------------------------------------
# make mismatch_terms: the gain law's mismatch split by device group
# ----------------------------------------------------------------------------

# One group of devices draws its mismatch at a time, at tt on the schematic
# core, and each group's departures are given as rms over its seeds.
mismatch_terms: netlists venv
	@rm -rf build/mismatch_terms
	$(RECORD) runs/mismatch_terms.txt $(SWEEP) \
	  '$(PYTHON) -m illstep.mismatch_terms build/mismatch_terms --seeds 8 --jobs 8'

# ----------------------------------------------------------------------------
# make touchstone: S-parameters of all 32 gain states at each corner
# ----------------------------------------------------------------------------

# The stability testbench sweeps the whole macro from 1 to 40 GHz in every
# code, and its tables are written out as .s2p files, which are never
# committed; runs/touchstone.txt records the runs. One corner runs at a
# time, because the testbench starts four ngspice processes of its own. The
# files are written even where the mu row misses, and the record then
# counts that corner's run as failed.
TOUCHSTONE := build/touchstone
TOUCHSTONE_CORNERS := tt slow_cold fast_hot

touchstone: netlists venv layout
	@rm -rf $(TOUCHSTONE) && mkdir -p $(TOUCHSTONE)
	$(SWEEPS) run --parallel 1 runs/touchstone.txt $(SWEEP) \
	  $(foreach corner,$(TOUCHSTONE_CORNERS),'signoff sim $(CONFIG) stability --corner $(corner) --samples 0 -j 1 \
	    --out $(TOUCHSTONE)/run_$(corner); status=$$?; $(PYTHON) -m illstep.touchstone $(TOUCHSTONE)/run_$(corner) \
	    $(TOUCHSTONE) --corner $(corner) && exit $$status')

# ----------------------------------------------------------------------------
# make datasheet: doc/datasheet.rst and its plots from the recorded runs
# ----------------------------------------------------------------------------

# The model's tables come from make model, run first where build/model holds
# none. A corner that fails in its record leaves the other corners' tables,
# which the script checks. The wake-up waveforms come from one wakeup run at
# tt, about 13 minutes alone, whose record names the commit it ran on. The sign-off figures (runs/signoff_values.csv)
# and the records in runs/ are committed, and the script names any input
# that is missing or unreadable.
DATASHEET := build/datasheet
WAKE_LOG  := $(DATASHEET)/wakeup/spec/wakeup/tt/command.log

$(MODEL)/report/summary.csv:
	$(MAKE) model || test -s $@

$(WAKE_LOG):
	@rm -rf $(DATASHEET)/wakeup && mkdir -p $(DATASHEET)
	$(SWEEPS) run $(DATASHEET)/wakeup.txt "make datasheet" \
	  'signoff sim $(CONFIG) wakeup --corner tt --samples 0 -j 1 --out $(DATASHEET)/wakeup'

datasheet: netlists venv layout $(MODEL)/report/summary.csv $(WAKE_LOG)
	$(PYTHON) -m illstep.datasheet --model $(MODEL) --model-record runs/model.txt \
	  --wakeup $(DATASHEET)/wakeup --wakeup-record $(DATASHEET)/wakeup.txt --out doc/datasheet.rst

clean:
	rm -rf build
