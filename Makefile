# ==================================================================================================
# Makefile : builds, benches and tests of the stage
# ==================================================================================================
SHELL := /bin/bash
CONFIG ?= signoff/rubringamp.toml
BENCH  ?= stage
CORNER ?= tt

.PHONY: all stage check sim convergence corners-crossed clean

# the logic's d_cosim library, which every bench with the search needs
all: cosim

include rtl/Makefile.inc
include layout/Makefile.inc
include doc/Makefile.inc

# ---- benches -------------------------------------------------------------------------------------
# whole stage at tt
stage: all
	signoff sim $(CONFIG) stage --corner tt --samples 0

# test command of CI
check: all layout
	bash tests/check.sh

# one bench at one corner (BENCH, CORNER)
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# settling and gain against the simulator's options, tt (R25)
convergence: all
	@test -n "$(CODE)" || { echo "make convergence needs CODE=n (the calibrated code at tt)"; exit 1; }
	CODE=$(CODE) signoff sim benches/converge.toml converge --corner tt --samples 0

# each block's shortest bench at the crossed corners, outside CI
corners-crossed: all
	tclsh benches/crossed/crossed.tcl -j 4

clean:
	rm -rf build
