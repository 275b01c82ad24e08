# JUSTA: aged Liberty corners for sky130.
#   make lib     characterise the default corner set
#   make check   build, unit tests, the CI sample, own checks and signoff

SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDARY:

JOBS ?= $(shell nproc)
CMAKE_BUILD := build/cmake
JUSTA := $(CMAKE_BUILD)/justa

# THE CI SAMPLE
# The kit median with the cells of the timed paths, the Yosys pair buf_1 and nand2_1, and mux2i_2; the
# same five cells but mux2i_2 at 398 K and 1.62 V fresh, under the best workload and under the worst,
# which give the derate SDCs of best and worst and their check. age1e8_worst_398K_1v62 is also the
# corner of the planted fault and of the deck tests of aged cells. The sample is set by its measured
# cost on 2 cores; signoff/pending lists what it leaves out, which make lib CORNERS=all builds and gates.
# PATH_CORNERS may be given on the command line, as in make derates PATH_CORNERS="...".
CELLS := sky130_fd_sc_hd__clkinv_8 justa_sc__addrsel5_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 justa_sc__salatch_1
SAMPLE_KIT_CELLS := sky130_fd_sc_hd__mux2i_2
FULL_ONLY_CELLS := sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__nor4b_2 sky130_fd_sc_hd__fa_1
ALL_CELLS := $(CELLS) $(SAMPLE_KIT_CELLS) $(FULL_ONLY_CELLS)
FRESH_CORNER := age0_298K_1v80
PATH_CORNERS := age0_398K_1v62 age1e8_best_398K_1v62 age1e8_worst_398K_1v62
CI_CORNERS := $(FRESH_CORNER) $(PATH_CORNERS)
# a221oi_nor4b_mux2i needs cells that only the full set builds
CI_PATHS := addrsel5_clkinv8_clkinv8 salatch_clkinv8_nand2 buf1_clkinv8x4_nand2_buf1
cells_at = $(CELLS) $(if $(filter $(FRESH_CORNER),$(1)),$(SAMPLE_KIT_CELLS))
DEFAULT_CORNERS := $(CI_CORNERS)
# make grids GRID_CELLS=... refines a few cells and leaves the other committed grids alone
GRID_CELLS ?= $(ALL_CELLS)
GRID_FRESH := age0_298K_1v98
# make workloads reports the slowest of the three workloads at 398 K and 1.62 V
WORKLOAD_CORNERS := age1e8_best_398K_1v62 age1e8_mid_398K_1v62 age1e8_worst_398K_1v62
STRESS_CHECK := sky130_fd_sc_hd__clkinv_8@age1e8_worst_398K_1v62 justa_sc__addrsel5_1@age1e8_worst_398K_1v62 \
  justa_sc__salatch_1@age1e8_worst_398K_1v62
# The sensing delay is reported fresh and aged at these corners, at one point off the grid
SENSE_CELL := justa_sc__salatch_1
SENSE_CORNERS := age0_298K_1v80 age1e8_best_298K_1v80 age1e8_worst_298K_1v80 \
  age0_398K_1v80 age1e8_best_398K_1v80 age1e8_mid_398K_1v80 age1e8_worst_398K_1v80
SENSE_POINT := --slew 0.05 --load 0.002
# Pin capacitance is checked by a driver into the real pin against a plain capacitor at this corner
PIN_LOAD_CORNER := age0_298K_1v80
SPECIFY_CELLS := justa_sc__addrsel5_1 justa_sc__salatch_1
# Verilog specify delays are the fresh table entries at this slew (ns) and load (pF)
SPECIFY_POINT := --slew 0.122474 --load 0.00897616

