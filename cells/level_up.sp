* jamrect level shifter up
.subckt level_up vlogic vrect vss in out

* input inverter on VLOGIC
XM1 inb in vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum length, drives one gate
XM2 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum length

* write pair
XM3 x in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; overpowers XM5 at 2.5 V with 1.08 V on its gate
XM4 y inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; same strength as XM3

* Skew the latch toward x high and y low so that it powers up at rest
* while VLOGIC is absent and neither write device conducts.
XM5 x y vrect vrect sg13_hv_pmos w=0.5u l=2u ng=1 ; long, weak enough for XM3 to win
XM6 y x vrect vrect sg13_hv_pmos w=0.5u l=4u ng=1 ; weaker pull-up on the side that rests low
XM7 x y vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ; weak keeper on the side that rests high
XM8 y x vss vss sg13_hv_nmos w=1u l=1u ng=1 ; strong keeper holds y low at rest
XCup x vrect cap_cmim w=5u l=5u ; 37 fF lifts x with VRECT at power-up

* output inverter on VRECT
XM9 out x vrect vrect sg13_hv_pmos w=1u l=0.4u ng=1 ; drives a switch driver or the top inverter
XM10 out x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; balanced against XM9

* estimated wire load
Cwire_x x vss 2f
Cwire_y y vss 2f
Cwire_inb inb vss 1f
Cwire_out out vss 3f
.ends level_up
