* jamrect level shifter down
.subckt level_down vlogic vrect vss in out

* thick-oxide input stage on VLOGIC
XM1 inb in vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1 ; off whenever in is at VRECT, which is above VLOGIC
XM2 inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 1.3 V swing at least, fast pull-down

* thin-oxide buffer
XM3 out inb vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum length, drives a logic input
XM4 out inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum length

* estimated wire load
Cwire_inb inb vss 1f
Cwire_out out vss 2f
.ends level_down
