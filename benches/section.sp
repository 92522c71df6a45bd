* rectifier section diode, reverse leakage and forward drop

* reverse: first diode alone at 1.2 V, the other diodes at zero bias
Xrev rf_rev 0 rev_out 0 section
Vrev_pump Xrev.pump1 0 1.2
Vrev_mid Xrev.mid 0 1.2
Vrev_pump2 Xrev.pump2 0 1.2
Vrev_out rev_out 0 1.2
Rrev_rf rf_rev 0 1meg

* forward: 10 uA into the first diode
Xfwd rf_fwd fwd_in fwd_out 0 section
Ifwd 0 fwd_in 10u
Vfwd_pump Xfwd.pump1 0 0
Vfwd_mid Xfwd.mid 0 0
Vfwd_pump2 Xfwd.pump2 0 0
Vfwd_out fwd_out 0 0
Rfwd_rf rf_fwd 0 1meg

.control
op
let irev = -1e9*i(vrev_pump)
let vf = 1000*v(fwd_in)
echo "irev_na = $&irev"
echo "vf_mv = $&vf"
.endc
.end
