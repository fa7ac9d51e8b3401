ptat source alone, start-up and output current
.option method=gear reltol=1e-4 trtol=1

vsupply vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
xdut vdd 0 iptat ipull ptat_source

* next stage, the gain cell's q3g diode array and the clamp's compare device
vmeas iptat load 0
xq3a load load 0 0 npn13G2
xq3b load load 0 0 npn13G2
xq3c load load 0 0 npn13G2
xq3d load load 0 0 npn13G2
xq3e load load 0 0 npn13G2
xq3f load load 0 0 npn13G2
xq3g load load 0 0 npn13G2
xq3h load load 0 0 npn13G2
xmcompare ipull sense 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vsense sense 0 0.35

.control
save i(vmeas)
tran 5n 41u 0 5n uic
let iptat = i(vmeas)
let iptat_ua = 1e6*mean(iptat[length(iptat)-50,length(iptat)-1])
echo "iptat_ua = $&iptat_ua"
set wr_singlescale
set wr_vecnames
wrdata startup.txt iptat
.endc
.end
