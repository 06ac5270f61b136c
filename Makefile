CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlist
all: netlist

netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< > build/netlist/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { cat build/netlist/$*.log; rm -f $@; exit 1; }

-include rtl/rtl.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: stimulus sim test
stimulus:
	python3 benches/patterns.py

sim: netlist rtl
	signoff sim signoff/iguzero.toml function --corner tt
	@cat build/signoff/iguzero.sim.function/spec/function/tt/post.log

test: netlist rtl
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s elapsed"; \
	done; exit $$status
