* rect_core at one available power, both configurations
.include cells/rect_core.sp

.param vpk={sqrt(8*50*1e-3*pow(10,pav/10))}
.param rload=24k cload=80p

* wells=1 adds the n-well junctions to the substrate, which the kit's extraction leaves out
.param wells=0
.param junctions={wells}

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

.if (junctions == 1)
* drawn wells: diodes 6.06 x 6.21 um, MA 36.23 x 11.24 um, MC 8.96 x 6.24 um
Xwell_s1 xcore_s.xa.pump1 0 well_junction w=6.06u l=6.21u
Xwell_s2 xcore_s.xa.mid 0 well_junction w=6.06u l=6.21u
Xwell_s3 xcore_s.xa.pump2 0 well_junction w=6.06u l=6.21u
Xwell_s4 xcore_s.a_out 0 well_junction w=6.06u l=6.21u
Xwell_s5 xcore_s.xb.pump1 0 well_junction w=6.06u l=6.21u
Xwell_s6 xcore_s.xb.mid 0 well_junction w=6.06u l=6.21u
Xwell_s7 xcore_s.xb.pump2 0 well_junction w=6.06u l=6.21u
Xwell_s8 vrect_s 0 well_junction w=6.06u l=6.21u
Xwell_s9 xcore_s.a_out 0 well_junction w=36.23u l=11.24u
Xwell_s10 vrect_s 0 well_junction w=8.96u l=6.24u
Xwell_p1 xcore_p.xa.pump1 0 well_junction w=6.06u l=6.21u
Xwell_p2 xcore_p.xa.mid 0 well_junction w=6.06u l=6.21u
Xwell_p3 xcore_p.xa.pump2 0 well_junction w=6.06u l=6.21u
Xwell_p4 xcore_p.a_out 0 well_junction w=6.06u l=6.21u
Xwell_p5 xcore_p.xb.pump1 0 well_junction w=6.06u l=6.21u
Xwell_p6 xcore_p.xb.mid 0 well_junction w=6.06u l=6.21u
Xwell_p7 xcore_p.xb.pump2 0 well_junction w=6.06u l=6.21u
Xwell_p8 vrect_p 0 well_junction w=6.06u l=6.21u
Xwell_p9 xcore_p.a_out 0 well_junction w=36.23u l=11.24u
Xwell_p10 vrect_p 0 well_junction w=8.96u l=6.24u
.endif

* start near the settled level to shorten the run
.ic v(vrect_s)=1.3 v(vrect_p)=1.5

* Kit ddnwpsub at xd=0, with each sidewall junction written as a bottom junction of its own.
* The pump wells swing a diode drop below vss every cycle, and ngspice-45 steps the sidewall
* charge above fcs*php, which stops the transient with "timestep too small".
.subckt well_junction nwell bn w=3u l=3u
Dbottom bn nwell well_sub area={w*l*1e12}
Dedge bn nwell well_edge area={2*(w+l)*1e6} pj={2*(w+l)*1e6}
Dcorner bn nwell well_corner area=14.4
Dcap bn nwell well_area area={w*l*1e12}
Dside bn nwell well_side area={2*(w+l)*1e6}
.model well_sub d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112
+ bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
.model well_edge d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9
+ xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
.model well_corner d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=389.8354e-18 m=0.3029153 vj=0.51
+ bv=145 nbv=200
.model well_area d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18 m=0.3874 vj=0.3357
+ bv=154.5533 nbv=200
.model well_side d tnom=27 level=1 tlevc=0 tlev=2 is=1e-40 cj=471.3008e-18 m=0.2842892 vj=0.6372219
+ bv=154.5533 nbv=200
.ends well_junction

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
