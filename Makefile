CORNER ?= tt
CONFIG := signoff/maklink.toml
PYTHON ?= python3
BENCHES := loop model vco pump div pfd bias dcc dcc_vco dcc_range spur startup startup_latch supply

.PHONY: test signoff logic flow phase-error wire2x pushing datasheet $(BENCHES)

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make loop CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the controller's bench has no corner
logic:
	signoff sim $(CONFIG) logic --corner tt

# the controller through the stock ORFS flow, timed at its own slow and fast Liberty corners
flow:
	signoff sim $(CONFIG) flow --corner tt

signoff:
	signoff run $(CONFIG)

# static phase error predicted from the pump and PFD benches, beside the loop bench's, read
# from the run folders of a whole signoff run
phase-error:
	$(PYTHON) -m maklink.phase_error build/signoff/maklink/spec doc/phase_error_table.rst

# doubled-wire study, outside CI: spur, static error and duty at 1x and 2x wire load, at tt
# and at each row's least-margin corner in a whole run's values.csv
VALUES ?= build/signoff/maklink/spec/values.csv
VALUES_RUN ?= the whole signoff run in build/signoff/maklink
wire2x:
	$(PYTHON) -m maklink.wire2x --values $(VALUES) --values-run "$(VALUES_RUN)"

# the VCO's supply pushing split by supply group, outside CI, at the 4.5 GHz point that a VCO
# bench run at the same corner found, e.g. make pushing CORNER=ss_hot VCO_RUN=build/runs/vco/ss_hot
VCO_RUN ?= build/signoff/maklink.sim.vco/spec/vco/$(CORNER)
pushing:
	$(PYTHON) -m maklink.pushing --corner $(CORNER) --vco-run $(VCO_RUN)

# doc/datasheet.md and its plots from a whole signoff run's tables and run folders, e.g.
# make datasheet RUN=../clone/build/signoff/maklink REVISION=3e9c89f
# RUN may also list the folders of several signoff sim runs, which the datasheet then names.
RUN ?= build/signoff/maklink
REVISION ?=
datasheet:
	$(PYTHON) -m maklink.datasheet --run $(RUN) --revision "$(REVISION)"
