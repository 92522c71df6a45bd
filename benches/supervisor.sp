* jamrect supervisor thresholds and currents

* VOUT ramps up, holds, ramps down, then steps down below a charged VLOGIC
vout vout 0 pwl(0 0 20u 1.3 40u 1.3 60u 0 70u 0 80u 1.2 100u 1.2 101u 0.8 120u 0.8)
xsup vout vlogic 0 reset_n supervisor

* half of VLOGIC, the output's switching level
bhalf half 0 v=0.5*v(vlogic)

.control
tran 50n 120u
meas tran vth_rise find v(vlogic) when v(reset_n)=v(half) rise=1
meas tran vth_fall find v(vlogic) when v(reset_n)=v(half) fall=1
meas tran vlogic_drop find v(vlogic) at=35u
meas tran iq avg i(vout) from=30u to=40u
meas tran irev avg i(vout) from=110u to=120u
meas tran vlogic_hold find v(vlogic) at=119u
let drop_mv = (1.3 - vlogic_drop) * 1e3
let iq_na = -iq * 1e9
let irev_na = irev * 1e9
echo "drop_mv = $&drop_mv"
echo "iq_na = $&iq_na"
echo "irev_na = $&irev_na"
.endc
.end
