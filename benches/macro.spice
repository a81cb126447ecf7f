* aac_osc netlists for the testbenches

.include ../netlist/aac_core.spice
.include ../netlist/aac_detect.spice
.include ../netlist/aac_lpf.spice
.include ../netlist/aac_amp.spice
.include ../netlist/aac_cmp.spice
.include ../netlist/aac_bias.spice
.include ../netlist/aac_tank.spice
.include ../netlist/aac_band.spice
.include ../netlist/ready_qual.spice
.include ../netlist/aac_osc.spice
.include tank.spice
.include package.spice
