PYTHON_EXE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the benches that sign-off starts run `python3`, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# a Python with the klayout module: $(PYTHON_EXE) where it has one, else the environment's
KLAYOUT_PYTHON = $(shell $(PYTHON_EXE) -c "import klayout.db" 2>/dev/null && echo $(PYTHON_EXE) || echo $(PYTHON))

.PHONY: sim test pytest signoff env blocks crossings leakage threshold-curve model-sweeps layout layout-png records plots

sim: env layout
	signoff sim signoff/ormex.toml chain --corner tt

test: pytest signoff

env: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q pytest numpy
	$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout
	touch $@

blocks: env
	@for deck in benches/blocks/*.sp; do echo "== $$deck"; $(PYTHON) benches/blocks/run.py $$deck tt || exit 1; done

pytest: env
	$(PYTHON) -m pytest -q tests

signoff: env layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

crossings: env layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) benches/crossings.py --jobs 4 --leakages

model-sweeps: env layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) model/sweeps.py

leakage: env layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) benches/leakage.py

threshold-curve: env layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) benches/threshold_curve.py

layout: env build/gds/ormex_csa.gds

build/gds/ormex_csa.gds: layout/csa_core.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/csa_core.py $@

layout-png: env layout/csa_core.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/csa_core.py build/gds/ormex_csa.gds --png doc/csa_core_layout.png

# datasheet curves: records from sign-off benches at three corners, then the PNGs
records: env layout
	$(PYTHON) tools/records.py --jobs 3

# matplotlib is needed here only
plots: env layout-png
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py
