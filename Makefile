# aac_osc build and sign-off

CONFIG := signoff/aac_osc.toml
SKY130_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all logic run test plots clean mismatch-long mismatch-contributors crossings

all: logic

# Build the co-simulated logic
logic: build/ready_qual.vvp

build/ready_qual.vvp: rtl/ready_qual.sv rtl/ready_qual_cosim.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ready_qual_cosim -o $@ \
	  -l $(SKY130_HD)/primitives.v -l $(SKY130_HD)/sky130_fd_sc_hd.v $^

# Simulate the start-up at tt
run: logic
	signoff sim $(CONFIG) startup --corner tt

# Run the project's own tests, then the whole sign-off
test: logic
	python3 -m pytest -q tests
	signoff run $(CONFIG)

# Remake the datasheet plots, which matplotlib draws from fresh bench runs
plots: logic
	signoff sim $(CONFIG) startup step --corner tt,slow_cold,fast_hot --at tank_q=10,20
	python3 doc/plots.py

clean:
	rm -rf build spec

# Records outside CI
mismatch-long: logic
	signoff sim $(CONFIG) mismatch --corner tt --samples 100 --out build/mismatch-long

mismatch-contributors:
	python3 doc/mismatch_contributors.py --samples 100

crossings:
	python3 doc/crossings.py
