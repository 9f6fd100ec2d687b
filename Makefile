# ticstart: tables, benches and sign-off

PYTHON ?= python3
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables tables-check layout layout-check picture models unit sim signoff pending test crossings record plot-runs plots sheet-runs clean

all: test

setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Device tables for sizing; the digest in doc/ is committed
tables: setup
	$(PYTHON) tools/tables.py -j $(JOBS) --out build/tables --summary doc/device_tables.md

tables-check: setup
	$(PYTHON) tools/tables.py -j $(JOBS) --out build/tables --summary build/tables/device_tables.md
	diff -u doc/device_tables.md build/tables/device_tables.md

# Drawn blocks. layout/BLOCK.py writes the GDS into build/layout, the picture doc/BLOCK.png and, for
# the blocks in DRAWN_WELLS, the well-diode cell circuits/BLOCK_wells.spice. The picture and the well
# cell are committed, and layout-check draws every block afresh and fails on any that differs
DRAWN := sbi_ring detector pump clock_buffer header stop_gate
DRAWN_WELLS := sbi_ring detector pump clock_buffer stop_gate

layout: setup
	@for block in $(DRAWN); do \
	  case " $(DRAWN_WELLS) " in *" $$block "*) wells="--wells circuits/$${block}_wells.spice";; *) wells="";; esac; \
	  echo "$(PYTHON) layout/$$block.py --gds build/layout/$$block.gds $$wells"; \
	  $(PYTHON) layout/$$block.py --gds build/layout/$$block.gds $$wells || exit 1; \
	done

layout-check: setup
	$(PYTHON) tools/layout_check.py $(DRAWN) --wells $(DRAWN_WELLS) --gds build/layout --out build/layout/check

picture: setup
	@for block in $(DRAWN); do \
	  echo "$(PYTHON) layout/$$block.py --png doc/$$block.png"; \
	  $(PYTHON) layout/$$block.py --png doc/$$block.png || exit 1; \
	done

# Averaged Verilog-A model, compiled by OpenVAF for ngspice
MODEL_OSDI := build/models/ticstart_avg.osdi

models: $(MODEL_OSDI)

$(MODEL_OSDI): models/ticstart_avg.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

unit: setup
	$(PYTHON) -m pytest -q tests

# Main job: start-up from a 200 mV step at the typical corner, on the drawn blocks that `layout` builds
sim: setup layout models
	signoff sim signoff/ticstart.toml ready --corner tt

signoff: setup layout-check models
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

# Crossings of the ranges, outside CI: each block's shortest bench at the corners that
# crossings/crossings.toml adds (ss with low R and C, ff with high R and C), and the detector's
# mismatch at the slow and fast corners at both temperatures (CROSS_MISMATCH= leaves it out). Logs and
# values go to build/crossings/; doc/crossings.md records the figures.
CROSSINGS := crossings/crossings.toml
CROSS_NOMINAL := ring80 ring_low settle quiet detector_alone
CROSS_CORNERS := ss_lowrc ff_highrc
CROSS_MISMATCH := ss_cold ff_hot $(CROSS_CORNERS)

