* jamrect clamp levels and onset

* one supply swept for the levels, one ammeter for each clamp
vsweep vs 0 1.3
vstart vs vstart 0
vpar vs vpar 0
vser vs vser 0
xstart vstart 0 vstart vstart clamp
xpar vpar 0 vpar 0 clamp
xser vser 0 0 0 clamp

.control
* take the onset at 1.30 V with IBIAS present
op
let ion_par = i(vpar) * 1e9
let ion_ser = i(vser) * 1e9
echo "onset in 2 stages"
echo "ionset_na = $&ion_par"
echo "onset in 4 stages"
echo "ionset_na = $&ion_ser"

* sweep VRECT and read each level at its shunt current
dc vsweep 0.8 2.0 1m
foreach load 10u 100u 1m 2m
  meas dc v_start when i(vstart)=$load
  meas dc v_par when i(vpar)=$load
  meas dc v_ser when i(vser)=$load
  echo "levels at $load A: start, 2 stages, 4 stages"
  echo "vclamp = $&v_start"
  echo "vclamp = $&v_par"
  echo "vclamp = $&v_ser"
  if $load = 1m
    let step = (v_ser - v_par) * 1000
    echo "level_step_mv = $&step"
  end
end
.endc
.end