TOOLS := ngspice sta yosys signoff
SOURCES := $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt
DECKS := $(wildcard decks/*.sp)
CONFIG := corners/corners.toml corners/workloads.toml cells/cells.toml

aged = $(if $(filter age0_%,$(1)),,1)

.PHONY: $(foreach cell,$(GRID_CELLS),grids-$(cell)) all deps lib plan full-plan full-corner full-gate full-config full-config-check workloads derates check tools build unit deck-tests ci-sample own-checks paths stress-checks pin-loads specify pending-check figures sensing signoff grids clean fault-justa fault-arc unseen-check synth bench

all: lib

# DEBIAN PACKAGES
# Everything that the build and the tests use from Debian. The EDA tools come from elsewhere and are only checked.
PACKAGES := cmake g++ make ccache libcatch2-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev libfmt-dev libxxhash-dev

deps:
	@missing=$$(for package in $(PACKAGES); do \
	  dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q "install ok installed" || echo $$package; \
	done); \
	if [ -n "$$missing" ]; then \
	  sudo=; [ "$$(id -u)" -eq 0 ] || sudo=sudo; \
	  echo "installing" $$missing; \
	  $$sudo apt-get update -q && DEBIAN_FRONTEND=noninteractive $$sudo apt-get install -y -q --no-install-recommends $$missing; \
	fi

# TOOLS
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "error: $$tool is not on PATH; JUSTA needs ngspice, sta (OpenSTA), yosys and signoff" >&2; exit 1; }; \
	done

# BUILD
# Every tree compiles through ccache with paths relative to the project root, so that a fault's copy
# of the project at another path finds the objects of the sources that its patch left alone.
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
# No recipe gets LC_CTYPE. signoff's Python sets it to C.UTF-8 for a fault's build where the locale is C,
# as in CI, and ccache hashes it, so the fault tree would miss every object of the main build.
unexport LC_CTYPE
CMAKE_CONFIGURE = cmake -S . -B $(1) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null

build: $(JUSTA)

$(JUSTA): $(SOURCES) $(wildcard tests/unit/*.cpp tests/decks/*.cpp) tests/synth/CMakeLists.txt | deps
	$(call CMAKE_CONFIGURE,$(CMAKE_BUILD))
	cmake --build $(CMAKE_BUILD) -j $(JOBS)
	@touch $@

unit: $(JUSTA)
	cd $(CMAKE_BUILD) && ctest --output-on-failure -j $(JOBS) -LE tools

# The settled-edge, max_capacitance and sensing-margin tests read aged cells that make has built
DECK_TEST_CELLS := $(foreach cell,sky130_fd_sc_hd__clkinv_8 justa_sc__addrsel5_1 justa_sc__salatch_1,build/lib/age1e8_worst_398K_1v62/cells/$(cell).lib)
deck-tests: $(JUSTA) tools $(DECK_TEST_CELLS)
	cd $(CMAKE_BUILD) && ctest --output-on-failure -j $(JOBS) -L tools

# ONE CELL AT ONE CORNER
define cell_rules
build/stress/$(1)/$(2).json: $(JUSTA) $(CONFIG) decks/stress.sp
	$(JUSTA) stress --cell $(2) --corner $(1) --out $$@ --work build/run/$(1)/$(2)/stress

build/shift/$(1)/$(2).json: $(JUSTA) $(CONFIG) $(if $(call aged,$(1)),build/stress/$(1)/$(2).json)
	$(JUSTA) shift --cell $(2) --corner $(1) $(if $(call aged,$(1)),--stress build/stress/$(1)/$(2).json) --out $$@

build/netlist/$(1)/$(2).sp: build/shift/$(1)/$(2).json $(wildcard cells/$(2).spice)
	$(JUSTA) netlist --cell $(2) --corner $(1) --shift $$< --out $$@

# The count comes first, so characterise takes the screening decks from the cache
build/tables/$(1)/$(2).json: build/netlist/$(1)/$(2).sp corners/grids/$(2).toml $(DECKS) build/plan/$(1)/$(2).txt
	$(JUSTA) characterise --cell $(2) --corner $(1) --netlist $$< --out $$@ --work build/run/$(1)/$(2)/char

build/lib/$(1)/cells/$(2).lib: build/tables/$(1)/$(2).json $(wildcard cells/$(2).lib)
	$(JUSTA) liberty --cell $(2) --tables $$< --out $$@

build/verify/$(1)/$(2).unseen.json: build/lib/$(1)/cells/$(2).lib build/netlist/$(1)/$(2).sp decks/unseen.sp cells/cells.toml
	$(JUSTA) unseen --cell $(2) --corner $(1) --liberty $$< --netlist build/netlist/$(1)/$(2).sp --out $$@ \
	  --work build/run/$(1)/$(2)/unseen

build/verify/$(1)/$(2).pin_load.json: build/lib/$(1)/cells/$(2).lib build/netlist/$(1)/$(2).sp decks/pin_load.sp
	$(JUSTA) pin-load --cell $(2) --corner $(1) --liberty $$< --netlist build/netlist/$(1)/$(2).sp --out $$@ \
	  --work build/run/$(1)/$(2)/pin_load
endef

# ONE CORNER
# A merged library holds the cells that passed their unseen points; a cell that missed is left out,
# and the gate of make check or of the full run fails unless signoff/pending lists it with its error.
# A report that cannot be read fails the merge. The CI sample's libraries are merged under build/lib
# and the full set's, with every cell, under build/full.
define merge_rules
$(1)/$(2)/header.lib: $(JUSTA) $(CONFIG) $(foreach cell,$(3),corners/grids/$(cell).toml)
	$(JUSTA) header --corner $(2) --cells $(3) --out $$@

$(1)/$(2)/justa_$(2).lib: $(1)/$(2)/header.lib $(foreach cell,$(3),build/lib/$(2)/cells/$(cell).lib build/verify/$(2)/$(cell).unseen.json)
	$(JUSTA) merge --corner $(2) --header $$< --cells $(3) --libraries build/lib/$(2)/cells --reports build/verify/$(2) --out $$@
endef

define corner_rules
$(foreach cell,$(ALL_CELLS),$(eval $(call cell_rules,$(1),$(cell))))
$(eval $(call merge_rules,build/lib,$(1),$(call cells_at,$(1))))

build/verify/$(1)/paths.json: build/lib/$(1)/justa_$(1).lib sta/paths.toml sta/path.tcl decks/path.sp $(foreach cell,$(call cells_at,$(1)),build/netlist/$(1)/$(cell).sp)
	$(JUSTA) paths --corner $(1) --liberty $$< --paths sta/paths.toml --path $(CI_PATHS) --netlists build/netlist/$(1) --out $$@ \
	  --work build/run/$(1)/paths

build/plan/$(1)/%.txt: build/netlist/$(1)/%.sp corners/grids/%.toml $(DECKS)
	@mkdir -p $$(@D)
	$(JUSTA) plan --cell $$* --corner $(1) --netlist $$< --out $$(@:.txt=.json) --work build/run/$(1)/$$*/char > $$@.tmp
	mv $$@.tmp $$@
endef

$(foreach corner,$(sort $(DEFAULT_CORNERS) $(CI_CORNERS) $(GRID_FRESH) $(WORKLOAD_CORNERS) $(SENSE_CORNERS) $(CORNER)),$(eval $(call corner_rules,$(corner))))

# Pin-load reports of the CI sample, and of every cell for the full set's gate
PIN_LOADS := $(foreach cell,$(call cells_at,$(PIN_LOAD_CORNER)),build/verify/$(PIN_LOAD_CORNER)/$(cell).pin_load.json)
FULL_PIN_LOADS := $(foreach cell,$(ALL_CELLS),build/verify/$(PIN_LOAD_CORNER)/$(cell).pin_load.json)

# POINT COUNTS
# The points that characterisation will run, counted after the screening decks, which characterise then
# takes from the result cache
plan_sum = awk '{ points += $$3 } END { printf "%s: %d points\n", "$(1)", points }' $(2)
plan: $(foreach corner,$(CI_CORNERS),$(foreach cell,$(call cells_at,$(corner)),build/plan/$(corner)/$(cell).txt))
	@$(foreach corner,$(CI_CORNERS),$(call plan_sum,$(corner),$(foreach cell,$(call cells_at,$(corner)),build/plan/$(corner)/$(cell).txt));)
	@$(call plan_sum,CI sample,$^)

# THE FULL SET
# make lib CORNERS=all builds every corner of corners/corners.toml with every cell into build/full, one
# corner after another, after counting the points of all of them. A stopped run resumes from the files
# that it has made and from the result cache.
ifeq ($(CORNERS),all)
lib: deps tools $(JUSTA)
	@corners=$$($(JUSTA) corners) || exit 1; total=$$(echo $$corners | wc -w); count=0; \
	mkdir -p build/full; : > build/full/plan.txt; \
	for corner in $$corners; do \
	  count=$$((count + 1)); echo "make lib: counting corner $$count of $$total, $$corner"; \
	  $(MAKE) --no-print-directory full-plan CORNER=$$corner || exit 1; \
	  cat build/full/$$corner/points.txt >> build/full/plan.txt; \
	done; \
	planned=$$(awk '{ points += $$2 } END { print points }' build/full/plan.txt); count=0; done=0; \
	for corner in $$corners; do \
	  count=$$((count + 1)); points=$$(awk -v corner=$$corner '$$1 == corner ":" { print $$2 }' build/full/plan.txt); \
	  echo "make lib: corner $$count of $$total, $$corner, $$points points; $$done of $$planned points done before it"; \
	  $(MAKE) --no-print-directory full-corner CORNER=$$corner || exit 1; \
	  done=$$((done + points)); \
	done; \
	echo "make lib: $$total corners, $$planned points"; \
	$(MAKE) --no-print-directory full-gate FULL_CORNERS="$$corners"
else
lib: deps tools $(foreach corner,$(DEFAULT_CORNERS),build/lib/$(corner)/justa_$(corner).lib)
endif

ifneq ($(CORNER),)
$(eval $(call merge_rules,build/full,$(CORNER),$(ALL_CELLS)))
full-plan: $(foreach cell,$(ALL_CELLS),build/plan/$(CORNER)/$(cell).txt)
	@mkdir -p build/full/$(CORNER)
	@$(call plan_sum,$(CORNER),$^) | tee build/full/$(CORNER)/points.txt
full-corner: build/full/$(CORNER)/justa_$(CORNER).lib
endif

# The derate SDC of an SDC name ($(1)) from the aged libraries ($(2)), read with the fresh library of
# $$fresh, and its check against the library of each corner of $(3)
full_derate = (mkdir -p build/full/$(1) && \
  $(call derate_sdc,$(1),build/full/$$fresh/justa_$$fresh.lib,$(2),build/full/$(1)/justa_$(1)_derate.sdc,build/full/$(1)/derate.json) && \
  for checked in $(3); do \
    $(call derate_check,$$checked,build/full/$$fresh/justa_$$fresh.lib,build/full/$$checked/justa_$$checked.lib,build/full/$(1)/justa_$(1)_derate.sdc,build/full/$(1)/derate.$$checked.json,build/run/$(1)/full_derate_$$checked) || exit 1; \
  done)

# The full set's gate: every timed path at every corner of build/full, every derate SDC, make check's gate over the
# unseen-point reports of every corner and the pin-load reports of every cell, and then signoff
full-gate: $(JUSTA) tools $(FULL_PIN_LOADS)
	@test -n "$(FULL_CORNERS)" || { echo "error: full-gate needs FULL_CORNERS, as make lib CORNERS=all gives it" >&2; exit 1; }
	@status=0; \
	for corner in $(FULL_CORNERS); do \
	  $(JUSTA) paths --corner $$corner --liberty build/full/$$corner/justa_$$corner.lib --paths sta/paths.toml \
	    --netlists build/netlist/$$corner --out build/full/$$corner/paths.json --work build/run/$$corner/full_paths || status=1; \
	done; \
	exit $$status
	@status=0; \
	for corner in $(FULL_CORNERS); do \
	  case $$corner in age0_*) continue;; esac; \
	  fresh=$$(echo $$corner | awk -F_ '{ print "age0_" $$3 "_" $$4 }'); \
	  $(call full_derate,$${corner},--aged build/full/$${corner}/justa_$${corner}.lib,$${corner}) || status=1; \
	done; \
	for late in $$(printf '%s\n' $(FULL_CORNERS) | sed -n -E 's/^(age1e8)_(best|mid|worst)_(.*)$$/\1_late_\3/p' | sort -u); do \
	  fresh=$$(echo $$late | awk -F_ '{ print "age0_" $$3 "_" $$4 }'); aged=""; workloads=""; \
	  for workload in best mid worst; do \
	    corner=$$(echo $$late | sed "s/_late_/_$${workload}_/"); workloads="$$workloads $$corner"; \
	    aged="$$aged --aged build/full/$$corner/justa_$$corner.lib"; \
	  done; \
	  $(call full_derate,$${late},$$aged,$$workloads) || status=1; \
	done; \
	exit $$status
	$(JUSTA) gate --pending signoff/pending --configs signoff/justa_full.toml --pin-load $(FULL_PIN_LOADS) \
	  --unseen $(foreach corner,$(FULL_CORNERS),$(foreach cell,$(ALL_CELLS),build/verify/$(corner)/$(cell).unseen.json))
	signoff run signoff/justa_full.toml

