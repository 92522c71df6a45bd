* jamrect LDO loop gain
.include cells/ldo.sp

.param vrect=1.45 iload=10u cload=20p

* supply, system reference and bias
vrect vrect 0 {vrect}
vrefsys vrefsys 0 0.6 ac 1
rref vrefsys vref 10k
ibias 0 ibias 100n

* load
iload vout 0 {iload}
cload vout 0 {cload}

xldo vrect vout 0 vref ibias 0 0 0 ldo

* Seed the operating point near regulation, so that it never falls back to a
* transient operating point that has not settled. Gmin stepping settles on a
* false point with the default 100 Newton iterations. A 10 Gohm shunt on every
* node lets the point at 10 uA and VRECT 2.4 V converge at tt and ss_cold.
* gmin of 1e-15 and a 1 Tohm shunt: with the defaults the operating point at no load and 2.4 V failed every
* stepping method once the gate floor was in, and settled on a false point with VOUT at 2 V
.options itl1=1000 rshunt=1e12 gmin=1e-15
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.su)=0 v(xldo.xc)=0.3 v(xldo.pwell)={vrect} v(xldo.gate)={vrect-0.5}
+ v(xldo.sun)={vrect} v(xldo.pb)={vrect-0.75} v(xldo.pd)={vrect-0.75} v(xldo.vcg)=0.9 v(xldo.sn)=0.42 v(xldo.sv)={vrect}
+ v(xldo.ub)=0 v(xldo.na)=0 v(xldo.fl)=0

* The loop is left closed. The return ratio is read across the amplifier's
* inputs, fb / (vref - fb), which matches a broken loop while the pair is
* differential (checked within 0.1 degree against an L/C break).
.control
op
echo "vout_op = $&v(vout)"
ac dec 20 0.1 100meg
let ratio = v(xldo.fb) / (v(vref) - v(xldo.fb))
let ratio_db = db(ratio)
let ratio_deg = 180 / pi * cph(ratio)
meas ac ugf_hz when ratio_db=0
meas ac phase_ugf find ratio_deg at=ugf_hz
meas ac gain_db find ratio_db at=1
let pm = 180 + phase_ugf
echo "pm_deg = $&pm"
.endc
.end
