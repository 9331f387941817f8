# skbiquad: netlists, main job and checks

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = vtoi cccs rcnet cmfb bias
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists main test pytest signoff clean

all: main

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked
$(NETLISTS): build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@

main: netlists
	python3 benches/mainjob.py

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
