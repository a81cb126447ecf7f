* aac_detect zero-swing offset and setting level

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/aac_detect.spice
.include ../netlist/aac_lpf.spice
.param vdd=1.8

VDD vdd 0 {vdd}
VPD pd 0 0

* common mode of the pair at zero swing
* A small PMOS diode at the pair's current density sets the level, so that it follows the corner as the core's does.
XCM cm cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
ICM cm 0 10u
RT1 cm t1 2
RT2 cm t2 2
RCT cm ct 2

* setting current, 10 uA from 1.2 V across the kit resistor as on the host
* It follows the resistor corners as the host's current does, so that I_SET R_SET stays put.
VBG bg 0 1.2
XRREF bg sense 0 sky130_fd_pr__res_high_po W=1.41 L=520.5
VSENSE sense 0 0

* setting-current diodes as in aac_bias
XPD isrc isrc vdd vdd sky130_fd_pr__pfet_01v8 L=3 W=30 nf=3 ad=4.35 as=4.35 pd=35 ps=35
FPD isrc 0 VSENSE 1
XND isnk isnk 0 0 sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=5.8 pd=44 ps=44
FND vdd isnk VSENSE 1

Xdut t1 t2 ct isrc isnk rect vref v90 pd vdd 0 aac_detect
Xlpf rect vdet 0 aac_lpf

.control
op
let offset_mv = (v(rect) - v(xdut.reps)) * 1000
let setting_v = v(vref) - v(xdut.reps)
let cm_v = v(cm)
let reps_v = v(xdut.reps)
let iset_ua = i(VSENSE) * 1e6
print offset_mv
print setting_v
print cm_v
print reps_v
print iset_ua
quit
.endc

.end
