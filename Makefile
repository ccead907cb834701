PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG := signoff/cullalias.toml
OSDI := $(KIT)/libs.tech/ngspice/osdi

.PHONY: all setup sequencer caps psp103 layout extract views unit test signoff sim-tt crossings records plots flow clean

all: setup sequencer caps psp103 extract

# PYTHON PACKAGES
setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	touch $@

# SEQUENCER GATE NETLIST
# Minimum-size cells keep the sleep leakage in budget.
build/sequencer/sequencer.json: rtl/sequencer.sv
	mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -p "read_liberty -lib $(CELL_LIB); read_slang $<; \
	  synth -top sequencer -flatten; dfflibmap -liberty $(CELL_LIB); \
	  abc -liberty $(CELL_LIB) -dont_use '*_2' -dont_use '*_4' -dont_use '*_8' -dont_use '*_16'; \
	  opt_clean -purge; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  insbuf -buf sg13g2_buf_1 A X; opt_clean; stat; write_json $@"

build/sequencer/sequencer_gates.spice: build/sequencer/sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(CELL_SPICE) --top sequencer --output $@

# SEQUENCER LOGIC VIEW
# Generic gates and flops for XSPICE, which steps back with ngspice where a co-simulation cannot.
build/sequencer/sequencer_logic.json: rtl/sequencer.sv
	mkdir -p $(@D)
	yosys -q -l $(@D)/logic.log -p "read_liberty -lib $(CELL_LIB); read_slang $<; \
	  synth -top sequencer -flatten; dffunmap; abc -g AND,NAND,OR,NOR,XOR,XNOR; \
	  opt; opt_clean -purge; stat; write_json $@"

build/sequencer/sequencer_logic.spice: build/sequencer/sequencer_logic.json scripts/netlist_to_xspice.py scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_xspice.py $< $(CELL_SPICE) --top sequencer --output $@

sequencer: build/sequencer/sequencer_gates.spice build/sequencer/sequencer_logic.spice

# LADDER CAPACITORS
caps: build/ladder_caps.spice

build/ladder_caps.spice: scripts/design_ladder.py build/setup.done
	$(PYTHON) scripts/design_ladder.py --check --output $@

# LIMITED PSP103
# The kit's PSP103 with Newton limiting on its terminal voltages, for runs outside signoff. Its
# start-up file loads it in place of the kit's psp103.osdi, because ngspice keeps the first
# library that defines psp103va.
psp103: build/psp103/.spiceinit

build/psp103/psp103.osdi: sim/psp103-limit.patch
	rm -rf build/psp103/source
	mkdir -p build/psp103
	cp -r $(KIT)/libs.tech/verilog-a/psp103 build/psp103/source
	patch -s -p1 -d build/psp103/source < $<
	openvaf-r -D__NGSPICE__ --target_cpu generic -o $@ build/psp103/source/psp103.va

build/psp103/.spiceinit: build/psp103/psp103.osdi
	printf '%s\n' "set num_threads=1" "osdi '$(abspath $<)'" \
	  "osdi '$(OSDI)/psp103_nqs.osdi'" "osdi '$(OSDI)/r3_cmc.osdi'" "osdi '$(OSDI)/mosvar.osdi'" > $@

# LAYOUTS
# Every layout/NAME.tcl but the shared procedures is a drawn leaf block with its own
# signoff/NAME.toml. Magic leaves EXTBlock out of its rppd resistors, which the kit's decks need.
# Magic's extraction has one device a finger, and the merged netlist one a device as in the
# schematic, which is what the configurations simulate.
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := $(filter-out devices,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))

layout: $(BLOCKS:%=build/gds/%.gds)
extract: $(BLOCKS:%=build/extracted/%_merged.spice)

build/gds/%.gds: layout/%.tcl layout/devices.tcl scripts/gds_extblock.py
	rm -f $@
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || true
	test -f $@ || { cat build/layout/$*.log; exit 1; }
	$(PYTHON) scripts/gds_extblock.py $@

build/extracted/%_merged.spice: build/gds/%.gds spice/%.spice signoff/%.toml scripts/merge_fingers.py
	rm -rf build/extracted/$*
	signoff extract signoff/$*.toml $* -D merged= --to build/extracted/$*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*/$*.spice --schematic spice/$*.spice --output $@

# One block's layout, or its layout and merged extraction (make layout-bias, make extract-bias)
.PRECIOUS: build/gds/%.gds build/extracted/%_merged.spice
layout-%: build/gds/%.gds ;
extract-%: build/extracted/%_merged.spice ;

# The committed pictures of the layouts
doc/%_layout.png: build/gds/%.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

# COMMITTED VIEWS
# signoff compares the committed copies with these builds.
views: build/sequencer/sequencer_gates.spice build/sequencer/sequencer_logic.spice build/ladder_caps.spice
	cp build/sequencer/sequencer_gates.spice spice/sequencer_gates.spice
	cp build/sequencer/sequencer_logic.spice spice/sequencer_logic.spice
	cp build/ladder_caps.spice spice/ladder_caps.spice

# TESTS AND SIGN-OFF
unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ota.toml
	signoff run signoff/tgate.toml
	signoff run signoff/nswitch.toml
	signoff run signoff/inbuf.toml
	signoff run $(CONFIG)

test: unit signoff

sim-tt: all
	signoff sim $(CONFIG) tone10k --corner tt --samples 0

# SEQUENCER PLACE AND ROUTE
# The kit's stock OpenROAD flow at its slow and fast corners, into build/flow; the flow bench of
# signoff/cullalias.toml runs the same script.
flow:
	$(PYTHON) flow/run.py

# LONG RECORDS
# The model's fine response and THD against level, with its default (tt) parameters. Every point
# is recorded with its limit, met or missed.
records:
	$(PYTHON) scripts/model_record.py

# DATASHEET CURVES
# From the records, the wakeup deck at tt and the noise bench at every corner.
plots: records doc/ota_layout.png
	signoff sim $(CONFIG) noise
	signoff sim $(CONFIG) wakeup --corner tt --samples 0
	$(PYTHON) scripts/datasheet_plots.py --wakeup build/signoff/cullalias.sim.wakeup/spec/wakeup/tt \
	  --noise build/signoff/cullalias.sim.noise/spec/noise

# CROSSING CORNERS
# Outside CI: the short block benches once at each crossing of the supply, temperature and
# passive ranges. Logs go to build/crossings.
crossings: all
	sh crossings/run.sh

clean:
	rm -rf build
