# Alpnull build and checks

CELLS := bias chopper comparator inputnet npath ota stage2 trimdac
CONFIG := signoff/alpnull.toml
CORNER ?= tt_1v80_27c
MC_SAMPLES ?= 30
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/cal_ctrl.vvp

.PHONY: all netlists rtl typ corners mc offset inject blocks test check symbols clean

all: netlists rtl

netlists: $(NETLISTS)

# Netlist a leaf as a subcircuit
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

rtl: $(COSIM)

$(COSIM): rtl/cal_ctrl.sv tb/cal_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ tb/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

# Whole amplifier at one corner
typ: CORNER = tt_1v80_27c
typ corners: netlists rtl
	signoff sim $(CONFIG) amp --corner $(CORNER) | tee build/amp_$(CORNER).txt
	@grep -q 'gain_db=' build/amp_$(CORNER).txt

# Mismatch set at typical, recorded whether it passes or not
mc: netlists rtl
	@mkdir -p runs
	signoff sim benches/offset.toml offset cal --corner tt_1v80_27c --samples $(MC_SAMPLES) > runs/mc_tt_1v80_27c.txt 2>&1; \
	status=$$?; cat runs/mc_tt_1v80_27c.txt; echo "exit status $$status" >> runs/mc_tt_1v80_27c.txt; exit $$status

# Offset and ripple at one corner without mismatch, kept out of CI for its length
offset: netlists rtl
	@mkdir -p runs
	signoff sim benches/offset.toml offset --corner $(CORNER) --samples 0 > runs/offset_$(CORNER).txt 2>&1; \
	status=$$?; cat runs/offset_$(CORNER).txt; echo "exit status $$status" >> runs/offset_$(CORNER).txt; exit $$status

build/rtl/cal_ctrl_tb.vvp: rtl/cal_ctrl.sv tb/cal_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ tb/cal_ctrl_tb.sv rtl/cal_ctrl.sv

# Known 20 uV read back at typical, kept out of CI for its length
inject: netlists rtl
	@mkdir -p runs
	signoff sim benches/inject.toml inject --corner tt_1v80_27c > runs/inject_tt_1v80_27c.txt 2>&1; \
	status=$$?; cat runs/inject_tt_1v80_27c.txt; echo "exit status $$status" >> runs/inject_tt_1v80_27c.txt; exit $$status

# Block benches of the leaf cells at one corner
blocks: netlists
	signoff sim benches/blocks.toml ota_block stage2_block comparator bias --corner $(CORNER)

test: rtl build/rtl/cal_ctrl_tb.vvp
	tclsh tests/all.tcl
	vvp -n build/rtl/cal_ctrl_tb.vvp | tee build/rtl/cal_ctrl_tb.log
	@grep -q '^cal_ctrl: [0-9]* passed, 0 failed$$' build/rtl/cal_ctrl_tb.log

check: test netlists
	signoff run $(CONFIG)

symbols:
	for cell in $(CELLS); do awk -f /usr/local/share/xschem/make_sym.awk 150 $(CURDIR)/xschem/$$cell.sch; done

clean:
	rm -rf build
