CELLS := bias dcc s2d dco_core dco_bank dco_dac sampler prescaler outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/ilpll_cosim.so
RTL := rtl/loop_filter.sv rtl/freq_counter.sv rtl/lock_detect.sv rtl/ilpll_ctrl.sv

export PDK := ihp-sg13g2
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist cosim test clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for the cell's .subckt line
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; cat $(@D)/$*.log; rm -f $@; exit 1; }
	@! grep -i 'symbol not found\|error' $(@D)/$*.log

cosim: $(COSIM)

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
