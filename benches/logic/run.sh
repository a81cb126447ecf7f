#!/bin/sh
# Ready qualifier logic bench

set -eu

out=${1:-${SIGNOFF_DIR:-build/logic}}
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# Compile the RTL and the testbench
echo "compiling rtl/ready_qual.sv with benches/logic/ready_qual_tb.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ready_qual_tb -o "$out/ready_qual_tb.vvp" \
    -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v" \
    rtl/ready_qual.sv benches/logic/ready_qual_tb.sv

# Simulate
echo "simulating"
status=0
vvp -n "$out/ready_qual_tb.vvp" > "$out/sim.log" 2>&1 || status=$?
cat "$out/sim.log"
if [ "$status" -ne 0 ]; then
    echo "vvp exited with status $status" >&2
    exit 1
fi

# Insist on both figures
# A bench that stops early prints neither, and must not pass as clean.
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$out/sim.log"; then
        echo "figure $figure missing from the simulation log" >&2
        exit 1
    fi
done
