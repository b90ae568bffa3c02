# extractcalc: `make` builds and writes the default corner's Liberty, `make test` runs everything CI runs.

CORNER ?= tt_1p20V_27C
BUILD := build
CMAKE_DIR ?= $(BUILD)/cmake
BIN := $(BUILD)/bin/extractcalc
JOBS ?= $(shell nproc)
PACKAGES := cmake g++ make libeigen3-dev libgtest-dev libssl-dev ccache python3

# ccache keeps its cache inside build/ and rewrites paths below the project root, so a copy of
# the tree (a planted fault's build) hits the same entries.
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export PDK := ihp-sg13g2
# ccache hashes the locale, and signoff runs a fault's build under its own, so both are pinned.
export LC_ALL := C
export LANG := C

# Each step prints the time it ended and the wall and CPU seconds of its main command, so CI's
# log gives the cost of every step. CPU time includes the ngspice runs a command waits for.
SHELL := /bin/bash
DONE = @echo "== $@ done at $$(date +%H:%M:%S)"
TIMED = TIMEFORMAT="== $@ took %R s wall, %U s user, %S s system"; time
timed = TIMEFORMAT="== $(1) took %R s wall, %U s user, %S s system"; time

# The kit ships tables at three corners. The laws of every corner are committed under models/ (make
# models) and played back in CI. At the corners of FULL_CORNERS CI also extracts the kinds of
# FRESH_KINDS afresh, which must equal their committed laws, and calibrates and gates every
# transition. The calibration factors of the others are committed under calibration/ (make
# calibrate) and sampled. make release extracts every kind at every corner again.
KIT_CORNERS := tt_1p20V_27C ff_1p32V_m40C ss_1p08V_125C
OTHER_CORNERS := tt_1p20V_m40C tt_1p20V_125C ff_1p32V_27C ff_1p32V_125C ss_1p08V_m40C ss_1p08V_27C
CORNERS := $(KIT_CORNERS) $(OTHER_CORNERS)
FULL_CORNERS := tt_1p20V_27C
SAMPLED_CORNERS := $(filter-out $(FULL_CORNERS),$(CORNERS))
FRESH_KINDS := nmos,pmos
comma := ,
empty :=
space := $(empty) $(empty)
full_corner = $(filter $(1),$(FULL_CORNERS))

.PHONY: all deps build netlists test unit gates signoff unmet pending reports faultcalibration faultbuild bench models calibrate release clean

all: deps build netlists corner-$(CORNER)

# Installs the Debian packages of the list that are missing.
define install_missing
@missing=""; for p in $(1); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
endef

deps:
	$(call install_missing,$(PACKAGES))
	$(DONE)

build:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release >/dev/null
	$(TIMED) cmake --build $(CMAKE_DIR) -j $(JOBS)
	@mkdir -p $(BUILD)/bin && cp $(CMAKE_DIR)/extractcalc $(BIN)
	$(DONE)

netlists: build
	$(TIMED) $(BIN) netlists
	$(DONE)

# Device model, the playback of the laws of unequal stacks, calibration factors, unseen gate and
# Liberty of one corner. The committed model is played back everywhere. At a corner of FULL_CORNERS
# the kinds of FRESH_KINDS are extracted afresh against it, and every transition is calibrated and
# gated. Elsewhere one transition a kind is recalibrated against the committed factors and gated at
# its unseen points, with every transition that a row of signoff/pending names.
corner-%: netlists
	$(call timed,playback $*) $(BIN) playback --corner $* --workers $(JOBS)
	$(if $(call full_corner,$*),$(call timed,extract $*) $(BIN) extract --corner $* --kinds $(FRESH_KINDS) --workers $(JOBS))
	$(call timed,unequal $*) $(BIN) unequal --corner $* --workers $(JOBS)
	$(if $(call full_corner,$*),$(call timed,calibrate $*) $(BIN) calibrate --corner $* --workers $(JOBS),$(call timed,calibrate $*) $(BIN) calibrate --corner $* --sample --workers $(JOBS))
	$(if $(call full_corner,$*),$(call timed,verify $*) $(BIN) verify --corner $* --workers $(JOBS),$(call timed,verify $*) $(BIN) verify --corner $* --sample --workers $(JOBS))
	$(call timed,liberty $*) $(BIN) liberty --corner $* --workers $(JOBS)
	$(DONE)

unit: build
	cd $(CMAKE_DIR) && $(TIMED) ctest --output-on-failure -j $(JOBS)
	$(DONE)

gates: $(addprefix corner-,$(CORNERS))
	for corner in $(CORNERS); do $(BIN) calibrate --corner $$corner --check || exit 1; done
	$(BIN) pending --corners $(subst $(space),$(comma),$(CORNERS))
	$(DONE)

signoff: $(addprefix corner-,$(CORNERS)) faultcalibration
	$(TIMED) signoff run signoff/extractcalc.toml
	$(DONE)

