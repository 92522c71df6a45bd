* jamrect rectifier section
.subckt section rf in out vss

* stage one
XC1 rf pump1 cap_cmim w=36.5u l=36.5u               ; 2 pF, about 30x the pump node load
XD1 in pump1 pump1 pump1 sg13_lv_pmos w=40u l=0.15u ng=8   ; 30 uA mean at about 0.3 V, 0.8 nA reverse at 1.2 V
XD2 pump1 mid mid mid sg13_lv_pmos w=40u l=0.15u ng=8
XS1 vss mid cap_cmim w=25.8u l=25.8u                ; 1 pF, 35 mV ripple at 30 uA; bottom plate on mid

* stage two
XC2 rf pump2 cap_cmim w=36.5u l=36.5u
XD3 mid pump2 pump2 pump2 sg13_lv_pmos w=40u l=0.15u ng=8
XD4 pump2 out out out sg13_lv_pmos w=40u l=0.15u ng=8
XS2 vss out cap_cmim w=25.8u l=25.8u
.ends section
