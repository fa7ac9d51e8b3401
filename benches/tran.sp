* timephase transient at a 2.0 MHz carrier, code 5, 0.1 uA peak
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
isignal 0 signal dc 0 sin(0 0.1u 2meg)
vsignal signal in 0

.control
save i(vmeas) i(vsignal) i(vreplica)
op
let io_ua = 1e6*i(vreplica)
echo "io_ua = $&io_ua"
if io_ua < 0.3
  echo "integrator bias is down"
  quit 1
end

tran 2.5n 6u 0 2.5n
set wr_singlescale
set wr_vecnames
wrdata tran.txt i(vsignal) i(vmeas)
.endc
.end
