* timephase supply current with ibias open, low and high
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0

.control
save i(vsupply)

alter ibias dc=1.3u
tran 10n 10u 0 20n
meas tran nominal avg i(vsupply) from=5u to=10u
set nominal_value = "$&nominal"

alter ibias dc=0
tran 10n 10u 0 20n
meas tran open avg i(vsupply) from=5u to=10u
set open_value = "$&open"

alter ibias dc=0.65u
tran 10n 10u 0 20n
meas tran half avg i(vsupply) from=5u to=10u
set half_value = "$&half"

alter ibias dc=2.6u
tran 10n 10u 0 20n
meas tran double avg i(vsupply) from=5u to=10u
set double_value = "$&double"

let idd_nominal_ua = -1e6*$nominal_value
let idd_open_ua = -1e6*$open_value
let idd_half_ua = -1e6*$half_value
let idd_double_ua = -1e6*double
let open_ratio = $open_value/$nominal_value
let half_ratio = $half_value/$nominal_value
let double_ratio = double/$nominal_value
echo "idd_nominal_ua = $&idd_nominal_ua"
echo "idd_open_ua = $&idd_open_ua"
echo "idd_half_ua = $&idd_half_ua"
echo "idd_double_ua = $&idd_double_ua"
echo "open_ratio = $&open_ratio"
echo "half_ratio = $&half_ratio"
echo "double_ratio = $&double_ratio"
.endc
.end
