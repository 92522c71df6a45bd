* system model around the macro
* The system runs from VOUT, so its reference, bias, reset and clock are up only while
* VOUT is above 1.0 V. Each is fed through a real source impedance.
bsys_on sys_on 0 v={1/(1+exp(-(v(vout)-1.0)/5m))}
bvref vref_raw 0 v={0.6*v(sys_on)}
rvref vref_raw vref 10k
bibias 0 ibias i={100n*v(sys_on)}
* power-on reset, released about 0.25 us after VOUT passes 1.0 V
* The clock's first edge comes at 0.3 us, just after the reset of a bench that starts
* regulated, so its controller leaves reset at the third edge, 2.3 us.
rpor sys_on por 100k
cpor por 0 1p
brst rst_raw 0 v={1.2*v(sys_on)/(1+exp(-(v(por)-0.9)/0.02))}
rrst rst_raw rst_n 1k
crst rst_n 0 5f
vclk clk_raw 0 pulse(0 1.2 0.3u 5n 5n 0.495u 1u)
rclk clk_raw clk 1k
cclk clk 0 5f
