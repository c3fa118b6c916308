# the topology of the cell that signoff/comparator.toml names in [vars] top
SIGNOFF_TOP := $(shell awk '/^\[/ { vars = ($$0 == "[vars]") } vars && $$1 == "top" { gsub(/"/, "", $$3); print $$3 }' \
	signoff/comparator.toml)
TOPOLOGY := $(patsubst comparator_%,%,$(SIGNOFF_TOP))
TOP := comparator_$(TOPOLOGY)
SIZES := sizes/$(TOPOLOGY).tcl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all lock schematic netlist views layout benches signoff tables tables-signoff predict compare study study-extracted hand-sizing p-leakage finger-study test clean

all: netlist layout signoff

# the locked specification and pending list, from the shared lock beside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

schematic: cells/$(TOP).sch

netlist: build/netlist/$(TOP).spice cells/$(TOP).spice

# the schematic and the tool netlist of every sizes file, both committed
SIZES_FILES := $(wildcard sizes/*.tcl)
VIEWS := $(patsubst sizes/%.tcl,cells/comparator_%.sch,$(SIZES_FILES)) $(patsubst sizes/%.tcl,cells/comparator_%.spice,$(SIZES_FILES))
views: $(VIEWS)

WRITER := sizer/searchsizer.tcl sizer/write.tcl sizer/sizes.tcl sizer/topology.tcl

# kept when make builds them only on the way to the xschem netlist
.PRECIOUS: cells/comparator_%.sch cells/comparator_%.spice

cells/comparator_%.sch: sizes/%.tcl $(WRITER)
	tclsh sizer/searchsizer.tcl schematic -sizes $< -out $@

cells/comparator_%.spice: sizes/%.tcl $(WRITER)
	tclsh sizer/searchsizer.tcl netlist -sizes $< -out $@

# xschem runs started in the same second can clash, hence the undo setting
build/netlist/comparator_%.spice: cells/comparator_%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $(notdir $@) $<
	test -s $@

layout: build/layout/$(TOP).gds

LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

build/layout/$(TOP).gds: $(SIZES) $(LAYOUT_SCRIPTS) sizer/sizes.tcl sizer/topology.tcl
	mkdir -p build/layout
	SIZES=$(SIZES) magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl
	test -s $@

# The decks of benches/ name the cell under test @TOP@, and signoff runs
# their copies in build/benches with the cell of [vars] top written in, so
# that a change of top is one line.
BENCH_DECKS := $(shell sed -n 's|^deck = "build/benches/\(.*\)\.sp"$$|\1|p' signoff/comparator.toml)

benches: $(BENCH_DECKS:%=build/benches/%.sp)

build/benches/%.sp: benches/%.sp benches/instantiate.tcl signoff/comparator.toml
	tclsh benches/instantiate.tcl -cell $(SIGNOFF_TOP) -in $< -out $@

signoff: netlist layout benches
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

# The predictions against the figures of the topology's own measurement. The
# cell that signoff/comparator.toml signs off, its [vars] top, is measured by
# the last signoff run, which must be of this commit, and its report is
# doc/model_agreement.md. Any other topology has no signoff run and is measured
# on its schematic by make study, and its report is a file of its own. compare
# refuses a run whose decks instantiate another cell than the topology's.
ifeq ($(TOP),$(SIGNOFF_TOP))
COMPARE_RUN := build/signoff/comparator/spec
COMPARE_OUT := doc/model_agreement.md
COMPARE_TITLE :=
COMPARE_FIRST := make signoff
RUN ?= signoff run signoff/comparator.toml at commit $(shell git describe --always --dirty)
else
COMPARE_RUN := build/study/$(TOPOLOGY)/sim/spec
COMPARE_OUT := doc/model_agreement_$(TOPOLOGY).md
COMPARE_TITLE := --topology $(TOPOLOGY) --netlist schematic
COMPARE_FIRST := make study
RUN ?= signoff sim build/study/$(TOPOLOGY)/comparator.toml on the schematic, by make study at commit \
	$(file <build/study/commit.txt)
endif
compare: predict
	@test -d $(COMPARE_RUN) || { echo "compare: $(COMPARE_RUN), the run of $(TOP), is missing; run $(COMPARE_FIRST) first" >&2; exit 1; }
	tclsh sizer/searchsizer.tcl compare --predictions build/predict/$(TOPOLOGY).csv \
		--run $(COMPARE_RUN) --name "$(RUN)" --out $(COMPARE_OUT) --predicted $(TOPOLOGY) $(COMPARE_TITLE)

# The delay bench on the extracted block at the nine corners and six inputs,
# tabulated in doc/delay_sweep.md. signoff sim exits 1 when a row misses its
# limit, as the small inputs do, so exit 1 is let through here and the script
# fails on any run whose log is missing or incomplete.
DELAY_SWEEP_INPUTS := 0.5m,1m,2m,5m,10m,50m
DELAY_SWEEP_SIM := signoff sim signoff/comparator.toml delay --at vin=$(DELAY_SWEEP_INPUTS) -j 2 --out build/delay_sweep
DELAY_SWEEP_RUN ?= $(DELAY_SWEEP_SIM) at commit $(shell git describe --always --dirty)

.PHONY: delay-sweep
delay-sweep: netlist layout benches
	rm -rf build/delay_sweep
	$(DELAY_SWEEP_SIM) || test $$? -eq 1
	tclsh benches/delay_sweep.tcl -run build/delay_sweep/spec -inputs $(DELAY_SWEEP_INPUTS) \
		-cell $(SIGNOFF_TOP) -name "$(DELAY_SWEEP_RUN)" -out doc/delay_sweep.md

# The sizing study: the predictions of each topology against its schematic
# netlist simulated at the nine corners, gathered into doc/sizing_study.md.
# Every run is taken anew, because the tables name the commit they are of.
STUDY_TOPOLOGIES ?= conventional dualfoot doubletail
JOBS ?= $(shell nproc)

# every bench of signoff/comparator.toml by default; a shorter list on the
# command line (STUDY_BENCHES=delay) runs only those
STUDY_BENCHES ?= delay energy leakage offset kickback noise

# the configuration that the study copies, and its deck benches, which are
# all written for the topology's cell, whichever of them run
STUDY_CONFIG := signoff/comparator.toml
STUDY_DECKS := $(shell sed -n 's|^deck = "build/benches/\(.*\)\.sp"$$|\1|p' $(STUDY_CONFIG))

# topologies whose figures come from the last signoff run, extracted, instead
STUDY_EXTRACTED ?=

STUDY_COMMIT = $(file <build/study/commit.txt)
study_view = $(if $(filter $(1),$(STUDY_EXTRACTED)),extracted,schematic)
study_report = build/study/$(1)/$(call study_view,$(1)).md
study_predict = tclsh sizer/searchsizer.tcl predict -sizes sizes/$(1).tcl -out build/study/$(1)/predicted.csv
study_sim = signoff sim build/study/$(1)/comparator.toml $(STUDY_BENCHES) --schematic -j $(JOBS) --out build/study/$(1)/sim
study_run = $(if $(filter $(1),$(STUDY_EXTRACTED)),signoff run signoff/comparator.toml on the layout of,$(call study_sim,$(1)) at) \
	commit $(STUDY_COMMIT)
study_spec = $(if $(filter $(1),$(STUDY_EXTRACTED)),build/signoff/comparator/spec,build/study/$(1)/sim/spec)
study_compare = tclsh sizer/searchsizer.tcl compare -predictions build/study/$(1)/predicted.csv \
	-run $(call study_spec,$(1)) -name "$(call study_run,$(1))" \
	-out $(call study_report,$(1)) -topology $(1) -netlist $(call study_view,$(1)) -unbenched -level 2
STUDY_RUN_TEXT = The tables were taken at commit $(STUDY_COMMIT) by `make study`, which runs the commands \
	below. Each build/study/TOPOLOGY/comparator.toml is signoff/comparator.toml without its faults, with \
	`top` and the instances of the benches set to the cell of the topology. \
	$(if $(STUDY_EXTRACTED),The $(STUDY_EXTRACTED) figures are those of the last signoff run \
	(build/signoff/comparator) on a layout that make finds equal to the present one by its hash.)

study: doc/sizing_study.md

study-extracted:
	$(MAKE) study STUDY_EXTRACTED=$(patsubst comparator_%,%,$(SIGNOFF_TOP))

FORCE:

# files of the study, and the netlists it simulates, that make would otherwise
# take for intermediate and delete
.PRECIOUS: build/study/%/comparator.toml build/study/%/predicted.csv build/study/%/sim.done \
	build/study/%/schematic.md build/study/%/extracted.md build/netlist/comparator_%.spice

# taken before any run, so that files the study writes do not count
build/study/commit.txt: FORCE $(STUDY_TOPOLOGIES:%=sizes/%.tcl)
	mkdir -p build/study
	git describe --always --dirty > $@.tmp
	test -s $@.tmp
	mv $@.tmp $@

# The configuration of one topology is that of the block without its faults,
# with top set to the topology's cell and the deck benches written for it,
# because signoff does not put [vars] into a deck. The noise bench is a
# command that takes its cell from $top, so it needs no copy, and a line that
# still names the configuration's own top after the change stops the rule.
build/study/%/comparator.toml: $(STUDY_CONFIG) $(STUDY_DECKS:%=benches/%.sp) benches/instantiate.tcl
	rm -rf build/study/$*/benches
	mkdir -p build/study/$*/benches
	for bench in $(STUDY_DECKS); do \
		tclsh benches/instantiate.tcl -cell comparator_$* -in benches/$$bench.sp \
			-out build/study/$*/benches/$$bench.sp || exit 1; \
	done
	awk -v top=comparator_$* -v folder=build/study/$*/benches \
			-v count=$(words $(STUDY_DECKS)) -v config=$(STUDY_CONFIG) ' \
		NR == 1 { print "# generated by make study from " config " for " top } \
		/^\[/ { fault = ($$0 == "[[fault]]") } \
		fault { next } \
		/^top = / { from = $$3; gsub(/"/, "", from); $$0 = "top = \"" top "\""; tops++ } \
		/^deck = "build\/benches\// { sub(/"build\/benches\//, "\"" folder "/"); decks++ } \
		from != "" && top != from && index($$0, from) { print config ":" NR ": " from " left in " $$0 > "/dev/stderr"; left++ } \
		{ print } \
		END { if (tops != 1 || decks != count) { \
			print config ": " tops + 0 " top lines and " decks + 0 " decks, not 1 and " count > "/dev/stderr"; \
			exit 1 } \
			if (left) exit 1 }' \
		$(STUDY_CONFIG) > $@.tmp
	mv $@.tmp $@

build/study/%/predicted.csv: FORCE sizes/%.tcl
	mkdir -p build/study/$*
	$(call study_predict,$*)

# signoff sim exits 1 when a row misses its limit as well as when a run fails.
# Misses are what the study tabulates, so exit 1 is let through here, and a
# failed run fails the compare step instead, which reads every figure of every
# run log and stops at the first one missing.
build/study/%/sim.done: FORCE build/study/%/comparator.toml build/netlist/comparator_%.spice
	rm -f $@
	$(call study_sim,$*) || test $$? -eq 1
	touch $@

build/study/%/schematic.md: FORCE build/study/commit.txt build/study/%/predicted.csv build/study/%/sim.done
	$(call study_compare,$*)

# The last signoff run must be of the present layout, which signoff records by
# its hash among the inputs of the run.
build/study/%/extracted.md: FORCE build/study/commit.txt build/study/%/predicted.csv build/layout/comparator_%.gds
	grep -q "\"build/layout/comparator_$*.gds\": \"$$(sha256sum build/layout/comparator_$*.gds | cut -d ' ' -f 1)\"" \
		build/signoff/comparator/report.json || \
		{ echo "study: build/signoff/comparator is not a run of the present layout of comparator_$*; run make signoff first" >&2; exit 1; }
	$(call study_compare,$*)

build/study/run.md: FORCE build/study/commit.txt $(foreach topology,$(STUDY_TOPOLOGIES),$(call study_report,$(topology)))
	{ \
		echo '## Runs'; \
		echo; \
		echo '$(strip $(STUDY_RUN_TEXT))'; \
		echo; \
		$(foreach topology,$(STUDY_TOPOLOGIES), \
			echo '    $(call study_predict,$(topology))'; \
			$(if $(filter $(topology),$(STUDY_EXTRACTED)),,echo '    $(call study_sim,$(topology))';) \
			echo '    $(call study_compare,$(topology))';) \
	} > $@.tmp
	mv $@.tmp $@

# Each placeholder of the template is a line of its own, @RUN@ or the name of a
# topology in capitals, and must be there exactly once.
doc/sizing_study.md: FORCE doc/sizing_study.in.md build/study/run.md \
		$(foreach topology,$(STUDY_TOPOLOGIES),$(call study_report,$(topology)))
	awk -v sections='RUN=build/study/run.md $(foreach topology,$(STUDY_TOPOLOGIES),$(topology)=$(call study_report,$(topology)))' ' \
		BEGIN { \
			print "<!-- generated by make study from doc/sizing_study.in.md -->"; \
			count = split(sections, pairs, " "); \
			for (i = 1; i <= count; i++) { \
				split(pairs[i], pair, "="); \
				file["@" toupper(pair[1]) "@"] = pair[2]; \
			} \
		} \
		$$0 in file { \
			used[$$0]++; \
			while ((status = (getline line < file[$$0])) > 0) print line; \
			if (status < 0) { print file[$$0] ": cannot be read" > "/dev/stderr"; failed = 1 } \
			close(file[$$0]); \
			next; \
		} \
		/@[A-Z]+@/ { print FILENAME ":" FNR ": no section for " $$0 > "/dev/stderr"; failed = 1 } \
		{ print } \
		END { \
			for (key in file) if (used[key] != 1) { \
				print FILENAME ": " key " is there " used[key] + 0 " times, not once" > "/dev/stderr"; \
				failed = 1; \
			} \
			exit failed; \
		}' doc/sizing_study.in.md > build/study/sizing_study.md
	cp build/study/sizing_study.md $@

# Characterisation over the specification's ranges: the 45-point grid, the
# shmoo of the delay row, the mismatch run and the crossing runs. VIEW=extracted
# (the default) runs the layout of [vars] top; VIEW=schematic TOPOLOGY=NAME runs
# the schematic of any topology, through the study's configuration.
VIEW ?= extracted
ifeq ($(VIEW),schematic)
CHAR_TOPOLOGY := $(TOPOLOGY)
CHAR_CONFIG := build/study/$(TOPOLOGY)/comparator.toml
CHAR_FLAGS := --schematic
CHAR_NEEDS := $(CHAR_CONFIG) build/netlist/comparator_$(TOPOLOGY).spice
CHAR_VIEW_TEXT := schematic
else ifeq ($(VIEW),extracted)
CHAR_TOPOLOGY := $(patsubst comparator_%,%,$(SIGNOFF_TOP))
CHAR_CONFIG := signoff/comparator.toml
CHAR_FLAGS :=
CHAR_NEEDS := netlist layout benches
CHAR_VIEW_TEXT := extracted
else
$(error VIEW is extracted or schematic, not $(VIEW))
endif
CHAR_DIR := build/characterise/$(VIEW)_$(CHAR_TOPOLOGY)
CHAR_COMMIT = $(shell git describe --always --dirty)
CHAR_TABULATE := sizer/characterise.tcl sizer/spec.tcl signoff/comparator.limits.toml

# The extracted view is that of [vars] top, which make builds as TOP.
.PHONY: corners shmoo mc crossings characterise-view corners-runs shmoo-runs mc-runs crossings-runs \
	corners-doc mc-doc crossings-doc
characterise-view:
	@test "$(VIEW)" = schematic -o "$(TOP)" = "$(SIGNOFF_TOP)" || \
		{ echo "the extracted view is that of $(SIGNOFF_TOP), not $(TOP); give VIEW=schematic" >&2; exit 1; }

# Each process is run through one of its named corners, and --at sets the
# supply and temperature. signoff sim prints its figures only when all its runs
# have ended, so the grid is one signoff sim a point, run by make in parallel,
# each announcing its point when done. The energy row holds at 1.2 V only.
GRID_PROCESS_CORNERS := tt,ss_1v0_m40,ff_1v4_m40,sf_1v0_m40,fs_1v0_m40
GRID_SUPPLIES := 1.0,1.2,1.4
GRID_TEMPERATURES := -40,27,125
GRID_BENCHES := delay leakage offset kickback noise
comma := ,
GRID_POINTS := $(foreach corner,$(subst $(comma), ,$(GRID_PROCESS_CORNERS)),$(foreach temp,$(subst $(comma), ,$(GRID_TEMPERATURES)), \
	$(foreach vdd,$(subst $(comma), ,$(GRID_SUPPLIES)),$(corner)+$(vdd)+$(temp))))
GRID_SIM_TEXT = signoff sim $(CHAR_CONFIG) $(GRID_BENCHES) $(CHAR_FLAGS) --corner CORNER --at vdd=V --at temp=T \
	--samples 0 -j 1 --out $(CHAR_DIR)/grid/CORNER+V+T, one a point, with energy added at 1.2 V

.PHONY: grid-points
grid-points: $(GRID_POINTS:%=$(CHAR_DIR)/grid/%.done)

$(CHAR_DIR)/grid/%.done:
	@set -- $(subst +, ,$*) && \
		{ signoff sim $(CHAR_CONFIG) $(GRID_BENCHES) $$(test $$2 = 1.2 && echo energy) $(CHAR_FLAGS) \
			--corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 -j 1 --out $(CHAR_DIR)/grid/$* \
			> $(CHAR_DIR)/grid/$*.log 2>&1 || test $$? -eq 1; } && \
		touch $@ && \
		echo "corners: $$(ls $(CHAR_DIR)/grid/*.done | wc -l) of $(words $(GRID_POINTS)) points done," \
			"$${1%%_*} at $$2 V and $$3 C"

SHMOO_SUPPLIES := 1.00,1.05,1.10,1.15,1.20,1.25,1.30,1.35,1.40
SHMOO_SIM = signoff sim $(CHAR_CONFIG) delay $(CHAR_FLAGS) --corner $(GRID_PROCESS_CORNERS) \
	--at vdd=$(SHMOO_SUPPLIES) --at temp=$(GRID_TEMPERATURES) --samples 0 -j $(JOBS) --out $(CHAR_DIR)/shmoo

# signoff sim exits 1 when a row misses its limit as well as when a run fails,
# so exit 1 is let through and the tabulating script fails on any point that
# has no figure. The command and commit of a run are kept beside it.
char_run = rm -rf $(CHAR_DIR)/$(1) && mkdir -p $(CHAR_DIR) && \
	echo '$(strip $(2)) at commit $(CHAR_COMMIT)' > $(CHAR_DIR)/$(1).command && \
	{ $(2) || test $$? -eq 1; } && touch $(CHAR_DIR)/$(1).done

# doc/corners.md takes the shmoo from the last make shmoo of the same view
CHAR_MAKE_ARGUMENTS := VIEW=$(VIEW)$(if $(filter schematic,$(VIEW)), TOPOLOGY=$(CHAR_TOPOLOGY))
CORNERS_TABULATE = tclsh benches/corners.tcl -limits signoff/comparator.limits.toml \
	-cell comparator_$(CHAR_TOPOLOGY) -view $(CHAR_VIEW_TEXT) -grid $(CHAR_DIR)/grid \
	$(if $(wildcard $(CHAR_DIR)/shmoo.done),-shmoo $(CHAR_DIR)/shmoo -supplies $(SHMOO_SUPPLIES)) \
	-name "make corners $(if $(wildcard $(CHAR_DIR)/shmoo.done),and make shmoo )$(CHAR_MAKE_ARGUMENTS)" \
	-source "make corners $(CHAR_MAKE_ARGUMENTS)" \
	-plot doc/corners_delay.gp -pending $(CHAR_DIR)/grid_pending.txt -out doc/corners.md

# the runs alone, and each with its document
corners-runs: characterise-view $(CHAR_NEEDS)
	rm -rf $(CHAR_DIR)/grid $(CHAR_DIR)/grid.done && mkdir -p $(CHAR_DIR)/grid
	echo '$(strip $(GRID_SIM_TEXT)) at commit $(CHAR_COMMIT)' > $(CHAR_DIR)/grid.command
	$(MAKE) --no-print-directory -j $(JOBS) grid-points
	touch $(CHAR_DIR)/grid.done

# the documents alone, from the runs in build/characterise
corners-doc:
	$(CORNERS_TABULATE)
	gnuplot doc/corners_delay.gp

corners: corners-runs
	$(MAKE) --no-print-directory corners-doc

shmoo-runs: characterise-view $(CHAR_NEEDS)
	$(call char_run,shmoo,$(SHMOO_SIM))

shmoo: shmoo-runs
	@test -f $(CHAR_DIR)/grid.done || \
		{ echo "shmoo: doc/corners.md needs the grid run in $(CHAR_DIR); run make corners first" >&2; exit 1; }
	$(MAKE) --no-print-directory corners-doc

# 500 samples at the two corners of the sigma row, 100 at the others; SAMPLES=N
# sets both counts. Sample k has seed k, so CI's 40 are the first 40 here.
MC_KEY_CORNERS := tt,fs_1v0_m40
MC_OTHER_CORNERS := ss_1v0_m40,ss_1v0_125,ff_1v4_m40,ff_1v4_125,sf_1v0_m40,sf_1v4_125,fs_1v4_125
MC_KEY_SAMPLES := $(or $(SAMPLES),500)
MC_OTHER_SAMPLES := $(or $(SAMPLES),100)
MC_KEY_SIM = signoff sim $(CHAR_CONFIG) offset $(CHAR_FLAGS) --corner $(MC_KEY_CORNERS) \
	--samples $(MC_KEY_SAMPLES) -j $(JOBS) --out $(CHAR_DIR)/mc_key
MC_OTHER_SIM = signoff sim $(CHAR_CONFIG) offset $(CHAR_FLAGS) --corner $(MC_OTHER_CORNERS) \
	--samples $(MC_OTHER_SAMPLES) -j $(JOBS) --out $(CHAR_DIR)/mc_other

mc-runs: characterise-view $(CHAR_NEEDS)
	$(call char_run,mc_key,$(MC_KEY_SIM))
	$(call char_run,mc_other,$(MC_OTHER_SIM))

mc: mc-runs
	$(MAKE) --no-print-directory mc-doc

mc-doc:
	tclsh benches/montecarlo.tcl -limits signoff/comparator.limits.toml -cell comparator_$(CHAR_TOPOLOGY) \
		-view $(CHAR_VIEW_TEXT) -ci-samples 40 -runs $(CHAR_DIR)/mc_key,$(CHAR_DIR)/mc_other \
		-name "make mc $(CHAR_MAKE_ARGUMENTS)$(if $(SAMPLES), SAMPLES=$(SAMPLES))" \
		-pending $(CHAR_DIR)/mc_pending.txt -out doc/montecarlo.md

# The crossing corners are added to the configuration from benches/crossings.toml.
CROSSINGS_CONFIG := $(CHAR_DIR)/crossings.toml
CROSSINGS_CORNERS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.toml | paste -sd, -)
CROSSINGS_SIM = signoff sim $(CROSSINGS_CONFIG) delay $(CHAR_FLAGS) --corner ss_1v0_m40,ff_1v4_125,$(CROSSINGS_CORNERS) \
	--samples 0 -j $(JOBS) --out $(CHAR_DIR)/crossings

