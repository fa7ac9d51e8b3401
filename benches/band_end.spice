* band ends: band 1 is range_low at code 0, band 2 is range_high at the lowest code
* whose pole reaches 4 MHz at the corner, found from the phase at 4 MHz
.param band=0
vband_select band_select 0 {band}
vcode_select code_select 0 {code}
vlow_select low_select 0 {range_low}
vhigh_select high_select 0 {range_high}

.control
save i(vmeas) v(band_select) v(code_select) v(low_select) v(high_select)
op
let setting = v(band_select)
set band_setting = "$&setting"
let setting = v(code_select)
set code_start = "$&setting"
let setting = v(low_select)
set low_start = "$&setting"
let setting = v(high_select)
set high_start = "$&setting"

* the allpass phase is 90 deg or more at 4 MHz exactly where f_o reaches 4 MHz.
* the response to iin is the difference of two runs with and without it, so that
* other ac sources of the testbench drop out
set band_code = -1
alterparam range_low=0
alterparam range_high=1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $band_code < 0 & $band_setting > 1.5
    alterparam code=$k
    reset
    op
    alter @iin[acmag] = 0
    ac lin 1 4meg 4meg
    let part = real(i(vmeas))
    set without_real = "$&part"
    let part = imag(i(vmeas))
    set without_imag = "$&part"
    alter @iin[acmag] = 1
    ac lin 1 4meg 4meg
    let response = i(vmeas) - $without_real - j($without_imag)
    let phase_4mhz = 180/pi*cph(response)
    if phase_4mhz >= 90
      set band_code = $k
    end
  end
end

alterparam range_low=$low_start
alterparam range_high=$high_start
alterparam code=$code_start
if $band_setting > 0.5
  alterparam range_low=1
  alterparam range_high=0
  alterparam code=0
end
if $band_setting > 1.5
  if $band_code < 0
    echo "error: no code reaches 4 MHz in range_high"
    quit 1
  end
  alterparam range_low=0
  alterparam range_high=1
  alterparam code=$band_code
  echo "band_code = $band_code"
end
reset
.endc
