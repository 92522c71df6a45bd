* jamrect LDO output and quiescent current
.include cells/ldo.sp

.param vsupply=1.8 idc=10u

* supply, system reference and bias
vrect vrect 0 {vsupply}
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n

* load, trim code 00
iload vout 0 {idc}
cload vout 0 20p

xldo vrect vout 0 vref ibias 0 0 0 ldo

* Seed the operating point near regulation, pass well included. Some
* mismatch samples otherwise fall back to a transient operating point that
* has not settled.
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.su)=0 v(xldo.pwell)={vsupply} v(xldo.gate)={vsupply-0.9}

.control
save v(vout) i(vrect)

* output at three supplies, 10 uA
foreach supply 1.45 1.8 2.4
  alterparam vsupply=$supply
  reset
  op
  echo "vout = $&v(vout)"
end

* confirm the 1.8 V point with a settled transient
alterparam vsupply=1.8
reset
tran 20n 20u
meas tran vout avg v(vout) from=15u to=20u

* quiescent current at zero load
alterparam idc=0
reset
op
let iq = -i(vrect) * 1e6
echo "iq_ua = $&iq"
.endc
.end
