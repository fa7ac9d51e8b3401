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

* io, read from four npn13G2 units held at the base and collector voltages of Q4g, since the
* extracted gain cell renames its devices. nominal runs match Q4g, a mismatch run draws its own
ereplica_base replica_base 0 xdut.iptat 0 1
ereplica_collector replica_collector 0 xdut.io 0 1
vreplica replica_collector replica_sink 0
xreplica1 replica_sink replica_base 0 0 npn13G2
xreplica2 replica_sink replica_base 0 0 npn13G2
xreplica3 replica_sink replica_base 0 0 npn13G2
xreplica4 replica_sink replica_base 0 0 npn13G2

* a starting guess for the PTAT cell and B3, since at fast_hot the operating point after a reset
* otherwise fails in the npn arrays at zero current. 0.65 v rather than 0.6 v, because with the
* extracted ptat source the guess of 0.6 v failed at ss, 1.14 v and 0 c
.nodeset v(xdut.xptat.gate)={vdd-0.5} v(xdut.xptat.base)=0.65 v(xdut.iptat)=0.65
.option method=gear reltol=1e-4
