* jamrect clamp static law

* parallel_h follows VRECT when set
.param parallel=0 biased=1

* rectifier as a current source into VRECT
irect 0 vrect dc 10u
bpar par 0 v={parallel}*v(vrect)

* system reference and bias
vrefsys vrefsys 0 {0.6*biased}
rref vrefsys vref 10k
ibias 0 ibias {100n*biased}

xclamp vrect 0 vref ibias par clamp

* leakage copy, series at 2.0 V
vleak vl 0 2.0
vparl parl 0 0
ibiasl 0 ibiasl {100n*biased}
xleak vl 0 vref ibiasl parl clamp

.control
let ishunt = vector(4)
let ishunt[0] = 10u
let ishunt[1] = 100u
let ishunt[2] = 1m
let ishunt[3] = 2m
foreach bias 1 0
  alterparam biased = $bias
  foreach config 0 1
    alterparam parallel = $config
    reset
    let k = 0
    while k < 4
      alter irect ishunt[k]
      op
      let vc = v(vrect)
      let ik = ishunt[k]
      echo "bias $bias, parallel $config, ishunt $&ik A"
      echo "vclamp = $&vc"
      let k = k + 1
    end
  end
  alterparam parallel = 0
  reset
  op
  let il = -i(vleak) * 1e9
  if $bias = 1
    echo "ileak_na = $&il"
  else
    echo "ileak_nobias_na = $&il"
  end
end
.endc
.end
