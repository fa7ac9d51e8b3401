xdut vdd 0 in out ibias code3 code2 code1 code0 range_low range_high timephase

* signal source, a cascoded current output
rsource in 0 100meg
csource in 0 30f

* ibias drawn by the host
ibias ibias 0 dc 1.3u pwl(0 1.3u 1 1.3u)
rbias ibias 0 10meg

* code pins through 1 kohm
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k

* range pins through 1 kohm, both low is the nominal range
.param range_low=0 range_high=0
vrange_low range_low_drive 0 {vdd*range_low}
vrange_high range_high_drive 0 {vdd*range_high}
rrange_low range_low_drive range_low 1k
rrange_high range_high_drive range_high 1k

* next stage, a copy of the follower, whose cell the extracted core does not bring along
.include cells/follower.spice
vmeas out load 0
iload vdd load 1.3u
xload load vdd vdd 0 follower

