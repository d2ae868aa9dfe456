SIGNOFF ?= signoff
CONFIG := signoff/dublo.toml
PYTHON ?= python3

# Corners by the short names of the specification
CORNER ?= tt
corner = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
temp = $(if $(TEMP),--at temp=$(TEMP))
vddc = $(if $(VDDC),--at vdd=$(VDDC))

.PHONY: typ start trim sweep cases test check pex model datasheet

typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

start:
	$(SIGNOFF) sim $(CONFIG) startup --corner $(corner) --samples 0 $(temp) $(vddc)

trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner $(corner) $(temp)

sweep:
	$(SIGNOFF) sim $(CONFIG) sweep

# Regenerates tests/cases/sweep_*.csv from the runs of `make sweep`
cases: sweep
	$(PYTHON) -m dublo.cases

test:
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

pex model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
