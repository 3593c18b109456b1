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
	$(PY) -m lvdscells.benches --out benches

lock:
	signoff lock

signoff: cells
	signoff run $(CONFIG)

# One pytest worker a core. Each test module stays on one worker, so its module fixtures run once.
test: $(PY)
	$(PY) -m pytest -q -p no:cacheprovider -n auto --dist loadfile --no-loadscope-reorder --durations=20

clean:
	rm -rf build