crossings: setup layout-check models
	@mkdir -p build/crossings; failed=""; \
	for run in $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_NOMINAL),$(b):$(c):0)) \
	           $(foreach c,$(CROSS_MISMATCH),detector:$(c):30); do \
	  bench=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; samples=$${rest#*:}; \
	  out=build/crossings/$$bench-$$corner; \
	  echo "== $$bench at $$corner, $$samples mismatch samples"; \
	  if [ $$samples = 0 ]; then more="--samples 0"; else more=""; fi; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner $$more -j $(JOBS) --out $$out > $$out.log 2>&1 \
	    || failed="$$failed $$bench-$$corner"; \
	  grep -E '^row|mismatch:|exit code|error' $$out.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: runs with a missed row or a failure:$$failed"; exit 1; fi

# The model's long record, outside CI: the model bench at each corner, then a table of its figures
RECORD_CORNERS := tt ss_cold ff_hot

record: setup layout-check models
	@mkdir -p build/record; for corner in $(RECORD_CORNERS); do \
	  echo "== model at $$corner"; \
	  signoff sim signoff/ticstart.toml model --corner $$corner -j 3 --out build/record/$$corner \
	    > build/record/$$corner.log 2>&1 || { tail -n 5 build/record/$$corner.log; exit 1; }; \
	done
	$(PYTHON) tools/record_table.py build/record $(RECORD_CORNERS)

# Datasheet plots, outside CI: the runs go to build/sheet/, one folder a corner and bench, and
# tools/plots.py draws doc/plots/ from them. A run that misses a row still leaves its records, so a
# failed run is only reported here; the script fails on any record that is missing.
SHEET := datasheet/datasheet.toml
SWING_VIN := 0.05,0.06,0.07,0.08,0.1,0.12,0.15
DETECTOR_TEMPS := 0,10,20,27,35,45,55,70
PLOT_CORNERS := tt:27 ss_cold:0 ff_hot:70

plot-runs: setup layout-check models
	@mkdir -p build/sheet; \
	for pair in $(PLOT_CORNERS); do \
	  corner=$${pair%%:*}; temp=$${pair#*:}; \
	  for run in "ring80 swing --at vdd=$(SWING_VIN) --at temp=$$temp" \
	             "ready startup --at vdd=0.2 --at temp=$$temp" \
	             "detector detector --at temp=$(DETECTOR_TEMPS)"; do \
	    set -- $$run; bench=$$1; name=$$2; shift 2; out=build/sheet/$${name}_$$corner; \
	    echo "== $$bench at $$corner $$*"; \
	    signoff sim $(SHEET) $$bench --corner $$corner --samples 0 "$$@" -j $(JOBS) --out $$out > $$out.log 2>&1 \
	      || echo "   $$bench at $$corner: a row missed or the run failed, see $$out.log"; \
	  done; \
	done

plots: plot-runs record
	$(PYTHON) tools/plots.py --runs build/sheet --record build/record --out doc/plots

# The datasheet's other runs, outside CI: the lowest input for READY, start-up at 300 mV, the ring at
# 80 mV at 27 C (skew) and on its schematic (extraction), and the stage's DC sweeps
FLOOR_VIN := 0.12,0.13,0.14,0.15,0.16,0.17,0.18,0.19,0.2

sheet-runs: plot-runs
	@for pair in $(PLOT_CORNERS); do \
	  corner=$${pair%%:*}; temp=$${pair#*:}; \
	  for run in "ready floor --samples 0 --at vdd=$(FLOOR_VIN) --at temp=$$temp" \
	             "ready ready300 --samples 0 --at vdd=0.3 --at temp=0,27,70" \
	             "ring80 skew --samples 0 --at vdd=0.08 --at temp=27" \
	             "ring80 schematic --schematic --samples 0 --at vdd=0.08 --at temp=0,27,70"; do \
	    set -- $$run; bench=$$1; name=$$2; shift 2; out=build/sheet/$${name}_$$corner; \
	    echo "== $$bench at $$corner $$*"; \
	    signoff sim $(SHEET) $$bench --corner $$corner "$$@" -j $(JOBS) --out $$out > $$out.log 2>&1 \
	      || echo "   $$bench at $$corner: a row missed or the run failed, see $$out.log"; \
	  done; \
	done
	@echo "== stage_dc"; signoff sim $(SHEET) stage_dc -j $(JOBS) --out build/sheet/stage_dc > build/sheet/stage_dc.log 2>&1 \
	  || echo "   stage_dc: a row missed or the run failed, see build/sheet/stage_dc.log"
	@for pair in ss_cold:0 ff_hot:70; do corner=$${pair%%:*}; temp=$${pair#*:}; \
	  echo "== stage_dc at $$corner, 30 samples"; \
	  signoff sim $(SHEET) stage_dc --corner $$corner --at vdd=0.08 --at temp=$$temp -j $(JOBS) \
	    --out build/sheet/stage_mismatch_$$corner > build/sheet/stage_mismatch_$$corner.log 2>&1 \
	    || echo "   stage_dc at $$corner: a row missed or the run failed"; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit tables-check signoff pending

clean:
	rm -rf build
