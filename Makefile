SIGNOFF ?= signoff
CONFIG := signoff/dublo.toml
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
VENV := build/venv

# The command benches (trim, model) run python3 -m dublo..., which needs numpy and scipy from the venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Corners by the short names of the specification
CORNER ?= tt
corner = $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
temp = $(if $(TEMP),--at temp=$(TEMP))
vddc = $(if $(VDDC),--at vdd=$(VDDC))

.PHONY: typ start trim sweep cases test check osdi layout lef picture pex margin early-kick settle crossings gate-res gate-res-netlist boost-margin hold boost-body routes model model-fits model-sweep trim-yield drift datasheet

typ: layout
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

start: layout
	$(SIGNOFF) sim $(CONFIG) startup --corner $(corner) --samples 0 $(temp) $(vddc)

trim: layout $(VENV)/bin/python
	$(SIGNOFF) sim $(CONFIG) trim --corner $(corner) $(temp)

sweep: layout
	$(SIGNOFF) sim $(CONFIG) sweep

# Regenerates tests/cases/sweep_*.csv from the runs of `make sweep`
cases: sweep $(VENV)/bin/python
	$(VENV)/bin/python -m dublo.cases

# Python packages of the trim, the measurements and the tests, in a venv of their own
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet numpy scipy pytest

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

check: test osdi pex

# The Verilog-A model, compiled for ngspice
OPENVAF ?= openvaf
osdi: build/model/dublo.osdi
build/model/dublo.osdi: model/dublo.va
	mkdir -p build/model
	$(OPENVAF) model/dublo.va -o $@

# The drawn blocks and the macro that assembles them, each redrawn only when its script changes,
# so that targets run side by side never read a GDS that another is rewriting. Magic writes the
# macro's LEF with its GDS.
BLOCKS := dublo_core dublo_buffer dublo_div2 dublo_div4 dublo_feed dublo_trim
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/dublo.gds
build/layout/dublo.gds: $(BLOCKS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$< </dev/null >build/layout/$*.log 2>&1
	@grep '^DUBLO' build/layout/$*.log
	@test -s $@ || { tail -20 build/layout/$*.log >&2; exit 1; }

# The macro's LEF, as Magic wrote it with the GDS
lef: build/layout/dublo.gds
	mkdir -p lef
	cp build/layout/dublo.lef lef/dublo.lef

# doc/<cell>_layout.png for every block and the macro, drawn from its GDS by doc/layout_picture.py
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) doc/layout_picture.py $(BLOCKS) dublo

# Every bench of the macro on its whole extraction, the macro's own sign-off run, and every drawn
# block's. The benches of signoff/dublo.toml are by far the longest, so the other runs go beside
# them on two cores. Every run goes through, so one failure does not hide another.
BLOCK_CONFIGS := macro core buffer div2 div4 feed trim
# The block configurations wait for the rows of signoff/dublo.toml (its table.md), and then run
# beside its planted faults, which leave most cores idle.
pex: layout osdi $(VENV)/bin/python
	mkdir -p build/signoff
	rm -f build/signoff/dublo/spec/table.md
	$(SIGNOFF) run $(CONFIG) -j 8 >build/signoff/dublo.log 2>&1 & whole=$$!; status=0; \
	while kill -0 $$whole 2>/dev/null && [ ! -f build/signoff/dublo/spec/table.md ]; do sleep 10; done; \
	for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run signoff/$$config.toml -j 3 || status=1; done; \
	wait $$whole || status=1; cat build/signoff/dublo.log; exit $$status

# Start-up against VDDC at every corner, for the critical supply and the lowest supply that
# meets 50 ns
MARGIN_SUPPLIES ?= 0.46,0.48,0.5,0.52,0.54,0.56,0.57,0.58,0.6
margin: layout
	$(SIGNOFF) sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --samples 0 --at vdd=$(MARGIN_SUPPLIES) --at stop_ns=120 -j 4 \
		--out build/signoff/margin

# The early kick: the start-up bench at ss_cold with the kick at the start of the ramp
early-kick: layout
	$(SIGNOFF) sim $(CONFIG) startup --corner ss_cold --samples 0 --at kick_at=0 --at stop_ns=120 --out build/signoff/early_kick

# The sweep's fast start against long runs from the ramp
settle: layout
	$(SIGNOFF) run tb/settle.toml

# Each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: layout
	$(SIGNOFF) run tb/crossings.toml

# The extracted macro with the drawn gate resistance of each pair device in series with its gates
gate-res: gate-res-netlist
	$(SIGNOFF) run tb/gate_res.toml

