PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff blocks crossings leakage model-sweeps layout layout-png records plots

sim:
	signoff sim signoff/ormex.toml chain --corner tt

test: pytest signoff

blocks:
	@for deck in benches/blocks/*.sp; do echo "== $$deck"; $(PYTHON) benches/blocks/run.py $$deck tt || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

crossings: layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) benches/crossings.py --jobs 4

model-sweeps: layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) model/sweeps.py

leakage: layout
	signoff extract signoff/ormex_csa.toml ormex_csa
	$(PYTHON) benches/leakage.py

PYTHON_EXE ?= python3

layout: build/gds/ormex_csa.gds

build/gds/ormex_csa.gds: layout/csa_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/csa_core.py $@

layout-png: layout/csa_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/csa_core.py build/gds/ormex_csa.gds --png doc/csa_core_layout.png

# datasheet curves: records from sign-off benches at three corners, then the PNGs
records: layout
	$(PYTHON) tools/records.py --jobs 3

plots: layout-png
	$(PYTHON) tools/plots.py
