allpass core alone, frequency response and supply ripple

.param iscale=1
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd} ac 0
xdut vdd 0 in out bias allpass_core

* ideal ptat bias, 1.43 ua at 27 c for code 5 (iscale 0.5 for code 0, 2 for code 15)
bio bias 0 i={1.43u*iscale}*(temper+273.15)/300.15

* cascoded source
iin 0 in dc 0 ac 1
rsource in 0 100meg
csource in 0 30f

* next stage
vmeas out load 0
iload vdd load dc 1.3u
xload load vdd vdd 0 follower

.control
save i(vmeas) @q.xdut.xintegrator.xq3a.qnpn13g2[ic] @q.xdut.xintegrator.xq3b.qnpn13g2[ic]

* bias check
* a failed operating point falls back to a transient one, so the bias is checked before any figure
op
let integrator_bias_ua = 1e6*(@q.xdut.xintegrator.xq3a.qnpn13g2[ic] + @q.xdut.xintegrator.xq3b.qnpn13g2[ic])
echo "integrator_bias_ua = $&integrator_bias_ua"
if integrator_bias_ua < 0.5
  echo "error: integrator bias is not up"
  quit 1
end

* signal response
ac dec 200 10k 100meg
let ph = 180/pi*cph(i(vmeas))
let gdb = db(i(vmeas))
meas ac fo when ph=90 fall=1
let fo_mhz = fo/1e6
let f_low = fo/20
let f_high = 5*fo
let f_double = 2*fo
meas ac phase_2fo_deg find ph at=$&f_double
meas ac gain_max max gdb from=$&f_low to=$&f_high
meas ac gain_min min gdb from=$&f_low to=$&f_high
let gain_error_db = max(abs(gain_max), abs(gain_min))
echo "fo_mhz = $&fo_mhz"
echo "phase_2fo_deg = $&phase_2fo_deg"
echo "gain_error_db = $&gain_error_db"

* supply ripple
alter @iin[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 50 10k 20meg
let ripple = abs(i(vmeas))*1e6
meas ac supply_ua_per_v max ripple from=10k to=20meg
echo "supply_ua_per_v = $&supply_ua_per_v"
.endc
.end
