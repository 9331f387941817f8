# skbiquad: netlists, main job and checks

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = vtoi cccs rcnet cmfb bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pinned Python packages in a virtual environment of the project's own, first on PATH for
# every recipe and for the benches that signoff starts
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists main test pytest signoff offset-breakdown clean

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

main: venv netlists
	python3 benches/mainjob.py

test: pytest signoff

pytest: venv
	python3 -m pytest -q tests

signoff: venv netlists
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# dc bench with mismatch in one part at a time, outside CI; runs are kept in build/offset
offset-breakdown: venv netlists
	python3 benches/offset_breakdown.py parts --corner ss_cold --samples 16
	python3 benches/offset_breakdown.py parts --corner tt --samples 16

clean:
	rm -rf build
