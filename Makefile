# skbiquad: netlists, main job and checks

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = vtoi cccs rcnet cmfb bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = rcnet cmfb cccs
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pinned Python packages in a virtual environment of the project's own, first on PATH for
# every recipe and for the benches that signoff starts
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists layout model pictures plots main test pytest signoff thd-tones compression-transistors crossings \
	model-records model-plot hd3-budget offset-breakdown degeneration-sweep rppd-noise hold-crossings clean

all: main

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked
$(NETLISTS): build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@

# the behavioural model, compiled for ngspice's OSDI
model: build/model/skbiquad.osdi

build/model/skbiquad.osdi: model/skbiquad.va
	@mkdir -p build/model
	openvaf $< -o $@

# Magic draws each block from its script; its GDS lacks EXTBlock over poly resistors, which
# extblock.py adds, and kitrules.py then prints the worst LU.b reach and wide-metal space
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/run.tcl layout/extblock.py layout/kitrules.py | $(VENV)/installed
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_SCRIPT=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl </dev/null > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@grep '^magic drc' build/layout/$*.log | tail -1
	@test -f $@ || { tail -20 build/layout/$*.log; echo "no GDS from $<" >&2; exit 1; }
	python3 layout/extblock.py $@
	python3 layout/kitrules.py $@

# pictures for the docs, made by hand after a change of layout and committed; a block that is
# taller than wide gets a picture of its own shape
pictures: $(DRAWN:%=doc/%_layout.png)

PICTURE_cmfb = --width 400 --height 640
PICTURE_cccs = --width 300 --height 744

doc/%_layout.png: build/layout/%.gds layout/picture.py | $(VENV)/installed
	python3 layout/picture.py $< $@ $(PICTURE_$*)

# response at the five corners and noise density, outside CI, one run at a time; the PNGs are
# committed and benches/plots.py stops on a run that is missing or did not tune
PLOT_RESPONSE_CORNERS = tt ss_cold ss_hot ff_cold ff_hot
PLOT_NOISE_CORNERS = tt ss_hot

plots: venv netlists layout
	@mkdir -p build/plots
	@failed=""; \
	for run in $(PLOT_RESPONSE_CORNERS:%=tune/%) $(PLOT_NOISE_CORNERS:%=noise/%); do \
	    bench=$${run%/*}; corner=$${run#*/}; \
	    signoff sim signoff/biquad.toml $$bench --corner $$corner --samples 0 --out build/plots/$${bench}_$$corner \
	        > build/plots/$${bench}_$$corner.log 2>&1 || failed="$$failed $${bench}_$$corner"; \
	done; \
	test -z "$$failed" || echo "runs that failed:$$failed, logs in build/plots" >&2; \
	python3 benches/plots.py && test -z "$$failed"

main: venv netlists
	python3 benches/mainjob.py

test: pytest signoff

pytest: venv
	python3 -m pytest -q tests

signoff: venv netlists layout model
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# records outside CI: each run's figure lines are collected in build/records, failures too
RECORDS = records/offcorner.toml
RECORD_JOBS ?= 4
comma := ,
empty :=
space := $(empty) $(empty)
TONE_BENCHES = thd_100k thd_250k thd_500k thd_1m
COMPRESSION_BENCHES = compression_30mv compression_150mv compression_300mv compression_450mv compression_600mv
CROSSING_CORNERS = ff_hot_3v0 ss_cold_3v6 ff_cold_wcs ss_hot_bcs
CROSSING_BENCHES = block_vtoi block_bias block_cccs block_rcnet rgc cmfb tune dc

thd-tones: venv netlists layout
	@mkdir -p build/records; rm -f build/records/thd_tones.txt
	@for bench in $(TONE_BENCHES); do \
	    signoff sim $(RECORDS) $$bench --corner ff_cold --out build/records/$$bench \
	        > build/records/$$bench.log 2>&1 || echo "$$bench ff_cold: run failed" >> build/records/thd_tones.txt; \
	    grep "^$$bench ff_cold" build/records/$$bench.log >> build/records/thd_tones.txt || \
	        echo "$$bench ff_cold: no figures" >> build/records/thd_tones.txt; \
	done; cat build/records/thd_tones.txt

# an 8 MHz tone at five levels, tt, about 30 minutes on one core
compression-transistors: venv netlists layout
	@mkdir -p build/records; rm -f build/records/compression_transistors.txt
	@for bench in $(COMPRESSION_BENCHES); do \
	    signoff sim $(RECORDS) $$bench --corner tt --samples 0 --out build/records/$$bench \
	        > build/records/$$bench.log 2>&1 || echo "$$bench tt: run failed" >> build/records/compression_transistors.txt; \
	    grep "^$$bench tt: [a-z0-9_]*=" build/records/$$bench.log >> build/records/compression_transistors.txt || \
	        echo "$$bench tt: no figures" >> build/records/compression_transistors.txt; \
	done; cat build/records/compression_transistors.txt

