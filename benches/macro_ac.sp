* timephase macro ac response at code 5
.include cells/timephase.spice
.include benches/static_code.spice
.option method=gear reltol=1e-4

xdut vdd 0 in out ibias code3 code2 code1 code0 range_low range_high timephase
vsupply vdd 0 {vdd}

* signal source, a cascoded current output
iin 0 in dc 0 ac 1
rsource in 0 100meg
csource in 0 30f

* ibias drawn by the host
ibias ibias 0 dc 1.3u
rbias ibias 0 10meg

rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k

* range pins, static
.param range_low=0 range_high=0
vrange_low range_low_drive 0 {vdd*range_low}
vrange_high range_high_drive 0 {vdd*range_high}
rrange_low range_low_drive range_low 1k
rrange_high range_high_drive range_high 1k

* next stage, a copy of the follower
.include cells/follower.spice
vmeas out load 0
iload vdd load 1.3u
xload load vdd vdd 0 follower

.control
save i(vmeas) i(vsupply)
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