crossings-runs: characterise-view $(CHAR_NEEDS) benches/crossings.toml
	mkdir -p $(CHAR_DIR)
	{ echo '# generated by make crossings from $(CHAR_CONFIG) and benches/crossings.toml'; \
		cat $(CHAR_CONFIG) benches/crossings.toml; } > $(CROSSINGS_CONFIG)
	$(call char_run,crossings,$(CROSSINGS_SIM))

# The kit's capacitance corners put its field-oxide capacitance factor,
# sw_fox_cap, at 1.19 and 0.81. An extraction's wire capacitors are scaled by
# the same factors in copies of signoff's extraction, which a configuration
# of each names as the extracted netlist. A schematic has no wires.
WIRE_HIGH := 1.19
WIRE_LOW := 0.81
WIRE_CORNERS := ss_1v0_m40,ff_1v4_125
wire_config = $(CHAR_DIR)/wires_$(1).toml
wire_sim = signoff sim $(call wire_config,$(1)) delay --corner $(WIRE_CORNERS) --samples 0 -j $(JOBS) \
	--out $(CHAR_DIR)/wires_$(1)

.PHONY: crossings-wires
crossings-wires: characterise-view $(CHAR_NEEDS)
	signoff extract signoff/comparator.toml $(TOP)
	for wires in high low; do \
		factor=$$(test $$wires = high && echo $(WIRE_HIGH) || echo $(WIRE_LOW)) && \
		tclsh benches/scale_wires.tcl -in build/extracted/$(TOP).spice -factor $$factor \
			-out $(CHAR_DIR)/netlist_wires_$$wires/$(TOP).spice && \
		awk -v netlist=$(CHAR_DIR)/netlist_wires_$$wires/{cell}.spice ' \
			NR == 1 { print "# generated by make crossings from signoff/comparator.toml, with its wires scaled" } \
			/^schematic = / { print; print "extracted = \"" netlist "\""; added++; next } \
			{ print } \
			END { if (added != 1) exit 1 }' signoff/comparator.toml > $(CHAR_DIR)/wires_$$wires.toml || exit 1; \
	done
	$(call char_run,wires_high,$(call wire_sim,high))
	$(call char_run,wires_low,$(call wire_sim,low))

