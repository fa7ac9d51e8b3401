* timephase ac response at code 5
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1

.control
save i(vmeas) i(vreplica)
op
let io_ua = 1e6*i(vreplica)
echo "io_ua = $&io_ua" > op.txt
if io_ua < 0.3
  echo "integrator bias is down"
  quit 1
end
let iout_dc_na = 1e9*i(vmeas)
echo "iout_dc_na = $&iout_dc_na"

ac dec 100 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(vmeas)
.endc
.end
