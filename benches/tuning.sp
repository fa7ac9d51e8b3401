* timephase pole against code in the three ranges
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1

.control
save i(vmeas) i(vreplica)
set wr_singlescale
set wr_vecnames
echo "* integrator bias at each code" > op.txt

* range pins low and high for each range
set range_names = ( nominal low high )
set low_pins = ( 0 1 0 )
set high_pins = ( 0 0 1 )
foreach index 1 2 3
  set range = $range_names[$index]
  alterparam range_low=$low_pins[$index]
  alterparam range_high=$high_pins[$index]
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code=$code
    reset
    op
    let io_ua = 1e6*i(vreplica)
    if io_ua < 0.15
      echo "integrator bias is down at code $code in the $range range"
      quit 1
    end
    if $index = 1
      echo "io_code{$code}_ua = $&io_ua" >> op.txt
    end
    ac dec 100 10k 100meg
    wrdata ac_{$range}_{$code}.txt i(vmeas)
  end
end
.endc
.end