crossings: venv netlists layout
	@mkdir -p build/records; rm -f build/records/crossings.txt
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(RECORDS) $$bench --corner $$corner --samples 0 --out build/records/$$bench-$$corner \
	        > build/records/$$bench-$$corner.log 2>&1 || echo "$$bench $$corner: run failed" >> build/records/crossings.txt; \
	    grep -E "^$$bench $$corner|^row " build/records/$$bench-$$corner.log >> build/records/crossings.txt || \
	        echo "$$bench $$corner: no figures" >> build/records/crossings.txt; \
	done; done; cat build/records/crossings.txt

# the holds' margins by double injection at the supply and temperature crossings outside the
# five corners, vss to agnd - 0.3 V; the per-vtune lines come from each run's command log
HOLD_CROSSING_CORNERS = tt_cold_3v0 tt_cold_3v6 tt_hot_3v0 tt_hot_3v6 ss_cold_3v6 ss_hot_3v6 ff_cold_3v0 ff_hot_3v0

hold-crossings: venv netlists layout
	@mkdir -p build/records; rm -f build/records/hold_crossings.txt
	@signoff sim $(RECORDS) cmfb --corner $(subst $(space),$(comma),$(HOLD_CROSSING_CORNERS)) --samples 0 \
	    -j $(RECORD_JOBS) --out build/records/hold-crossings > build/records/hold-crossings.log 2>&1 || \
	    echo "cmfb: run failed" >> build/records/hold_crossings.txt
	@for corner in $(HOLD_CROSSING_CORNERS); do \
	    grep "^cmfb $$corner:" build/records/hold-crossings.log >> build/records/hold_crossings.txt || \
	        echo "cmfb $$corner: no figures" >> build/records/hold_crossings.txt; \
	    grep "^# [ab] loop" build/records/hold-crossings/spec/cmfb/$$corner/command.log \
	        | sed "s/^# /$$corner: /" >> build/records/hold_crossings.txt; \
	done; cat build/records/hold_crossings.txt

# the model alone at tt and at the worst THD corner, about 15 minutes each; figure lines and notes
# come from each run's command log, and its table of points is copied beside them
MODEL_RECORD_CORNERS = tt ss_cold

model-records: venv netlists layout model
	@mkdir -p build/records; rm -f build/records/model_records.txt
	@for corner in $(MODEL_RECORD_CORNERS); do \
	    out=build/records/model_records-$$corner; run=$$out/spec/model_records/$$corner; \
	    rm -rf $$out build/records/model_records_$$corner.csv; \
	    signoff sim $(RECORDS) model_records --corner $$corner --samples 0 --out $$out \
	        > $$out.log 2>&1 || echo "model_records $$corner: run failed" >> build/records/model_records.txt; \
	    grep -E "^[a-z0-9_]+ = |^note: |^model_records: " $$run/command.log 2>/dev/null \
	        | sed "s/^/$$corner /" >> build/records/model_records.txt; \
	    grep -q "^$$corner [a-z0-9_]* = " build/records/model_records.txt || \
	        echo "model_records $$corner: no figures" >> build/records/model_records.txt; \
	    cp $$run/points.csv build/records/model_records_$$corner.csv 2>/dev/null || \
	        echo "model_records $$corner: no table of points" >> build/records/model_records.txt; \
	done; cat build/records/model_records.txt

# THD against amplitude at tt, drawn by hand from the model records and committed
model-plot: venv
	@test -f build/records/model_records_tt.csv || { echo "no model records at tt; run make model-records" >&2; exit 1; }
	python3 benches/plots_model.py build/records/model_records_tt.csv doc/thd_amplitude.png

# HD3 by part at ff_cold, outside CI: 14 probed thd runs and three block benches, about 20 minutes on two cores
hd3-budget: venv netlists layout
	@mkdir -p build/hd3
	python3 benches/hd3_budget.py --corner ff_cold -j 2 > build/hd3/budget_ff_cold.txt
	@cat build/hd3/budget_ff_cold.txt

# dc bench with mismatch in one part at a time, outside CI; runs are kept in build/offset
offset-breakdown: venv netlists
	python3 benches/offset_breakdown.py parts --corner ss_cold --samples 16
	python3 benches/offset_breakdown.py parts --corner tt --samples 16

# the CCCS mirror degeneration against unit size: offset at ss_cold and ss_hot (30 samples),
# reach and stopband at ss_hot, THD at ff_cold, on copies of the schematic netlists; about
# 20 minutes on six cores, outside CI
degeneration-sweep: venv netlists
	@mkdir -p build/sweep
	python3 benches/degeneration_sweep.py --rs 6000 8000 10000 12000 16000 -j 3 > build/sweep/units_drawn.txt && cat build/sweep/units_drawn.txt
	python3 benches/degeneration_sweep.py --rs 8000 16000 --pmos 10/1 --nmos 5/2 --tag _small -j 2 > build/sweep/units_small.txt && cat build/sweep/units_small.txt
	python3 benches/degeneration_sweep.py --rs 10000 --pmos 34/1 --nmos 17/2 --tag _large -j 1 > build/sweep/units_large.txt && cat build/sweep/units_large.txt

# one CCCS source resistor's noise density in .noise against sqrt(4kTR), outside CI
rppd-noise: venv
	python3 benches/rppd_noise.py

clean:
	rm -rf build
