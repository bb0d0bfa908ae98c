PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIG := signoff/lerpot.toml
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := lerpot_opamp lerpot_cf lerpot_unit lerpot_taps lerpot_trimdrv \
          lerpot_gaindec lerpot_muxhalf lerpot_colbuf lerpot_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := $(shell $(PYTHON) -c "import tomllib; print(*(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")

.PHONY: all netlists typ corners trim start test check layout extracted layout-plot voltammogram plots datasheet crossings clean
all: netlists

# NETLISTS
# The symbol beside each schematic fixes the port order that cir/ relies on.
# top_is_subckt must be set before the rc file runs, so it goes in --preinit.
netlists: $(NETLISTS) build/netlist/lerpot_channel.spice build/netlist/lerpot_foot.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt line"; rm -f $@; exit 1; }

# The drawn channel is compared with its hand-written level and the leaves it places.
# Its estimated wire loads are left out, since the extraction brings the real ones.
CHANNEL_LEAVES := lerpot_opamp lerpot_cf lerpot_unit lerpot_taps lerpot_trimdrv lerpot_muxhalf
build/netlist/lerpot_channel.spice: cir/lerpot_channel.spice $(CHANNEL_LEAVES:%=build/netlist/%.spice)
	@mkdir -p build/netlist
	sed '/^\* ESTIMATED WIRES/,/^\.ends/{/^\.ends/!d}' $< > $@
	cat $(CHANNEL_LEAVES:%=build/netlist/%.spice) >> $@

FOOT_LEAVES := lerpot_bias lerpot_gaindec lerpot_colbuf
build/netlist/lerpot_foot.spice: cir/lerpot_foot.spice $(FOOT_LEAVES:%=build/netlist/%.spice)
	@mkdir -p build/netlist
	cat $^ > $@

# SIMULATION
typ: netlists extracted
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/signoff/typ_$$bench || exit 1; \
	done

corners: netlists
	signoff run $(CONFIG)

trim: netlists
	signoff sim $(CONFIG) trim --corner $(CORNER)

# SAVED OPERATING POINTS
# The column benches start from these. Remake them after a change to the column's bias or
# to a drawn cell. The start bench's configuration is written from $(CONFIG) first, so that
# it simulates the same cells, drawn ones from their extraction.
start: netlists extracted
	$(PYTHON) -m lerpot.benches.start configure
	@for corner in tt ss ff; do \
	  signoff sim benches/start/start.toml start --corner $$corner \
	    --out build/signoff/start_$$corner || exit 1; \
	done
	$(PYTHON) -m lerpot.benches.start combine

# CROSSINGS
# Outside CI. Every run has its own --out folder, so `make -j4 crossings` runs four at once.
# The sub-make keeps going past a failed run, so that every record is written before it fails.
CROSSINGS := ss_fastpassive ss_hot ff_hot_low ff_cold_high
CROSSING_BENCHES := loop noise colbuf mux linearity trim
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench)_%.txt))

crossings:
	@$(MAKE) -k $(CROSSING_RUNS)

build/crossings/%.txt: netlists
	@mkdir -p build/crossings
	@stem=$*; bench=$${stem%%_*}; corner=$${stem#*_}; \
	  start=$$(date +%s); \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/signoff/crossings_$$stem > $@.part 2>&1; status=$$?; \
	  echo "exit $$status after $$(( $$(date +%s) - start )) s" >> $@.part; \
	  mv $@.part $@; echo "== $$bench at $$corner"; cat $@; exit $$status

# TESTS
# The layout tests read the built channel.
test: layout
	$(PYTHON) -m pytest -q tests

# CONTINUOUS INTEGRATION
# Every configuration in signoff/ is run whole, all of them at once, each into its own log.
# The logs are printed in turn once every run has ended. Open rows come from signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists layout extracted test
	@mkdir -p build/check
	@runs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config started"; \
	  signoff run $$config > build/check/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	failed=""; for run in $$runs; do \
	  wait $${run%%:*} || failed="$$failed $${run#*:}"; \
	done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# LAYOUT
# The kit's PCells load only inside the KLayout application, with the kit's technology path.
# The foot takes the channel's column lines from its scripts.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/gds/lerpot_channel.gds build/gds/lerpot_foot.gds

build/gds/lerpot_channel.gds: layout/lerpot_channel.py layout/amplifier.py layout/draw.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/lerpot_channel.py -rd out=$@

build/gds/lerpot_foot.gds: layout/foot.py layout/lerpot_channel.py layout/amplifier.py layout/draw.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/foot.py -rd out=$@

# Magic extracts every finger as a transistor of its own. Joining them again gives the
# column benches a quarter of the devices to solve.
extracted: build/extracted/lerpot_channel.fingers.spice build/extracted/lerpot_foot.fingers.spice

build/extracted/lerpot_channel.fingers.spice: build/gds/lerpot_channel.gds build/netlist/lerpot_channel.spice lerpot/fingers.py
	signoff extract signoff/channel.toml lerpot_channel
	$(PYTHON) -m lerpot.fingers build/extracted/lerpot_channel.spice $@

build/extracted/lerpot_foot.fingers.spice: build/gds/lerpot_foot.gds build/netlist/lerpot_foot.spice lerpot/fingers.py
	signoff extract signoff/foot.toml lerpot_foot
	$(PYTHON) -m lerpot.fingers build/extracted/lerpot_foot.spice $@

layout-plot: doc/channel_layout.png doc/foot_layout.png

doc/channel_layout.png: build/gds/lerpot_channel.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd out=$@

doc/foot_layout.png: build/gds/lerpot_foot.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd out=$@

# MODEL
# The model bench's block runs at one corner give the model's parameters.
build/model/%.json: $(NETLISTS) build/extracted/lerpot_channel.fingers.spice lerpot/benches/model.py lerpot/model.py
	signoff sim $(CONFIG) model --corner $* --out build/signoff/model_$*
	@mkdir -p build/model
	cp build/signoff/model_$*/spec/model/$*/model.json $@

voltammogram: build/model/$(CORNER).json
	$(PYTHON) -m lerpot.voltammogram $< doc/voltammogram.png

# DATASHEET
# Curves and tables come from the last whole sign-off run (make check) and the model.
RUN ?= build/signoff/lerpot
FOOT_RUN ?= build/signoff/foot
RUN_NAME ?= the sign-off run of $(shell git rev-parse --short HEAD)
SOURCE := extracted layout

plots: build/model/tt.json
	$(PYTHON) -m lerpot.plots response $< doc/transimpedance.png
	$(PYTHON) -m lerpot.plots trim $< doc/trim_sweep.png \
	  --sweep $(RUN)/spec/trim/tt_temp_27_sample_1/sweep.csv --source "$(SOURCE)" --corner tt
	$(PYTHON) -m lerpot.plots noise $< doc/noise.png
	$(PYTHON) -m lerpot.plots row $(RUN)/spec/function/tt/out.csv doc/row_cycle.png \
	  --source "$(SOURCE)" --corner tt
	$(PYTHON) -m lerpot.plots voltammogram $< doc/voltammogram.png

datasheet:
	$(PYTHON) -m lerpot.datasheet $(RUN) $(FOOT_RUN) doc/datasheet.md "$(RUN_NAME)"

clean:
	rm -rf build
