PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/sram6t.toml
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MC_SAMPLES := 1000
MC_SIM := signoff sim $(CONFIG) cell_butterfly cell_write --corner tt --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc

.PHONY: all build reduced fault-build signoff test unit views tables size mc periphery periphery-size decks cost \
	reduction reduction-write retention march march-short march-package march-sensor crossings variants rules rules-check clean \
	screen-reference screen-check address-check verilog-check datasheet

all: signoff

$(PY):
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet pytest scipy matplotlib

build:
	$(PYTHON) -m skysizer build
	$(MAKE) reduced

# Magic's netlist of every cell, which the periphery decks include; the tile's benches
# run on its R and C netlist reduced by skysizer.reduce
reduced:
	signoff extract -D tile_netlist= $(CONFIG) --out build/signoff/extract
	$(PYTHON) -m skysizer.reduce

# the build of a fault that patches the tile: a layout that no longer matches its schematic
# cannot be extracted, and then leaves no netlist behind for lvs and the benches to find
fault-build:
	rm -f build/extracted/sram6t_16x16.spice build/reduced/sram6t_16x16.spice
	$(PYTHON) -m skysizer build
	-$(MAKE) reduced

# the fault-free tile netlist kept before a fault's build, and the screen of the rebuilt tile against it
# (the faults check's pulldown_open_screen); a tree without a kept netlist is screened against itself,
# as the faults check's run on the unpatched copy is
screen-reference:
	mkdir -p build/reference
	cp build/reduced/sram6t_16x16.spice build/reference/sram6t_16x16.spice

screen-check:
	test -f build/reference/sram6t_16x16.spice || $(MAKE) screen-reference
	$(PYTHON) -m skysizer.iddt layout --name pulldown_open --reference build/reference/sram6t_16x16.spice

# the one-hot address pattern on the tile's schematic (the faults check's addressing faults)
address-check:
	$(PYTHON) -m skysizer.address --netlist build/spice/sram6t_16x16.spice

# the committed Verilog model on the March's and the address pattern's vectors in iverilog, against the
# reads of the transistor-level runs (the faults check's model faults)
verilog-check:
	$(PYTHON) -m skysizer.verilog_check

signoff: build
	signoff run $(CONFIG)

unit: $(PY) build
	$(PY) -m pytest -q

test: unit signoff rules

# the kit's rules LU.b and wide-metal spacing measured by the own scripts on every built layout
RULE_LAYOUTS := $(patsubst %,build/gds/%.gds,sram6t_cell sram6t_array2x2 sram6t_precharge sram6t_write_driver \
	sram6t_sense_amp sram6t_row_decoder sram6t_16x16)

rules: build
	$(MAKE) rules-check

rules-check:
	$(PYTHON) -m rules.latchup_lub $(RULE_LAYOUTS)
	$(PYTHON) -m rules.wide_metal_spacing $(RULE_LAYOUTS)

# device tables from ngspice sweeps, committed under data/tables
tables:
	$(PYTHON) -m skysizer.tables -j $(JOBS)

# chosen sizes from the tables, committed as data/sizes.toml
size: $(PY)
	$(PY) -m skysizer.optimise -j $(JOBS)

# 1000 mismatch samples of the extracted bitcell at tt, reported in reports/mc_bitcell.md
mc: build
	$(MC_SIM)
	$(PYTHON) -m skysizer.mc build/mc --samples $(MC_SAMPLES) --out reports/mc_bitcell.md --command "$(MC_SIM)"

# periphery sizes from the tables and the loads, committed as data/periphery.toml
periphery-size:
	$(PYTHON) -m skysizer.periphery size

# periphery benches at the five corners on the extracted cells, reported in reports/periphery.md
periphery: build
	$(PYTHON) -m skysizer.periphery characterise -j $(JOBS)

# the periphery and tile benches with long runs of bitcells, committed under benches/
decks:
	$(PYTHON) -m skysizer.benchdecks

# the reduced tile netlist against the full extraction at three corners, reported in reports/reduction.md
reduction: build
	$(PYTHON) -m skysizer.reduction -j $(JOBS)

# retention voltage of the tile at the five corners, outside the sign-off
retention: build
	signoff sim signoff/retention.toml retention --corner tt,ff_m40,ff_125,ss_m40,ss_125 -j $(JOBS) --out build/retention

# CPU seconds per simulated ns of the extracted tile, free and on two cores, reported in reports/tile_cost.md
cost:
	$(PYTHON) -m skysizer.costprobe

# the full March at every corner with both backgrounds, reported in reports/march.md
march: build
	$(PYTHON) -m skysizer.march_full -j $(JOBS)

# the short form at tt alone, records in build/march/tt
march-short: build
	$(PYTHON) -m skysizer.march --form short --corner tt --out build/march/tt

# the short March at tt with the bypass and the bond wire moved and at a 5 ps step, each against the
# nominal run, reported in reports/march_package.md
march-package: build
	$(PYTHON) -m skysizer.march_package -j $(JOBS)

# the package sweep's pin currents through a sensor of finite bandwidth, from the run folders of
# make march-package, reported in reports/march_sensor.md
march-sensor:
	$(PYTHON) -m skysizer.march_sensor

# every block's shortest bench at the crossings of signoff/crossings.toml, and the split supply against the
# table model, reported in reports/crossings.md; fails on a case that misses and is not listed in signoff/crossings.misses
crossings: build $(PY)
	$(PY) -m skysizer.crossings -j $(JOBS)

# the tile of two other cell pitches (tests/cases/variants), each with its own periphery sizes, built under
# build/variants and checked by drc and lvs, reported in reports/variants.md
variants: build
	$(PYTHON) -m skysizer.variants run

# the datasheet's tables and plots from one sign-off run's folder; RUN_COMMIT and RUN_COMMAND name the
# commit and the command of the run, which the folder itself does not record
RUN ?= build/signoff/sram6t
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_COMMAND ?= make signoff

datasheet: $(PY)
	$(PY) -m skysizer.datasheet $(RUN) --commit $(RUN_COMMIT) --run-command "$(RUN_COMMAND)"

# refresh the committed views after a change that moves them
views: build
	cp build/lef/*.lef views/lef/
	mkdir -p views/spice views/xschem
	cp build/spice/sram6t_16x16.spice views/spice/
	cp build/xschem/sram6t_16x16.sym views/xschem/
	cp build/verilog/sram6t_16x16.v views/

clean:
	rm -rf build

# the tile's write margin of the full and the reduced netlist at 1 mV steps, a section of
# reports/reduction.md
reduction-write: build
	$(PYTHON) -m skysizer.reduction_write -j $(JOBS)
