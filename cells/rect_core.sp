* jamrect rectifier core
.subckt rect_core rf vrect vss parallel_h series_h

* sections
XA rf vss a_out vss section
XB rf b_in vrect vss section

* configuration switches, thick oxide because each blocks up to 2.0 V
XMA b_in parallel_h a_out a_out sg13_hv_pmos w=400u l=0.45u ng=40   ; well on a_out, 40 mV at 50 uA with only VRECT/2 of drive
XMB b_in parallel_h vss vss sg13_hv_nmos w=20u l=0.45u ng=4         ; 200 ohm at VGS 1.3 V, 20 mV at 100 uA
XMC a_out series_h vrect vrect sg13_hv_pmos w=40u l=0.45u ng=8      ; full VRECT of drive in parallel

* input capacitance for a low-loss match without an on-chip inductor
XCM vss rf cap_cmim w=3u l=3u                                       ; 15 fF, the drawn rf wiring and the well junctions supply the rest of the match
.ends rect_core