# The left-out cells judged by signoff for their figures, which are printed beside their rows of
# signoff/pending. Neither the run's verdict nor a missing report stops the test.
unmet: signoff
	-$(TIMED) signoff run signoff/unmet.toml
	-python3 scripts/unmet_figures.py signoff/pending build/signoff/extractcalc-unmet/report.json
	$(DONE)

test: deps build netlists $(addprefix corner-,$(CORNERS)) unit gates pending signoff unmet

# The unmet list, printed in every test run.
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The committed device models of every corner. Each names the kit stamp and the hash of the fitting
# code, and CI stops on a model whose header differs from the build.
models: netlists
	@mkdir -p models
	for corner in $(CORNERS); do \
	  $(BIN) extract --corner $$corner --workers $(JOBS) && cp $(BUILD)/models/$$corner.model models/ || exit 1; \
	done
	$(DONE)

# The committed calibration factors of the same corners, fitted on the committed models.
calibrate: netlists
	@mkdir -p calibration
	for corner in $(SAMPLED_CORNERS); do \
	  $(BIN) playback --corner $$corner --workers $(JOBS) && $(BIN) unequal --corner $$corner --workers $(JOBS) && \
	  $(BIN) calibrate --corner $$corner --workers $(JOBS) && cp $(BUILD)/calibration/$$corner.cal calibration/ || exit 1; \
	done
	$(DONE)

# The release bar: every law extracted afresh and equal to the committed one, every transition
# calibrated at every corner with no factor on a bound, and signoff with nothing left open.
release: netlists
	for corner in $(CORNERS); do \
	  $(BIN) extract --corner $$corner --workers $(JOBS) || exit 1; \
	  diff <(grep -v '^#' models/$$corner.model) <(grep -v '^#' $(BUILD)/models/$$corner.model) >/dev/null || \
	    { echo "models/$$corner.model differs from a fresh extraction"; exit 1; }; \
	done
	for corner in $(CORNERS); do \
	  $(BIN) unequal --corner $$corner --workers $(JOBS) && \
	  $(BIN) calibrate --corner $$corner --workers $(JOBS) && $(BIN) calibrate --corner $$corner --check && \
	  $(BIN) verify --corner $$corner --workers $(JOBS) && $(BIN) liberty --corner $$corner --workers $(JOBS) || exit 1; \
	done
	signoff run signoff/extractcalc.toml --release
	$(DONE)

# Speed of the closed form against ngspice, and of one law fit. The benchmark stays out of the
# default build, so make and CI need no libbenchmark-dev, and CI does not run it.
bench: corner-$(CORNER)
	$(call install_missing,libbenchmark-dev)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(CMAKE_DIR) --target extractcalc_bench -j $(JOBS)
	$(CMAKE_DIR)/extractcalc_bench --corner $(CORNER) --workers $(JOBS)
	$(DONE)

# Short reports of the last run at $(CORNER), committed under reports/.
reports: corner-$(CORNER)
	@mkdir -p reports
	@for step in extract calibrate liberty; do \
	  { echo "Copied by make reports from build/reports/$${step}_$(CORNER).txt, written by extractcalc $$step --corner $(CORNER) on $$(date +%Y-%m-%d), $$(sed -n 2p $(BUILD)/models/$(CORNER).model | sed 's/^# //')."; echo; \
	    cat $(BUILD)/reports/$${step}_$(CORNER).txt; } > reports/$${step}_$(CORNER).txt; \
	done
	$(DONE)

# A planted fault's copy builds in a fresh folder, because a CMake cache holds absolute paths.
# The faults planted so far touch the netlist copies, the SPEF reader, the π reduction and what
# calibration reads, and each is judged by a command on inv_1 or nand2_2 at the default corner. So
# the copy keeps its device models and Liberty, and recalibrates those two cells only, into a
# factor file of their own that every fault's command names, so the check judges what the patched
# copy fitted (DR-25). signoff runs each command on the clean project first, so the project's own
# build writes the same file with the unpatched code; its decks are those of the corner's full
# calibration and come from the cache.
FAULT_CELLS := sg13g2_inv_1,sg13g2_nand2_2
FAULT_CALIBRATION := $(BUILD)/calibration/$(CORNER).faults.cal
FAULT_CALIBRATE = $(BIN) calibrate --corner $(CORNER) --cells $(FAULT_CELLS) --calibration $(FAULT_CALIBRATION) --workers $(JOBS)

faultcalibration: corner-$(CORNER)
	$(FAULT_CALIBRATE)
	$(DONE)

faultbuild:
	rm -rf $(BUILD)/fault-cmake
	cmake -S . -B $(BUILD)/fault-cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/fault-cmake --target extractcalc -j $(JOBS)
	@ccache --show-stats | sed -n 1,3p
	cp $(BUILD)/fault-cmake/extractcalc $(BIN)
	$(BIN) netlists
	$(FAULT_CALIBRATE)

clean:
	rm -rf $(BUILD)
