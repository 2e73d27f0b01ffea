# ----------------------------------------------------------------------------
# Makefile    Penlow netlists, typical run and checks
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ota bias trim_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := trim hd3 hd3_large func step transfer startup supply powerdown held stab ota_char model landing

.PHONY: all model netlists schematic-pictures typical check test rules signoff layout layout-picture landing crossings absorb records datasheet clean

all: typical

# ----------------------------------------------------------------------------
# Netlists from the xschem leaf cells
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see $(@D)/$*.log"; exit 1; }

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

model: build/model/penlow_ota.osdi

build/model/penlow_ota.osdi: model/penlow_ota.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/penlow_ota.log 2>&1 || { cat $(@D)/penlow_ota.log; exit 1; }

# ----------------------------------------------------------------------------
# Layout, drawn by Magic scripts
# ----------------------------------------------------------------------------
# Magic leaves EXTBlock off rppd, so layout/extblock.py adds it to each GDS.
# Magic exits 0 after a script error, so an old GDS is removed first.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))
OTA_GDS    := build/gds/ota.gds build/gds/ota_gd.gds
LAYOUTS    := $(OTA_GDS) build/gds/trim_array.gds build/gds/penlow_core.gds build/gds/bias.gds

layout: $(LAYOUTS)

build/gds/trim_array.gds: layout/trim_array.tcl
	@mkdir -p build/layout build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trim_array.tcl </dev/null >build/layout/trim_array.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for trim_array; see build/layout/trim_array.log"; exit 1; }

build/gds/bias.gds: layout/bias.tcl layout/extblock.py build/netlist/bias.spice
	@mkdir -p build/layout build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl </dev/null >build/layout/bias.log 2>&1
	@test -s $@ || { tail -5 build/layout/bias.log; echo "magic wrote no GDS for bias"; exit 1; }
	@grep '^bias:' build/layout/bias.log
	$(KLAYOUT_PY) layout/extblock.py $@

$(OTA_GDS) &: layout/ota.tcl layout/extblock.py build/netlist/ota.spice spice/ota_gd.spice
	@mkdir -p build/layout build/gds
	@rm -f $(OTA_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl >build/layout/ota.log 2>&1 \
	  || { tail -5 build/layout/ota.log; exit 1; }
	@grep '^ota:' build/layout/ota.log
	$(KLAYOUT_PY) layout/extblock.py build/gds/ota.gds
	$(KLAYOUT_PY) layout/extblock.py build/gds/ota_gd.gds

build/gds/penlow_core.gds: layout/penlow_core.tcl $(OTA_GDS) build/gds/trim_array.gds spice/penlow_core.spice
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/penlow_core.tcl </dev/null >build/layout/penlow_core.log 2>&1
	@test -s $@ || { tail -5 build/layout/penlow_core.log; echo "magic wrote no GDS for penlow_core"; exit 1; }
	$(KLAYOUT_PY) layout/extblock.py $@

# doc/layout.png, doc/ota_layout.png and doc/bias_layout.png are written by layout/snapshot.py
layout-picture: build/gds/ota.gds build/gds/penlow_core.gds build/gds/bias.gds
	$(KLAYOUT_PY) layout/snapshot.py build/gds/ota.gds doc/ota_layout.png 600
	$(KLAYOUT_PY) layout/snapshot.py build/gds/penlow_core.gds doc/layout.png 800
	$(KLAYOUT_PY) layout/snapshot.py build/gds/bias.gds doc/bias_layout.png 900

# ----------------------------------------------------------------------------
# Typical corner, every bench, results table
# ----------------------------------------------------------------------------

typical: netlists model layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/penlow.toml $$bench --corner tt --samples 0 >build/typical.$$bench.log 2>&1 \
	    || { cat build/typical.$$bench.log; exit 1; }; \
	done
	@$(PYTHON) -m penlow.table $(BENCHES:%=build/signoff/penlow.sim.%/spec)

# ----------------------------------------------------------------------------
# Checks run by CI
# ----------------------------------------------------------------------------

check: netlists model layout test rules signoff

test:
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-metal spaces, by the project's own script
rules: layout
	$(KLAYOUT_PY) -m penlow.rules $(LAYOUTS)

signoff: netlists model layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  started=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - started )) s"; \
	done

# ----------------------------------------------------------------------------
# Records and datasheet plots
# ----------------------------------------------------------------------------
# The model records, the datasheet curves and the DC transfer run at three
# corners, outside CI.
# Each run has a folder of its own (--out), so that two can run at once.

RUN_CORNERS := tt slow fast
# signoff sim exits non-zero when a row misses, as the transfer bench's 200 mV row does at slow,
# so a run counts as failed only when its corner printed no figures.
RUN_BENCH   := signoff sim signoff/penlow.toml $$1 --corner $$2 --samples 0 --out build/signoff/penlow.sim.$$1-$$2 \
               >build/$$1.$$2.log 2>&1 || grep -q "^$$1 $$2: [a-z0-9_]*=" build/$$1.$$2.log \
               || { echo "$$1 at $$2 failed, see build/$$1.$$2.log"; exit 1; }

RUN_BENCHES = for corner in $(RUN_CORNERS); do for bench in $(1); do echo $$bench $$corner; done; done \
              | xargs -P 2 -n 2 sh -c '$(RUN_BENCH)' run

records: netlists model layout
	@status=0; \
	$(call RUN_BENCHES,records) || status=1; \
	$(PYTHON) -m penlow.records_doc --out doc/records.md || status=1; \
	exit $$status

datasheet: netlists model layout
	@status=0; \
	$(call RUN_BENCHES,records curves transfer) || status=1; \
	$(PYTHON) -m penlow.records_doc --out doc/records.md || status=1; \
	$(PYTHON) -m penlow.plots --out doc || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Design aids
# ----------------------------------------------------------------------------

landing:
	$(PYTHON) -m penlow.landing > doc/landing_table.md

# Supply and temperature ends on every corner, and passives against transistors
crossings: netlists
	$(PYTHON) -m penlow.crossings --out doc/crossings.md

# doc/ota_schematic.png and doc/bias_schematic.png are written by cells/snapshot.py,
# which needs rsvg-convert (Debian librsvg2-bin) and ImageMagick
schematic-pictures: doc/ota_schematic.png doc/bias_schematic.png

doc/%_schematic.png: cells/%.sch cells/snapshot.py
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) cells/snapshot.py $< $@

# Node wiring from the extracted core, Go, Co and Ci from the OTA schematic and
# tau from the drawn OTA, all at tt
ABSORB := build/absorb

absorb: netlists layout
	@mkdir -p $(ABSORB)
	signoff extract signoff/penlow_core.toml penlow_core
	signoff sim signoff/penlow.toml ota_char --corner tt --samples 0 --schematic
	cp build/signoff/penlow.sim.ota_char/spec/ota_char/tt/run.log $(ABSORB)/ota_char.schematic.log
	signoff sim signoff/penlow.toml ota_char --corner tt --samples 0
	cp build/signoff/penlow.sim.ota_char/spec/ota_char/tt/run.log $(ABSORB)/ota_char.drawn.log
	$(PYTHON) -m penlow.absorb build/extracted/penlow_core.spice $(ABSORB)/ota_char.schematic.log \
	  --delay $(ABSORB)/ota_char.drawn.log --schematic spice/penlow_core.spice --cells build/netlist/ota.spice

clean:
	rm -rf build
