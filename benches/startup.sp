* timephase start-up from a 10 us supply ramp starting at 1 us, code 5 or a band end
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice
.include benches/band_end.spice

vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
iin 0 in dc 0

* a tight truncation check and a 5 ns step, because the core snaps on near 9 us of the ramp
* and with coarser steps the load transistor stalls with timestep too small
.option trtol=1

.control
save @q.xdut.xgain.xloop.xq4_01.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_02.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_03.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_04.qnpn13g2[ic]
tran 2n 41u 0 5n uic
let io = (@q.xdut.xgain.xloop.xq4_01.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_02.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_03.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_04.qnpn13g2[ic])
set wr_singlescale
set wr_vecnames
wrdata startup.txt io
.endc
.end
