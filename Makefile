SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
CONFIG := signoff/tournel.toml
CONFIGS := signoff/tournel.toml signoff/tournel_amp.toml
CORNER ?= tt
MC ?= 0
# parallel simulations of make wakeup-mc
JOBS ?= 2
ALL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CORNERS := $(if $(filter all,$(CORNER)),$(ALL_CORNERS),$(CORNER))
SAMPLES := $(if $(filter 1,$(MC)),40,0)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/layout/tournel_amp.gds
# a recipe piped into tee fails when its command does
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: sim test pytest signoff layout layout-png extract crossings ctrl model twotone spectrum records datasheet wakeup-mc clean

sim: layout
	$(SIGNOFF) sim $(CONFIG) passband cm wakeup --corner $(CORNERS) --samples $(SAMPLES)

test: pytest layout signoff records
	$(MAKE) datasheet DATASHEET=build/datasheet/datasheet.md RUN="this make test"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || status=1; done; exit $$status

layout: $(GDS)

$(GDS): layout/tournel_amp.tcl layout/rows.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tournel_amp.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $(GDS) || { tail -20 build/layout/magic.log; echo "make layout: no GDS written" >&2; exit 1; }

# the committed picture of the layout, doc/tournel_amp_layout.png
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=$(GDS) -rd png=doc/tournel_amp_layout.png

extract: layout
	$(SIGNOFF) run signoff/tournel_amp.toml --only drc,lvs,pex
	$(SIGNOFF) extract signoff/tournel_amp.toml tournel_amp

# the wakeup bench over 40 mismatch samples at every corner; outside CI. figures in build/wakeup_mc/wakeup_mc.md;
# a sample with no figure fails the target. signoff sim's own status is ignored: a row missed at one sample
# must not stop the summary, which fails on any sample that printed nothing
wakeup-mc: layout
	rm -rf build/wakeup_mc && mkdir -p build/wakeup_mc
	-$(SIGNOFF) sim $(CONFIG) wakeup --corner $(ALL_CORNERS) --samples 40 -j $(JOBS) --out build/wakeup_mc/sim > build/wakeup_mc/sim.log 2>&1
	$(PYTHON) benches/wakeup_mc.py build/wakeup_mc/sim 40 $(ALL_CORNERS) > build/wakeup_mc/wakeup_mc.md
	@cat build/wakeup_mc/wakeup_mc.md

# each block's shortest bench once at the four crossings; outside CI
crossings: layout
	$(PYTHON) benches/crossings.py

# the logic through the stock flow (build/flow), and its routed netlist written as spice/tournel_ctrl.spice
ctrl:
	flow/run.sh build/flow
	$(PYTHON) flow/netlist_to_spice.py build/flow/results/sky130hd/tournel_ctrl/base/6_final.v

# the verilog-a model compiled, then against the transistors at the passband row's code, and its wide edge
# (CORNER=all: every corner). signoff sim's own status is ignored: the wide row misses with today's amplifier
# (signoff/pending); model_edge must be met and the wide row measured
model: layout
	@mkdir -p build/model
	openvaf model/tournel.va -o build/model/tournel.osdi
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --out build/model/sim | tee build/model/model.log
	@grep -q "^row model_edge, met" build/model/model.log
	@grep -q "^row model_wide_edge, \(met\|missed\)" build/model/model.log

# records on the model alone, its parameters fitted at tt by the model bench's code; outside ci
twotone spectrum: layout
	@mkdir -p build/model && rm -f build/model/$@.txt
	$(SIGNOFF) sim benches/model_records.toml $@ --corner tt --out build/model/$@_sim | tee build/model/$@.log
	@test -s build/model/$@.txt

# the model's records, both at tt
records: twotone spectrum

# doc/datasheet.md and its plots from the last `make signoff` (run there first when no report is present) and the
# model's records; a report older than its sources is refused. RUN names the run in the datasheet.
RUN ?= the last make signoff
DATASHEET ?= doc/datasheet.md
datasheet: build/model/twotone.txt build/model/spectrum.txt
	@test -f build/signoff/tournel/report.json -a -f build/signoff/tournel_amp/report.json \
		|| $(MAKE) signoff
	@mkdir -p $(dir $(DATASHEET))
	$(PYTHON) -m tournel.datasheet --out $(DATASHEET) --run "$(RUN)"

build/model/twotone.txt:
	$(MAKE) twotone

build/model/spectrum.txt:
	$(MAKE) spectrum

clean:
	rm -rf build
