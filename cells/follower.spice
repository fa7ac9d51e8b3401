.subckt follower in out1 out2 vss

* two units per device, placed q0 q1 q2 q2 q1 q0 for a common centroid
* a second unit averages the per-instance area draw, at 0.4 deg of phase at 2 f_o in fast_hot
xq0a in in vss vss npn13G2
xq1a out1 in vss vss npn13G2
xq2a out2 in vss vss npn13G2
xq2b out2 in vss vss npn13G2
xq1b out1 in vss vss npn13G2
xq0b in in vss vss npn13G2

.ends follower
