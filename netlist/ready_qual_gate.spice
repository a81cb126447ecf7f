* Ready qualifier gate-level view

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt ready_qual CLK PD COMP READY VDD VSS

* Include the routed netlist
* The routed subckt has the same name as this one and its own pin order. It is
* included inside this definition, where ngspice keeps it local, so X1 binds
* to the routed cells and not to this wrapper.
.include ../build/ready_qual.cdl
X1 CLK COMP PD READY VSS VDD ready_qual

.ends ready_qual
