CELLS := bias dcc s2d dco_core dco_bank dco_dac sampler prescaler outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/ilpll_cosim.so
RTL := $(sort $(wildcard rtl/*.sv))
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts)
COSIM_SHIM := build/cosim/shim/src/verilator_shim.cpp

export PDK := ihp-sg13g2
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist cosim test clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for the cell's .subckt line.
# In an empty HOME, xschem runs started together race for fontconfig's cache and print
# "Fontconfig error", so the cache folder is made first and only xschem's own lines are searched.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem $(HOME)/.cache/fontconfig
	$(XSCHEM) -o $(@D) -N $*.spice $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; cat $(@D)/$*.log; rm -f $@; exit 1; }
	@! grep -v '^Fontconfig' $(@D)/$*.log | grep -i 'symbol not found\|error'

cosim: $(COSIM)

# the stock shim shifts an int 1 into ports of up to 64 bits, which loses every
# bit above 31 of the wrapper's vectors, so a copy with 64-bit shifts is built
$(COSIM_SHIM): $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp
	@mkdir -p $(@D)
	sed 's/(1 << /(1ULL << /g' $< > $@
	@grep -q '1ULL <<' $@ || { echo "shim patch did not apply to $<"; rm -f $@; exit 1; }
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(@D)/
	ln -sfn $(NGSPICE_SCRIPTS)/src/ngspice $(@D)/ngspice

# vlnggen names its output after a .v source, so with .sv only it writes .so
$(COSIM): $(RTL) cosim/ilpll_cosim.sv $(COSIM_SHIM)
	rm -rf $(@D)/_obj_dir $(@D)/.so $@
	printf 'set sourcepath = ( ./shim $$sourcepath )\n' > $(@D)/.spiceinit
	cd $(@D) && ngspice vlnggen -- -j 2 --top-module ilpll_cosim \
		$(addprefix $(CURDIR)/,$(RTL) cosim/ilpll_cosim.sv) > vlnggen.log 2>&1
	@test -f $(@D)/.so || { cat $(@D)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	@grep -q 'shim/src/verilator_shim.cpp' $(@D)/vlnggen.log || { echo "vlnggen did not use the patched shim"; exit 1; }
	mv $(@D)/.so $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# real-number model of the loop around ilpll_ctrl, one Verilator build for
# every scenario (model/README.md)
MODEL := build/model/harness
MODEL_PACKAGES := model/model_parameters.sv model/model_random.sv
MODEL_SOURCES := $(MODEL_PACKAGES) $(filter-out $(MODEL_PACKAGES),$(sort $(wildcard model/*.sv))) $(RTL)

.PHONY: model logic-bench

all: model

model: $(MODEL)

# the models' delays come from the parameter file, so ZERODLY is expected
$(MODEL): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing --assert -j 2 -Wno-ZERODLY --top-module harness \
		-Mdir $(@D)/obj -o ../harness $(MODEL_SOURCES) > $(@D)/build.log 2>&1 \
		|| { cat $(@D)/build.log; exit 1; }

logic-bench: $(MODEL)
	python3 benches/logic.py

# closed loop: planted measurement bugs, and the full transistor loop at typical and slow
.PHONY: fault-tests loop-full loop-full-typical loop-full-slow loop-falling

fault-tests:
	tests/faults/pytest_faults.sh

# The full loop takes about 78 CPU minutes at typical and over three hours at slow, beyond the
# loop bench's 90-minute time-out, so it runs through a configuration that includes the project's
# own and only multiplies its time-outs. The figures of each corner's last run are kept in doc/.
loop-full: loop-full-typical loop-full-slow

loop-full-typical loop-full-slow: loop-full-%: all
	@mkdir -p build
	printf 'include = "signoff/ilpll.toml"\nname = "ilpll"\npatience = 4\n' > build/loop_full_$*.toml
	LOOP_FORM=full signoff sim build/loop_full_$*.toml loop --corner $* --out build/loop_full_$* > build/loop_full_$*.log 2>&1; \
	status=$$?; cat build/loop_full_$*.log; \
	{ echo "Written by make loop-full-$* (LOOP_FORM=full signoff sim loop --corner $* with the time-outs multiplied by 4), exit $$status."; \
	  echo; cat build/loop_full_$*.log; echo; echo "The bench's own log (spec/loop/$*/command.log):"; echo; \
	  cat build/loop_full_$*/spec/loop/$*/command.log; } > doc/loop_full_$*.txt; \
	exit $$status

# the two-run form at typical with the ring started at the falling crossing of p1 - n1 (preset crossing 1)
loop-falling: all
	LOOP_CROSSING=falling signoff sim signoff/ilpll.toml loop --corner typical --out build/loop_falling

# the drawn ring core, and its plot
.PHONY: layout layout-plot

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dco_core.gds

all: layout

build/layout/dco_core.gds: layout/dco_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	@test -f $@ || { cat $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }
	@! grep -n '^Error\|invalid command\|can.t read' $(@D)/magic.log

layout-plot: build/layout/dco_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/dco_core_layout.png

# ilpll_ctrl through the stock OpenROAD flow (flow/README.md)
.PHONY: flow

flow:
	bash flow/run.sh
