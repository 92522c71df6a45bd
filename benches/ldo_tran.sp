* jamrect LDO line and load steps
.include cells/ldo.sp

* VRECT falls 0.1 V in 0.4 us from 2.2 V, as in a losing trial, then recovers
vrect vrect 0 pwl(0 2.2 20u 2.2 20.4u 2.1 22.4u 2.1 22.8u 2.2)
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n

* load steps from 2 to 10 uA with 0.1 us edges at 40 us, back at 60 us
iload vout 0 pwl(0 10u 30u 10u 30.1u 2u 40u 2u 40.1u 10u 60u 10u 60.1u 2u 80u 2u)
cload vout 0 20p

xldo vrect vout 0 vref ibias 0 0 0 ldo
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.su)=0 v(xldo.xc)=0.3 v(xldo.pwell)=2.2 v(xldo.gate)=1.5

.control
tran 10n 80u
meas tran vout_min min v(vout) from=19u to=80u
meas tran vout_max max v(vout) from=19u to=80u
echo "vout = $&vout_min"
echo "vout = $&vout_max"
.endc
.end
