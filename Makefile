# rubringamp-biascal
#   make             build what the benches need (the calibration logic's d_cosim library)
#   make stage       the main job: the whole stage at the typical corner, its results printed
#   make check       the test command (CI runs it): logic checks, then signoff run on every configuration
#   make sim BENCH=stage CORNER=tt    one bench at one corner
SHELL := /bin/bash
CONFIG ?= signoff/rubringamp.toml
BENCH  ?= stage
CORNER ?= tt

.PHONY: all stage check sim clean
all: cosim

include rtl/Makefile.inc

stage: all
	signoff sim $(CONFIG) stage --corner tt --samples 0

check: all
	bash tests/check.sh

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
