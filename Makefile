# ------------------------------------------------------------------------------
# Makefile -- becnotch benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG  := signoff/becnotch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

CORNER  ?= tt
AMP     ?= -6
DELTA   ?= 0.005

# Every target that simulates the first integrator takes its extracted
# netlist, which `make layout` redraws whenever a source of it changes.
CROSSINGS   := crossings/crossings.toml
EXTRACTED   := build/layout/integrator1.sim.spice
LAYOUT_SRC  := cells/integrator1.spice cells/ota1.spice cells/sc_cmfb.spice cells/tgate.spice
LAYOUT_DEPS := $(LAYOUT_SRC) layout/integrator1.tcl layout/check.tcl layout/lvs_setup.tcl \
               signoff/integrator1.toml python/becnotch/netlist.py

.PHONY: typ corners mc model sndr stretch cal logic datasheet check test signoff

# the modulator deck alone; the sign-off runs it inside the modulator command
# bench, with the model
typ: $(EXTRACTED)
	signoff sim $(CROSSINGS) modulator_deck --corner tt --out build/typ

corners: $(EXTRACTED)
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CROSSINGS) modulator_deck --corner $$corner --out build/corners/$$corner || exit 1; done

# the benches whose rows take mismatch samples, at tt
mc: $(EXTRACTED)
	signoff sim $(CONFIG) psrr calibration --corner tt --out build/mc
	signoff sim crossings/crossings.toml trim_top --corner tt --out build/mc_trim

# block runs at one corner, then the fitted model parameters; both need the
# extracted first integrator of `make layout`
model: $(EXTRACTED)
	signoff sim model/fit.toml model --corner $(CORNER) --out build/model

sndr: $(EXTRACTED)
	AMP=$(AMP) DELTA=$(DELTA) signoff sim model/fit.toml sndr_at --corner $(CORNER) --out build/sndr

# the model with three levels and with ota1's flicker noise taken out, on the
# block fits of the last sign-off's modulator bench
STRETCH_FITS ?= build/signoff/becnotch/spec/modulator

stretch:
	PYTHONPATH=python $(PYTHON) -m becnotch.stretch --fits $(STRETCH_FITS) --out build/stretch

# the cal_ctrl search on the model, seeded with the offset of every mismatch
# sample of the offset bench
cal: $(EXTRACTED)
	signoff sim $(CONFIG) calibration --corner tt --out build/cal

# cal_ctrl's self-checking bench, reset test and routed block
logic:
	signoff sim $(CONFIG) logic_bench logic_flow --out build/logic_run

# plots and the results table of doc/datasheet.rst, from the last `make signoff`
datasheet:
	PYTHONPATH=python $(PYTHON) doc/plots.py build/signoff/becnotch doc
	$(PYTHON) doc/datasheet_table.py build/signoff/becnotch/spec/values.csv

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# the drawn integrator is built before the sign-off reads it
check: test
	$(MAKE) layout
	$(MAKE) signoff

# ------------------------------------------------------------------------------
# crossings and power-up, run outside CI
# ------------------------------------------------------------------------------
CROSSING_CORNERS := ss_cold_plow ss_hot_plow ff_hot_lv ff_hot_lv_phigh ff_cold_phigh
CROSSING_BENCHES := startup pm_integrator pm_resonator settle psrr ota1_margins \
                    cmfb_recovery resonator trim_dac tgate comparator
NETLIST          ?= extracted
CROSSINGS_OUT    ?= build/crossings/$(NETLIST)
POWERUP_OUT      ?= build/powerup
CROSSINGS_JOBS   ?= 2

.PHONY: crossings powerup

# Every crossing runs and the table is written before a failure stops the
# target. --samples 0 runs psrr once, without mismatch. NETLIST=schematic runs
# the first integrator from schematic and writes the notes' second table.
CROSSINGS_FLAGS := $(if $(filter schematic,$(NETLIST)),--schematic,)

