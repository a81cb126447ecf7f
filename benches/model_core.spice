* aac_osc model, core with the tank

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* bias block running, for the park level
VPD pd 0 0
Xbias iset pd pdb hold dhold open run 0 comp vdd vdd park park iamp icmp isrc isnk vdd 0 aac_bias
VIAMP vdd iamp 0
VICMP vdd icmp 0
* The precharge latch has two DC solutions, and a .nodeset is not always kept,
* so the running state is held through each transient's op with .ic.
.ic v(xbias.done)={vdd} v(xbias.doneb)=0 v(xbias.pre)=0

* tail gate, set from the park level in the control block
VTAIL vtail 0 0

* core and tank, with the wire loads of aac_osc.spice
Xtank t1 t2 ct 0 tank
VMEAS vdd vddc 0
Xcore t1 t2 ct vtail vdd vddc 0 aac_core
CW_T1 t1 0 20f
CW_T2 t2 0 20f
CW_CT ct 0 15f
CW_VTAIL vtail 0 15f

* 0.2 pC across the tank starts the oscillation
IKICK t2 t1 PULSE(0 1m 1n 0.1n 0.1n 0.2n 1)

.control
set num_threads=1

* park level, then the pair at the park current
tran 0.1n 30n
meas tran park_level find v(park) at=30n
set park = $&park_level

* start every analysis below from a fresh circuit, because an op taken after a
* transient here came back with the pair off or lopsided
reset
alter VTAIL dc = $park
op
let park_v = v(vtail)
let gm_park_s = @m.xcore.xm1.msky130_fd_pr__pfet_01v8[gm]
let gm2_park_s = @m.xcore.xm2.msky130_fd_pr__pfet_01v8[gm]
let tail_park_ma = 1000 * i(vmeas)
print park_v gm_park_s gm2_park_s tail_park_ma

* tail current against the gate, zero swing
let sweep_start = $park - 0.1
let sweep_stop = $park + 0.6
dc VTAIL $&sweep_start $&sweep_stop 0.005
let tail_ma = 1000 * i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata tail_dc.dat tail_ma

* pair at each tail offset above park, tank at rest
foreach offset 0 0.015 0.03 0.045 0.06 0.075 0.09 0.105 0.12 0.135 0.15
  echo grid_offset = $offset
  let level = $park + $offset
  alter VTAIL dc = $&level
  op
  let grid_gm_s = @m.xcore.xm1.msky130_fd_pr__pfet_01v8[gm]
  print grid_gm_s
end

* settled swing, common mode and supply current at the same offsets
foreach offset 0 0.015 0.03 0.045 0.06 0.075 0.09 0.105 0.12 0.135 0.15
  echo grid_offset = $offset
  reset
  let level = $park + $offset
  alter VTAIL dc = $&level
  tran 20p 300n
  let diff = v(t1) - v(t2)
  meas tran swing_pp pp diff from=240n to=300n
  meas tran vcm_v avg v(ct) from=240n to=300n
  meas tran supply_a avg i(vmeas) from=240n to=300n
  let grid_swing_v = swing_pp / 2
  let grid_vcm_v = vcm_v
  let grid_tail_ma = 1000 * supply_a
  print grid_swing_v grid_vcm_v grid_tail_ma
  destroy all
end
quit
.endc

.end
