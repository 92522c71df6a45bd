* jamrect reservoir comparator
.subckt strongarm vss inp inn clk_h out_h

* The comparator runs from half B (inn), which is the live half while it is
* strobed. A cross-coupled max selector is not used because its dead zone of
* one threshold (0.62 to 0.8 V) exceeds the half difference, which leaves the
* selected rail a diode drop low. Half B sits within the 0.1 V abort margin of
* half A whenever a strobe runs, and inputs reach NMOS gates only.

* tail
XMtail tail clk_h vss vss sg13_hv_nmos w=1u l=1u ng=1 ; 24 uA at 1.3 V keeps the pair near gm/ID 10 for integration gain

* input pair
XM1 x1 inp tail vss sg13_hv_nmos w=16u l=1u ng=4 ; 16 um2 for 2.5 mV pair sigma (Avt 7 mV um), gm/ID near 12
XM2 x2 inn tail vss sg13_hv_nmos w=16u l=1u ng=4 ; matched to XM1

* regenerative latch
XM3 a b x1 vss sg13_hv_nmos w=16u l=0.5u ng=4 ; 8 um2 and a wide, short device that acts as a cascode until the latch fires
XM4 b a x2 vss sg13_hv_nmos w=16u l=0.5u ng=4 ; matched to XM3
XM5 a b inn inn sg13_hv_pmos w=4u l=1u ng=1 ; 4 um2, acts only after the NMOS pair has decided
XM6 b a inn inn sg13_hv_pmos w=4u l=1u ng=1 ; matched to XM5

* precharge while clk_h is low
XM7 a clk_h inn inn sg13_hv_pmos w=1u l=0.4u ng=1 ; resets a in under 5 ns
XM8 b clk_h inn inn sg13_hv_pmos w=1u l=0.4u ng=1 ; matched to XM7
XM9 x1 clk_h inn inn sg13_hv_pmos w=1u l=0.4u ng=1 ; clears the memory on x1
XM10 x2 clk_h inn inn sg13_hv_pmos w=1u l=0.4u ng=1 ; matched to XM9

* buffers that give a and b equal loads whatever the latch holds
XM11 set a inn inn sg13_hv_pmos w=0.5u l=0.4u ng=1 ; small gate on a, so the kickback is small
XM12 set a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; small gate on a
XM13 reset b inn inn sg13_hv_pmos w=0.5u l=0.4u ng=1 ; matched to XM11
XM14 reset b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; matched to XM12

* output latch, NOR pair set when a falls and reset when b falls
* Skew it toward q low so that an operating point or a power-up lands on a
* defined state and not on the metastable point, which draws 40 uA.
XM15 q1 reset inn inn sg13_hv_pmos w=0.5u l=1u ng=1 ; weak pull-up on the side that rests low
XM16 q qb q1 inn sg13_hv_pmos w=0.5u l=1u ng=1 ; weak pull-up
XM17 q reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; strong pull-down on the side that rests low
XM18 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; strong pull-down
XM19 qb1 set inn inn sg13_hv_pmos w=2u l=0.4u ng=1 ; strong pull-up on the side that rests high
XM20 qb q qb1 inn sg13_hv_pmos w=2u l=0.4u ng=1 ; strong pull-up
XM21 qb set vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ; weak pull-down, still flips qb in a few ns
XM22 qb q vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ; weak pull-down

* output buffer
XM23 out_h qb inn inn sg13_hv_pmos w=2u l=0.4u ng=1 ; drives the level_down gate and wire in a few ns
XM24 out_h qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; balanced against XM23

* estimated wire load
Cwire_a a vss 2f
Cwire_b b vss 2f
Cwire_x1 x1 vss 1f
Cwire_x2 x2 vss 1f
Cwire_tail tail vss 1f
Cwire_set set vss 1f
Cwire_reset reset vss 1f
Cwire_q q vss 1f
Cwire_qb qb vss 1f
Cwire_out out_h vss 3f
.ends strongarm
