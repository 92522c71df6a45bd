* controller outputs held static, as under FORCE or EN low
* Each is driven from VLOGIC through a cell's output resistance. The deck sets
* par, hold and off.
bparallel parallel_src 0 v={par*v(vlogic)}
rparallel parallel_src parallel 2k
bhold hold_src 0 v={hold*v(vlogic)}
rhold_a hold_src hold_a 2k
rhold_b hold_src hold_b 2k
rstrobe strobe 0 2k
rguard guard_on 0 2k
bldo_off ldo_off_src 0 v={off*v(vlogic)}
rldo_off ldo_off_src ldo_off 2k
cdecision decision 0 2f
cabort abort 0 2f
cready ready 0 2f
* logic supply current, estimated, none at 0 V
blogic vlogic 0 i={0.5u*tanh(v(vlogic)/0.1)}
