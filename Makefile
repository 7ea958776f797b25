# ============================================================================
# Makefile   netlists, benches and sign-off of gimlet-front
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS    := ptat_bias regulator lna mixer
NETLISTS  := $(BLOCKS:%=build/netlist/%.spice)
PROBES    := build/bench/vce_probes.spice build/bench/stress_probes.spice build/bench/lv_probes.spice build/bench/plot_probes.spice
CUTS      := build/bench/cut_tia.spice build/bench/cut_dvbe.spice
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt

.PHONY: all netlists netlist-save schematic-check layout receive sim mismatch mismatch-extracted crossings datasheet-tables plots test pytest signoff pending clean

all: netlists layout

# ---------------------------------------------------------------- netlists
# xschem exits 1 without a netlist where HOME has no .xschem folder.
netlists: $(NETLISTS) $(PROBES) $(CUTS) build/netlist/bias_blocks.spice build/netlist/ptat_bias_block.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

$(PROBES) &: $(NETLISTS) netlist/core.spice netlist/gimlet_front.spice benches/dut.inc gimlet/probes.py gimlet/netlist.py
	$(PYTHON) -m gimlet.probes build/bench

# The core's own sign-off takes the bias generator and the regulator from
# their schematics, as plain subcircuits.
build/netlist/bias_blocks.spice: build/netlist/ptat_bias.spice build/netlist/regulator.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# The drawn regulator's own sign-off takes the bias generator alone.
build/netlist/ptat_bias_block.spice: build/netlist/ptat_bias.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

$(CUTS) &: $(NETLISTS) netlist/core.spice netlist/gimlet_front.spice gimlet/loopcut.py gimlet/netlist.py
	$(PYTHON) -m gimlet.loopcut build/bench

# ---------------------------------------------------------------- schematic check
# netlist-save keeps the leaf netlists before a schematic is redrawn, and
# schematic-check fails unless the redrawn schematics give the same devices
# on the same nodes with the same ports.
SAVED     := build/schematics/before

netlist-save: $(NETLISTS)
	@mkdir -p $(SAVED)
	cp $(NETLISTS) $(SAVED)/

schematic-check: $(NETLISTS)
	$(PYTHON) -m gimlet.netcompare $(SAVED) build/netlist

# ---------------------------------------------------------------- layout
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

layout: build/layout/core.gds build/layout/regulator.gds

build/layout/core.gds: layout/core.tcl layout/lna.tcl layout/mixer.tcl layout/place.tcl layout/devices.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 < /dev/null \
	  || { tail -20 build/layout/core.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/core.log; echo "magic wrote no $@"; exit 1; }

build/layout/regulator.gds: layout/regulator.tcl layout/place.tcl layout/devices.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/regulator.tcl > build/layout/regulator.log 2>&1 < /dev/null \
	  || { tail -20 build/layout/regulator.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/regulator.log; echo "magic wrote no $@"; exit 1; }

doc/plots/core_layout.png: build/layout/core.gds doc/plots/core_layout.py
	$(PYTHON_EXE) doc/plots/core_layout.py $< $@

# ---------------------------------------------------------------- benches
receive: netlists layout
	signoff sim signoff/gimlet_front.toml receive --corner $(CORNER) --samples 0

sim: netlists layout
	signoff sim signoff/gimlet_front.toml $(BENCH) --corner $(CORNER) --samples 0

# Ten mismatch samples of receive at tt for each device group, on the schematics
mismatch: netlists
	$(PYTHON) -m gimlet.sensitivity --fresh -j 2

# Thirty mismatch samples of receive on the extracted core at tt and at ss
# with wcs passives, 2.4 V and 85 C, outside CI. The summary fails unless
# every sample ran. The tt run names its temperature, because the rows held
# at 85 C would otherwise add thirty more samples at tt and 85 C.
MISMATCH_SAMPLES ?= 30
MISMATCH_OUT     := build/mismatch_extracted

mismatch-extracted: netlists layout
	-signoff sim signoff/gimlet_front.toml receive --corner tt --at temp=27 --samples $(MISMATCH_SAMPLES) -j 2 --out $(MISMATCH_OUT)/tt
	-signoff sim signoff/gimlet_front.toml receive --corner ss_cold --at temp=85 --samples $(MISMATCH_SAMPLES) -j 2 --out $(MISMATCH_OUT)/slow_hot
	$(PYTHON) -m gimlet.sensitivity --expect $(MISMATCH_SAMPLES) --samples-of $(MISMATCH_OUT)/tt $(MISMATCH_OUT)/slow_hot

# Crossed corners, outside CI. signoff sim's status is ignored so that a
# run with a miss is still written into doc/crossings.rst, and the script
# fails on a binding miss or a figure with no value.
CROSSINGS        := ss_cold_hi,ss_hot_lo,ss_hot_hi,ff_hot_lo,ff_cold_hi,ss_bcs,ff_wcs,sf_cold_lo,fs_cold_lo
CROSSING_BENCHES := receive lna_noise lna_sparam vce ldo_loop startup standby

