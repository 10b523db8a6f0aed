# ----------------------------------------------------------------------
# Makefile  SORREL flow and checks
# ----------------------------------------------------------------------

PYTHON   ?= python3.11
VENV     := .venv
SORREL   := $(VENV)/bin/sorrel
CORNER   := tt
CELLS    := buf_8 inv_1
ALL      := mux4_2 fa_1 a222oi_1 ebufn_2 sdfxtp_1 buf_8 inv_1 nand2_1 dfxtp_1
JOBS     ?= $(shell nproc)

.PHONY: all check test flow sample clean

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

flow: $(VENV)/.done
	$(SORREL) extract --cells $(ALL) --jobs $(JOBS)
	$(SORREL) check claims --cells $(ALL) --jobs $(JOBS)
	$(SORREL) playback --cells $(ALL)
	$(SORREL) characterise --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS)
	$(SORREL) check playback --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS)

# The committed sample is the Liberty of the flow, made by the same command.
sample: flow
	$(SORREL) characterise --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS) \
	    --out lib/sorrel_$(CORNER).lib
	rm -f lib/sorrel_$(CORNER).json

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

test: $(VENV)/.done
	$(VENV)/bin/python -m pytest -q

check: test flow
	signoff run signoff/sorrel.toml

clean:
	rm -rf build
