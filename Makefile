# Alpnull build and checks

CELLS := bias chopper comparator inputnet npath ota stage2 trimdac
CONFIG := signoff/alpnull.toml
CORNER ?= tt_1v80_27c
MC_SAMPLES ?= 30
JOBS ?= 8
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/cal_ctrl.vvp

.PHONY: all netlists rtl typ corners mc offset inject cmstep crossings blocks cmpmc layout png extract test check symbols clean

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
	signoff sim -j $(JOBS) $(CONFIG) offset cal --corner tt_1v80_27c --samples $(MC_SAMPLES) > runs/mc_tt_1v80_27c.txt 2>&1; \
	status=$$?; cat runs/mc_tt_1v80_27c.txt; echo "exit status $$status" >> runs/mc_tt_1v80_27c.txt; exit $$status

# Offset and ripple at one corner without mismatch
offset: netlists rtl
	@mkdir -p runs
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 0 > runs/offset_$(CORNER).txt 2>&1; \
	status=$$?; cat runs/offset_$(CORNER).txt; echo "exit status $$status" >> runs/offset_$(CORNER).txt; exit $$status

build/rtl/cal_ctrl_tb.vvp: rtl/cal_ctrl.sv tb/cal_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ tb/cal_ctrl_tb.sv rtl/cal_ctrl.sv

# Known 20 uV read back at typical, kept out of CI for its length
inject: netlists rtl
	@mkdir -p runs
	signoff sim benches/inject.toml inject --corner tt_1v80_27c > runs/inject_tt_1v80_27c.txt 2>&1; \
	status=$$?; cat runs/inject_tt_1v80_27c.txt; echo "exit status $$status" >> runs/inject_tt_1v80_27c.txt; exit $$status

# Common-mode step at the three corners, kept out of CI for its length
cmstep: netlists rtl
	@mkdir -p runs
	signoff sim benches/records.toml $@ --samples 0 > runs/$@.txt 2>&1; \
	status=$$?; cat runs/$@.txt; echo "exit status $$status" >> runs/$@.txt; exit $$status

# Shortest bench of each block at the crossings of the supply, temperature and passive ranges, recorded whether it passes or not
CROSSING_BENCHES := chopper filter cmfb startup noise dacspan ota_block stage2_block comparator comparator_offset bias
CROSSINGS := "ff_1v98_70c --at vdd=1.62 --at temp=70" "ss_1v62_0c --at temp=70" "ff_1v98_70c --at temp=0" \
	ss_1v62_0c_rclow ff_1v98_70c_rchigh

crossings: netlists
	@mkdir -p runs
	@: > runs/crossings.txt; status=0; \
	for crossing in $(CROSSINGS); do \
		echo "crossing $$crossing" | tee -a runs/crossings.txt; \
		signoff sim -j 2 benches/crossings.toml $(CROSSING_BENCHES) --corner $$crossing >> runs/crossings.txt 2>&1 || status=1; \
	done; \
	cat runs/crossings.txt; echo "exit status $$status" >> runs/crossings.txt; exit $$status

# Block benches of the leaf cells at one corner
blocks: netlists
	signoff sim benches/blocks.toml ota_block stage2_block comparator comparator_offset bias --corner $(CORNER)

# Comparator decisions and offset over mismatch at typical, recorded whether they pass or not
cmpmc: netlists
	@mkdir -p runs
	signoff sim -j 1 benches/blocks.toml comparator comparator_offset --corner tt_1v80_27c --samples $(MC_SAMPLES) > runs/cmpmc_tt_1v80_27c.txt 2>&1; \
	status=$$?; cat runs/cmpmc_tt_1v80_27c.txt; echo "exit status $$status" >> runs/cmpmc_tt_1v80_27c.txt; exit $$status

# Drawn four-path core and chopper
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/npath.gds build/layout/chopper.gds

build/layout/npath.gds: layout/npath.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.ext $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/npath.tcl . > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^npath:' $(@D)/magic.log
	@test -s $@ || { tail -5 $(@D)/magic.log; exit 1; }

# Draw the chopper in a folder of its own, so that the npath rule's clean-up cannot reach its views
build/layout/chopper.gds: layout/chopper.tcl layout/draw.tcl
	@mkdir -p $(@D)/chopper
	rm -f $(@D)/chopper/*.mag $(@D)/chopper/*.ext $@
	cd $(@D)/chopper && $(MAGIC) $(CURDIR)/layout/chopper.tcl .. > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^chopper:' $(@D)/chopper/magic.log
	@test -s $@ || { tail -5 $(@D)/chopper/magic.log; exit 1; }

# Layout picture of the README, written by its generator
PYTHON_EXE ?= python3

png: build/layout/npath.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/npath_layout.png

# DRC, LVS, extraction and the benches of the drawn cells
extract: netlists layout
	signoff run signoff/chopper.toml
	signoff run signoff/npath.toml

test: rtl build/rtl/cal_ctrl_tb.vvp
	tclsh tests/all.tcl
	vvp -n build/rtl/cal_ctrl_tb.vvp | tee build/rtl/cal_ctrl_tb.log
	@grep -q '^cal_ctrl: [0-9]* passed, 0 failed$$' build/rtl/cal_ctrl_tb.log

# The chopper's short sign-off runs first, then the drawn core's beside the amplifier's, their logs printed after it
check: test netlists layout
	signoff run signoff/chopper.toml > build/chopper_check.log 2>&1; cell=$$?; \
	signoff run signoff/npath.toml > build/npath_check.log 2>&1 & core_pid=$$!; \
	signoff run $(CONFIG); models=$$?; \
	wait $$core_pid; core=$$?; cat build/chopper_check.log build/npath_check.log; \
	echo "chopper exit $$cell, npath exit $$core, alpnull exit $$models"; exit $$((cell || core || models))

symbols:
	for cell in $(CELLS); do awk -f /usr/local/share/xschem/make_sym.awk 150 $(CURDIR)/xschem/$$cell.sch; done

clean:
	rm -rf build
