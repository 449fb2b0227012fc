CORNER ?= tt
CONFIG := signoff/maklink.toml
PYTHON ?= python3
BENCHES := loop vco pump div pfd bias dcc

.PHONY: test signoff $(BENCHES)

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make loop CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)
