* timephase supply power through codes 0 to 15
.include cells/timephase.spice
.include benches/fixture.spice

.param step=2u
vsupply vdd 0 {vdd}
iin 0 in dc 0

* binary count, one code every step
vcode0 code0_drive 0 pulse(0 {vdd} {step} 1n 1n {step-1n} {2*step})
vcode1 code1_drive 0 pulse(0 {vdd} {2*step} 1n 1n {2*step-1n} {4*step})
vcode2 code2_drive 0 pulse(0 {vdd} {4*step} 1n 1n {4*step-1n} {8*step})
vcode3 code3_drive 0 pulse(0 {vdd} {8*step} 1n 1n {8*step-1n} {16*step})

.control
save i(vsupply)
tran 10n 32u 0 20n
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vsupply)
.endc
.end
