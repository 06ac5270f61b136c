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
-include flow/flow.mk
-include doc/records.mk

LEAVES := mux ota1 ota2 tgate tgate_small caps1 caps2
BLOCKS := bias latch drivers
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout pictures
layout: $(LEAVES:%=build/layout/%.gds) build/layout/amp_core.gds $(BLOCKS:%=build/layout/%.gds) \
  build/layout/core.gds
pictures: doc/core.png

build/layout/ota1.gds build/layout/ota2.gds: layout/ota.tcl
build/layout/caps1.gds build/layout/caps2.gds: layout/caps.tcl
build/layout/tgate_small.gds: layout/tgate.tcl
build/layout/mux.gds build/layout/tgate.gds build/layout/tgate_small.gds: layout/shapes.tcl
build/layout/caps1.gds build/layout/caps2.gds: layout/shapes.tcl
build/layout/amp_core.gds: $(LEAVES:%=build/layout/%.gds) layout/assembly.tcl
build/layout/bias.gds build/layout/latch.gds: layout/ota.tcl
build/layout/drivers.gds: layout/shapes.tcl
build/layout/core.gds: build/layout/amp_core.gds $(BLOCKS:%=build/layout/%.gds) layout/assembly.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

doc/core.png: build/layout/core.gds layout/picture.py
	python3 layout/picture.py --width 1200 --height 520 $< $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: stimulus sim test crossings
stimulus:
	python3 benches/patterns.py

sim: netlist rtl layout
	signoff sim signoff/iguzero.toml function --corner tt
	@cat build/signoff/iguzero.sim.function/spec/function/tt/post.log

test: netlist rtl layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s elapsed"; \
	done; exit $$status

# Block benches at the crossings of the specification's ranges, outside CI
crossings: netlist rtl layout
	signoff run crossings/crossings.toml
