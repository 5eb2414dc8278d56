PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_pair quad load dac cmfb strongarm bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists layout picture clean cosim sim test check-measure check-guard signoff crossings

all: netlists layout cosim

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

layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

# The README's picture of the drawn core, remade from the GDS and committed.
PYTHON_EXE ?= python3

picture: layout
	$(PYTHON_EXE) layout/picture.py doc/plots/core_layout.png

# SAR LOGIC
# vlnggen names the library after its first .v argument, so the wrapper goes in as a .v copy.
# It exits 0 on a failed build, so the old library is removed first and the new one is tested.
SAR_RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv

cosim: build/sar_cal.so

build/sar_cal.so: $(SAR_RTL)
	@mkdir -p $(@D)
	rm -f $@
	cp rtl/sar_cal_cosim.sv build/sar_cal.v
	cd build && ngspice vlnggen sar_cal.v $(CURDIR)/rtl/sar_cal.sv
	@test -s $@

# CHECKS
# signoff run judges every configuration in signoff/; the pending list is printed first, since
# it holds all that is not met yet.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check-measure:
	@mkdir -p build
	tclsh tests/measure.test | tee build/measure.log
	@grep -q 'Failed	0$$' build/measure.log

# A planted reset code of 0, in a copy of the project, must fire the top bench's guard.
check-guard: all
	bash tests/guard.sh

signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	signoff lock
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all check-measure check-guard signoff

sim: all
	signoff sim signoff/papillon.toml top --corner tt --samples 0

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges that the four
# corners leave out, plus slow and cold; a record for doc/corners.md, not a CI step. The
# comparator runs two mismatch samples, the fewest that signoff takes.
CROSSINGS := ss_cold,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

crossings: all
	signoff sim tb/crossings.toml conv --corner $(CROSSINGS) --samples 0 --out build/crossings/conv
	signoff sim tb/crossings.toml cmfb --corner $(CROSSINGS) --samples 0 --out build/crossings/cmfb
	signoff sim tb/crossings.toml startup --corner $(CROSSINGS) --samples 0 --at tramp=1e-7 --out build/crossings/startup
	signoff sim tb/crossings.toml strongarm --corner $(CROSSINGS) --samples 2 --out build/crossings/strongarm

clean:
	rm -rf build
