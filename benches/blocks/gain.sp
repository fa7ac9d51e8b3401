gain cell alone, io against iptat ib1 / ib2
.param code=5 ratio={0.5 + 0.1*code}
* itl1 500: the extracted gain cell's first operating point, at code 0, needs more than the
* default 100 iterations at ff, wcs passives, 1.26 v and 85 c
.option method=gear reltol=1e-4 itl1=500

vsupply vdd 0 dc {vdd}
xdut vdd 0 ib1 ib2 iptat io isense ipull gain_cell

* bench currents in place of the dac and the ptat source
iib1 vdd ib1 dc {1.3u*ratio}
iib2 vdd ib2 dc 1.3u
iiptat vdd iptat dc 1.3u
iisense vdd isense dc 0.13u
iipull vdd ipull dc 40n

* next stage, the allpass core with its source and load
vio corebias io 0
xcore vdd 0 in out corebias 0 0 allpass_core
rsource in 0 100meg
csource in 0 30f
.include ../../cells/follower.spice
vmeas out load 0
iload vdd load dc 1.3u
xload load vdd vdd 0 follower

.control
save i(vio)
let worst = 0
foreach code 0 5 15
  alterparam code=$code
  reset
  op
  let io_ua = 1e6*i(vio)
  let error = 100*(io_ua/(1.3*(0.5 + 0.1*$code)) - 1)
  echo "io_code{$code}_ua = $&io_ua"
  echo "io_error_code{$code}_pct = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo "io_error_max_pct = $&worst"
.endc
.end
