.include benches/pins.spice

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
* gmin a tenth of its default. at 1e-12 the operating point of the tuning testbench failed in the
* gain cell at one setting at ff mos, 1.14 v and 85 c, and a 1 tohm shunt on every node instead
* failed at ss mos and 85 c
.option method=gear reltol=1e-4 gmin=1e-13
