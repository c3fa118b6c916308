TOP := comparator_conventional
TOPOLOGY := conventional
SIZES := sizes/$(TOPOLOGY).tcl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all lock schematic netlist layout signoff tables tables-signoff predict compare hand-sizing p-leakage finger-study test clean

all: netlist layout signoff

# the locked specification and pending list, from the shared lock beside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

schematic: cells/$(TOP).sch

cells/$(TOP).sch: $(SIZES) sizer/write.tcl sizer/sizes.tcl sizer/topology.tcl
	tclsh sizer/searchsizer.tcl schematic -sizes $(SIZES) -out $@

netlist: build/netlist/$(TOP).spice

# xschem runs started in the same second can clash, hence the undo setting
build/netlist/$(TOP).spice: cells/$(TOP).sch
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $(TOP).spice $<
	test -s $@

layout: build/layout/$(TOP).gds

build/layout/$(TOP).gds: $(SIZES) layout/comparator.tcl sizer/sizes.tcl sizer/topology.tcl
	mkdir -p build/layout
	SIZES=$(SIZES) magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl
	test -s $@

signoff: netlist layout
	signoff run signoff/comparator.toml

# the operating point behind the hand sizing, in a run folder of its own
hand-sizing: netlist
	mkdir -p build/hand_sizing
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/hand_sizing/.spiceinit
	sed 's#LIBRARY#$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice#; s#NETLIST#../netlist/$(TOP).spice#' \
		doc/hand_sizing_op.sp > build/hand_sizing/run.sp
	cd build/hand_sizing && ngspice -b run.sp | tee run.out | grep ' = '

# p off current at fs_1v4_125 and on current at sf_1v0_m40, per um, against length
p-leakage:
	mkdir -p build/p_leakage
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/p_leakage/.spiceinit
	sed 's#LIBRARY#$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice#; s#CORNER#fs#; s#TEMP#125#; s#SUPPLY#1.4#; s#GATE#1#' \
		doc/p_leakage.sp > build/p_leakage/off.sp
	sed 's#LIBRARY#$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice#; s#CORNER#sf#; s#TEMP#-40#; s#SUPPLY#1.0#; s#GATE#0#' \
		doc/p_leakage.sp > build/p_leakage/on.sp
	cd build/p_leakage && echo "off, uA/um:" && ngspice -b off.sp | grep '^current' && echo "on, uA/um:" && ngspice -b on.sp | grep '^current'

# operating-point tables of the kit's devices, cached in build/optables; the
# tests need only the processes and temperatures of the nine corners
tables:
	tclsh sizer/searchsizer.tcl tables

tables-signoff:
	tclsh sizer/searchsizer.tcl tables --limits signoff/comparator.limits.toml

predict: tables-signoff
	tclsh sizer/searchsizer.tcl predict --sizes $(SIZES) --out build/predict/$(TOPOLOGY).csv

# the predictions against the figures of the last signoff run, which must be of this commit
RUN ?= signoff run signoff/comparator.toml at commit $(shell git describe --always --dirty)
compare: predict
	tclsh sizer/searchsizer.tcl compare --predictions build/predict/$(TOPOLOGY).csv \
		--run build/signoff/comparator/spec --name "$(RUN)" --out doc/model_agreement.md

# M1 as one four-finger instance, as four one-finger instances and as extracted, at tt
finger-study:
	mkdir -p build/finger_study
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/finger_study/.spiceinit
	sed 's#LIBRARY#$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice#; s#CORNER#tt#; s#TEMP#27#; s#SUPPLY#1.2#' \
		doc/finger_study.sp > build/finger_study/run.sp
	cd build/finger_study && ngspice -b run.sp | tee run.out | grep -E '^[a-z_]+ = '

test: tables-signoff
	tclsh tests/all.tcl

clean:
	rm -rf build
