* jamrect clamp loop gain

* rectifier as a current source, reservoir on VRECT, series and parallel copies
irect 0 rs {ishunt}
cres rs 0 {cres}
irectp 0 rsp {ishunt}
cresp rsp 0 {cres}

* The clamp is a one-port, so a series source at its pin carries every path
* of the loop, including the capacitive one that bypasses the gain stage.
* The return ratio is -v(rs)/v(vrect).
vinject vrect rs dc 0 ac 1
vinjectp vrectp rsp dc 0 ac 1

* system reference and bias
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n
rrefp vrefsys vrefp 10k
ibiasp 0 ibiasp 100n

* series (2.4 V) and parallel (2.0 V, parallel_h at VRECT)
xclamp vrect 0 vref ibias 0 clamp
xclampp vrectp 0 vrefp ibiasp vrectp clamp

.control
op
echo "vrect_op = $&v(vrect)"
echo "vrect_op = $&v(vrectp)"
ac dec 40 10 10g
foreach side 0 1
  if $side = 0
    let ratio = -v(rs) / v(vrect)
  else
    let ratio = -v(rsp) / v(vrectp)
  end
  let ratio_db = db(ratio)
  let ratio_deg = 180 / pi * ph(ratio)
  meas ac ugf_hz when ratio_db=0 fall=1
  meas ac phase_ugf find ratio_deg at=ugf_hz
  if phase_ugf > 0
    let pm = phase_ugf - 180
  else
    let pm = phase_ugf + 180
  end
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
end
.endc
.end
