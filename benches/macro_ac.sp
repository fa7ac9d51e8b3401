* timephase macro ac response at code 5
.include cells/timephase.spice
.include benches/static_code.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1
.include benches/macro_fixture.spice

.control
save i(vmeas) i(vsupply)
let idd_ua = -1
op
let idd_ua = -1e6*i(vsupply)
echo "idd_ua = $&idd_ua" > op.txt
let iout_dc_na = 1e9*i(vmeas)
echo "iout_dc_na = $&iout_dc_na"

ac dec 100 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(vmeas)
.endc
.end
