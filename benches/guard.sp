* reservoir guard thresholds, response and supply current

* supplies through their source resistance
Vrect vrect_src 0 dc 1.45 pwl(0 1.45 100n 1.45 101n 1.30 2u 1.30)
Rrect vrect_src vrect 100
Vhalf_a half_a_src 0 1.45
Rhalf_a half_a_src half_a 100
Vhalf_b half_b_src 0 1.45
Rhalf_b half_b_src half_b 100
Venable enable_src 0 dc 1.45 pwl(0 1.45 1u 1.45)
Renable enable_src enable_h 1k

Xguard vrect half_a half_b 0 enable_h abort_h ready_h guard
Cabort abort_h 0 5f
Cready ready_h 0 5f

.control
* supply current on and off, halves joined
op
let ion = -1e9*(i(vrect) + i(vhalf_a) + i(vhalf_b))
echo "ion_na = $&ion"
alter venable dc=0
op
let ioff = -1e9*(i(vrect) + i(vhalf_a) + i(vhalf_b))
echo "ioff_na = $&ioff"
alter venable dc=1.45

* abort threshold: raise the held half above VRECT
dc vhalf_a 1.45 1.80 0.002
meas dc abort_at find v(half_a) when v(abort_h)=0.725 rise=1
let abort = 1000*(abort_at - 1.45)
echo "abort_mv = $&abort"

* ready threshold: bring one half up towards VRECT
dc vhalf_a 1.10 1.45 0.002
meas dc ready_at find v(half_a) when v(ready_h)=0.725 rise=1
let ready = 1000*(1.45 - ready_at)
echo "ready_mv = $&ready"

* response: VRECT drops 0.15 V below the held half
tran 1n 2u
meas tran t_abort when v(abort_h)=0.725 rise=1
let response = 1e9*(t_abort - 100.5e-9)
echo "abort_ns = $&response"

* start: the enable rises at 0.1 us with both halves at VRECT, as when the halves join or
* a trial begins; then with half A 0.15 V high, as a trial already losing when it begins
alter @vrect[pwl] = [ 0 1.45 1u 1.45 ]
alter @venable[pwl] = [ 0 0 100n 0 101n 1.45 ]
alter vhalf_a dc=1.45
tran 1n 3u
meas tran t_ready when v(ready_h)=0.725 rise=1
let ready_start = 1e9*(t_ready - 100.5e-9)
echo "ready_start_ns = $&ready_start"
meas tran quiet max v(abort_h)
echo "abort_quiet_v = $&quiet"
alter vhalf_a dc=1.60
tran 1n 3u
meas tran t_abort_start when v(abort_h)=0.725 rise=1
let abort_start = 1e9*(t_abort_start - 100.5e-9)
echo "abort_start_ns = $&abort_start"
.endc
.end