ifeq ($(VIEW),extracted)
crossings-runs: crossings-wires
CROSSINGS_WIRES := -wires $(CHAR_DIR)/wires_high,$(CHAR_DIR)/wires_low -factors $(WIRE_HIGH),$(WIRE_LOW)
endif

crossings: crossings-runs
	$(MAKE) --no-print-directory crossings-doc

crossings-doc:
	tclsh benches/crossings.tcl -limits signoff/comparator.limits.toml -crossings benches/crossings.toml \
		-cell comparator_$(CHAR_TOPOLOGY) -view $(CHAR_VIEW_TEXT) -run $(CHAR_DIR)/crossings \
		-name "make crossings $(CHAR_MAKE_ARGUMENTS)" $(CROSSINGS_WIRES) \
		-pending $(CHAR_DIR)/crossings_pending.txt -out doc/crossings.md

# M1 as one four-finger instance, as four one-finger instances and as extracted, at tt
finger-study:
	mkdir -p build/finger_study
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/finger_study/.spiceinit
	sed 's#LIBRARY#$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice#; s#CORNER#tt#; s#TEMP#27#; s#SUPPLY#1.2#' \
		doc/finger_study.sp > build/finger_study/run.sp
	cd build/finger_study && ngspice -b run.sp | tee run.out | grep -E '^[a-z_]+ = '

