Ready comparator hysteresis bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../netlist/aac_cmp.spice

.param cm_typ=0.7 cm_low=0.3 cm_top={vdd-0.78} sweep=30m overdrive=20m

* apply supplies and static controls
VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5
VPDLOW pd_low_src 0 0
RPDLOW pd_low_src pd_low 50
VPDBHIGH pdb_high_src 0 {vdd}
RPDBHIGH pdb_high_src pdb_high 50
VCMTYP cm 0 {cm_typ}
VCMLOW cm_low 0 {cm_low}
VCMTOP cm_top 0 {cm_top}

* sweep slow triangles at three common-mode levels
XTRI inp_tri cm out_tri ib_tri pd_low pdb_high vdd 0 aac_cmp
ITRI ib_tri 0 2u
VTRI inp_tri cm PWL(0 {-sweep} 20u {sweep} 40u {-sweep})
XTRILOW inp_tri_low cm_low out_tri_low ib_tri_low pd_low pdb_high vdd 0 aac_cmp
ITRILOW ib_tri_low 0 2u
VTRILOW inp_tri_low cm_low PWL(0 {-sweep} 20u {sweep} 40u {-sweep})
XTRITOP inp_tri_top cm_top out_tri_top ib_tri_top pd_low pdb_high vdd 0 aac_cmp
ITRITOP ib_tri_top 0 2u
VTRITOP inp_tri_top cm_top PWL(0 {-sweep} 20u {sweep} 40u {-sweep})

* step past the trip points
* The offsets are set to the measured trip points after the triangle run, so the overdrive counts from the trip.
XRISE inp_rise cm out_rise ib_rise pd_low pdb_high vdd 0 aac_cmp
IRISE ib_rise 0 2u
VOFSRISE trip_rise cm 0
VSTEPRISE inp_rise trip_rise PWL(0 {-2*overdrive} 1u {-2*overdrive} 1.0001u {overdrive})
XFALL inp_fall cm out_fall ib_fall pd_low pdb_high vdd 0 aac_cmp
IFALL ib_fall 0 2u
VOFSFALL trip_fall cm 0
VSTEPFALL inp_fall trip_fall PWL(0 {2*overdrive} 1u {2*overdrive} 1.0001u {-overdrive})

* release a copy from power-down at 5 us
XPD inp_pd cm out_pd ib_pd pd pdb vdd_pd 0 aac_cmp
VDDPD vdd_pd 0 {vdd}
IPD ib_pd 0 PWL(0 0 5u 0 5.0001u 2u)
VPD pd_src 0 PWL(0 {vdd} 5u {vdd} 5.0001u 0)
RPD pd_src pd 50
VPDB pdb_src 0 PWL(0 0 5u 0 5.0001u {vdd})
RPDB pdb_src pdb 50
VPDIN inp_pd cm {overdrive}

.control
set num_threads=1

* find the trip points on the triangles
tran 10n 40u
let diff_typ = v(inp_tri) - v(cm)
let diff_low = v(inp_tri_low) - v(cm_low)
let diff_top = v(inp_tri_top) - v(cm_top)
meas tran time_up when v(out_tri)=v(half) rise=1
meas tran time_down when v(out_tri)=v(half) fall=1
meas tran trip_up_v find diff_typ at=time_up
meas tran trip_down_v find diff_typ at=time_down
meas tran time_up_low when v(out_tri_low)=v(half) rise=1
meas tran time_down_low when v(out_tri_low)=v(half) fall=1
meas tran trip_up_low find diff_low at=time_up_low
meas tran trip_down_low find diff_low at=time_down_low
meas tran time_up_top when v(out_tri_top)=v(half) rise=1
meas tran time_down_top when v(out_tri_top)=v(half) fall=1
meas tran trip_up_top find diff_top at=time_up_top
meas tran trip_down_top find diff_top at=time_down_top
meas tran pd_out find v(out_pd) at=4.9u
meas tran pd_supply find i(vddpd) at=4.9u
meas tran release_time when v(out_pd)=v(half) rise=1
let trip_up = trip_up_v
let trip_down = trip_down_v
let cmp_trip_up_mv = 1000 * trip_up
let cmp_trip_down_mv = 1000 * trip_down
let cmp_hyst_mv = 1000 * (trip_up - trip_down)
let cmp_offset_mv = 500 * (trip_up + trip_down)
let cmp_hyst_low_mv = 1000 * (trip_up_low - trip_down_low)
let cmp_hyst_top_mv = 1000 * (trip_up_top - trip_down_top)
let cmp_offset_low_mv = 500 * (trip_up_low + trip_down_low)
let cmp_offset_top_mv = 500 * (trip_up_top + trip_down_top)
let cmp_pd_out_v = pd_out
let cmp_pd_current_na = -1e9 * pd_supply
let cmp_release_ns = (release_time - 5u) * 1e9
print cmp_trip_up_mv cmp_trip_down_mv cmp_hyst_mv cmp_offset_mv cmp_hyst_low_mv cmp_offset_low_mv cmp_hyst_top_mv cmp_offset_top_mv cmp_pd_out_v cmp_pd_current_na cmp_release_ns

* step past each trip point by the overdrive
alter vofsrise dc = trip_up
alter vofsfall dc = trip_down
tran 0.1n 2u
meas tran rise_out when v(out_rise)=v(half) rise=1
meas tran fall_out when v(out_fall)=v(half) fall=1
let cmp_delay_rise_ns = (rise_out - 1.00005u) * 1e9
let cmp_delay_fall_ns = (fall_out - 1.00005u) * 1e9
let cmp_delay_ns = max(cmp_delay_rise_ns, cmp_delay_fall_ns)
print cmp_delay_rise_ns cmp_delay_fall_ns cmp_delay_ns
.endc

.end
