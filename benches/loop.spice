* aac_osc amplitude loop gain

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10
.param vtail_level=0.8 vref_level=0.7 v90_level=0.68

VDD vdd 0 {vdd}
VBG bg 0 1.2

* Settle on transistors, then open the loop at VTAIL and kick the tail gate

* whole analog level, wired as aac_analog with a switch at VTAIL
Xiset iset bg 0 iset_source
Xtank t1 t2 ct 0 tank
Xcore t1 t2 ct vtail pdb vdd 0 aac_core
Xdetect t1 t2 ct isrc isnk rect vref v90 dhold vdd 0 aac_detect
Xlpf rect vdet 0 aac_lpf
Xamp vref vdet amp_out park iamp hold pdb vdd 0 aac_amp
Xcmp vdet v90 compr icmp pd run vdd 0 aac_cmp
Xbias iset pd pdb hold dhold open run compr comp vdd ct park vtail iamp icmp isrc isnk vdd 0 aac_bias
CCOMP comp 0 2f

* wire loads as in aac_osc.spice
CW_T1 t1 0 20f
CW_T2 t2 0 20f
CW_CT ct 0 15f
CW_VTAIL vtail 0 15f
CW_RECT rect 0 8f
CW_VREF vref 0 5f
CW_V90 v90 0 5f
CW_VDET vdet 0 8f
CW_PDB pdb 0 10f
CW_PARK park 0 5f
CW_ISRC isrc 0 5f
CW_ISNK isnk 0 5f

* power-down released at 10 ns
VPD pdsrc 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD pdsrc pd 50

* loop opened at 0.8 us, 4 fC onto the floating tail gate at 1 us
SOPEN amp_out vtail closed 0 loop_switch
.model loop_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
VCLOSED closed 0 PWL(0 1 0.8u 1 0.8001u 0)
VKICK kick 0 PWL(0 0 1u 0 1.0001u 1 1.0011u 1 1.0012u 0)
GKICK 0 vtail kick 0 4u

* Amplifier and filter in AC at the levels found above
* measure.loop closes the loop with a one-pole envelope whose gain and time
* constant come from the kick, and with the slope of VDET - VREF on the swing,
* because VREF follows CT and so the swing too. RECT is driven here by an ideal
* source, so the followers' own output resistance is left out of the filter.

* measured amplifier, held at the settled VTAIL by a slow servo on INN
* The AC copies take the 2 uA bias sinks of aac_bias from bench sources, because
* the precharge latch in aac_bias has two DC solutions.
VON_AC on_ac 0 {vdd}
VPARK_AC park_ac 0 {vtail_level}
IAMP_AC iamp_ac 0 2u
VREF_AC vref_ac 0 {vref_level}
Xamp_ac vref_ac inn_ac vtail_ac park_ac iamp_ac 0 on_ac vdd 0 aac_amp
Xtank_ac a1 a2 act 0 tank
Xcore_ac a1 a2 act vtail_ac on_ac vdd 0 aac_core
CW_VTAIL_AC vtail_ac 0 15f
VLEVEL level 0 {vtail_level}
EERROR error 0 vtail_ac level 1
RSERVO error error_slow 1G
CSERVO error_slow 0 1
ESERVO inn_dc vref_ac error_slow 0 1
VINJECT inn_ac inn_dc DC 0 AC 1

* filter driven at RECT and loaded by an amplifier and a comparator input
IAMP_LOAD iamp_load 0 2u
ICMP_LOAD icmp_load 0 2u
VRECT_AC rect_ac 0 DC {vref_level} AC 1
Xlpf_ac rect_ac vdet_ac 0 aac_lpf
CW_VDET_AC vdet_ac 0 8f
Xamp_load vref_ac vdet_ac amp_load_out park_ac iamp_load 0 on_ac vdd 0 aac_amp
VAMP_LOAD amp_load_out 0 {vtail_level}
VV90_AC v90_ac 0 {v90_level}
Xcmp_load vdet_ac v90_ac comp_load icmp_load 0 on_ac vdd 0 aac_cmp
CCOMP_LOAD comp_load 0 2f

.save v(t1) v(t2) v(vdet) v(vtail) v(vref) v(v90) v(kick) v(vtail_ac) v(vdet_ac)

.control
set wr_singlescale
set wr_vecnames

* settle and kick, with trapezoidal steps of at most 60 ps as in the start-up
option method=trap
tran 20p 1.3u 0 60p
let diff = v(t1) - v(t2)
let vdet = v(vdet)
let vtail = v(vtail)
let vref = v(vref)
let kick = v(kick)
wrdata loop_tran.dat diff vdet vref vtail kick
meas tran vtail_settled avg v(vtail) from=0.92u to=1u
meas tran vref_settled avg v(vref) from=0.92u to=1u
meas tran v90_settled avg v(v90) from=0.92u to=1u

* move the AC copies to the settled levels
alterparam vtail_level = $&vtail_settled
alterparam vref_level = $&vref_settled
alterparam v90_level = $&v90_settled
reset
ac dec 40 100 1g
let amp_re = real(v(vtail_ac))
let amp_im = imag(v(vtail_ac))
let filter_re = real(v(vdet_ac))
let filter_im = imag(v(vdet_ac))
wrdata loop_ac.dat amp_re amp_im filter_re filter_im
quit
.endc

.end
