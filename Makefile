# ----------------------------------------------------------------------
# Makefile  SORREL flow and checks
# ----------------------------------------------------------------------

PYTHON   ?= python3.11
VENV     := .venv
SORREL   := $(VENV)/bin/sorrel
CORNER   := tt
ALL      := mux4_2 fa_1 a222oi_1 ebufn_2 sdfxtp_1 buf_8 inv_1 nand2_1 dfxtp_1
CASES    := tree_300 tree_1000 htree_2000 bus_2400 mesh_4000 line_5000
JOBS     ?= $(shell nproc)

# Characterised sets. CI builds the sample, one cell of each kind
# (buffer, inverter, multi-input cell with side states, three-state
# cell, flip-flop), and `make` builds the whole library.
SAMPLE   := buf_8 inv_1 mux4_2 ebufn_2 dfxtp_1
LIBRARY  := buf_8 inv_1 nand2_1 mux4_2 fa_1 a222oi_1 ebufn_2 dfxtp_1 sdfxtp_1
SET      ?= library

ifeq ($(SET),sample)
CELLS    := $(SAMPLE)
CONFIG   := signoff/sorrel.toml
LIBERTY  := build/lib/$(CORNER)/sorrel_$(CORNER).lib
else ifeq ($(SET),library)
CELLS    := $(LIBRARY)
CONFIG   := signoff/library.toml
LIBERTY  := build/library/$(CORNER)/sorrel_$(CORNER).lib
else
$(error SET must be sample or library, not '$(SET)')
endif
NAME     := $(basename $(notdir $(CONFIG)))
TRIAL    := build/trial/$(NAME)/$(CORNER)/sorrel_$(CORNER).lib
REPORTS  := build/reports/$(SET)

.PHONY: all check library-check test flow sample nets faults fault-energy variants clean

all: flow

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

