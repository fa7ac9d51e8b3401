* timephase macro, ac response at the 16 codes of range_high
.include cells/timephase.spice
.include benches/static_code.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1
.include benches/macro_fixture.spice

.control
save i(vmeas) i(vsupply)
set wr_singlescale
set wr_vecnames
echo "* supply current at each code" > op.txt
alterparam range_low=0
alterparam range_high=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  * a failed operating point leaves no supply current, so the check below must not see the
  * previous code's
  let idd_ua = -1
  op
  * the macro has no replica of the integrator bias, so its supply current shows that the
  * bias is up. at tt it read 18.5 uA at code 0 and 39.5 uA at code 15, and 9.0 uA at code 0
  * with ibias at zero, where the dac and the gain cell give no io
  let idd_ua = -1e6*i(vsupply)
  if idd_ua < 13
    echo "error: supply current $&idd_ua uA at code $code, the bias is down"
    quit 1
  end
  echo "idd_code{$code}_ua = $&idd_ua" >> op.txt
  ac dec 100 10k 100meg
  wrdata ac_high_{$code}.txt i(vmeas)
end
.endc
.end
