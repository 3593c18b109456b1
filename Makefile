PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := lvds_term_100 lvds_rx_1 lvds_bias_1
CONFIG := signoff/lvds.toml

.PHONY: all cells views lock signoff test clean

all: signoff

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

cells: $(PY)
	$(PY) -m lvdscells.build $(CELLS)

views: cells
	cp build/lef/*.lef lef/
	$(PY) -m lvdscells.benchgen --out benches

lock:
	signoff lock

signoff: cells
	signoff run $(CONFIG)

test: $(PY)
	$(PY) -m pytest -q -p no:cacheprovider

clean:
	rm -rf build
