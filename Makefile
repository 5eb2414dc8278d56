PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_pair quad load dac cmfb strongarm bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists layout pex picture clean cosim sim test check-measure check-guard signoff crossings crossings-load residual records iip3-levels ports supply

all: netlists layout pex cosim

# XSCHEM NETLISTS
# top_is_subckt keeps the .subckt line, so a deck run by hand can include the file.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $<
	@test -s $@

# LAYOUT
# Each script places the kit's device generators and writes its GDS into the folder it runs in.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := gm_pair quad load dac

layout: $(patsubst %,build/layout/%.gds,$(DRAWN)) build/layout/core.gds

# The core places the four leaves from their GDS, so it is written after them.
build/layout/core.gds: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

# MERGED EXTRACTION
# Capacitance only, with parallel devices merged, in the schematic's port order; the drawn cells'
# `extracted` keys name these netlists. Each cell works in a folder of its own.
pex: $(patsubst %,build/pex/%.spice,$(DRAWN) core)

define extract
@mkdir -p $(basename $@)
rm -f $@
cd $(basename $@) && CELL=$(basename $(@F)) GDS=$(CURDIR)/$(word 1,$^) SCHEMATIC=$(CURDIR)/$(word 2,$^) \
	NETLIST=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl </dev/null
@test -s $@
endef

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl model/wiring.tcl
	$(extract)

build/pex/core.spice: build/layout/core.gds spice/core.spice layout/extract.tcl model/wiring.tcl
	$(extract)

# The README's picture of the drawn core, remade from the GDS and committed.
PYTHON_EXE ?= python3

picture: layout
	$(PYTHON_EXE) layout/picture.py doc/plots/core_layout.png

# SAR LOGIC
# vlnggen names the library after its first .v argument, so the wrapper goes in as a .v copy.
# It exits 0 on a failed build, so the old library is removed first and the new one is tested.
SAR_RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv rtl/tracker.sv

cosim: build/sar_cal.so

build/sar_cal.so: $(SAR_RTL)
	@mkdir -p $(@D)
	rm -f $@
	cp rtl/sar_cal_cosim.sv build/sar_cal.v
	cd build && ngspice vlnggen sar_cal.v $(CURDIR)/rtl/sar_cal.sv $(CURDIR)/rtl/tracker.sv
	@test -s $@

# SAR BENCH AND FLOW
# The same scripts as signoff's sar and flow benches, writing into build/sar and build/flow.
.PHONY: sar flow

sar:
	@mkdir -p build/sar
	SIGNOFF_DIR=$(CURDIR)/build/sar bash tb/sar/run.sh

flow:
	tclsh flow/flow.tcl

# CHECKS
# signoff run judges every configuration in signoff/; the pending list is printed first, since
# it holds all that is not met yet.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check-measure:
	@mkdir -p build
	tclsh tests/measure.test | tee build/measure.log
	@grep -q 'Failed	0$$' build/measure.log
	tclsh tests/model.test | tee build/model-test.log
	@grep -q 'Failed	0$$' build/model-test.log
	tclsh tests/supply.test | tee build/supply-test.log
	@grep -q 'Failed	0$$' build/supply-test.log

# The measurements inside the benches' decks (cmfb, startup, strongarm, ports, supply), on ideal circuits.
.PHONY: check-decks

check-decks:
	@mkdir -p build
	tclsh tests/decks.test | tee build/decks.log
	@grep -q 'Failed	0$$' build/decks.log

# A planted reset code of 0, in a copy of the project, must fire the top bench's guard.
check-guard: all
	bash tests/guard.sh

signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	signoff lock
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all check-measure check-decks check-guard signoff

sim: all
	signoff sim signoff/papillon.toml top --corner tt --samples 0

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges that the four
# corners leave out, plus slow and cold; a record for doc/corners.md, not a CI step. The
# comparator runs two mismatch samples, the fewest that signoff takes.
CROSSINGS := ss_cold,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

crossings: all crossings-load
	signoff sim tb/crossings.toml conv --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/conv
	signoff sim tb/crossings.toml cmfb --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/cmfb
	signoff sim tb/crossings.toml startup --corner $(CROSSINGS) --samples 0 -j 2 --at tramp=1e-7 --out build/crossings/startup
	signoff sim tb/crossings.toml strongarm --corner $(CROSSINGS) --samples 2 -j 2 --out build/crossings/strongarm

# The baseband load's ends at the four corners: 0.5 and 2 pF a side, and the specification's 1 pF
# between them, each with 10 kohm and with an open load. ngspice needs a number for open, so it
# is 1 Gohm.
CORNERS := tt,ss_cold,ss_hot,ff_cold
LOAD_ENDS := --at cload=0.5p,1p,2p --at rload=10k,1e9

crossings-load: all
	signoff sim signoff/papillon.toml conv --corner $(CORNERS) --samples 0 -j 2 $(LOAD_ENDS) --out build/crossings/load/conv
	signoff sim signoff/papillon.toml cmfb --corner $(CORNERS) --samples 0 -j 2 --at code=0,32,63 $(LOAD_ENDS) --out build/crossings/load/cmfb
	signoff sim signoff/papillon.toml startup --corner $(CORNERS) --samples 0 -j 2 --at tramp=1e-7 $(LOAD_ENDS) --out build/crossings/load/startup

