* jamrect LDO output and quiescent current
.include cells/ldo.sp

.param idc=10u

* supply, system reference and bias
vrect vrect 0 1.8
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n

* load, trim code 00
* The load tapers to zero below about 0.2 V, so VOUT is never driven negative.
bload vout 0 i={idc*tanh(v(vout)/0.1)}
cload vout 0 20p

xldo vrect vout 0 vref ibias 0 0 0 ldo

.option rshunt=1e10

* Each point is the end of a DC sweep of VRECT from 1.3 V, the least supply
* at which the regulator works, seeded near regulation. A sweep from 0 V crosses the start-up detector's switching point,
* where one mismatch sample failed to converge, and a plain operating point
* at high VRECT often falls back to an unsettled transient.
.options itl1=1000 itl2=1000
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.su)=0 v(xldo.xc)=0.25 v(xldo.pwell)=1.3 v(xldo.gate)=0.7
+ v(xldo.sun)=1.3 v(xldo.pb)=0.55 v(xldo.pd)=0.55 v(xldo.vcg)=0.88 v(xldo.sn)=0.45

.control
save v(vout) i(vrect)

* output at three supplies, 10 uA
foreach supply 1.45 1.8 2.4
  dc vrect 1.3 $supply 0.01
  let last = length(v(vout)) - 1
  let vend = v(vout)[last]
  echo "vout = $&vend"
  destroy all
end

* quiescent current at zero load, three supplies
alterparam idc=0
reset
foreach supply 1.45 1.8 2.4
  dc vrect 1.3 $supply 0.01
  let last = length(v(vout)) - 1
  let iq = -i(vrect)[last] * 1e6
  echo "iq_ua = $&iq"
  destroy all
end
.endc
.end
