PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff blocks crossings

sim:
	signoff sim signoff/ormex.toml chain --corner tt

test: pytest signoff

blocks:
	@for deck in benches/blocks/*.sp; do echo "== $$deck"; $(PYTHON) benches/blocks/run.py $$deck tt || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

crossings:
	$(PYTHON) benches/crossings.py --jobs 4
