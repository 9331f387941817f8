# skbiquad: netlists, main job and checks

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = vtoi cccs rcnet cmfb bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = rcnet
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pinned Python packages in a virtual environment of the project's own, first on PATH for
# every recipe and for the benches that signoff starts
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists layout pictures main test pytest signoff clean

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

# pictures for the docs, made by hand after a change of layout and committed
pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/picture.py | $(VENV)/installed
	python3 layout/picture.py $< $@

main: venv netlists
	python3 benches/mainjob.py

test: pytest signoff

pytest: venv
	python3 -m pytest -q tests

signoff: venv netlists layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
