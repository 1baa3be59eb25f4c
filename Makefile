# ------------------------------------------------------------------------------
# Makefile -- becnotch benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG  := signoff/becnotch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

.PHONY: typ corners check test signoff

typ:
	signoff sim $(CONFIG) modulator --corner tt

corners:
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) modulator --corner $$corner || exit 1; done

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: test
	$(MAKE) signoff
