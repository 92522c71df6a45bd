* thin-oxide terminal pairs of the clamp deck, written by scripts/thin_oxide_pairs.py
.save v(abort) v(decision) v(guard_on) v(hold_a) v(hold_b) v(ldo_off) v(parallel) v(ready)
+ v(reset_n) v(strobe) v(vlogic) v(vout) v(vrect) v(vref) v(xdut.join_a) v(xdut.join_b)
+ v(xdut.xclamp.dt) v(xdut.xclamp.s) v(xdut.xclamp.t_low) v(xdut.xcore.a_out) v(xdut.xcore.b_in) v(xdut.xcore.xa_mid) v(xdut.xcore.xa_pump1) v(xdut.xcore.xa_pump2)
+ v(xdut.xcore.xb_mid) v(xdut.xcore.xb_pump1) v(xdut.xcore.xb_pump2) v(xdut.xdown_abort.inb) v(xdut.xdown_decision.inb) v(xdut.xdown_ready.inb) v(xdut.xldo.fb) v(xdut.xldo.na)
+ v(xdut.xldo.nb) v(xdut.xldo.nt) v(xdut.xldo.st) v(xdut.xldo.sv2) v(xdut.xldo.sx) v(xdut.xldo.sy) v(xdut.xldo.ta) v(xdut.xldo.tb)
+ v(xdut.xldo.tc) v(xdut.xldo.td) v(xdut.xldo.tn0) v(xdut.xldo.tn1) v(xdut.xldo.ua) v(xdut.xldo.ub) v(xdut.xldo.ut) v(xdut.xldo.xc)
+ v(xdut.xldo.xota.da) v(xdut.xldo.xota.tail) v(xdut.xsupervisor.det) v(xdut.xsupervisor.hy) v(xdut.xsupervisor.m) v(xdut.xsupervisor.swell) v(xdut.xsupervisor.swg) v(xdut.xsupervisor.t1)
+ v(xdut.xsupervisor.vsup) v(xdut.xup_guard.inb) v(xdut.xup_join_a.inb) v(xdut.xup_join_b.inb) v(xdut.xup_ldo_off.inb) v(xdut.xup_parallel.inb) v(xdut.xup_reset.inb) v(xdut.xup_strobe.inb)
.control
* xdut.xcore
set thin_pairs = ( v(xdut.xcore.xa_mid)-v(xdut.xcore.xa_pump2) v(xdut.xcore.xb_mid)-v(xdut.xcore.xb_pump1) v(xdut.xcore.xb_mid)-v(xdut.xcore.xb_pump2) v(xdut.xcore.xa_pump1) v(xdut.xcore.xa_mid)-v(xdut.xcore.xa_pump1) v(xdut.xcore.a_out)-v(xdut.xcore.xa_pump2) v(vrect)-v(xdut.xcore.xb_pump2) v(xdut.xcore.b_in)-v(xdut.xcore.xb_pump1) )
* xdut.xclamp
set thin_pairs = ( $thin_pairs v(xdut.xclamp.dt)-v(xdut.xclamp.t_low) v(xdut.xclamp.dt)-v(xdut.xclamp.s) v(xdut.xclamp.dt) v(xdut.xclamp.s)-v(xdut.xclamp.t_low) v(xdut.xclamp.t_low) v(xdut.xclamp.s) )
* xdut.xldo.xota
set thin_pairs = ( $thin_pairs v(xdut.xldo.fb)-v(xdut.xldo.xota.da) v(xdut.xldo.xota.da)-v(xdut.xldo.xota.tail) v(xdut.xldo.fb)-v(xdut.xldo.xota.tail) v(vref)-v(xdut.xldo.xc) v(xdut.xldo.xc)-v(xdut.xldo.xota.tail) v(vref)-v(xdut.xldo.xota.tail) v(xdut.xldo.xota.da) v(xdut.xldo.xc)-v(xdut.xldo.xota.da) v(xdut.xldo.xc) )
* xdut.xldo
set thin_pairs = ( $thin_pairs v(xdut.xldo.st) v(xdut.xldo.tn0) v(vout)-v(xdut.xldo.tn0) v(vout) v(xdut.xldo.tn1) v(vout)-v(xdut.xldo.tn1) v(xdut.xldo.ta)-v(xdut.xldo.tn0) v(xdut.xldo.sx)-v(xdut.xldo.ta) v(xdut.xldo.ta) v(xdut.xldo.sx)-v(xdut.xldo.tn0) v(xdut.xldo.sx) v(vout)-v(xdut.xldo.ta) v(vout)-v(xdut.xldo.sx) v(xdut.xldo.tb) v(xdut.xldo.sx)-v(xdut.xldo.tb) v(xdut.xldo.tb)-v(xdut.xldo.tn0) v(vout)-v(xdut.xldo.tb) v(xdut.xldo.tc)-v(xdut.xldo.tn0) v(xdut.xldo.sy)-v(xdut.xldo.tc) v(xdut.xldo.tc) v(xdut.xldo.sy)-v(xdut.xldo.tn0) v(xdut.xldo.sy) v(vout)-v(xdut.xldo.tc) v(vout)-v(xdut.xldo.sy) v(xdut.xldo.td) v(xdut.xldo.sy)-v(xdut.xldo.td) v(xdut.xldo.td)-v(xdut.xldo.tn0) v(vout)-v(xdut.xldo.td) v(xdut.xldo.sx)-v(xdut.xldo.tn1) v(xdut.xldo.fb)-v(xdut.xldo.sx) v(xdut.xldo.fb)-v(xdut.xldo.tn1) v(xdut.xldo.fb) v(vout)-v(xdut.xldo.fb) v(xdut.xldo.fb)-v(xdut.xldo.sy) v(xdut.xldo.sy)-v(xdut.xldo.tn1) v(vref)-v(xdut.xldo.sv2) v(xdut.xldo.sv2) v(vref) v(xdut.xldo.fb)-v(xdut.xldo.ua) v(xdut.xldo.ua)-v(xdut.xldo.ut) v(xdut.xldo.fb)-v(xdut.xldo.ut) v(vref)-v(xdut.xldo.ub) v(xdut.xldo.ub)-v(xdut.xldo.ut) v(vref)-v(xdut.xldo.ut) v(xdut.xldo.ua) v(xdut.xldo.ua)-v(xdut.xldo.ub) v(xdut.xldo.ub) v(xdut.xldo.fb)-v(xdut.xldo.na) v(xdut.xldo.na)-v(xdut.xldo.nt) v(xdut.xldo.fb)-v(xdut.xldo.nt) v(vref)-v(xdut.xldo.nb) v(xdut.xldo.nb)-v(xdut.xldo.nt) v(vref)-v(xdut.xldo.nt) v(xdut.xldo.nb) v(xdut.xldo.na)-v(xdut.xldo.nb) v(xdut.xldo.na) )
* xdut.xsupervisor
set thin_pairs = ( $thin_pairs v(vlogic)-v(xdut.xsupervisor.swg) v(vlogic)-v(xdut.xsupervisor.vsup) v(vlogic)-v(xdut.xsupervisor.swell) v(xdut.xsupervisor.swg)-v(xdut.xsupervisor.vsup) v(xdut.xsupervisor.swell)-v(xdut.xsupervisor.swg) v(xdut.xsupervisor.swell)-v(xdut.xsupervisor.vsup) v(xdut.xsupervisor.swg) v(xdut.xsupervisor.vsup) v(xdut.xsupervisor.m)-v(xdut.xsupervisor.t1) v(xdut.xsupervisor.m) v(xdut.xsupervisor.t1) v(vlogic)-v(xdut.xsupervisor.m) v(xdut.xsupervisor.det)-v(xdut.xsupervisor.m) v(vlogic)-v(xdut.xsupervisor.det) v(reset_n)-v(xdut.xsupervisor.det) v(xdut.xsupervisor.det)-v(xdut.xsupervisor.hy) v(xdut.xsupervisor.det) v(reset_n)-v(xdut.xsupervisor.hy) v(reset_n) v(xdut.xsupervisor.hy) v(reset_n)-v(vlogic) )
* xdut.xup_parallel
set thin_pairs = ( $thin_pairs v(parallel)-v(xdut.xup_parallel.inb) v(vlogic)-v(xdut.xup_parallel.inb) v(parallel)-v(vlogic) v(xdut.xup_parallel.inb) v(parallel) )
* xdut.xup_reset
set thin_pairs = ( $thin_pairs v(reset_n)-v(xdut.xup_reset.inb) v(vlogic)-v(xdut.xup_reset.inb) v(xdut.xup_reset.inb) )
* xdut.xup_join_a
set thin_pairs = ( $thin_pairs v(xdut.join_a)-v(xdut.xup_join_a.inb) v(vlogic)-v(xdut.xup_join_a.inb) v(vlogic)-v(xdut.join_a) v(xdut.xup_join_a.inb) v(xdut.join_a) )
* xdut.xup_join_b
set thin_pairs = ( $thin_pairs v(xdut.join_b)-v(xdut.xup_join_b.inb) v(vlogic)-v(xdut.xup_join_b.inb) v(vlogic)-v(xdut.join_b) v(xdut.xup_join_b.inb) v(xdut.join_b) )
* xdut.xup_strobe
set thin_pairs = ( $thin_pairs v(strobe)-v(xdut.xup_strobe.inb) v(vlogic)-v(xdut.xup_strobe.inb) v(strobe)-v(vlogic) v(xdut.xup_strobe.inb) v(strobe) )
* xdut.xup_guard
set thin_pairs = ( $thin_pairs v(guard_on)-v(xdut.xup_guard.inb) v(vlogic)-v(xdut.xup_guard.inb) v(guard_on)-v(vlogic) v(xdut.xup_guard.inb) v(guard_on) )
* xdut.xup_ldo_off
set thin_pairs = ( $thin_pairs v(ldo_off)-v(xdut.xup_ldo_off.inb) v(vlogic)-v(xdut.xup_ldo_off.inb) v(ldo_off)-v(vlogic) v(xdut.xup_ldo_off.inb) v(ldo_off) )
* xdut.xdown_decision
set thin_pairs = ( $thin_pairs v(decision)-v(xdut.xdown_decision.inb) v(decision)-v(vlogic) v(vlogic)-v(xdut.xdown_decision.inb) v(decision) v(xdut.xdown_decision.inb) )
* xdut.xdown_abort
set thin_pairs = ( $thin_pairs v(abort)-v(xdut.xdown_abort.inb) v(abort)-v(vlogic) v(vlogic)-v(xdut.xdown_abort.inb) v(abort) v(xdut.xdown_abort.inb) )
* xdut.xdown_ready
set thin_pairs = ( $thin_pairs v(ready)-v(xdut.xdown_ready.inb) v(ready)-v(vlogic) v(vlogic)-v(xdut.xdown_ready.inb) v(ready) v(xdut.xdown_ready.inb) )
* xdut
set thin_pairs = ( $thin_pairs v(hold_a)-v(xdut.join_a) v(hold_a) v(hold_a)-v(vlogic) v(hold_b)-v(xdut.join_b) v(hold_b) v(hold_b)-v(vlogic) )
.endc
