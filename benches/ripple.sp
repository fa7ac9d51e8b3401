* timephase supply ripple to output current at code 5
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 dc {vdd} ac 1
iin 0 in dc 0

.control
save i(vmeas) @q.xdut.xgain.xloop.xq4_01.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_02.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_03.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_04.qnpn13g2[ic]
op
let io_ua = 1e6*(@q.xdut.xgain.xloop.xq4_01.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_02.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_03.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_04.qnpn13g2[ic])
echo "io_ua = $&io_ua"
if io_ua < 0.3
  echo "integrator bias is down"
  quit 1
end

ac dec 50 10k 20meg
let ripple = 1e6*mag(i(vmeas))
meas ac ripple_max max ripple from=10k to=20meg
echo "supply_ua_per_v = $&ripple_max"
.endc
.end
