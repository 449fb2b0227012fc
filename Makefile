CORNER ?= tt
CONFIG := signoff/maklink.toml
PYTHON ?= python3
BENCHES := loop model vco pump div pfd bias dcc

.PHONY: test signoff logic $(BENCHES)

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make loop CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's bench has no corner
logic:
	signoff sim $(CONFIG) logic --corner tt

signoff:
	signoff run $(CONFIG)
