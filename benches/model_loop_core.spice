* aac_osc model, core swing against the tail gate for the loop

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10
.param grid_shift=0

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* bias block running, for the park level
VPD pd 0 0
Xbias iset pd pdb hold dhold open run 0 comp vdd vdd park park iamp icmp isrc isnk vdd 0 aac_bias
VIAMP vdd iamp 0
VICMP vdd icmp 0
* The precharge latch has two DC solutions, so .ic holds its running state
* through each transient's op.
.ic v(xbias.done)={vdd} v(xbias.doneb)=0 v(xbias.pre)=0

* tail gate, set from the park level in the control block
* VSHIFT only carries grid_shift into the control block.
VTAIL vtail 0 0
VSHIFT shift 0 {grid_shift}

* core and tank, with the wire loads of aac_osc.spice
Xtank t1 t2 ct 0 tank
Xcore t1 t2 ct vtail vdd vdd 0 aac_core
CW_T1 t1 0 20f
CW_T2 t2 0 20f
CW_CT ct 0 15f
CW_VTAIL vtail 0 15f

* 0.2 pC across the tank starts the oscillation
IKICK t2 t1 PULSE(0 1m 1n 0.1n 0.1n 0.2n 1)

.save v(t1) v(t2) v(ct) v(park) v(shift)

.control
set num_threads=1

* park level and grid start
tran 0.1n 30n
meas tran park_level find v(park) at=30n
meas tran shift_level find v(shift) at=30n
let first = park_level + shift_level
set first = $&first
print park_level

* settled swing and common mode from grid_shift above park
foreach offset 0 0.03 0.06 0.09 0.12 0.15
  echo grid_offset = $offset
  reset
  let level = $first + $offset
  alter VTAIL dc = $&level
  set level = $&level
  tran 20p 150n
  let diff = v(t1) - v(t2)
  meas tran swing_pp pp diff from=110n to=150n
  meas tran vcm_v avg v(ct) from=110n to=150n
  let grid_vtail_v = $level
  let grid_swing_v = swing_pp / 2
  let grid_vcm_v = vcm_v
  print grid_vtail_v grid_swing_v grid_vcm_v
  destroy all
end
quit
.endc

.end
