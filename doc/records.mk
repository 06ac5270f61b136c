RECORDS := build/records
RECORD_SIM := flock $(RECORDS)/.lock signoff sim signoff/iguzero.toml
RECORD_TEMPS := -40,27,85,125
WAKE_RUN := $(RECORDS)/wake/spec/wake/tt_polarity_1

.PHONY: records plots
records: $(RECORDS)/summary.md
plots: doc/scurve.png doc/offset_histogram.png doc/wakeup.png doc/supply_current.png

# RUNS
# Runs hold a lock, so that make -j never puts two of them on the shared cores at once.
# signoff sim also exits non-zero when a row misses its limit, so its status is kept in a
# file beside the run and printed by the summary. A run that gave no figures still stops
# make, because every reader below fails on a missing or unreadable run.
$(RECORDS)/offset.status: | netlist rtl layout
	@mkdir -p $(RECORDS)
	$(RECORD_SIM) offset --corner tt --samples 300 -j 4 --out $(RECORDS)/offset \
	  > $(RECORDS)/offset.log 2>&1; echo $$? > $@

$(RECORDS)/model.status: | netlist rtl layout
	@mkdir -p $(RECORDS)
	$(RECORD_SIM) model noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out $(RECORDS)/model \
	  > $(RECORDS)/model.log 2>&1; echo $$? > $@

$(RECORDS)/wake.status: | netlist rtl layout
	@mkdir -p $(RECORDS)
	$(RECORD_SIM) wake --corner tt -j 2 --out $(RECORDS)/wake > $(RECORDS)/wake.log 2>&1; echo $$? > $@

$(RECORDS)/active.status: | netlist rtl layout
	@mkdir -p $(RECORDS)
	$(RECORD_SIM) active --corner tt --at temp=$(RECORD_TEMPS) -j 4 --out $(RECORDS)/active \
	  > $(RECORDS)/active.log 2>&1; echo $$? > $@

$(RECORDS)/pd.status: | netlist rtl layout
	@mkdir -p $(RECORDS)
	$(RECORD_SIM) pd --corner ff_hot --at temp=$(RECORD_TEMPS) -j 4 --out $(RECORDS)/pd \
	  > $(RECORDS)/pd.log 2>&1; echo $$? > $@

# The wake deck prints figures only, so its tt run is repeated with the waveform written.
$(WAKE_RUN)/wakeup.txt: $(RECORDS)/wake.status iguzero/records.py
	python3 -m iguzero.records wave $(WAKE_RUN) $(RECORDS)/wake/spice

# SUMMARY
$(RECORDS)/summary.md: $(RECORDS)/offset.status $(RECORDS)/model.status iguzero/records.py model/scurve.py
	python3 -m iguzero.records summary $(RECORDS)

# PLOTS
doc/scurve.png: $(RECORDS)/model.status model/scurve.py
doc/offset_histogram.png: $(RECORDS)/offset.status
doc/wakeup.png: $(WAKE_RUN)/wakeup.txt
doc/supply_current.png: $(RECORDS)/active.status $(RECORDS)/pd.status

doc/scurve.png doc/offset_histogram.png doc/wakeup.png doc/supply_current.png: doc/plots.py iguzero/records.py
	python3 doc/plots.py $(basename $(notdir $@)) $(RECORDS) $@
