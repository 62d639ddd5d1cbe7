# gridtmrgen

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS ?=

.PHONY: all cells views unit signoff pending test strike clean

all: cells

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/done
	$(PYTHON) -m gridtmrgen $(CELLS)

views: cells
	$(PYTHON) -m gridtmrgen views

unit: $(VENV)/done
	@begin=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
	echo "=== unit tests: $$(( $$(date +%s) - begin )) s"; exit $$status

# signoff's verdict is kept while the pending list is printed
signoff: cells
	@begin=$$(date +%s); status=0; \
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/hvlib.toml || status=$$?; \
	echo "=== signoff run: $$(( $$(date +%s) - begin )) s"; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff

# strike-width study on the extracted library cells, written to doc/studies
strike: cells
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/hvlib.toml hvdff_x1 hvmaj3_x1 hvggf_x1 hvtmrdff_x1
	$(PYTHON) -m gridtmrgen.strike build/extracted/hvdff_x1.spice

clean:
	rm -rf build
