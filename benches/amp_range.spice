Error amplifier range bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../netlist/aac_amp.spice

.param vcm_typ=0.7 level=0.7 park=0.85 tload=0.6 step=1

* apply supplies and static controls
VDD vdd 0 {vdd}
VPDLOW pd_low_src 0 0
RPDLOW pd_low_src pd_low 50
VPDBHIGH pdb_high_src 0 {vdd}
RPDBHIGH pdb_high_src pdb_high 50
VPARK park_src 0 {park}
RPARK park_src park 100
VCM cm 0 {vcm_typ}
VLEVEL level 0 {level}

* servo one copy to the output level
* Close the servo loop through a 1 Gohm, 1 F filter so that it holds the DC point but leaves the AC run open loop.
XSERVO inp_servo inn_servo out_servo park ib_servo pd_low pdb_high vdd 0 aac_amp
ISERVO ib_servo 0 2u
VAC inp_servo cm DC 0 AC 1
EERROR error_raw 0 out_servo level 1
RFILTER error_raw error 1G
CFILTER error 0 1
EFEEDBACK inn_servo cm error 0 1
XLOADSERVO tload_servo out_servo 0 0 sky130_fd_pr__nfet_01v8 W=120 L=1 nf=8 AD=17.4 AS=21.75 PD=122.3 PS=152.9
VTLSERVO tload_servo 0 {tload}

* hold a second copy's output for its transconductance
XGM inp_servo inn_servo out_gm park ib_gm pd_low pdb_high vdd 0 aac_amp
IGM ib_gm 0 2u
VSENSE out_gm level 0

* drive open-loop copies high and low
XHIGH inp_high inn_low out_high park ib_high pd_low pdb_high vdd 0 aac_amp
IHIGH ib_high 0 2u
XLOW inn_low inp_high out_low park ib_low pd_low pdb_high vdd 0 aac_amp
ILOW ib_low 0 2u
VHIGH inp_high cm 50m
VLOW inn_low cm -50m
XLOADHIGH tload_high out_high 0 0 sky130_fd_pr__nfet_01v8 W=120 L=1 nf=8 AD=17.4 AS=21.75 PD=122.3 PS=152.9
VTLHIGH tload_high 0 {tload}
XLOADLOW tload_low out_low 0 0 sky130_fd_pr__nfet_01v8 W=120 L=1 nf=8 AD=17.4 AS=21.75 PD=122.3 PS=152.9
VTLLOW tload_low 0 {tload}

* step a copy for slew
XSTEP inp_step inn_step out_step park ib_step pd_low pdb_high vdd 0 aac_amp
ISTEP ib_step 0 2u
VSTEPP inp_step cm PWL(0 {-step/2} 2u {-step/2} 2.001u {step/2} 5u {step/2} 5.001u {-step/2})
VSTEPN inn_step cm PWL(0 {step/2} 2u {step/2} 2.001u {-step/2} 5u {-step/2} 5.001u {step/2})
XLOADSTEP tload_step out_step 0 0 sky130_fd_pr__nfet_01v8 W=120 L=1 nf=8 AD=17.4 AS=21.75 PD=122.3 PS=152.9
VTLSTEP tload_step 0 {tload}

* release a copy from power-down at 1.5 us
* Keep INP 20 mV above INN here, as VREF sits above VDET after a real release.
XPD inp_pd inn_pd out_pd park ib_pd pd pdb vdd_pd 0 aac_amp
VDDPD vdd_pd 0 {vdd}
IPD ib_pd 0 PWL(0 0 1.5u 0 1.5001u 2u)
VPD pd_src 0 PWL(0 {vdd} 1.5u {vdd} 1.5001u 0)
RPD pd_src pd 50
VPDB pdb_src 0 PWL(0 0 1.5u 0 1.5001u {vdd})
RPDB pdb_src pdb 50
VPDP inp_pd cm 10m
VPDN inn_pd cm -10m
XLOADPD tload_pd out_pd 0 0 sky130_fd_pr__nfet_01v8 W=120 L=1 nf=8 AD=17.4 AS=21.75 PD=122.3 PS=152.9
VTLPD tload_pd 0 {tload}