crossings: netlists layout
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 3 --out build/crossings
	$(PYTHON) -m gimlet.crossings build/crossings doc/crossings.rst

# Whole-path power sweep beside the model, and receive at every trim code,
# outside CI. signoff sim's status is ignored so that a failed run is still
# written into the document, and the script fails on a figure with no value.
.PHONY: p1db-sweep trim-table overload-recovery board-tolerance board-tolerance-slow-hot
RECORD_JOBS ?= 2
TRIM_CODES  := 0,1,2,3,4,5,6,7

p1db-sweep: netlists layout
	-signoff sim benches/records.toml p1db_sweep model --corner tt,ss_cold,ff_hot -j $(RECORD_JOBS) --out build/p1db
	$(PYTHON) -m model.records p1db build/p1db doc/p1db.rst

trim-table: netlists layout
	-signoff sim benches/records.toml trim --corner tt --at trim_code=$(TRIM_CODES) -j $(RECORD_JOBS) --out build/trim
	$(PYTHON) -m model.records trim build/trim doc/trim.rst

# A -10 dBm burst held to 500 ns at each locked corner, outside CI
overload-recovery: netlists layout
	-signoff sim benches/records.toml overload --corner tt,ss_cold,ff_hot -j $(RECORD_JOBS) --out build/overload
	$(PYTHON) -m model.records overload build/overload doc/overload.rst

# S11 over a grid of L_b and L_e, and the gain at the ends of each board
# part's tolerance, outside CI. Slow and hot (ss_cold at 85 C) runs as a
# fourth corner, because the input match's real part is lowest there.
BOARD_CORNERS := tt,ss_cold,ff_hot
SLOW_HOT      := --corner ss_cold --at temp=85
BOARD_MATCH   := --at lb_scale=0.9,0.95,1.05,1.1 --at le_scale=0.7,0.85,1.15,1.3
BOARD_INPUT   := --at lb_scale=0.95,1.05 --at le_scale=0.85,1.15
BOARD_CHOKES  := --at choke_scale=0.8,1.2
BOARD_RUNS    := $(foreach sweep,match input chokes,build/board/$(sweep) build/board/slow_hot/$(sweep))

board-tolerance: netlists layout board-tolerance-slow-hot
	-signoff sim benches/records.toml lna_sparam --corner $(BOARD_CORNERS) $(BOARD_MATCH) -j $(RECORD_JOBS) --out build/board/match
	-signoff sim benches/records.toml receive --corner $(BOARD_CORNERS) $(BOARD_INPUT) -j $(RECORD_JOBS) --out build/board/input
	-signoff sim benches/records.toml receive --corner $(BOARD_CORNERS) $(BOARD_CHOKES) -j $(RECORD_JOBS) --out build/board/chokes
	$(PYTHON) -m model.records board $(BOARD_RUNS) doc/board.rst

# The slow-and-hot runs alone, which write no document
board-tolerance-slow-hot: netlists layout
	-signoff sim benches/records.toml lna_sparam $(SLOW_HOT) $(BOARD_MATCH) -j $(RECORD_JOBS) --out build/board/slow_hot/match
	-signoff sim benches/records.toml receive $(SLOW_HOT) $(BOARD_INPUT) -j $(RECORD_JOBS) --out build/board/slow_hot/input
	-signoff sim benches/records.toml receive $(SLOW_HOT) $(BOARD_CHOKES) -j $(RECORD_JOBS) --out build/board/slow_hot/chokes

# Datasheet tables and curves from the runs of make test (or of PLOT_RUNS),
# with the crossings of make crossings unless CROSSING_RUNS=none
PLOT_RUNS     ?= build/signoff/gimlet_front/spec
CROSSING_RUNS ?= build/crossings/spec

datasheet-tables:
	$(PYTHON) -m gimlet.datasheet $(PLOT_RUNS) $(CROSSING_RUNS) doc

plots:
	$(PYTHON) doc/plots/gain_spread.py $(PLOT_RUNS)/spread
	$(PYTHON) doc/plots/s11.py $(PLOT_RUNS)/lna_sparam
	$(PYTHON) doc/plots/noise_figure.py $(PLOT_RUNS)/lna_noise

# ---------------------------------------------------------------- checks
pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run at once, because the drawn cells' own sign-off and
# the macro's fault runs leave most cores idle when run one after another.
# Each run's output is kept apart and printed whole once every run is done.
signoff: netlists layout
	@mkdir -p build/signoff
	@runs=""; for config in $(CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; status=0; for run in $$runs; do \
	  wait $${run%%:*} || status=1; cat $${run#*:}; \
	done; exit $$status

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

test: netlists pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
