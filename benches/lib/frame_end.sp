* end of the first frame, on bench nodes only
* The guard is on from the join through both trials and turns off at the keep or an
* abort. frame_on charges to 1 V once the guard has been on, and kept then ramps at
* 1 V/us, so it passes 1 V 1 us after the keep.
bframe_on 0 frame_on i={(v(guard_on) > 0.6 && v(frame_on) < 1) ? 10u : 0}
cframe_on frame_on 0 1p
rframe_on frame_on 0 1T ; a DC path for the operating point, 1 pA at 1 V
bkept 0 kept i={(v(frame_on) > 0.9 && v(guard_on) < 0.6) ? 1u : 0}
ckept kept 0 1p
rkept kept 0 1T
