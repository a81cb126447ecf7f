# aac_osc build and sign-off

CONFIG := signoff/aac_osc.toml
RUN ?= the last make test of this checkout
SKY130_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout run test plots clean mismatch-long mismatch-contributors crossings

all: logic

# Build the co-simulated logic
logic: build/ready_qual.vvp

build/ready_qual.vvp: rtl/ready_qual.sv rtl/ready_qual_cosim.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ready_qual_cosim -o $@ \
	  -l $(SKY130_HD)/primitives.v -l $(SKY130_HD)/sky130_fd_sc_hd.v $^

# Place and route the logic, then write its gate netlist
.PHONY: flow
all test: flow
flow: build/ready_qual.cdl

build/ready_qual.cdl: rtl/ready_qual.sv flow/config.mk flow/constraint.sdc flow/final.tcl flow/run.py
	rm -rf build/flow
	python3 flow/run.py

# Draw aac_detect with the kit's device generators, always afresh because it takes a second
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/aac_detect.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	grep "magic_drc_errors\|layout written" build/layout/magic.log
	test -f build/layout/aac_detect.gds

# Simulate the specification's start-up case at tt and summarise it
run: logic layout
	signoff sim $(CONFIG) startup --corner tt --at tank_q=10 --at host=0 --at package=0 -j 1 --out build/run
	python3 -m measure.summary build/run/spec/values.csv

# Run the project's own tests beside the whole sign-off of every configuration
# pytest takes about a minute on one core, so it runs while the sign-off fills the others.
test: logic layout
	mkdir -p build
	python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || { status=1; break; }; done; \
	wait $$tests; tested=$$?; \
	echo "make: pytest output"; cat build/pytest.log; \
	if [ $$tested -ne 0 ]; then echo "make: pytest failed"; exit 1; fi; \
	exit $$status

# Remake the datasheet plots and table from the runs of the last `make test`
plots:
	python3 doc/plots.py
	python3 doc/datasheet_table.py --run "$(RUN)" signoff/aac_osc.toml=build/signoff/aac_osc/spec/values.csv \
		signoff/aac_detect.toml=build/signoff/aac_detect/spec/values.csv > doc/datasheet_table.md

clean:
	rm -rf build spec

# Records outside CI
mismatch-long: logic layout
	signoff sim $(CONFIG) mismatch --corner tt --samples 100 --out build/mismatch-long

mismatch-contributors:
	python3 doc/mismatch_contributors.py --samples 100

crossings:
	python3 doc/crossings.py

# Release after 1 ms of power-down with the ISET pin open, at fast_hot
.PHONY: iset-open
iset-open: logic layout
	signoff sim $(CONFIG) iset_open --corner fast_hot --out build/iset-open -j 1

# Model swing against tank Q and ISET at each corner, from one model bench run per corner
.PHONY: model-sweeps
model-sweeps: logic layout
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --out build/model-sweeps -j 1
	python3 -m model.sweeps build/model-sweeps

# Tone at VREF through the amplitude loop to the oscillation frequency, at tt
.PHONY: injection
injection: logic layout
	signoff sim $(CONFIG) inject --corner tt --out build/injection -j 1
