* timephase pole drift at code 5 over 0, 27 and 85 C
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1

.control
save i(vmeas) i(vreplica)
set wr_singlescale
set wr_vecnames
echo "* integrator bias at each temperature" > op.txt

option temp=0
op
let io_0c_ua = 1e6*i(vreplica)
echo "io_0c_ua = $&io_0c_ua" >> op.txt
ac dec 100 10k 100meg
wrdata ac_0.txt i(vmeas)

option temp=27
op
let io_27c_ua = 1e6*i(vreplica)
echo "io_27c_ua = $&io_27c_ua" >> op.txt
ac dec 100 10k 100meg
wrdata ac_27.txt i(vmeas)

option temp=85
op
let io_85c_ua = 1e6*i(vreplica)
echo "io_85c_ua = $&io_85c_ua" >> op.txt
ac dec 100 10k 100meg
wrdata ac_85.txt i(vmeas)
.endc
.end
