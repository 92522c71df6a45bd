jamrect leakage from a charged buffer
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp

* antenna idle, no system: VREF and IBIAS are off
rant ant 0 50
xmn ant rfin 0 mn
rvref vref 0 10k
cibias ibias 0 10f

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* control disabled, as with EN low
.param par=0
.param hold=0
.param off=1
.include benches/lib/forced.sp

* charged buffer
vbuffer vout 0 1.2

* gmin of 1e-15: with the default the operating point failed every stepping method
* once the LDO had its gate floor (leak, tt)
.options gmin=1e-15

.save i(vbuffer) v(vrect)

.control
tran 100n 50u
meas tran i_buffer avg i(vbuffer) from=40u to=50u
let i_na = -1e9*i_buffer
echo "i_na = $&i_na"
.endc
.end
