bias dac alone, ib1 over ib2 against the code
.include benches/static_code.spice
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd}
xdut vdd 0 ibias code3 code2 code1 code0 ib1 ib2 isense bias_dac

* host sink
ihost ibias 0 dc 1.3u
rhost ibias 0 10meg

rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k

* next stage, the gain cell's b1 diode, q2g collector level and clamp sense diode
vib1 ib1 b1 0
vib2 ib2 c2 0
xq1a b1 b1 0 0 npn13G2
xq1b b1 b1 0 0 npn13G2
xq1c b1 b1 0 0 npn13G2
xq1d b1 b1 0 0 npn13G2
xq2a c2 c2 0 0 npn13G2
xq2b c2 c2 0 0 npn13G2
xq2c c2 c2 0 0 npn13G2
xq2d c2 c2 0 0 npn13G2
xmsense isense isense 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

.control
save i(vib1) i(vib2)
let worst = 0
foreach code 0 1 2 4 5 8 15
  alterparam code=$code
  reset
  op
  let ratio = i(vib1)/i(vib2)
  let error = 100*(ratio/(0.5 + 0.1*$code) - 1)
  echo "ratio_code{$code} = $&ratio"
  echo "ratio_error_code{$code}_pct = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end
let ib2_ua = 1e6*i(vib2)
echo "ib2_ua = $&ib2_ua"
echo "ratio_error_max_pct = $&worst"
.endc
.end