# signoff/justa_full.toml judges every corner of the full set; it is made from signoff/full.in, and
# make check fails where the committed file is not what the generator makes now
full_config = $(JUSTA) signoff-config --template signoff/full.in --lib "build/full/{corner}/justa_{corner}.lib" --out $(1)
full-config: $(JUSTA)
	$(call full_config,signoff/justa_full.toml)

full-config-check: $(JUSTA)
	@$(call full_config,build/justa_full.toml)
	@diff -u signoff/justa_full.toml build/justa_full.toml || \
	  { echo "error: signoff/justa_full.toml is not what make full-config makes" >&2; exit 1; }

# GRIDS
# Each output edge is probed at the fastest fresh corner and at the aged corner of the whole set that is
# slowest for it at the grid's corner entries, so the cell's netlist is made at every aged corner first.
# The result is committed. Cells are refined side by side, because one cell's probes at one corner are
# often only a few decks.
grids: $(foreach cell,$(GRID_CELLS),grids-$(cell))

$(foreach cell,$(GRID_CELLS),grids-$(cell)): grids-%: tools $(JUSTA) build/netlist/$(GRID_FRESH)/%.sp
	@corners=$$($(JUSTA) corners --aged) || exit 1; \
	for corner in $$corners; do \
	  $(MAKE) --no-print-directory build/netlist/$$corner/$*.sp CORNER=$$corner || exit 1; \
	done
	$(JUSTA) grids --cell $* --netlists build/netlist --work build/run/grids/$* --out corners/grids/$*.toml > build/grids_$*.log

