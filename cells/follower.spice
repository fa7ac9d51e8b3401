.subckt follower in out1 out2 vss

* one unit per device, diode in the middle
* a second unit per device costs 0.5 deg of phase at 2 f_o in fast_hot
xq1 out1 in vss vss npn13G2
xq0 in in vss vss npn13G2
xq2 out2 in vss vss npn13G2

.ends follower
