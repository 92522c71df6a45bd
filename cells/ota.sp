* jamrect error amplifier
.subckt ota vdd vss inp inn out bias

* bias input, IBIAS 100 nA sunk to vss
xmb bias bias vss vss sg13_lv_nmos w=2u l=2u ng=2 ; 100 nA, gm/ID 22, pin near 0.2 V for the source's headroom

* tail
xmt tail bias vss vss sg13_lv_nmos w=14u l=2u ng=14 ; 7 x IBIAS in unit fingers, 0.8 uA

* input pair
xmi1 dp inp tail vss sg13_lv_nmos w=8u l=2u ng=4 ; gm/ID 25, 10 uS a side, thin oxide for tail headroom at 0.6 V
xmi2 dn inn tail vss sg13_lv_nmos w=8u l=2u ng=4 ; matched to xmi1

* Gm is cut to about 1 uS by passing a tenth of each side's current to the
* load and the rest to vdd. A degenerated pair would need 0.4 uA in the loads
* against 1 uS, and their mismatch alone gave 40 mV sigma at VOUT.
xmc1 cp vcas dp vss sg13_hv_nmos w=2u l=2u ; a tenth of the side current, also shields the pair
xmc2 out vcas dn vss sg13_hv_nmos w=2u l=2u ; matched to xmc1
xmd1 vdd vcas dp vss sg13_hv_nmos w=18u l=2u ng=9 ; nine tenths to vdd
xmd2 vdd vcas dn vss sg13_hv_nmos w=18u l=2u ng=9 ; matched to xmd1

* mirror load
xmp1 cp cp vdd vdd sg13_hv_pmos w=2u l=4u ; 40 nA, long for gain and matching
xmp2 out cp vdd vdd sg13_hv_pmos w=2u l=4u ; matched to xmp1

* cascode bias, 50 nA in each branch
xma pd bias vss vss sg13_lv_nmos w=1u l=2u ; IBIAS / 2, one unit finger
xmpd pd pd vdd vdd sg13_hv_pmos w=1u l=2u ; reference of the stack current
xmps vcas pd vdd vdd sg13_hv_pmos w=1u l=2u ; 50 nA into the stack
xmcd vcas vcas st vss sg13_hv_nmos w=0.3u l=10u ; dense, Vgs above the cascodes' by about 0.15 V
xmld st st vss vss sg13_lv_nmos w=0.3u l=10u ; lifts vcas by one thin-oxide Vgs

Cwire_out out vss 3f
Cwire_cp cp vss 3f
Cwire_tail tail vss 2f
Cwire_vcas vcas vss 2f
.ends ota
