Ready qualifier co-simulation test

.param vdd=1.8

.include ../../netlist/ready_qual.spice

* Supply and 50 MHz clock
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)

* Release power-down, then assert it again while READY is high
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 2105n 0 2105.1n {vdd})

* Rise, fall, rise with a two-cycle dip, then hold high through power-down
vcomp comp 0 pwl(0 0 205n 0 205.1n {vdd} 1005n {vdd} 1005.1n 0
+ 1105n 0 1105.1n {vdd} 1305n {vdd} 1305.1n 0 1345n 0 1345.1n {vdd})

xdut clk pd comp ready vdd 0 ready_qual

.control
set num_threads=1
save v(clk) v(pd) v(comp) v(ready)
tran 100p 2900n

* Preset every result to a failing value
* ngspice keeps a vector's old value when its measure fails, and .meas
* results never become vectors here, so the measures run in this block.
let supply = @vsupply[dc]
let half = supply / 2
let t_comp_rise_first = 0
let t_comp_fall_first = 0
let t_comp_rise_last = 0
let t_pd_rise = 0
let t_ready_rise_first = 0
let t_ready_fall_first = 0
let t_ready_rise_last = 0
let t_ready_fall_last = -1
let v_pd_start = supply
let v_pd_end = supply

* Time the edges
meas tran t_comp_rise_first when v(comp)=$&half rise=1
meas tran t_comp_fall_first when v(comp)=$&half fall=1
meas tran t_comp_rise_last when v(comp)=$&half rise=3
meas tran t_pd_rise when v(pd)=$&half rise=1
meas tran t_ready_rise_first when v(ready)=$&half rise=1
meas tran t_ready_fall_first when v(ready)=$&half fall=1
meas tran t_ready_rise_last when v(ready)=$&half rise=2
meas tran t_ready_fall_last when v(ready)=$&half fall=2

* Bound READY in power-down
meas tran v_pd_start max v(ready) from=0 to=99n
meas tran v_pd_end max v(ready) from=2110n to=2900n

* Convert to figures
let ready_delay_us = (t_ready_rise_first - t_comp_rise_first) * 1e6
let restart_delay_us = (t_ready_rise_last - t_comp_rise_last) * 1e6
let comp_fall_delay_ns = (t_ready_fall_first - t_comp_fall_first) * 1e9
let pd_clear_delay_ns = (t_ready_fall_last - t_pd_rise) * 1e9
let ready_pd_max_v = max(v_pd_start, v_pd_end)

* Count failed checks
* READY comes 34 cycles of 20 ns after COMP, less up to one cycle of phase.
let failures = 0
if ready_delay_us < 0.66 or ready_delay_us > 0.70
  let failures = failures + 1
end
if restart_delay_us < 0.66 or restart_delay_us > 0.70
  let failures = failures + 1
end
if comp_fall_delay_ns < 20 or comp_fall_delay_ns > 60
  let failures = failures + 1
end
if pd_clear_delay_ns < 0 or pd_clear_delay_ns > 2
  let failures = failures + 1
end
if ready_pd_max_v > 0.1 * supply
  let failures = failures + 1
end

echo ready_delay_us = $&ready_delay_us
echo restart_delay_us = $&restart_delay_us
echo comp_fall_delay_ns = $&comp_fall_delay_ns
echo pd_clear_delay_ns = $&pd_clear_delay_ns
echo ready_pd_max_v = $&ready_pd_max_v
echo failures = $&failures
quit
.endc

.end