.control
set num_threads=1

* sweep the common mode at two output levels
alter vlevel dc=0.6
dc vcm 0.3 1.2 0.01
let diff_low = v(cm) - v(inn_servo)
let high_out = v(out_high)
let low_out = v(out_low)
alter vlevel dc=0.8
dc vcm 0.3 1.2 0.01
let diff_high = v(cm) - v(inn_servo)
let gain_db = db(0.2 / abs(diff_high - dc1.diff_low))
let offset_mv = 500 * (diff_high + dc1.diff_low)
let steer_v = dc1.high_out - dc1.low_out
let high_out = dc1.high_out
let low_out = dc1.low_out
meas dc amp_offset_mv find offset_mv at=0.7
meas dc amp_offset_0p3_mv find offset_mv at=0.3
meas dc amp_offset_0p9_mv find offset_mv at=0.9
meas dc amp_gain_0p3_db find gain_db at=0.3
meas dc amp_gain_0p6_db find gain_db at=0.6
meas dc amp_gain_0p9_db find gain_db at=0.9
meas dc amp_gain_1p2_db find gain_db at=1.2
meas dc amp_gain_min_db min gain_db from=0.3 to=0.9
meas dc amp_out_max_v min high_out from=0.3 to=0.9
meas dc amp_out_min_v max low_out from=0.3 to=0.9
meas dc amp_steer_1p2_v find steer_v at=1.2
meas dc amp_steer_min_v min steer_v from=0.3 to=1.2

* measure the open-loop response at the typical common mode
alter vlevel dc=0.7
ac dec 20 10 1g
let gain_mag = abs(v(out_servo))
let gm_mag = abs(i(vsense))
meas ac amp_gain_db find vdb(out_servo) at=10
meas ac amp_ugf_hz when gain_mag=1 fall=1
meas ac amp_gm_s find gm_mag at=10k
let amp_gm_us = amp_gm_s * 1e6
let amp_ugf_mhz = amp_ugf_hz / 1e6
let amp_cout_pf = amp_gm_s / (2 * pi * amp_ugf_hz) * 1e12
let amp_gm_over_c_meg = 2 * pi * amp_ugf_hz / 1e6
let amp_loop_fc_mhz = 2 * amp_ugf_mhz
print amp_gm_us amp_ugf_mhz amp_cout_pf amp_gm_over_c_meg amp_loop_fc_mhz

* measure slew and the power-down release
tran 2n 8u
meas tran rise_start when v(out_step)=0.4 rise=1
meas tran rise_end when v(out_step)=0.8 rise=1
meas tran fall_start when v(out_step)=0.8 fall=1
meas tran fall_end when v(out_step)=0.4 fall=1
let amp_slew_rise_vus = 0.4 / (rise_end - rise_start) / 1e6
let amp_slew_fall_vus = 0.4 / (fall_end - fall_start) / 1e6
let amp_slew_vus = min(amp_slew_rise_vus, amp_slew_fall_vus)
meas tran pd_out find v(out_pd) at=1.4u
meas tran pd_park find v(park) at=1.4u
meas tran pd_supply find i(vddpd) at=1.4u
meas tran amp_release_out_v find v(out_pd) at=3u
meas tran release_time when v(out_pd)=0.9 rise=1
let amp_pd_out_v = pd_out
let amp_pd_park_err_mv = 1000 * (pd_out - pd_park)
let amp_pd_current_na = -1e9 * pd_supply
let amp_release_ns = (release_time - 1.5u) * 1e9
print amp_slew_rise_vus amp_slew_fall_vus amp_slew_vus amp_pd_out_v amp_pd_park_err_mv amp_pd_current_na amp_release_ns
.endc

.end
