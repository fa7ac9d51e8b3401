* timephase saturation margin of every mos meant to saturate, codes 0, 5 and 15
.include cells/timephase.spice
.include benches/fixture.spice
.include benches/static_code.spice

vsupply vdd 0 {vdd}
iin 0 in dc 0

.control
set core = ( xbias.xdiode.xmain.nsg13_lv_pmos xbias.xdiode.xcasc.nsg13_lv_pmos xbias.xcopy.xmain.nsg13_lv_pmos xbias.xcopy.xcasc.nsg13_lv_pmos )
set core = ( $core xdc.xmain.nsg13_lv_pmos xdc.xcasc.nsg13_lv_pmos )
set core = ( $core xfeed.xdiode.xmain.nsg13_lv_pmos xfeed.xdiode.xcasc.nsg13_lv_pmos xfeed.xcopy.xmain.nsg13_lv_pmos xfeed.xcopy.xcasc.nsg13_lv_pmos )
set core = ( $core xdirect.xdiode.xmain.nsg13_lv_pmos xdirect.xdiode.xcasc.nsg13_lv_pmos xdirect.xcopy.xmain.nsg13_lv_pmos xdirect.xcopy.xcasc.nsg13_lv_pmos )
set core = ( $core xmgatebias.nsg13_lv_pmos xmcg1.nsg13_lv_nmos xmcg2.nsg13_lv_nmos )

* the self-cascodes' lower devices, the servo, the clamp and the switches work in triode and are left out
set chain = ( xdac.xmrefu.nsg13_lv_pmos xdac.xmib2u.nsg13_lv_pmos xdac.xmfixu.nsg13_lv_pmos xdac.xmsnu.nsg13_lv_pmos )
set chain = ( $chain xptat.xm1u.nsg13_lv_pmos xptat.xm2u.nsg13_lv_pmos xptat.xm3u.nsg13_lv_pmos )

* a bit source carries current only while its bit is set
set bits5 = ( xdac.xmb0u.nsg13_lv_pmos xdac.xmb2u.nsg13_lv_pmos )
set bits15 = ( xdac.xmb0u.nsg13_lv_pmos xdac.xmb1u.nsg13_lv_pmos xdac.xmb2u.nsg13_lv_pmos xdac.xmb3u.nsg13_lv_pmos )

echo "* code device vds vdsat" > headroom.txt
foreach code 0 5 15
  alterparam code=$code
  reset
  op
  foreach device $core
    unlet vds vdsat
    let vds = abs(@n.xdut.xcore.{$device}[vds])
    let vdsat = abs(@n.xdut.xcore.{$device}[vdss])
    echo "$code xcore.$device $&vds $&vdsat" >> headroom.txt
  end
  if $code = 0
    set devices = ( $chain )
  end
  if $code = 5
    set devices = ( $chain $bits5 )
  end
  if $code = 15
    set devices = ( $chain $bits15 )
  end
  foreach device $devices
    unlet vds vdsat
    let vds = abs(@n.xdut.{$device}[vds])
    let vdsat = abs(@n.xdut.{$device}[vdss])
    echo "$code $device $&vds $&vdsat" >> headroom.txt
  end
end
.endc
.end
