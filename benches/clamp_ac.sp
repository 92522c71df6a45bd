* jamrect clamp loop gain

* rectifier as a current source with the reservoir, one copy for each level
irect4 0 rs4 {ishunt}
cres4 rs4 0 {cres}
irect2 0 rs2 {ishunt}
cres2 rs2 0 {cres}
irects 0 rss {ishunt}
cress rss 0 {cres}

* The clamp is a one-port, so a series source at its pin carries every path
* of the loop, including the capacitive one that bypasses the amplifier.
* The return ratio is -v(rs)/v(vrect).
vinject4 vrect4 rs4 dc 0 ac 1
vinject2 vrect2 rs2 dc 0 ac 1
vinjects vrects rss dc 0 ac 1

* 4 stages and 2 stages with IBIAS present, and the start level without it
xclamp4 vrect4 0 0 0 clamp
xclamp2 vrect2 0 vrect2 0 clamp
xclamps vrects 0 vrects vrects clamp

* Lead the operating point to the regulated state. Without the shunt conductance
* Newton's iterations fail at 10 uA, and ngspice's transient fallback then stops
* where the feed-forward capacitor has left the shunt gate, near 0.85 V.
.options rshunt=1e12
.nodeset v(vrect4)=1.5 v(vrect2)=1.45 v(vrects)=1.15
+ v(xclamp4.g)=0.7 v(xclamp2.g)=0.7 v(xclamps.g)=0.7

.control
op
echo "operating points, 4 stages, 2 stages, start"
echo "vrect_op = $&v(vrect4)"
echo "vrect_op = $&v(vrect2)"
echo "vrect_op = $&v(vrects)"
ac dec 40 10 10g
foreach level 4 2 s
  let ratio = -v(rs$level) / v(vrect$level)
  let ratio_db = db(ratio)
  let ratio_deg = 180 / pi * ph(ratio)
  meas ac ugf_hz when ratio_db=0 fall=1
  meas ac phase_ugf find ratio_deg at=ugf_hz
  if phase_ugf > 0
    let pm = phase_ugf - 180
  else
    let pm = phase_ugf + 180
  end
  echo "level $level"
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
end
.endc
.end
