* jamrect supervisor thresholds and currents

* VOUT ramps up and down at 1.3 V/ms, then holds at vdd and steps below a charged VLOGIC
vout vout 0 pwl(0 0 1m 1.3 1.1m 1.3 2.1m 0 2.2m 0 2.21m {vdd} 2.3m {vdd} 2.301m 0.8 2.4m 0.8)
xsup vout vlogic 0 reset_n supervisor

* half of VLOGIC, the output's switching level
bhalf half 0 v=0.5*v(vlogic)

.control
tran 0.5u 2.4m
meas tran reset_low find v(reset_n) when v(vlogic)=0.6 cross=1
meas tran vth_rise find v(vlogic) when v(reset_n)=v(half) rise=1 from=0.3m
meas tran vth_fall find v(vlogic) when v(reset_n)=v(half) fall=1 from=1.1m
meas tran vlogic_drop find v(vlogic) at=1.09m
meas tran iq avg i(vout) from=2.25m to=2.3m
meas tran irev avg i(vout) from=2.35m to=2.4m
let reset_mv = reset_low * 1e3
let drop_mv = (1.3 - vlogic_drop) * 1e3
let iq_na = -iq * 1e9
let irev_na = irev * 1e9
echo "reset_mv = $&reset_mv"
echo "vth_rise = $&vth_rise"
echo "vth_fall = $&vth_fall"
echo "drop_mv = $&drop_mv"
echo "iq_na = $&iq_na"
echo "irev_na = $&irev_na"
.endc
.end
