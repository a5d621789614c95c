# ==================================================================================================
# Makefile : build, main job and tests of rubringamp-biascal
# ==================================================================================================

SHELL := /bin/bash
CONFIG ?= signoff/rubringamp.toml
BENCH  ?= stage
CORNER ?= tt

.PHONY: all stage check sim convergence corners-crossed clean
all: cosim

include rtl/Makefile.inc
include layout/Makefile.inc
include doc/Makefile.inc

# the main job: the whole stage at tt
stage: all
	signoff sim $(CONFIG) stage --corner tt --samples 0

# the test command that CI runs
check: all layout
	bash tests/check.sh

# one bench at one corner: make sim BENCH=stage CORNER=tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# settling, gain and a turn-round step against the simulator's options and largest step (R25):
# make convergence CODE=n [CORNER=c]
convergence: all
	@test -n "$(CODE)" || { echo "make convergence needs CODE=n (the stage's code at CORNER)"; exit 1; }
	CODE=$(CODE) signoff sim benches/converge.toml converge --corner $(CORNER) --samples 0

# each block's shortest bench at the crossed corners, outside CI
corners-crossed: all
	tclsh benches/crossed/crossed.tcl -j 4

clean:
	rm -rf build