# Each stage leaves a stamp when it has run to the end, and reruns when a
# stage before it, a source, a generated net or a bound is newer, so that
# `make check` after `make` reuses the flow.
STAMPS := build/stamps
CODE   := pyproject.toml sorrel/cells.toml $(wildcard sorrel/*.py sorrel/*/*.py templates/*)
NETS   := $(wildcard tests/cases/nets/*.sp tests/cases/nets/*.toml)
JUDGED := spec/limits.toml signoff/pending

SET_STAMPS := $(STAMPS)/$(SET)

flow: $(SET_STAMPS)/median $(SET_STAMPS)/energykit $(SET_STAMPS)/map $(SET_STAMPS)/driver $(STAMPS)/transient $(STAMPS)/acref \
      $(STAMPS)/shorted

$(STAMPS)/extract: $(VENV)/.done $(CODE)
	$(SORREL) extract --cells $(ALL) --jobs $(JOBS)
	@mkdir -p $(@D) && touch $@

# Resistors shorted against the C-only extraction
SHORTED  := inv_1 mux4_2

$(STAMPS)/shorted: $(STAMPS)/extract $(JUDGED)
	$(SORREL) check shorted --cells $(SHORTED) --jobs $(JOBS)
	@touch $@

$(STAMPS)/claims: $(STAMPS)/extract $(NETS) $(JUDGED)
	$(SORREL) check claims --cells $(ALL) --cases $(CASES) --jobs $(JOBS)
	$(SORREL) report
	@touch $@

$(STAMPS)/acref: $(STAMPS)/extract $(NETS) $(JUDGED)
	$(SORREL) check acref --cells $(ALL) --cases $(CASES)
	@touch $@

$(STAMPS)/transient: $(STAMPS)/claims
	$(SORREL) check transient --cells $(ALL) --cases $(CASES) --jobs $(JOBS)
	@touch $@

$(SET_STAMPS)/driver: $(STAMPS)/extract
	$(SORREL) driver --cells $(CELLS) --jobs $(JOBS) --out $(REPORTS)
	@mkdir -p $(@D) && touch $@

$(STAMPS)/playback: $(STAMPS)/claims
	$(SORREL) playback --cells $(ALL)
	@touch $@

# The trial Liberty holds every characterised cell. The kit median of
# its trial sign-off decides which cells the written Liberty leaves out.
$(SET_STAMPS)/characterise: $(STAMPS)/playback
	$(SORREL) characterise --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS) --out $(TRIAL)
	@mkdir -p $(@D) && touch $@

# A cell that misses at unseen points leaves the Liberty ahead of the
# kit median.
$(SET_STAMPS)/unseen: $(SET_STAMPS)/characterise $(JUDGED)
	$(SORREL) check playback --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS) \
	    --grids $(basename $(TRIAL)).json --config $(CONFIG) --out $(REPORTS)
	@mkdir -p $(@D) && touch $@

# Energy against the kit's tables, a reported figure
COMMIT   := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

$(SET_STAMPS)/energykit: $(SET_STAMPS)/characterise $(JUDGED)
	$(SORREL) check energy-kit --liberty $(TRIAL) --out $(REPORTS) \
	    --label "trial Liberty of make SET=$(SET) at $(COMMIT)"
	@mkdir -p $(@D) && touch $@

# The unseen-point runs measure the energy at the grid corners too.
$(SET_STAMPS)/power: $(SET_STAMPS)/unseen $(JUDGED)
	$(SORREL) check power --cells $(CELLS) --unseen $(REPORTS)/playback.json --out $(REPORTS)
	@mkdir -p $(@D) && touch $@

$(SET_STAMPS)/median: $(SET_STAMPS)/unseen $(SET_STAMPS)/power $(JUDGED) $(CONFIG)
	$(SORREL) check median --config $(CONFIG) --corner $(CORNER) --trial $(TRIAL) --out $(LIBERTY) \
	    --unseen $(REPORTS)/playback.json --energy $(REPORTS)/power.json
	@touch $@

$(SET_STAMPS)/map: $(SET_STAMPS)/median $(JUDGED) synth/map.ys tests/cases/paths/small.v
	$(SORREL) check map --liberty $(LIBERTY) --out $(REPORTS)
	@touch $@

# The committed samples are the CI sample's Liberty and the reduction
# report, made by the same commands.
sample:
	$(MAKE) SET=sample flow
	cp build/lib/$(CORNER)/sorrel_$(CORNER).lib lib/sorrel_$(CORNER).lib
	$(SORREL) report --summary reports/reduction.md --label "make sample"

# The generated nets are committed; this remakes them from the kit.
nets: $(VENV)/.done
	$(SORREL) generate --out tests/cases/nets

# ----------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------

# The kit median of the library from the corrected RC, the C-only and the
# kit's plain netlists. It characterises the library three times, so it
# is kept out of flow and check, and extracts only when a netlist is missing.
VARIANT_NETS := $(foreach cell,$(LIBRARY),build/extracted/sky130_fd_sc_hd__$(cell).spice \
                  build/extracted/c-only/sky130_fd_sc_hd__$(cell).spice)

$(VARIANT_NETS):
	$(MAKE) $(STAMPS)/extract

variants: $(VENV)/.done $(VARIANT_NETS)
	$(SORREL) variants --cells $(LIBRARY) --corner $(CORNER) --jobs $(JOBS) \
	    --config signoff/library.toml

# ----------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------

# Fixed set of every [[fault]] entry: three generated cases and two cell
# networks. The module is run from the working folder, so that a patched
# copy of the project runs its own sources and not the installed ones.
FAULT_CELLS := buf_8 fa_1
FAULT_CASES := tree_300 tree_1000 bus_2400
FAULT_NETS  := buf_8/X+1 fa_1/A+6 tree_300/tree_300 tree_1000/tree_1000 \
               bus_2400/bus_2400_a+2

faults:
	test -x $(VENV)/bin/python || $(MAKE) $(VENV)/.done
	$(VENV)/bin/python -m sorrel.cli check claims --cells $(FAULT_CELLS) \
	    --cases $(FAULT_CASES) --only $(FAULT_NETS) --out build/faults --jobs $(JOBS)

# Energy of buf_8 A to X with the zeroth-moment fault, a reported figure.
# It rebuilds the reduction of buf_8 in a patched copy and runs ngspice on
# three netlists, about 15 s on 2 cores, so it is kept out of check.
fault-energy: $(STAMPS)/playback
	$(SORREL) fault-energy --jobs 2

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

test: $(VENV)/.done
	$(VENV)/bin/python -m pytest -q

# CI's test command: the sample and its sign-off
check: test
	$(MAKE) SET=sample flow
	signoff run signoff/sorrel.toml

library-check:
	$(MAKE) SET=library flow
	signoff run signoff/library.toml

clean:
	rm -rf build
