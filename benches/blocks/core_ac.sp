allpass core alone, frequency response and supply ripple

.param iscale=1
.option method=gear reltol=1e-4

* in and the next stage's input sit one vbe up. without this guess the operating point at fast_hot
* stopped on a singular matrix in the load follower
.nodeset v(in)=0.65 v(load)=0.65

vsupply vdd 0 dc {vdd} ac 0
xdut vdd 0 in out bias range_low range_high allpass_core

* range pins, static
.param range_low=0 range_high=0
vrange_low range_low 0 {vdd*range_low}
vrange_high range_high 0 {vdd*range_high}

* ideal ptat bias, 1.43 ua at 27 c for code 5 (iscale 0.5 for code 0, 2 for code 15)
bio bias 0 i={1.43u*iscale}*(temper+273.15)/300.15

* cascoded source
iin 0 in dc 0 ac 1
rsource in 0 100meg
csource in 0 30f

* next stage, whose follower cell the extracted core no longer brings along
.include ../../cells/follower.spice
vmeas out load 0
iload vdd load dc 1.3u
xload load vdd vdd 0 follower

* integrator bias from the q3 and q0 diode voltages, which carry io and the follower bias with equal units.
* device probes do not survive extraction, nets do.
biobias iobias 0 v=1.43*{iscale}*(temper+273.15)/300.15*exp((v(xdut.x)-v(in))/(8.617333e-5*(temper+273.15)))

.control
save i(vmeas) v(iobias)

* bias check
* a failed operating point falls back to a transient one, so the bias is checked before any figure
op
let io_ua = v(iobias)
echo "io_ua = $&io_ua" > op.txt
if io_ua < 0.5
  echo "error: integrator bias is not up"
  quit 1
end

* signal response, measured by the post script
ac dec 200 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(vmeas)

* supply ripple
alter @iin[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 50 10k 20meg
let ripple = abs(i(vmeas))*1e6
meas ac ripple_max max ripple from=10k to=20meg
echo "supply_ua_per_v = $&ripple_max"
.endc
.end
