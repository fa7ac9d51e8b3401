timephase bias chain alone
.option method=gear reltol=1e-4

* supplies, the io load has its own so that vd carries the chain alone
vd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd}) ac 1
vdl vddl 0 dc {vdd} pwl(0 {vdd} 1 {vdd}) ac 1

* host draws ib2 out of ibias
ihost ibias 0 dc 1.3u pwl(0 1.3u 1 1.3u)
rhost ibias 0 10meg

* static code pins through 1 kohm
vc3 c3 0 0
vc2 c2 0 {vdd}
vc1 c1 0 0
vc0 c0 0 {vdd}
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k

* chain as the top level wires it
xptat vdd 0 iptat ipull ptat_source
xdac vdd 0 ibias code3 code2 code1 code0 ib1 ib2 isense bias_dac
xgain vdd 0 ib1 ib2 iptatg io isense ipull gain_cell
vm iptat iptatg 0

* wire loads between blocks
xw1 iptat 0 cparasitic c=5f
xw2 ib1 0 cparasitic c=5f
xw3 ib2 0 cparasitic c=5f
xw4 iom 0 cparasitic c=5f
xw5 isense 0 cparasitic c=5f
xw6 ipull 0 cparasitic c=5f

* core bias pin stands at vdd - 0.55 V, with the ammeter at the cell pin
vload vddl iom 0.55
vio iom io 0

* kick of the ptat loop, a node of the flattened cell
ikick xptat.base 0 dc 0 pulse(0 0.5u 41u 10n 10n 1u 1)

.control
save v(vdd) i(vio) i(vm) i(vd) v(xgain.xloop.e)

* supply level for the code pins
op
let vsup = v(vdd)
set vs = $&vsup

* code sweep at the bench temperature
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let iot = i(vio)
set io0 = $&iot
alter vc0 dc = $vs
op
let iot = i(vio)
set io1 = $&iot
alter vc0 dc = 0
alter vc1 dc = $vs
op
let iot = i(vio)
set io2 = $&iot
alter vc1 dc = 0
alter vc2 dc = $vs
op
let iot = i(vio)
set io4 = $&iot
alter vc0 dc = $vs
op
let iot = i(vio)
set io5 = $&iot
let et = v(xgain.xloop.e)
set e5 = $&et
alter vc0 dc = 0
alter vc2 dc = 0
alter vc3 dc = $vs
op
let iot = i(vio)
set io8 = $&iot
alter vc0 dc = $vs
alter vc1 dc = $vs
alter vc2 dc = $vs
op
let iot = i(vio)
set io15 = $&iot
let et = v(xgain.xloop.e)
set e15 = $&et
let io5u = $io5*1e6
* ratio tracking against code 5
let worst = 0
let err0 = 100*(($io0/$io5)/0.5 - 1)
if abs(err0) > worst
  let worst = abs(err0)
end
let err1 = 100*(($io1/$io5)/0.6 - 1)
if abs(err1) > worst
  let worst = abs(err1)
end
let err2 = 100*(($io2/$io5)/0.7 - 1)
if abs(err2) > worst
  let worst = abs(err2)
end
let err4 = 100*(($io4/$io5)/0.9 - 1)
if abs(err4) > worst
  let worst = abs(err4)
end
let err8 = 100*(($io8/$io5)/1.3 - 1)
if abs(err8) > worst
  let worst = abs(err8)
end
let err15 = 100*(($io15/$io5)/2.0 - 1)
if abs(err15) > worst
  let worst = abs(err15)
end
let io0u = $io0*1e6
let io1u = $io1*1e6
let io2u = $io2*1e6
let io4u = $io4*1e6
let io5u = $io5*1e6
let io8u = $io8*1e6
let io15u = $io15*1e6
echo "io_code0_ua = $&io0u"
echo "io_code1_ua = $&io1u"
echo "io_code2_ua = $&io2u"
echo "io_code4_ua = $&io4u"
echo "io_code5_ua = $&io5u"
echo "io_code8_ua = $&io8u"
echo "io_code15_ua = $&io15u"
echo "ratio_err_code0_pct = $&err0"
echo "ratio_err_code1_pct = $&err1"
echo "ratio_err_code2_pct = $&err2"
echo "ratio_err_code4_pct = $&err4"
echo "ratio_err_code8_pct = $&err8"
echo "ratio_err_code15_pct = $&err15"
echo "ratio_err_max_pct = $&worst"
let e5m = $e5*1000
echo "node_e_code5_mv = $&e5m"

* supply current at code 15 from a transient
tran 10n 4u
meas tran isup15 avg i(vd) from=2u to=4u
let p15 = -isup15*$vs*1e6
let i15 = -isup15*1e6
echo "supply_code15_ua = $&i15"
echo "power_code15_uw = $&p15"

* back to code 5
alter vc3 dc = 0
alter vc1 dc = 0
op
let iot = i(vio)
set io5 = $&iot

* supply ripple to io at code 5, the load pin moving with vdd
ac dec 20 10k 20meg
let ripple = vecmax(abs(i(vio)))*1e6
let ripple_low = abs(i(vio)[0])*1e6
if $io5 < 1e-6
  let ripple = 1000
end
echo "ripple_ua_per_v = $&ripple"
echo "ripple_10khz_ua_per_v = $&ripple_low"

* supply current at code 5
tran 10n 4u
meas tran isup5 avg i(vd) from=2u to=4u
let isup5 = -isup5*1e6
echo "supply_code5_ua = $&isup5"

* start-up from a 10 us ramp, then 0.5 uA drawn from the common base for 1 us at 41 us
alter @vd[pwl] = [ 0 0 10u $vs 60u $vs ]
alter @vdl[pwl] = [ 0 0 10u $vs 60u $vs ]
tran 20n 60u uic
let ifinal = vecmax(i(vio) * (time gt 38e-6) * (time lt 40e-6))
let late = time * (abs(i(vio) - ifinal) gt 0.02*ifinal) * (time lt 40e-6)
let tsettle = vecmax(late)*1e6
let iafter = vecmax(i(vio) * (time gt 58e-6))
let kickdev = vecmax(abs(i(vio) - ifinal) * (time gt 41e-6) * (time lt 50e-6))
let kickrise = 100*kickdev/ifinal
let kickrest = 100*(iafter/ifinal - 1)
let iofinal = ifinal*1e6
echo "startup_io_ua = $&iofinal"
echo "startup_settle_us = $&tsettle"
echo "kick_deviation_pct = $&kickrise"
echo "kick_residual_pct = $&kickrest"

* io over temperature at code 5
option temp = 0
op
let iot = i(vio)
set iocold = $&iot
option temp = 85
op
let iot = i(vio)
set iohot = $&iot
option temp = 27
op
let iot = i(vio)
set ioroom = $&iot
let dcold = 100*(($iocold/273.15)/($ioroom/300.15) - 1)
let dhot = 100*(($iohot/358.15)/($ioroom/300.15) - 1)
let dmax = abs(dcold)
if abs(dhot) > dmax
  let dmax = abs(dhot)
end
echo "io_over_t_0c_pct = $&dcold"
echo "io_over_t_85c_pct = $&dhot"
echo "io_over_t_max_pct = $&dmax"
.endc
.end
