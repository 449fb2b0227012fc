CORNER ?= tt
CONFIG := signoff/maklink.toml
PYTHON ?= python3
BENCHES := loop model vco pump div pfd bias dcc spur

.PHONY: test signoff logic phase-error $(BENCHES)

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

# static phase error predicted from the pump and PFD benches, beside the loop bench's, read
# from the run folders of a whole signoff run
phase-error:
	$(PYTHON) -m maklink.phase_error build/signoff/maklink/spec doc/phase_error_table.rst
