* timephase gain-cell servo loop gain at the run's setting and at codes 0 and 15
.include cells/gain_loop.spice
.include benches/static_code.spice

* the blocks of the top level, with the servo gate opened for injection
xdac vdd 0 ibias code3 code2 code1 code0 ib1 ib2 isense bias_dac
xptat vdd 0 iptat ipull ptat_source
xloop vdd 0 ib1 ib2 iptat io isense ipull servo gain_loop
xcore vdd 0 in out io range_low range_high allpass_core
vinject servo ib2 dc 0 ac 1
xwire_ib1 ib1 0 cparasitic c=5f
xwire_ib2 ib2 0 cparasitic c=5f
xwire_iptat iptat 0 cparasitic c=5f
xwire_io io 0 cparasitic c=5f
xwire_isense isense 0 cparasitic c=3f
xwire_ipull ipull 0 cparasitic c=3f

* wiring of the drawn gain cell, summed per net from its extraction and put to ground, since
* this bench opens the servo inside the schematic loop and cannot use the extracted cell
xcell_e xloop.e 0 cparasitic c=71f
xcell_ib1 ib1 0 cparasitic c=58f
xcell_ib2 ib2 0 cparasitic c=45f
xcell_iptat iptat 0 cparasitic c=74f

vsupply vdd 0 {vdd}
rsource in 0 100meg
iin 0 in dc 0
csource in 0 30f
ibias ibias 0 1.3u
rbias ibias 0 10meg
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
.param range_low=0 range_high=0
vrange_low range_low 0 {vdd*range_low}
vrange_high range_high 0 {vdd*range_high}
vmeas out load 0
iload vdd load 1.3u
.include cells/follower.spice
xload load vdd vdd 0 follower

.include benches/band_end.spice

.nodeset v(xptat.gate)={vdd-0.5} v(xptat.base)=0.6 v(iptat)=0.6
.option method=gear reltol=1e-4

.control
save v(ib2) v(servo) @q.xloop.xq4_01.qnpn13g2[ic] @q.xloop.xq4_02.qnpn13g2[ic] @q.xloop.xq4_03.qnpn13g2[ic] @q.xloop.xq4_04.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames

* the setting of the run, then codes 0 and 15 of the nominal range
set labels = ( setting 0 15 )
foreach pass 1 2 3
  set label = $labels[$pass]
  if $pass > 1
    alterparam range_low=0
    alterparam range_high=0
    alterparam code=$label
    reset
  end
  op
  let io_ua = 1e6*(@q.xloop.xq4_01.qnpn13g2[ic]+@q.xloop.xq4_02.qnpn13g2[ic]+@q.xloop.xq4_03.qnpn13g2[ic]+@q.xloop.xq4_04.qnpn13g2[ic])
  echo "io_{$label}_ua = $&io_ua"
  if io_ua < 0.15
    echo "integrator bias is down at $label"
    quit 1
  end
  ac dec 50 1k 1g
  let t = -v(ib2)/v(servo)
  wrdata loop_{$label}.txt t
end
.endc
.end
