* jamrect rectifier section
.subckt section rf in out vss

* stage one
XC1 rf pump1 cap_cmim w=36.5u l=36.5u               ; 2 pF, about 30x the pump node load
XD1 in pump1 pump1 pump1 sg13_lv_pmos w=40u l=0.15u ng=8   ; 30 uA mean at about 0.3 V, 0.8 nA reverse at 1.2 V
XD2 pump1 mid mid mid sg13_lv_pmos w=40u l=0.15u ng=8
XS1 mid vss cap_cmim w=25.8u l=25.8u                ; 1 pF, 35 mV ripple at 30 uA

* stage two
XC2 rf pump2 cap_cmim w=36.5u l=36.5u
XD3 mid pump2 pump2 pump2 sg13_lv_pmos w=40u l=0.15u ng=8
XD4 pump2 out out out sg13_lv_pmos w=40u l=0.15u ng=8
XS2 out vss cap_cmim w=25.8u l=25.8u

* diode wells to substrate, device plus 0.5 um each side
XW1 pump1 vss section_nwell w=6u l=6.2u
XW2 mid vss section_nwell w=6u l=6.2u
XW3 pump2 vss section_nwell w=6u l=6.2u
XW4 out vss section_nwell w=6u l=6.2u

* estimated wiring
Cwire_pump1 pump1 vss 5f
Cwire_pump2 pump2 vss 5f
Cwire_mid mid vss 3f
.ends section

* Kit ddnwpsub at xd=0, with each sidewall junction written as a bottom junction of its own.
* The pump wells swing a diode drop below vss every cycle, and ngspice-45 steps the sidewall
* charge above fcs*php, which stops the transient with "timestep too small". The sign-off
* netlist reader also knows no ddnwpsub, so every well of the section uses this copy.
.subckt section_nwell nwell bn w=3u l=3u
Dbottom bn nwell section_nwell_sub area={w*l*1e12}
Dedge bn nwell section_nwell_edge area={2*(w+l)*1e6} pj={2*(w+l)*1e6}
Dcorner bn nwell section_nwell_corner area=14.4
Dcap bn nwell section_nwell_area area={w*l*1e12}
Dside bn nwell section_nwell_side area={2*(w+l)*1e6}
.model section_nwell_sub d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112
+ bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
.model section_nwell_edge d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9
+ xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
.model section_nwell_corner d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=389.8354e-18 m=0.3029153 vj=0.51
+ bv=145 nbv=200
.model section_nwell_area d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18 m=0.3874 vj=0.3357
+ bv=154.5533 nbv=200
.model section_nwell_side d tnom=27 level=1 tlevc=0 tlev=2 is=1e-40 cj=471.3008e-18 m=0.2842892 vj=0.6372219
+ bv=154.5533 nbv=200
.ends section_nwell
