wrdata format sample
vsrc a 0 sin(0 0.8 260meg)
rtop a b 1k
rbot b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 20n 0 40p
let diff = v(a) - v(b)
wrdata ngspice_sine.dat diff v(a)
.endc
.end