# RECORDS
# Too long for CI, so kept in doc/records.md: the model's residual offset against leakage at
# every corner, with parameters from the model bench's own block runs, and IM3 against input
# level on the transistors, three levels 5 dB apart around the iip3 bench's -30 dBm.
residual: all
	rm -rf build/records/model
	signoff sim signoff/papillon.toml model --corner $(CORNERS) --samples 0 -j 2 --out build/records/model
	tclsh model/residual.tcl build/records/model/spec/model build/records/residual.csv

# The tracking loop's records at each RATE: settling after offset steps, activity over long
# records, tones locked to CLK and the response to baseband tones, on the model with the block
# runs' parameters at tt.
records: all
	rm -rf build/records/model_tt build/records/tracking
	signoff sim signoff/papillon.toml model --corner tt --samples 0 --out build/records/model_tt
	tclsh model/tracking.tcl build/records/model_tt/spec/model/tt/parameters.txt build/records/tracking

iip3-levels: all
	rm -rf build/records/iip3
	signoff sim signoff/papillon.toml iip3 --corner tt --samples 0 --at arf=7.95m,14.1m,25.1m --out build/records/iip3
	tclsh tb/post/iip3_levels.tcl build/records/iip3/spec/iip3

# PORT FIGURES
# The datasheet's port figures, kept in doc/records.md: the RF and LO input impedance with the LO
# running, and the output swing from conv's fixture stepped in RF level (-45 dBm, conv's level,
# as the small-signal gain, then -31 to -12 dBm a tone), each at the four corners.
SWING_LEVELS := --at arf=2.51m,12.6m,19.9m,25.1m,31.6m,39.8m,50.1m,63.1m,79.4m,112m

ports: all
	rm -rf build/records/ports
	signoff sim tb/ports.toml ports --corner $(CORNERS) --samples 0 -j 2 --out build/records/ports/impedance
	signoff sim tb/ports.toml swing --corner $(CORNERS) --samples 0 -j 2 $(SWING_LEVELS) --out build/records/ports/swing
	set -e; for corner in $$(echo $(CORNERS) | tr , ' '); do \
		echo "== $$corner"; \
		tclsh tb/post/swing_levels.tcl build/records/ports/swing/spec/swing "$${corner}_arf_*"; \
	done

# SUPPLY WIRING
# The tail current with each supply path's drawn wiring resistance from layout/supply_res.tcl in
# series, against ideal supplies, at tt. A record for the README, not a CI step.
supply: all
	@mkdir -p build/supply
	rm -rf build/supply/wiring.txt build/supply/wiring.spice build/supply/run
	tclsh layout/supply_res.tcl > build/supply/wiring.txt
	tclsh layout/supply_params.tcl build/supply/wiring.txt build/supply/wiring.spice
	cat build/supply/wiring.spice
	signoff sim tb/supply.toml supply --corner tt --samples 0 -j 1 --out build/supply/run

clean:
	rm -rf build

# PLOTS
# The datasheet's plots, outside CI. VALUES and TOP_DAT default to the whole-circuit run that
# `make test` leaves; PLOT_RUN, TOP_RUN and CMFB_RUN name the runs in the captions. The CMFB plot
# comes from its own run of the cmfb bench.
VALUES ?= build/signoff/papillon/spec/values.csv
TOP_DAT ?= build/signoff/papillon/spec/top/tt_leak_17/top.dat
PLOT_RUN ?= make test
TOP_RUN ?= make test, tt, leak +17
CMFB_RUN ?= make plots
RESIDUAL ?= build/records/residual.csv
RESIDUAL_RUN ?= make residual
TRACKING ?= build/records/tracking
TRACKING_RUN ?= make records
NEED_GNUPLOT := @command -v gnuplot >/dev/null || { echo "Error: gnuplot is not installed (apt-get install -y gnuplot-nox)" >&2; exit 1; }

.PHONY: plots plots-residual plots-tracking check-plots

check-plots:
	$(NEED_GNUPLOT)
	@mkdir -p build
	tclsh tests/plots.test | tee build/plots.log
	@grep -q 'Failed	0$$' build/plots.log

plots: check-plots netlists layout
	$(NEED_GNUPLOT)
	tclsh doc/plots/plots.tcl gain $(VALUES) doc/plots/gain.png "$(PLOT_RUN)"
	tclsh doc/plots/plots.tcl calibration $(TOP_DAT) doc/plots/calibration.png "$(TOP_RUN)"
	rm -rf build/plots/cmfb
	signoff sim signoff/papillon.toml cmfb --corner tt --samples 0 --at code=32 --out build/plots/cmfb
	tclsh doc/plots/plots.tcl cmfb build/plots/cmfb doc/plots/cmfb.png "$(CMFB_RUN)"

# The residual plot needs the model's record from `make residual`, so it has a target of its own.
plots-residual: check-plots
	$(NEED_GNUPLOT)
	tclsh doc/plots/plots.tcl residual $(RESIDUAL) doc/plots/residual.png "$(RESIDUAL_RUN)"

# The tracking plot needs the records from `make records`.
plots-tracking: check-plots
	$(NEED_GNUPLOT)
	tclsh doc/plots/plots.tcl tracking $(TRACKING) doc/plots/tracking.png "$(TRACKING_RUN)"
