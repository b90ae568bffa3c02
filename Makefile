# extractcalc: `make` builds and writes the default corner's Liberty, `make test` runs everything CI runs.

CORNER ?= tt_1p20V_27C
BUILD := build
CMAKE_DIR ?= $(BUILD)/cmake
BIN := $(BUILD)/bin/extractcalc
JOBS ?= $(shell nproc)
PACKAGES := cmake g++ make libeigen3-dev libgtest-dev libssl-dev ccache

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

.PHONY: all deps build netlists extract calibrate liberty test unit gates signoff pending reports faultbuild bench clean

all: deps build netlists extract calibrate liberty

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

extract: netlists
	$(TIMED) $(BIN) extract --corner $(CORNER)
	$(DONE)

calibrate: extract
	$(TIMED) $(BIN) calibrate --corner $(CORNER)
	$(DONE)

liberty: calibrate
	$(TIMED) $(BIN) liberty --corner $(CORNER)
	$(DONE)

unit: build
	cd $(CMAKE_DIR) && $(TIMED) ctest --output-on-failure -j $(JOBS)
	$(DONE)

gates: liberty
	$(BIN) calibrate --corner $(CORNER) --check
	$(BIN) pending --corners $(CORNER)
	$(DONE)

signoff: liberty
	$(TIMED) signoff run signoff/extractcalc.toml
	$(DONE)

test: all unit gates pending signoff

# The unmet list, printed in every test run.
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Speed of the closed form against ngspice, and of one law fit. The benchmark stays out of the
# default build, so make and CI need no libbenchmark-dev, and CI does not run it.
bench: calibrate
	$(call install_missing,libbenchmark-dev)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(CMAKE_DIR) --target extractcalc_bench -j $(JOBS)
	$(CMAKE_DIR)/extractcalc_bench --corner $(CORNER) --workers $(JOBS)
	$(DONE)

# Short reports of the last run at $(CORNER), committed under reports/.
reports: liberty
	@mkdir -p reports
	@for step in extract calibrate liberty; do \
	  { echo "Copied by make reports from build/reports/$${step}_$(CORNER).txt, written by extractcalc $$step --corner $(CORNER) on $$(date +%Y-%m-%d), $$(sed -n 2p $(BUILD)/models/$(CORNER).model | sed 's/^# //')."; echo; \
	    cat $(BUILD)/reports/$${step}_$(CORNER).txt; } > reports/$${step}_$(CORNER).txt; \
	done
	$(DONE)

# A planted fault's copy builds in a fresh folder, because a CMake cache holds absolute paths.
# The faults planted so far touch what calibration and the Liberty writer read, so the copy's
# device models are kept.
faultbuild:
	rm -rf $(BUILD)/fault-cmake
	cmake -S . -B $(BUILD)/fault-cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/fault-cmake --target extractcalc -j $(JOBS)
	@ccache --show-stats | sed -n 1,3p
	cp $(BUILD)/fault-cmake/extractcalc $(BIN)
	$(BIN) calibrate --corner $(CORNER)
	$(BIN) liberty --corner $(CORNER)

clean:
	rm -rf $(BUILD)
