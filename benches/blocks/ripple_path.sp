timephase supply ripple along the bias chain
.include ../../benches/static_code.spice

* each block on a supply of its own, so that the ripple of each can be switched on alone
vsupply vdd 0 dc {vdd} ac 1
vdac vdd_dac vdd dc 0 ac 0
vptat vdd_ptat vdd dc 0 ac 0
vgain vdd_gain vdd dc 0 ac 0
vcore vdd_core vdd dc 0 ac 0
vload vdd_load vdd dc 0 ac 0

* blocks of the top level, with a probe on every current between them
xdac vdd_dac 0 ibias code3 code2 code1 code0 dac_ib1 dac_ib2 dac_isense bias_dac
xptat vdd_ptat 0 ptat_iptat ptat_ipull ptat_source
xgain vdd_gain 0 ib1 ib2 iptat io isense ipull gain_cell
xcore vdd_core 0 in out core_io range_low range_high allpass_core
vib1 dac_ib1 ib1 0
vib2 dac_ib2 ib2 0
visense dac_isense isense 0
viptat ptat_iptat iptat 0
vipull ptat_ipull ipull 0
vio core_io io 0
xwire_ib1 ib1 0 cparasitic c=5f
xwire_ib2 ib2 0 cparasitic c=5f
xwire_iptat iptat 0 cparasitic c=5f
xwire_io io 0 cparasitic c=5f
xwire_isense isense 0 cparasitic c=3f
xwire_ipull ipull 0 cparasitic c=3f

* host and signal source
ibias ibias 0 dc 1.3u
rbias ibias 0 10meg
rsource in 0 100meg
csource in 0 30f
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
.param range_low=0 range_high=0
vrange_low range_low 0 {vdd*range_low}
vrange_high range_high 0 {vdd*range_high}

* next stage
.include ../../cells/follower.spice
vmeas out load 0
iload vdd_load load dc 1.3u
xload load vdd_load vdd_load 0 follower

.nodeset v(xptat.gate)={vdd-0.5} v(xptat.base)=0.6 v(iptat)=0.6
.option method=gear reltol=1e-4
.param code=15

.control
save i(vmeas) i(vib1) i(vib2) i(viptat) i(vio) i(visense) i(vipull) v(vdd) v(ibias) v(xptat.gate) v(core_io) v(ib1) v(ib2) v(iptat) v(xgain.xloop.e) v(xgain.xloop.servo)
op
let io_ua = 1e6*i(vio)
let ib1_ua = 1e6*i(vib1)
let ib2_ua = 1e6*i(vib2)
let iptat_ua = 1e6*i(viptat)
echo "io_ua = $&io_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "iptat_ua = $&iptat_ua"
if io_ua < 0.3
  echo "error: integrator bias is down"
  quit 1
end

* each supply alone, then all together
foreach part supply dac ptat gain core load
  alter @vsupply[acmag] = 0
  alter @vdac[acmag] = 0
  alter @vptat[acmag] = 0
  alter @vgain[acmag] = 0
  alter @vcore[acmag] = 0
  alter @vload[acmag] = 0
  alter @v{$part}[acmag] = 1
  echo "part = $part"
  ac dec 20 10k 20meg
  let ripple_out = 1e6*abs(i(vmeas))
  let ripple_io = 1e6*abs(i(vio))
  let ripple_ib1 = 1e6*abs(i(vib1))
  let ripple_ib2 = 1e6*abs(i(vib2))
  let ripple_iptat = 1e6*abs(i(viptat))
  meas ac out_max max ripple_out from=10k to=20meg
  meas ac io_max max ripple_io from=10k to=20meg
  foreach f 100k 1meg 5meg 20meg
    meas ac out_$f find ripple_out at=$f
    meas ac io_$f find ripple_io at=$f
    meas ac ib1_$f find ripple_ib1 at=$f
    meas ac ib2_$f find ripple_ib2 at=$f
    meas ac iptat_$f find ripple_iptat at=$f
  end
end
.endc
.end
