* timephase distortion at its own f_o, code 5, 0.1 uA peak
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
isignal 0 in dc 0 ac 1 sin(0 0.1u 2meg)

.control
save i(vmeas) i(vreplica)
op
let io_ua = 1e6*i(vreplica)
echo "io_ua = $&io_ua" > op.txt
if io_ua < 0.3
  echo "integrator bias is down"
  quit 1
end

ac dec 100 100k 20meg
let phase = 180/pi*cph(i(vmeas))
meas ac fo when phase=90 fall=1
echo "fo_hz = $&fo" >> op.txt

* the sine runs at the measured pole, so the record is 12 periods of it
alter @isignal[sin] = [ 0 0.1u $&fo ]
let period = 1/fo
let stop = 12*period
let step = period/200
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata tran.txt i(vmeas)
.endc
.end
