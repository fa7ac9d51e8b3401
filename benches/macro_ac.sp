* timephase macro ac response at code 5
.include cells/timephase.spice
.include benches/static_code.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1
.include benches/pins.spice

* the fixture's starting guess for the ptat cell, by the net names of the flat extracted macro.
* without it the operating point failed at some codes at ss, 1.14 v and 85 c
.nodeset v(xdut.xptat_gate)={vdd-0.5} v(xdut.xptat_base)=0.65 v(xdut.iptat)=0.65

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
