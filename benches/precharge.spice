* aac_osc release precharge after a long power-down

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10 t_release=1000.5u

* supplies, setting current left flowing, tank
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source
Xtank t1 t2 ct 0 tank

* released at 20 ns, powered down at 0.5 us for 1 ms, released again
* The decayed state of the ISET node, PARK and VTAIL comes from this run rather than from initial conditions.
VPD pdsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 0.5u 0 0.5001u {vdd} {t_release} {vdd} {t_release+0.1n} 0)
RPD pdsrc pd 50

Xdut t1 t2 ct iset pd comp vdd 0 aac_analog
CCOMP comp 0 2f

* step grid after the release
* Breakpoints every 100 ps keep the step short at the core switch edge, which the 100 ns step limit of the power-down would let one step cross.
VGRID grid 0 PULSE(0 1 {t_release} 100p 100p 100p 400p)
RGRID grid 0 1k

.csparam vdd_half='vdd/2'
.csparam t_release='t_release'
.save v(pd) v(xdut.pdb) v(xdut.vtail) v(xdut.park) v(xdut.xbias.iref) v(xdut.isrc) v(xdut.isnk)
* allow long steps through the quiet power-down, which the default step limit of TSTEP forbids
.tran 50p 1001.2u 0 100n

* precharge time from the last release
.meas tran release when v(pd)='vdd/2' fall=2
.meas tran start when v(xdut.pdb)='vdd/2' rise=2
.meas tran precharge_ns param='(start-release)*1e9'

* decayed state just before the release
.meas tran iref_decayed_v find v(xdut.xbias.iref) at=1000.49u
.meas tran vtail_decayed_v find v(xdut.vtail) at=1000.49u
.meas tran isrc_decayed_v find v(xdut.isrc) at=1000.49u
.meas tran isnk_decayed_v find v(xdut.isnk) at=1000.49u

* tail gate against the park level that PARK settles to once released from VTAIL
* During the precharge PARK is VTAIL through the park switch, so the settled level is the honest reference.
.meas tran vtail_start_v find v(xdut.vtail) when v(xdut.pdb)='vdd/2' rise=2
.meas tran park_start_v find v(xdut.park) when v(xdut.pdb)='vdd/2' rise=2
.meas tran iref_settled_v find v(xdut.xbias.iref) at=1001.2u
.meas tran iref_drop_mv param='(iref_settled_v-iref_decayed_v)*1000'

.control
run

* tail gate over the 50 ns after PDB rises, worst side against the settled park level
* The window is picked from the samples, because a measure here keeps only seven digits of time.
meas tran park_settled_v find v(xdut.park) at=1001.2u
let time_after_release = time - t_release
let pdb_high = (v(xdut.pdb) gt vdd_half) * (time_after_release gt 0)
let pdb_edge_ns = vecmin(time_after_release + (1 - pdb_high)) * 1e9
let in_window = (time_after_release ge pdb_edge_ns * 1e-9) * (time_after_release le (pdb_edge_ns + 50) * 1e-9)
if vecmax(pdb_high) * (vecmax(time_after_release) ge (pdb_edge_ns + 50) * 1e-9)
  let vtail_high_mv = vecmax((v(xdut.vtail) - park_settled_v) * in_window) * 1000
  let vtail_low_mv = vecmax((park_settled_v - v(xdut.vtail)) * in_window) * 1000
  let vtail_err_mv = vecmax(abs(v(xdut.vtail) - park_settled_v) * in_window) * 1000
  print pdb_edge_ns vtail_high_mv vtail_low_mv vtail_err_mv
else
  echo "PDB never rose, or rose less than 50 ns before the end"
end
quit
.endc

.end