# A recorded attempt at the delay row: the sizes in doc/attempts/NAME.tcl,
# their tool netlist, the three benches at the nine corners on it, and the
# predictions. The configuration is that of the study, with the netlist of
# the attempt in place of the schematic's.
ATTEMPT_BENCHES := delay energy leakage
attempt-%: build/attempts/%/sim.done build/attempts/%/predicted.csv
	@echo "attempt $*: runs in build/attempts/$*/sim/spec"

build/attempts/%/sim.done: doc/attempts/%.tcl FORCE
	rm -rf build/attempts/$*/sim && mkdir -p build/attempts/$*
	cell=$$(sed -n 's/^cell //p' $<) && topology=$$(sed -n 's/^topology //p' $<) && \
		tclsh sizer/searchsizer.tcl netlist -sizes $< -out build/attempts/$*/$$cell.spice && \
		$(MAKE) build/study/$$topology/comparator.toml && \
		sed 's#^schematic = .*#schematic = "build/attempts/$*/{cell}.spice"#' \
			build/study/$$topology/comparator.toml > build/attempts/$*/comparator.toml && \
		grep -q 'build/attempts/$*/{cell}.spice' build/attempts/$*/comparator.toml
	signoff sim build/attempts/$*/comparator.toml $(ATTEMPT_BENCHES) --schematic -j $(JOBS) \
		--out build/attempts/$*/sim || test $$? -eq 1
	touch $@

build/attempts/%/predicted.csv: doc/attempts/%.tcl
	mkdir -p build/attempts/$*
	tclsh sizer/searchsizer.tcl predict -sizes $< -out $@

# the search of a topology from its hand-written start into sizes/TOPOLOGY.tcl
BUDGET ?= 400
size-%: tables-signoff
	tclsh sizer/searchsizer.tcl size -topology $* -start sizes/start/$*.tcl -budget $(BUDGET)

test: tables-signoff benches
	tclsh tests/all.tcl
	$(MAKE) guard-ring

# the picture of the layout in doc/layout.md, drawn by KLayout
.PHONY: layout-picture
layout-picture: layout
	$(PYTHON_EXE) doc/layout_picture.py build/layout/$(TOP).gds doc/layout.png

# The project's own layout check: a closed ring of substrate tap round the
# input pair, which extraction cannot see. M1 and M2 are the input pair of
# every topology.
.PHONY: guard-ring
guard-ring: layout
	LAYOUT=build/layout/$(TOP).mag DEVICES="M1 M2" magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/check_guard_ring.tcl < /dev/null

clean:
	rm -rf build
