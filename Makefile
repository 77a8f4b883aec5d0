PYTHON ?= python3
CONFIG := signoff/mote_quad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := receive gain s11 quiescent wakeup powerdown stability nf

.PHONY: setup test signoff pending $(BENCHES) clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner tt

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