crossings: $(EXTRACTED)
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 $(CROSSINGS_FLAGS) -j $(CROSSINGS_JOBS) \
	    --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1 || status=1; \
	  cat $(CROSSINGS_OUT)/$$corner.log; \
	done; \
	$(PYTHON) crossings/table.py $(CROSSINGS_OUT) --config $(CROSSINGS) --netlist $(NETLIST) || status=1; \
	exit $$status

powerup: $(EXTRACTED)
	signoff sim $(CROSSINGS) powerup --corner ss_cold -j 1 --out $(POWERUP_OUT)

# ------------------------------------------------------------------------------
# integrator1 layout: drawing, Magic and KLayout DRC, LVS, extraction
# ------------------------------------------------------------------------------
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
LAYOUT_OUT  := build/layout

.PHONY: layout

$(EXTRACTED): $(LAYOUT_DEPS)
	$(MAKE) layout

# Dummy MIM units with both plates on vssa are dropped before netgen, as the
# sign-off LVS drops shorted dummies.
layout:
	rm -rf $(LAYOUT_OUT) && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > build/layout.log 2>&1
	@mv build/layout.log $(LAYOUT_OUT)/draw.log
	@grep -q '^BLOCK integrator1 ' $(LAYOUT_OUT)/draw.log || { tail -n 20 $(LAYOUT_OUT)/draw.log; exit 1; }
	cd $(LAYOUT_OUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/check.tcl < /dev/null > check.log 2>&1
	@grep '^MAGIC DRC' $(LAYOUT_OUT)/check.log
	@grep -q '^MAGIC DRC 0$$' $(LAYOUT_OUT)/check.log || { cat $(LAYOUT_OUT)/integrator1.drc; exit 1; }
	klayout -b -r $(KLAYOUT_DRC) -rd input=$(abspath $(LAYOUT_OUT))/integrator1.gds -rd top_cell=integrator1 \
	  -rd report=$(abspath $(LAYOUT_OUT))/integrator1.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
	  > $(LAYOUT_OUT)/klayout.log 2>&1
	@! grep -q '^ERROR' $(LAYOUT_OUT)/klayout.log || { grep '^ERROR' $(LAYOUT_OUT)/klayout.log; exit 1; }
	@test -f $(LAYOUT_OUT)/integrator1.lyrdb
	@echo "KLAYOUT DRC $$(grep -c '<item>' $(LAYOUT_OUT)/integrator1.lyrdb)"
	@! grep -q '<item>' $(LAYOUT_OUT)/integrator1.lyrdb
	cat $(LAYOUT_SRC) > $(LAYOUT_OUT)/schematic.spice
	awk '!(/cap_mim/ && $$2 == $$3)' $(LAYOUT_OUT)/integrator1.lvs.spice > $(LAYOUT_OUT)/integrator1.lvs.kept.spice
	netgen -batch lvs "$(LAYOUT_OUT)/integrator1.lvs.kept.spice integrator1_flat" \
	  "$(LAYOUT_OUT)/schematic.spice integrator1" layout/lvs_setup.tcl $(LAYOUT_OUT)/lvs.report \
	  > $(LAYOUT_OUT)/lvs.log 2>&1
	@grep -q '^Final result: Circuits match uniquely' $(LAYOUT_OUT)/lvs.report || { tail -n 30 $(LAYOUT_OUT)/lvs.report; exit 1; }
	@! grep -qi 'property errors' $(LAYOUT_OUT)/lvs.report || { echo "LVS property errors"; exit 1; }
	@test -s $(LAYOUT_OUT)/integrator1.pex.spice
	@echo "LVS match, $$(grep -c '^C' $(LAYOUT_OUT)/integrator1.pex.spice) capacitors in $(LAYOUT_OUT)/integrator1.pex.spice"
	signoff extract signoff/integrator1.toml integrator1 > $(LAYOUT_OUT)/extract.log 2>&1 || { cat $(LAYOUT_OUT)/extract.log; exit 1; }
	PYTHONPATH=python $(PYTHON) -m becnotch.netlist integrator1 build/extracted/integrator1.spice $(LAYOUT_OUT)/integrator1.sim.spice
