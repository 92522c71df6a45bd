* jamrect error amplifier
.subckt ota vdd vss inp inn out bias

* bias input, IBIAS 100 nA sunk to vss
xmb bias bias vss vss sg13_hv_nmos w=2u l=2u ng=2 ; 100 nA, pin near 0.58 V, thick oxide like every copy of it

* tail reference from vdd
xmr pr bias vss vss sg13_hv_nmos w=1u l=2u ; IBIAS / 2, thick oxide, pr reaches VRECT less one drop
xmpr pr pr vdd vdd sg13_hv_pmos w=1u l=4u ; thick oxide, vdd reaches 2.5 V

* tail, 100 nA
xmt1 tail pr vdd vdd sg13_hv_pmos w=1u l=4u ; two units of the reference
xmt2 tail pr vdd vdd sg13_hv_pmos w=1u l=4u

* A PMOS pair keeps its sign when inp rises far above inn, so a high VOUT
* always turns the pass device off. The NMOS pair it replaces ran out of
* range there and let the LDO rest at VOUT near VRECT.
xmi1 da inp tail tail sg13_lv_pmos w=10u l=2u ng=5 ; 50 nA a side, gm/ID 30, gm 1.5 uS, source near 0.9 V leaves 0.4 V at VRECT 1.3 V
xmi2 out inn tail tail sg13_lv_pmos w=10u l=2u ng=5 ; matched to xmi1

* mirror load, output sources current when inp > inn
xml1 da da vss vss sg13_lv_nmos w=2u l=8u ; long for matching, 1 mV of input offset per 3 % of mirror error
xml2 out da vss vss sg13_lv_nmos w=2u l=8u ; matched to xml1

Cwire_out out vss 3f
Cwire_da da vss 2f
Cwire_tail tail vss 2f
.ends ota
