PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/sram6t.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all build signoff test unit views clean

all: signoff

$(PY):
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet pytest

build:
	$(PYTHON) -m skysizer build

signoff: build
	signoff run $(CONFIG)

unit: $(PY) build
	$(PY) -m pytest -q

test: unit signoff

# refresh the committed views after a change that moves them
views: build
	cp build/lef/*.lef views/lef/

clean:
	rm -rf build
