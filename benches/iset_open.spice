* aac_osc release with the ISET pin open

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10 t_release=1000.5u

* supplies, tank, and the pin left with its route alone
VDD vdd 0 {vdd}
CROUTE iset 0 0.3p
Xtank t1 t2 ct 0 tank

* powered down from the start for 1 ms, then released for 2.5 us
VPD pdsrc 0 PWL(0 {vdd} {t_release} {vdd} {t_release+0.1n} 0)
RPD pdsrc pd 50

Xdut t1 t2 ct iset pd comp vdd 0 aac_analog
CCOMP comp 0 2f

.save v(pd) v(vdd) v(comp) v(iset) i(VDD) v(xdut.pdb) v(xdut.xbias.done) v(xdut.xbias.ss) v(xdut.xbias.sk) v(xdut.xbias.sv)
* allow long steps through the quiet power-down
.tran 50p 1003u 0 20n

* supply current in power-down and after the release
.meas tran pd_supply_a avg i(VDD) from=900u to=1000u
.meas tran run_supply_a avg i(VDD) from=1002.5u to=1003u
.meas tran pd_supply_ua param='-pd_supply_a*1e6'
.meas tran run_supply_ua param='-run_supply_a*1e6'

* what the release did
.meas tran pdb_max_v max v(xdut.pdb) from=1000.5u to=1003u
.meas tran done_max_v max v(xdut.xbias.done) from=1000.5u to=1003u
.meas tran comp_max_v max v(comp) from=1000.5u to=1003u
.meas tran iset_end_v find v(iset) at=1003u
.meas tran ss_end_v find v(xdut.xbias.ss) at=1003u
.meas tran sk_end_v find v(xdut.xbias.sk) at=1003u
.meas tran sv_end_v find v(xdut.xbias.sv) at=1003u
.meas tran ss_max_v max v(xdut.xbias.ss) from=1000.5u to=1003u
.meas tran sk_min_v min v(xdut.xbias.sk) from=1000.5u to=1003u
.meas tran sv_min_v min v(xdut.xbias.sv) from=1000.5u to=1003u

.control
run
quit
.endc

.end
