# gridtmrgen

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS ?=
# cells to characterise; empty means every drawn cell
MODELS ?=

.PHONY: all cells extract liberty views unit signoff pending test strike clean

all: cells extract liberty

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/done
	$(PYTHON) -m gridtmrgen $(CELLS)

# netlists with parasitics of every drawn cell, for characterisation
extract: $(VENV)/done
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/hvlib.toml \
	    $$($(PYTHON) -c 'from gridtmrgen.build import CELLS; print(*CELLS)')

# Liberty of every corner, and the Verilog models with the typical delays
liberty: $(VENV)/done
	@begin=$$(date +%s); $(PYTHON) -m gridtmrgen.characterise $(MODELS) && $(PYTHON) -m gridtmrgen.liberty; status=$$?; \
	echo "=== characterisation: $$(( $$(date +%s) - begin )) s on $$(nproc) cores"; exit $$status

views: $(VENV)/done
	$(PYTHON) -m gridtmrgen views

unit: $(VENV)/done
	@begin=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
	echo "=== unit tests: $$(( $$(date +%s) - begin )) s"; exit $$status

# signoff's verdict is kept while the pending list is printed; it checks the
# build that make left, so run make first
signoff: $(VENV)/done
	@begin=$$(date +%s); status=0; \
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/hvlib.toml || status=$$?; \
	echo "=== signoff run: $$(( $$(date +%s) - begin )) s"; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The unit tests take one core and signoff the rest, so they run side by side.
test:
	@$(MAKE) --no-print-directory -j2 unit signoff

# strike-width study on the extracted library cells, written to doc/studies
strike: cells
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/hvlib.toml hvdff_x1 hvmaj3_x1 hvggf_x1 hvtmrdff_x1
	$(PYTHON) -m gridtmrgen.strike build/extracted/hvdff_x1.spice

clean:
	rm -rf build
