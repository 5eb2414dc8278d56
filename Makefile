PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_pair quad load dac cmfb strongarm bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists clean

all: netlists

# XSCHEM NETLISTS
# top_is_subckt keeps the .subckt line, so a deck run by hand can include the file.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $<
	@test -s $@

clean:
	rm -rf build
