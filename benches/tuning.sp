* timephase pole against code
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0 ac 1

.control
save i(vmeas) @q.xdut.xgain.xloop.xq4_01.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_02.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_03.qnpn13g2[ic] @q.xdut.xgain.xloop.xq4_04.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
echo "* integrator bias at each code" > op.txt

foreach code 0 1 2 4 5 8 15
  alterparam code=$code
  reset
  op
  let io_ua = 1e6*(@q.xdut.xgain.xloop.xq4_01.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_02.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_03.qnpn13g2[ic]+@q.xdut.xgain.xloop.xq4_04.qnpn13g2[ic])
  echo "io_code{$code}_ua = $&io_ua" >> op.txt
  if io_ua < 0.15
    echo "integrator bias is down at code $code"
    quit 1
  end
  ac dec 100 10k 100meg
  wrdata ac_{$code}.txt i(vmeas)
end
.endc
.end
