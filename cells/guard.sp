* jamrect reservoir guard
.subckt guard vrect half_a half_b vss enable_h abort_h ready_h

* enable inverter
XEP enable_n enable_h vrect vrect sg13_hv_pmos w=0.3u l=0.45u
XEN enable_n enable_h vss vss sg13_hv_nmos w=0.3u l=0.45u

* bias, square law in VRECT, about 20 nA at 1.45 V
* The bias and the reference branch stay on while disabled, so the guard answers within
* 1 us of its enable (guard bench); switched with the enable, they took 2 to over 6 us to
* come up at 20 nA, longer than a 2 us trial.
XBP bias vss vrect vrect sg13_hv_pmos w=0.3u l=200u             ; long channel sets the current without a resistor
XBN bias bias vss vss sg13_hv_nmos w=1u l=4u

* reference branch, common-gate level near VRECT
XR1 gate gate vrect vrect sg13_hv_pmos w=2u l=1u ng=2          ; 6.7x the abort device, with the 2.2x sink gives 0.1 V
XRN gate bias vss vss sg13_hv_nmos w=1u l=4u

* sense switches: the halves reach the sense devices only while enabled, so the sense
* branches draw nothing from the halves while disabled
XSA sw_a enable_n half_a half_a sg13_hv_pmos w=1u l=0.45u       ; 3.3x a 0.3 um switch, which dropped 3 mV at 2.5 V
XSB sw_b enable_n half_b half_b sg13_hv_pmos w=1u l=0.45u
XSAD sw_a enable_n vss vss sg13_hv_nmos w=0.3u l=0.45u          ; holds the switched node at ground while disabled,
XSBD sw_b enable_n vss vss sg13_hv_nmos w=0.3u l=0.45u          ; which the operating point needs at ss_cold

* abort: either half more than 0.1 V above VRECT
XAA trip gate sw_a half_a sg13_hv_pmos w=0.3u l=1u           ; own well on the half, so it never forward-biases
XAB trip gate sw_b half_b sg13_hv_pmos w=0.3u l=1u
XAN trip bias vss vss sg13_hv_nmos w=2.2u l=4u                 ; 2.2x the reference current, trims the abort offset
XAD trip enable_n vss vss sg13_hv_nmos w=0.3u l=0.45u

* ready: each half less than 0.1 V below VRECT
XFA fine_a gate sw_a half_a sg13_hv_pmos w=8u l=1u ng=4       ; 4x the reference device against a 1/5 sink
XFAN fine_a bias vss vss sg13_hv_nmos w=1u l=20u               ; 1/5 of the reference current
XFAD fine_a enable_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XFB fine_b gate sw_b half_b sg13_hv_pmos w=8u l=1u ng=4
XFBN fine_b bias vss vss sg13_hv_nmos w=1u l=20u
XFBD fine_b enable_n vss vss sg13_hv_nmos w=0.3u l=0.45u

* abort output, gated by enable
XG1P abort_n trip vrect vrect sg13_hv_pmos w=0.3u l=0.45u
XG2P abort_n enable_h vrect vrect sg13_hv_pmos w=0.3u l=0.45u
XG1N abort_n trip stack_a vss sg13_hv_nmos w=0.3u l=0.45u
XG2N stack_a enable_h vss vss sg13_hv_nmos w=0.3u l=0.45u
XOAP abort_h abort_n vrect vrect sg13_hv_pmos w=0.6u l=0.45u
XOAN abort_h abort_n vss vss sg13_hv_nmos w=0.3u l=0.45u

* ready output, gated by enable
XH1P ready_n fine_a vrect vrect sg13_hv_pmos w=0.3u l=0.45u
XH2P ready_n fine_b vrect vrect sg13_hv_pmos w=0.3u l=0.45u
XH3P ready_n enable_h vrect vrect sg13_hv_pmos w=0.3u l=0.45u
XH1N ready_n fine_a stack_r1 vss sg13_hv_nmos w=0.3u l=0.45u
XH2N stack_r1 fine_b stack_r2 vss sg13_hv_nmos w=0.3u l=0.45u
XH3N stack_r2 enable_h vss vss sg13_hv_nmos w=0.3u l=0.45u
XORP ready_h ready_n vrect vrect sg13_hv_pmos w=0.6u l=0.45u
XORN ready_h ready_n vss vss sg13_hv_nmos w=0.3u l=0.45u

* PMOS wells to substrate, each the kit's ddnwpsub as an isolbox with its p-well on its n-well
XWV vrect vrect vss isolbox w=12u l=70u
XWA half_a half_a vss isolbox w=14u l=4u
XWB half_b half_b vss isolbox w=14u l=4u

* estimated wiring
Cwire_trip trip vss 2f
Cwire_fine_a fine_a vss 2f
Cwire_fine_b fine_b vss 2f
Cwire_gate gate vss 2f
.ends guard
