* aac_osc tone at VREF, swing and frequency response of the amplitude loop

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10 tone_hz=100k tone_a=80n

* supply the macro, set its current and attach the tank
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source
Xtank t1 t2 ct 0 tank

* release power-down at 10 ns
VPD pdsrc 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD pdsrc pd 50

Xdut t1 t2 ct iset pd comp vdd 0 aac_analog
CCOMP comp 0 2f

* Drive the tone from time zero so that it is in steady state by the end of the
* settling time. VREF sees about 51 kohm at 100 kHz, so 80 nA moves it by 4 mV.
IREF 0 xdut.vref SIN(0 {tone_a} {tone_hz})

.save v(t1) v(t2) v(xdut.vref) v(xdut.vdet) v(xdut.vtail)
* Trapezoidal steps of at most 60 ps, as in model_osc.spice. The run is 3 us of
* settling and then two whole periods of the tone.
.options method=trap
.tran 20p 23u 0 60p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vref = v(xdut.vref)
let vdet = v(xdut.vdet)
let vtail = v(xdut.vtail)
wrdata inject.dat t1 t2 vref vdet vtail
quit
.endc

.end