gate-res-netlist: layout
	$(SIGNOFF) extract signoff/macro.toml dublo
	mkdir -p build/gate_res
	ohm=$$(sed -n 's/.*gate resistance \([0-9.]*\) ohm.*/\1/p' build/layout/dublo_core.log); \
	test -n "$$ohm" || { echo "no gate resistance in build/layout/dublo_core.log" >&2; exit 1; }; \
	awk -v r=$$ohm '$$1 ~ /^X/ && /nfet_01v8_lvt/ && ($$3 == "TP" || $$3 == "TN") && $$2 != $$3 {$$3 = $$3 "_gate"} \
		/^\.ends/ {print "RGP TP TP_gate " r; print "RGN TN TN_gate " r} {print}' \
		build/extracted/dublo.spice > build/gate_res/dublo.spice

# START-BOOST MODE
# The start with VDDB absent (code 0) against VDDC at every corner, on the extracted macro and with
# the pair's drawn gate resistance, for the lowest boosted start supply
# signoff sim exits non-zero when a supply gives no figure, as the low ones of a sweep do; the record
# step reads every run and fails on one that did not finish.
BOOST_SUPPLIES ?= 0.4,0.42,0.44,0.46,0.48,0.5,0.52,0.55
boost-margin: gate-res-netlist $(VENV)/bin/python
	-$(SIGNOFF) sim $(CONFIG) boost_start --corner tt,ss_cold,ff_hot --samples 0 --at vdd=$(BOOST_SUPPLIES) --at from_op=0 \
		-j 8 --out build/signoff/boost_margin
	-$(SIGNOFF) sim tb/gate_res.toml boost_start --corner tt,ss_cold,ff_hot --at vdd=$(BOOST_SUPPLIES) --at from_op=0 \
		-j 8 --out build/signoff/boost_margin_gate_res
	$(VENV)/bin/python -m dublo.records boost-margin

# The power-up sequence (VDDB at 40 ns, code 31 at 60 ns) against VDDC at every corner, for the lowest
# supply at which the normal mode keeps 0.4 V through both steps
HOLD_SUPPLIES ?= 0.4,0.42,0.44,0.46,0.48,0.5,0.52,0.54,0.56,0.58,0.6
hold: layout $(VENV)/bin/python
	-$(SIGNOFF) sim $(CONFIG) sequence --corner tt,ss_cold,ff_hot --samples 0 --at vdd=$(HOLD_SUPPLIES) -j 8 --out build/signoff/hold
	$(VENV)/bin/python -m dublo.records hold

# BODY and the currents of its network and of the vertical npn, booked from the kit's models at the
# levels of the boost benches of the last sign-off run (make check)
boost-body: $(VENV)/bin/python
	$(VENV)/bin/python -m dublo.records boost-body

# The routes' capacitance: the whole macro and each block alone, extracted, into doc/records/routes.csv
routes: layout $(VENV)/bin/python
	$(SIGNOFF) extract signoff/macro.toml dublo
	for config in core buffer feed div2 div4 trim; do $(SIGNOFF) extract signoff/$$config.toml dublo_$$config || exit 1; done
	$(VENV)/bin/python -m dublo.records routes

# MODEL
# Fit and agreement at one corner
model: layout osdi $(VENV)/bin/python
	$(SIGNOFF) sim $(CONFIG) model --corner $(corner) $(temp)

# The fit at every corner, nominal and with 8 fixed-seed mismatch samples, for the records
model-fits: layout osdi $(VENV)/bin/python
	$(SIGNOFF) sim tb/records.toml fit -j 6 --out build/signoff/model_fits

# The model at all 32 codes beside the transistor sweep of the last sign-off run (make check)
model-sweep: osdi $(VENV)/bin/python
	$(VENV)/bin/python -m dublo.records sweep

# A part trimmed at tt and 27 C, measured at its code at 0 and 70 C in the same run
drift: layout $(VENV)/bin/python
	$(SIGNOFF) sim tb/records.toml drift --corner tt --out build/signoff/drift
	$(VENV)/bin/python -m dublo.records drift

# The production trim on 1000 model parts a corner, from the mismatch of model-fits
trim-yield: osdi $(VENV)/bin/python
	$(VENV)/bin/python -m dublo.records yield --parts 1000 --seed 1

# DATASHEET
# doc/datasheet.md and its plots from the last sign-off runs (make pex) and the records in doc/records
RUN ?= make check in this workspace
datasheet: build/signoff/dublo/report.json osdi $(VENV)/bin/python
	$(VENV)/bin/python -m dublo.records sweep
	$(VENV)/bin/python -m dublo.datasheet --run "$(RUN)"

build/signoff/dublo/report.json:
	$(MAKE) pex
