* timephase start-up from a 10 us supply ramp starting at 1 us, code 5 or a band end
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice
.include benches/band_end.spice

* the dc value serves the operating points of the band-end search, the ramp the transient,
* which starts from zero with uic
vsupply vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
iin 0 in dc 0

* a tight truncation check and a 5 ns step, because the core snaps on near 9 us of the ramp
* and with coarser steps the load transistor stalls with timestep too small
.option trtol=1

.control
save i(vreplica)
save xdut.io xdut.xcore.biasf
tran 2n 41u 0 5n uic
let io = i(vreplica)
set wr_singlescale
set wr_vecnames
* the integrator bias is the core's copy of io, whose gate comes through the gate filter.
* its current is estimated from the gate difference with the weak-inversion gm/I of 1/VT at
* 0 C (42.5 per volt), the largest that it can be, so the estimate settles no earlier than the copies
let mirror = io*(1-42.5*(v(xdut.xcore.biasf)-v(xdut.io)))
wrdata startup.txt io mirror
.endc
.end
