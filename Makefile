# ------------------------------------------------------------------
# Makefile   build, simulate and sign off the baseband stage
# ------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH       ?= function
CORNER      ?= tt

.PHONY: all rtl test pytest signoff sim demo offset-rs clean

all: rtl

# sequencer for d_cosim (Icarus)
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the test command: unit tests, then every sign-off configuration
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl
	mkdir -p build
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    status=0; \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=$$?; \
	    echo "signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	    test $$status -eq 0; \
	done

# one bench at one corner while designing
sim: rtl
	signoff sim signoff/baseband.toml $(BENCH) --corner $(CORNER)

# the chain at typical with a tone: gain, THD and a plot of the held output
demo: rtl
	signoff sim signoff/baseband.toml thd --corner tt
	python3 scripts/plot_held.py build/signoff/baseband.sim.thd/spec/thd build/demo

# R1: offset with Rs = 1 kohm and Rs = 0 at tt
offset-rs: rtl
	signoff sim signoff/baseband.toml offset --corner tt --at rs=1000,0.001

clean:
	rm -rf build
