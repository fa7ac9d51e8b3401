* timephase supply ripple to output current, code 5, code 15 and code 15 in range_low
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice
.include benches/band_end.spice

vsupply vdd 0 dc {vdd} ac 1
iin 0 in dc 0

.control
save i(vmeas) i(vreplica)
set ripple_worst = 0

* the setting of the run, then code 15 of the nominal range and of range_low, the in-band setting
* with the most Io and the lowest f_o. a band-end run measures its own setting alone
set passes = ( 1 2 3 )
if $band_setting > 0.5
  set passes = ( 1 )
end
foreach pass $passes
  if $pass = 2
    alterparam range_low=0
    alterparam range_high=0
    alterparam code=15
    reset
  end
  if $pass = 3
    alterparam range_low=1
    reset
  end
  op
  let io_ua = 1e6*i(vreplica)
  if io_ua < 0.3
    echo "integrator bias is down"
    quit 1
  end
  set io_value = "$&io_ua"
  ac dec 50 10k 20meg
  let ripple = 1e6*mag(i(vmeas))
  meas ac ripple_max max ripple from=10k to=20meg
  if $pass = 1
    echo "io_ua = $io_value"
    echo "supply_ua_per_v = $&ripple_max"
  end
  if $pass = 2
    echo "io_code15_ua = $io_value"
    echo "supply_code15_ua_per_v = $&ripple_max"
  end
  if $pass = 3
    echo "supply_low15_ua_per_v = $&ripple_max"
  end
  if ripple_max > $ripple_worst
    set ripple_worst = "$&ripple_max"
  end
end
if $band_setting < 0.5
  echo "supply_max_ua_per_v = $ripple_worst"
end
.endc
.end
