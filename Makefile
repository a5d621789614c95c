# rubringamp-biascal
#   make             build what the benches need (the calibration logic's d_cosim library)
#   make stage       the main job: the whole stage at the typical corner, its results printed
#   make check       the test command (CI runs it): logic checks, then signoff run on every configuration
#   make sim BENCH=stage CORNER=tt    one bench at one corner
#   make convergence CODE=n           settling and gain against the simulator's options, at tt (R25)
#   make corners-crossed              each block's shortest bench at the crossed corners (outside CI)
#   make layout                       the drawn core (Magic) into build/layout/, read by signoff/core.toml
#   make plots RUN=dir LABEL=text     the datasheet's plots and results tables from a run's folder
SHELL := /bin/bash
CONFIG ?= signoff/rubringamp.toml
BENCH  ?= stage
CORNER ?= tt

.PHONY: all stage check sim convergence corners-crossed clean
all: cosim

include rtl/Makefile.inc
include layout/Makefile.inc
include doc/Makefile.inc

stage: all
	signoff sim $(CONFIG) stage --corner tt --samples 0

check: all layout
	bash tests/check.sh

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

convergence: all
	@test -n "$(CODE)" || { echo "make convergence needs CODE=n (the calibrated code at tt)"; exit 1; }
	CODE=$(CODE) signoff sim benches/converge.toml converge --corner tt --samples 0

corners-crossed: all
	tclsh benches/crossed/crossed.tcl -j 4

clean:
	rm -rf build
