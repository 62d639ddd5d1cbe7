# gridtmrgen

SHELL := /bin/bash
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS ?=
# cells to characterise; empty means every drawn cell
MODELS ?=
# platform folder of the block, outside the repository
BLOCK_PLATFORM ?= /tmp/gridtmrgen/$(shell printf %s $(CURDIR) | sha256sum | cut -c1-12)/hv33
BLOCK_WORK := $(CURDIR)/build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/hv33/cfgreg8/base

.PHONY: all cells extract liberty block block-sim block-sta views unit signoff pending test strike blockstrike clean

# The Verilog models take their delays from the fresh Liberty and the block
# its cells' views, so every stage waits for the one before it.
all: $(VENV)/done
	@$(MAKE) --no-print-directory cells
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory liberty
	@$(MAKE) --no-print-directory block

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/done
	$(PYTHON) -m gridtmrgen $(CELLS)

# netlists with parasitics of every drawn cell, for characterisation
extract: $(VENV)/done
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/hvlib.toml \
	    $$($(PYTHON) -c 'from gridtmrgen.library import NAMES; print(*NAMES)')

# Liberty of every corner, and the Verilog models with the typical delays
liberty: $(VENV)/done
	@begin=$$(date +%s); $(PYTHON) -m gridtmrgen.characterise $(MODELS) && $(PYTHON) -m gridtmrgen.views.liberty; status=$$?; \
	echo "=== characterisation: $$(( $$(date +%s) - begin )) s on $$(nproc) cores"; exit $$status

# cfgreg8 placed and routed from scratch with OpenROAD-flow-scripts, on the
# views and Liberty in build/
block: $(VENV)/done
	@begin=$$(date +%s); status=0; \
	rm -rf build/block $(BLOCK_PLATFORM); \
	$(PYTHON) -m gridtmrgen.block.platform $(BLOCK_PLATFORM) && \
	MAKEFLAGS= $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    PLATFORM_DIR=$(BLOCK_PLATFORM) WORK_HOME=$(BLOCK_WORK) finish && \
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.gds build/block/ || status=$$?; \
	echo "=== block: $$(( $$(date +%s) - begin )) s"; exit $$status

# cfgreg8's routed netlist timed with its parasitics at tt and ss
block-sta: $(VENV)/done
	$(PYTHON) -m gridtmrgen.block.timing tt ss

# cfgreg8's netlist simulated over the cells' Verilog models
block-sim:
	@mkdir -p build/block-sim
	iverilog -g2012 -o build/block-sim/cfgreg8_tb.vvp block/cfgreg8_tb.v block/cfgreg8.v views/verilog/*.v
	vvp -n build/block-sim/cfgreg8_tb.vvp

views: $(VENV)/done
	$(PYTHON) -m gridtmrgen views

unit: $(VENV)/done
	@mkdir -p build/report; TIMEFORMAT="=== unit tests: %0R s wall, %0U s user, %0S s system"; \
	time $(PYTHON) -m pytest -v --junitxml=build/report/unit.xml tests

# signoff's verdict is kept while the pending list is printed; it checks the
# build that make left, so run make first
signoff: $(VENV)/done
	@status=0; TIMEFORMAT="=== signoff run: %0R s wall, %0U s user, %0S s system"; \
	time PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/hvlib.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The unit tests take one core and signoff the rest, so they run side by side.
# They are not run at a lower priority: flexcell's layout solver, which runs
# when the kit's package is imported, stops on a wall-clock timeout when it
# gets no CPU.
test:
	@$(MAKE) --no-print-directory -j2 unit signoff

# strike widths of every output on the extracted cells, and the max_capacitance
# they allow, written to views/max_capacitance.toml and doc/studies; run make
# liberty after it
strike: cells
	@$(MAKE) --no-print-directory extract
	@begin=$$(date +%s); $(PYTHON) -m gridtmrgen.benches.strike; status=$$?; \
	echo "=== strike: $$(( $$(date +%s) - begin )) s on $$(nproc) cores"; exit $$status

# strikes on cfgreg8's strobe path and lock bit, written to doc/studies
blockstrike: $(VENV)/done
	$(PYTHON) -m gridtmrgen.benches.blockstrike

clean:
	rm -rf build
