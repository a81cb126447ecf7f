# Final timing and netlist

# Read both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# Load the routed database
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report each corner
foreach corner {slow fast} {
  puts "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  puts "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
}

# Write the gate netlist
write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
puts "netlist written $::env(CDL_OUT)"