# The slowest workload of every cell and output edge at 398 K and 1.62 V
workloads: $(foreach cell,$(ALL_CELLS),$(foreach corner,$(WORKLOAD_CORNERS),build/tables/$(corner)/$(cell).json))
	$(JUSTA) workloads --cell $(ALL_CELLS) --tables build/tables --corners $(WORKLOAD_CORNERS)

# CHECKS
ci-sample: tools $(foreach corner,$(CI_CORNERS),build/lib/$(corner)/justa_$(corner).lib)

paths: $(foreach corner,$(CI_CORNERS),build/verify/$(corner)/paths.json)

UNSEEN := $(foreach corner,$(CI_CORNERS),$(foreach cell,$(call cells_at,$(corner)),build/verify/$(corner)/$(cell).unseen.json))

pin-loads: $(PIN_LOADS)

stress-checks: $(JUSTA) tools
	@for pair in $(STRESS_CHECK); do \
	  cell=$${pair%@*}; corner=$${pair#*@}; \
	  $(JUSTA) stress-check --cell $$cell --corner $$corner --out build/verify/$$corner/$$cell.stress.json \
	    --work build/run/$$corner/$$cell/stress_check || exit 1; \
	done

specify: build/lib/age0_298K_1v80/justa_age0_298K_1v80.lib
	@for cell in $(SPECIFY_CELLS); do \
	  $(JUSTA) specify --cell $$cell --liberty build/lib/age0_298K_1v80/cells/$$cell.lib --verilog cells/$$cell.v $(SPECIFY_POINT) || exit 1; \
	done

# THE DERATE SDC
# Each aged corner of the sample whose fresh corner, age0 at its temperature and supply, is also in the
# sample has build/lib/CORNER/justa_CORNER_derate.sdc, read with that fresh library; the three workloads
# at 398 K and 1.62 V also give DERATE_LATE, whose factors are the worst over them. Factors are taken up
# to DERATE_SLEW (ns), a kit slew point and so a point of every grid, which each SDC states with
# set_max_transition. Each SDC is checked by OpenSTA on every timed path but those of DERATE_LEFT_OUT, and
# on sta/derate_paths.toml.
DERATE_SLEW := 0.282311
DERATE_LATE := age1e8_late_398K_1v62
DERATE_WORKLOADS := $(WORKLOAD_CORNERS)
fresh_of = age0_$(word 3,$(subst _, ,$(1)))_$(word 4,$(subst _, ,$(1)))
DERATE_CORNERS := $(foreach corner,$(CI_CORNERS),$(if $(call aged,$(corner)),$(if $(filter $(call fresh_of,$(corner)),$(CI_CORNERS)),$(corner))))
DERATE_PATHS := sta/paths.toml sta/derate_paths.toml
# buf_1 into four clkinv_8 hands each clkinv_8 an edge of about 0.9 ns, past the stated slew, which the
# SDC's set_max_transition flags in a design, so its factors are not claimed there
DERATE_LEFT_OUT := buf1_clkinv8x4_nand2_buf1
derate_inputs = $(JUSTA) sta/path.tcl $(DERATE_PATHS) build/lib/$(call fresh_of,$(1))/justa_$(call fresh_of,$(1)).lib
sample_lib = build/lib/$(1)/justa_$(1).lib
# The SDC named $(1) from the fresh library $(2) and the aged libraries given as --aged options ($(3)), to
# the SDC $(4) and the report $(5)
derate_sdc = $(JUSTA) derate --name $(1) --fresh $(2) $(3) --slew $(DERATE_SLEW) --out $(4) --report $(5)
# The check at corner $(1) of the SDC $(4), read with the fresh library $(2), against the aged library $(3),
# to the report $(5) with the work folder $(6)
derate_check = $(JUSTA) derate-check --corner $(1) --fresh $(2) --aged $(3) --sdc $(4) \
  $(foreach file,$(DERATE_PATHS),--paths $(file)) $(foreach name,$(DERATE_LEFT_OUT),--leave-out $(name)) \
  --slew $(DERATE_SLEW) --out $(5) --work $(6)

define derate_rules
build/lib/$(1)/justa_$(1)_derate.sdc: $(call derate_inputs,$(1)) $(call sample_lib,$(1))
	$(call derate_sdc,$(1),$(call sample_lib,$(call fresh_of,$(1))),--aged $(call sample_lib,$(1)),$$@,build/lib/$(1)/derate.json)

build/verify/$(1)/derate.json: build/lib/$(1)/justa_$(1)_derate.sdc
	$(call derate_check,$(1),$(call sample_lib,$(call fresh_of,$(1))),$(call sample_lib,$(1)),$$<,$$@,build/run/$(1)/derate)
endef
$(foreach corner,$(DERATE_CORNERS),$(eval $(call derate_rules,$(corner))))

LATE_SDC := build/lib/$(DERATE_LATE)/justa_$(DERATE_LATE)_derate.sdc
$(LATE_SDC): $(call derate_inputs,$(firstword $(DERATE_WORKLOADS))) $(foreach corner,$(DERATE_WORKLOADS),$(call sample_lib,$(corner)))
	@mkdir -p $(@D)
	$(call derate_sdc,$(DERATE_LATE),$(call sample_lib,$(call fresh_of,$(firstword $(DERATE_WORKLOADS)))),$(foreach corner,$(DERATE_WORKLOADS),--aged $(call sample_lib,$(corner))),$@,build/lib/$(DERATE_LATE)/derate.json)

# The late SDC against each workload's library
define late_check_rules
build/verify/$(DERATE_LATE)/derate.$(1).json: $(LATE_SDC) $(call sample_lib,$(1))
	$(call derate_check,$(1),$(call sample_lib,$(call fresh_of,$(1))),$(call sample_lib,$(1)),$$<,$$@,build/run/$(DERATE_LATE)/derate_$(1))
endef
$(foreach corner,$(DERATE_WORKLOADS),$(eval $(call late_check_rules,$(corner))))

DERATE_SDCS := $(foreach corner,$(DERATE_CORNERS),build/lib/$(corner)/justa_$(corner)_derate.sdc) \
  $(if $(filter-out $(CI_CORNERS),$(DERATE_WORKLOADS) $(call fresh_of,$(firstword $(DERATE_WORKLOADS)))),,$(LATE_SDC))
DERATE_CHECKS := $(foreach corner,$(DERATE_CORNERS),build/verify/$(corner)/derate.json) \
  $(if $(filter $(LATE_SDC),$(DERATE_SDCS)),$(foreach corner,$(DERATE_WORKLOADS),build/verify/$(DERATE_LATE)/derate.$(corner).json))

ifneq ($(CORNERS),all)
lib: $(DERATE_SDCS)
endif

# signoff's rebuilt check holds the committed SDCs in lib/ to those that this build writes
derates: $(DERATE_CHECKS)
	@test -n "$(strip $(DERATE_SDCS))" || { echo "error: the sample holds no aged corner with its fresh corner, so no derate SDC is checked" >&2; exit 1; }

pending-check: $(JUSTA) $(UNSEEN) $(PIN_LOADS)
	$(JUSTA) gate --pending signoff/pending --configs $(wildcard signoff/*.toml) --unseen $(UNSEEN) --pin-load $(PIN_LOADS)

# SYNTHESIS
# Every sample library alone maps the decoder and the adder, and each netlist is proved equal to its RTL.
# synth.tcl bounds each of its stages; SYNTH_SECONDS bounds the whole run of one library.
SYNTH_SECONDS := 1500
synth: tools $(foreach corner,$(CI_CORNERS),build/lib/$(corner)/justa_$(corner).lib)
	@status=0; \
	for corner in $(CI_CORNERS); do \
	  timeout --kill-after=10 $(SYNTH_SECONDS) yosys -q -p "tcl synth/synth.tcl build/lib/$$corner/justa_$$corner.lib build/synth/$$corner"; \
	  code=$$?; \
	  if [ $$code -eq 124 ] || [ $$code -eq 137 ]; then echo "error: mapping $$corner stopped after $(SYNTH_SECONDS) s without finishing" >&2; fi; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	exit $$status

own-checks: paths stress-checks pin-loads specify deck-tests pending-check synth full-config-check derates

# The README's figures, read from what this build has made
figures: ci-sample paths pin-loads
	$(JUSTA) figures --corners $(CI_CORNERS) --cells $(CELLS) --fresh-cells $(SAMPLE_KIT_CELLS)

sensing: $(JUSTA) tools $(foreach corner,$(SENSE_CORNERS),build/netlist/$(corner)/$(SENSE_CELL).sp)
	$(JUSTA) sensing --cell $(SENSE_CELL) --corners $(SENSE_CORNERS) --netlists build/netlist --shifts build/shift \
	  $(SENSE_POINT) --work build/run/sensing

signoff: ci-sample $(DERATE_SDCS)
	signoff run signoff/justa.toml
	signoff run signoff/justa_aged.toml
	@grep -sH '^fault tree:' build/signoff/justa_aged/faults/*/build.log || \
	  { echo "error: no fault build in build/signoff/justa_aged/faults printed its ccache count" >&2; exit 1; }

check: deps tools build unit plan ci-sample own-checks figures signoff

# BENCH
# Characterises the CI sample twice into an empty cache of its own; the second run must simulate nothing.
# Prints CPU-s per table entry, the share spent before the first point of each deck, and the parts of
# the profiled cells. a221oi_1, which CI builds fresh only, is profiled at the aged corner too.
# Nothing here is a timed test.
PROFILE_CELLS := sky130_fd_sc_hd__clkinv_8 justa_sc__addrsel5_1 sky130_fd_sc_hd__a221oi_1 justa_sc__salatch_1
PROFILE_EXTRA := sky130_fd_sc_hd__a221oi_1@age1e8_worst_398K_1v62
bench_cell = JUSTA_CACHE=$(CURDIR)/build/bench/cache $(JUSTA) characterise --cell $(2) --corner $(1) \
  --netlist build/netlist/$(1)/$(2).sp --out build/bench/$(3)/$(1)/$(2).json --work build/bench/$(3)/run/$(1)/$(2)
bench: $(JUSTA) tools $(foreach corner,$(CI_CORNERS),$(foreach cell,$(call cells_at,$(corner)),build/netlist/$(corner)/$(cell).sp)) \
  $(foreach pair,$(PROFILE_EXTRA),build/netlist/$(lastword $(subst @, ,$(pair)))/$(firstword $(subst @, ,$(pair))).sp)
	@rm -rf build/bench; mkdir -p build/bench; \
	for run in first second; do \
	  start=$$(date +%s.%N); \
	  $(foreach corner,$(CI_CORNERS),for cell in $(call cells_at,$(corner)); do \
	    $(call bench_cell,$(corner),$$cell,$$run) 2>> build/bench/$$run.log || exit 1; \
	  done;) \
	  echo "$$run $$start $$(date +%s.%N)" >> build/bench/wall.txt; \
	done; \
	if grep -E ' of [0-9]+ points$$' build/bench/second.log; then echo "error: the second run simulated the decks above" >&2; exit 1; fi; \
	awk -v cores=$$(nproc) -f bench/summary.awk build/bench/wall.txt build/bench/first.log || exit 1; \
	$(JUSTA) profile --label "CI sample" build/bench/first/run || exit 1; \
	$(foreach corner,$(CI_CORNERS),$(foreach cell,$(filter $(PROFILE_CELLS),$(call cells_at,$(corner))), \
	  $(JUSTA) profile --label "$(corner) $(cell)" build/bench/first/run/$(corner)/$(cell) || exit 1;)) \
	$(foreach pair,$(PROFILE_EXTRA),$(call bench_cell,$(lastword $(subst @, ,$(pair))),$(firstword $(subst @, ,$(pair))),extra) \
	  2>> build/bench/extra.log || exit 1; \
	  $(JUSTA) profile --label "$(lastword $(subst @, ,$(pair))) $(firstword $(subst @, ,$(pair)))" \
	    build/bench/extra/run/$(lastword $(subst @, ,$(pair)))/$(firstword $(subst @, ,$(pair))) || exit 1;)

# PLANTED FAULTS
# signoff plants each fault in a copy of the project. A copied CMake tree still points at the original
# sources, so the copy configures a tree of its own by a relative path, which ccache mostly fills.
# A fault then remakes one arc of one cell at one corner and checks that arc alone.
FAULT_CMAKE := build/fault_cmake
FAULT_JUSTA := $(FAULT_CMAKE)/justa
FAULT_CCACHE_LOG := $(FAULT_CMAKE)/ccache_stats.log

# A fault's build log and make check's log show how many objects came from ccache
fault-justa:
	rm -rf $(FAULT_CMAKE)
	$(call CMAKE_CONFIGURE,$(FAULT_CMAKE))
	CCACHE_STATSLOG=$(CURDIR)/$(FAULT_CCACHE_LOG) cmake --build $(FAULT_CMAKE) -j $(JOBS) --target justa
	@awk '/^# / { compiles++ } /^(direct|preprocessed)_cache_hit$$/ { hits++ } \
	  END { printf "fault tree: %d of %d compiles from ccache\n", hits, compiles }' $(FAULT_CCACHE_LOG)

fault-arc: fault-justa
	$(FAULT_JUSTA) characterise --cell $(CELL) --corner $(CORNER) --arc $(ARC) --netlist build/netlist/$(CORNER)/$(CELL).sp \
	  --into build/tables/$(CORNER)/$(CELL).json --out build/tables/$(CORNER)/$(CELL).json --work build/run/$(CORNER)/$(CELL)/fault
	$(FAULT_JUSTA) liberty --cell $(CELL) --tables build/tables/$(CORNER)/$(CELL).json --out build/lib/$(CORNER)/cells/$(CELL).lib

# The unseen-point check of one built cell, or of its arc ARC (RELATED:OUTPUT), with nothing remade
# first. It runs the fault tree's justa where a fault has built one, and the main build's otherwise.
# A one-arc report goes to a file of its own, which no merge reads.
UNSEEN_CHECK_REPORT = build/verify/$(CORNER)/$(CELL).unseen$(if $(ARC),.$(subst :,-,$(ARC))).json
unseen-check:
	@justa=$(FAULT_JUSTA); test -x $$justa || justa=$(JUSTA); \
	test -x $$justa || { echo "error: no justa is built" >&2; exit 1; }; \
	$$justa unseen --cell $(CELL) --corner $(CORNER) --liberty build/lib/$(CORNER)/cells/$(CELL).lib $(if $(ARC),--arc $(ARC)) \
	  --netlist build/netlist/$(CORNER)/$(CELL).sp --out $(UNSEEN_CHECK_REPORT) \
	  --work build/run/$(CORNER)/$(CELL)/unseen || { echo "error: the unseen-point runs did not finish" >&2; exit 2; }; \
	status=0; $$justa verdict $(if $(ARC),--arc $(ARC)) $(UNSEEN_CHECK_REPORT) || status=$$?; \
	case $$status in \
	  0) ;; \
	  1) echo "unseen-point check failed: $(CELL) $(ARC) at $(CORNER)"; exit 1;; \
	  *) echo "error: $(UNSEEN_CHECK_REPORT) cannot be read" >&2; exit 2;; \
	esac

clean:
	rm -rf build
