jamrect reservoir rejoin within a frame

* VRECT from the rectifier's output resistance, LDO current included
vsource source 0 1.45
rsource source vrect 10k
cvrect vrect 0 5p

* IBIAS into its diode, as at the macro's pin
ibias 0 ibias 100n
xmbias ibias ibias 0 0 sg13_hv_nmos w=1u l=4u

* half A held 0.1 V low, then released at 0.2 us through a driver's resistance
vhold_a hold_a_src 0 pwl(0 1.45 0.2u 1.45 0.201u 0)
rhold_a hold_a_src hold_a_h 1k
rhold_b hold_b_h 0 1k

rabort abort_h 0 1k

xres vrect half_a half_b 0 hold_a_h hold_b_h ibias abort_h reservoir

.ic v(vrect)=1.45 v(half_a)=1.35 v(half_b)=1.45 v(xres.gate_a)=1.45 v(xres.gate_b)=0
.save v(vrect) v(half_a) v(xres.gate_a)

.control
tran 2n 6u 0 10n

* time from the release until the half is within 10 mV of VRECT
let gap = v(vrect) - v(half_a)
meas tran t_join when gap=0.01 fall=1
meas tran gap_end find gap at=6u
let rejoin = 1e6*(t_join - 0.2e-6)
let gap_mv = 1000*gap_end
echo "t_rejoin_us = $&rejoin"
echo "gap_end_mv = $&gap_mv"
.endc
.end
