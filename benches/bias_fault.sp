* timephase supply current at 0.5 and 2 times IB2, with the host sink off, during IB2 ramps from zero and with ibias open
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0

* a tight truncation check, because the core snaps on as the clamp lets go and coarser steps stall
.option trtol=1

.control
save i(vsupply)

* host current stepped from 1.3 to 0.65 to 2.6 uA
alter @ibias[pwl] = [ 0 1.3u 10u 1.3u 10.1u 0.65u 20u 0.65u 20.1u 2.6u 30u 2.6u ]
tran 10n 30u 0 20n
meas tran nominal avg i(vsupply) from=5u to=10u
meas tran half avg i(vsupply) from=15u to=20u
meas tran double avg i(vsupply) from=25u to=30u
set nominal_value = "$&nominal"
set half_value = "$&half"
set double_value = "$&double"

* host sink switched off with its 10 Mohm left on the pin
alter @ibias[pwl] = [ 0 1.3u 5u 1.3u 6u 0 ]
tran 10n 20u 0 20n
meas tran leak avg i(vsupply) from=15u to=20u
set leak_value = "$&leak"

* host sink off until the clamp holds, then ramped back from zero over 10 and 100 us
* the peak window runs 10 us past the ramp, because a late clamp release would show there
alter @ibias[pwl] = [ 0 1.3u 5u 1.3u 6u 0 30u 0 40u 1.3u 60u 1.3u ]
tran 10n 60u 0 20n
meas tran ramp10 min i(vsupply) from=30u to=50u
set ramp10_value = "$&ramp10"
alter @ibias[pwl] = [ 0 1.3u 5u 1.3u 6u 0 30u 0 130u 1.3u 150u 1.3u ]
tran 10n 150u 0 20n
meas tran ramp100 min i(vsupply) from=30u to=140u
set ramp100_value = "$&ramp100"

* the pin opened during operation, since a dead operating point does not converge cold
alter rbias = 1e12
tran 10n 20u 0 20n
meas tran open avg i(vsupply) from=15u to=20u

let idd_nominal_ua = -1e6*$nominal_value
let idd_half_ua = -1e6*$half_value
let idd_double_ua = -1e6*$double_value
let idd_leak_ua = -1e6*$leak_value
let idd_open_ua = -1e6*open
let half_ratio = $half_value/$nominal_value
let double_ratio = $double_value/$nominal_value
let leak_ratio = $leak_value/$nominal_value
let open_ratio = open/$nominal_value
let idd_ramp10_peak_ua = -1e6*$ramp10_value
let idd_ramp100_peak_ua = -1e6*$ramp100_value
let ramp10_ratio = $ramp10_value/$nominal_value
let ramp100_ratio = $ramp100_value/$nominal_value
echo "idd_nominal_ua = $&idd_nominal_ua"
echo "idd_half_ua = $&idd_half_ua"
echo "idd_double_ua = $&idd_double_ua"
echo "idd_leak_ua = $&idd_leak_ua"
echo "idd_open_ua = $&idd_open_ua"
echo "half_ratio = $&half_ratio"
echo "double_ratio = $&double_ratio"
echo "leak_ratio = $&leak_ratio"
echo "open_ratio = $&open_ratio"
echo "idd_ramp10_peak_ua = $&idd_ramp10_peak_ua"
echo "idd_ramp100_peak_ua = $&idd_ramp100_peak_ua"
echo "ramp10_ratio = $&ramp10_ratio"
echo "ramp100_ratio = $&ramp100_ratio"
.endc
.end
