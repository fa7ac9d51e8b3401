* timephase supply ripple to output current, code 5 and code 15 of each range
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice
.include benches/band_end.spice

vsupply vdd 0 dc {vdd} ac 1
iin 0 in dc 0

.control
save i(vmeas) i(vreplica)
set ripple_worst = 0
set below10meg_worst = 0
set at20meg_worst = 0

* the setting of the run, then code 15 of the nominal range, range_low and range_high. code 15
* of range_low is the in-band setting with the most Io and the lowest f_o. code 15 of range_high
* (f_o 4.9 to 7.4 MHz) lies above the band and is printed alone, outside every worst below.
* a band-end run measures its own setting alone
set passes = ( 1 2 3 4 )
if $band_setting > 0.5
  set passes = ( 1 )
end
foreach pass $passes
  set tag = ""
  if $pass = 2
    set tag = _code15
    alterparam range_low=0
    alterparam range_high=0
    alterparam code=15
    reset
  end
  if $pass = 3
    set tag = _low15
    alterparam range_low=1
    reset
  end
  if $pass = 4
    set tag = _high15
    alterparam range_low=0
    alterparam range_high=1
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

  * a failed meas keeps what its name held, and a max over an empty span gives 0, so each
  * name starts at -1 and anything but a positive result stops the run
  let ripple_max = -1
  let ripple_below10meg = -1
  let ripple_10meg = -1
  meas ac ripple_max max ripple from=10k to=20meg
  meas ac ripple_below10meg max ripple from=10k to=10meg
  meas ac ripple_10meg find ripple at=10meg
  if ripple_max <= 0 | ripple_below10meg <= 0 | ripple_10meg <= 0
    echo "error: a ripple measure failed"
    quit 1
  end

  * the last point of the sweep, since find at= reports the sweep's end as out of interval
  let last = length(frequency) - 1
  let top_hz = real(frequency[last])
  if abs(top_hz - 20e6) > 1e3
    echo "error: the sweep does not end at 20 MHz"
    quit 1
  end
  let ripple_20meg = ripple[last]

  * meas hands its result over as printed text, so the peak is found within 1e-5 of it.
  * the grid steps over 10 MHz, so the value there is taken as well
  let hit = (ripple >= (1 - 1e-5)*ripple_below10meg)*(real(frequency) <= 10e6)
  let peak_hz = vecmax(hit*real(frequency))
  if ripple_10meg > ripple_below10meg
    let ripple_below10meg = ripple_10meg
    let peak_hz = 10e6
  end

  echo "io{$tag}_ua = $io_value"
  echo "supply{$tag}_ua_per_v = $&ripple_max"
  echo "supply{$tag}_below10meg_ua_per_v = $&ripple_below10meg"
  echo "supply{$tag}_below10meg_peak_hz = $&peak_hz"
  echo "supply{$tag}_at20meg_ua_per_v = $&ripple_20meg"
  if $pass < 4
    if ripple_max > $ripple_worst
      set ripple_worst = "$&ripple_max"
    end
    if ripple_below10meg > $below10meg_worst
      set below10meg_worst = "$&ripple_below10meg"
    end
    if ripple_20meg > $at20meg_worst
      set at20meg_worst = "$&ripple_20meg"
    end
  end
end

* the worsts cover code 5, code 15 and code 15 of range_low, or the band end alone
if $band_setting < 0.5
  echo "supply_max_ua_per_v = $ripple_worst"
end
echo "supply_below10meg_max_ua_per_v = $below10meg_worst"
echo "supply_at20meg_max_ua_per_v = $at20meg_worst"
.endc
.end
