* jamrect LDO output and quiescent current
.include cells/ldo.sp

.param idc=10u

* supply, system reference and bias
vrect vrect 0 1.8
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n

* load, trim code 00
* The load tapers to zero below about 0.2 V, so the sweep from VRECT = 0 never drives VOUT negative.
bload vout 0 i={idc*tanh(v(vout)/0.1)}
cload vout 0 20p

xldo vrect vout 0 vref ibias 0 0 0 ldo

.option rshunt=1e10

* Each point is the end of a DC sweep of VRECT from 0 V, so the solver
* follows the regulator up from rest and needs no node set. A plain operating
* point at high VRECT often fails and falls back to an unsettled transient.
.control
save v(vout) i(vrect)

* output at three supplies, 10 uA
foreach supply 1.45 1.8 2.4
  dc vrect 0 $supply 0.01
  let last = length(v(vout)) - 1
  let vend = v(vout)[last]
  echo "vout = $&vend"
  destroy all
end

* quiescent current at zero load
alterparam idc=0
reset
dc vrect 0 1.8 0.01
let last = length(v(vout)) - 1
let iq = -i(vrect)[last] * 1e6
echo "iq_ua = $&iq"
.endc
.end
