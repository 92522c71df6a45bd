* rect_core at one available power, both configurations
.include cells/rect_core.sp
.include cells/mn.sp

.param vpk={sqrt(8*50*1e-3*pow(10,pav/10))}
.param rload=24k cload=80p

* series, 4 stages
Vsrc_s src_s 0 sin(0 {vpk} 868meg)
Rsrc_s src_s ant_s 50
Xmn_s ant_s rf_s 0 mn
Xcore_s rf_s vrect_s 0 par_s ser_s rect_core
Rser_s ser_s vrect_s 10k
Rpar_s par_s 0 10k
Rload_s vrect_s 0 {rload}
Cload_s vrect_s 0 {cload}

* parallel, 2 stages
Vsrc_p src_p 0 sin(0 {vpk} 868meg)
Rsrc_p src_p ant_p 50
Xmn_p ant_p rf_p 0 mn
Xcore_p rf_p vrect_p 0 par_p ser_p rect_core
Rpar_p par_p vrect_p 10k
Rser_p ser_p 0 10k
Rload_p vrect_p 0 {rload}
Cload_p vrect_p 0 {cload}

* start near the settled level to shorten the run
.ic v(vrect_s)=1.3 v(vrect_p)=1.5

.control
save v(vrect_s) v(vrect_p)
tran 20p 6u 0 20p

* average over the last 0.2 us, drift against 1 us earlier
meas tran vser avg v(vrect_s) from=5.8u to=6u
meas tran vpar avg v(vrect_p) from=5.8u to=6u
meas tran vser_early avg v(vrect_s) from=4.8u to=5u
meas tran vpar_early avg v(vrect_p) from=4.8u to=5u
let drift_ser = 1000*(vser - vser_early)
let drift_par = 1000*(vpar - vpar_early)
echo "series: $&vser V, drift $&drift_ser mV/us"
echo "parallel: $&vpar V, drift $&drift_par mV/us"

* report the better configuration
let best = vser
if vpar > vser
  let best = vpar
end
echo "vrect = $&best"
.endc
.end
