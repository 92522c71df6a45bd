* jamrect rectifier core
.subckt rect_core rf vrect vss parallel_h series_h

* sections
XA rf vss a_out vss section
XB rf b_in vrect vss section

* configuration switches, thick oxide because each blocks up to 2.0 V
XMA b_in parallel_h a_out a_out sg13_hv_pmos w=400u l=0.45u ng=40   ; well on a_out, 40 mV at 50 uA with only VRECT/2 of drive
XMB b_in parallel_h vss vss sg13_hv_nmos w=20u l=0.45u ng=4         ; 200 ohm at VGS 1.3 V, 20 mV at 100 uA
XMC a_out series_h vrect vrect sg13_hv_pmos w=40u l=0.45u ng=8      ; full VRECT of drive in parallel

* switch wells to substrate, each the kit's ddnwpsub as an isolbox with its p-well on its n-well
XWA a_out a_out vss isolbox w=11u l=41u
XWC vrect vrect vss isolbox w=6u l=9u

* input capacitance for a low-loss match without an on-chip inductor
XCM rf vss cap_cmim w=8.2u l=8.2u                                   ; 0.1 pF, RFIN near 0.38 pF; more raises the loaded Q and the coil loss at -12 dBm

* estimated wiring
Cwire_a_out a_out vss 10f
Cwire_b_in b_in vss 10f
Cwire_rf rf vss 10f
.ends rect_core
