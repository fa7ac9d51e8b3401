allpass core alone with a fixed bias current, for the drift of an uncompensated pole

.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd} ac 0
xdut vdd 0 in out bias 0 0 allpass_core

* the ptat bench current of core_ac at 27 c, held at that value at every temperature
ibias bias 0 dc 1.43u

* cascoded source
iin 0 in dc 0 ac 1
rsource in 0 100meg
csource in 0 30f

* next stage
.include ../../cells/follower.spice
vmeas out load 0
iload vdd load dc 1.3u
xload load vdd vdd 0 follower

* integrator bias from the q3 and q0 diode voltages, as in core_ac
biobias iobias 0 v=1.43*exp((v(xdut.x)-v(in))/(8.617333e-5*(temper+273.15)))

.control
save i(vmeas) v(iobias)

* bias check
op
let io_ua = v(iobias)
echo "io_ua = $&io_ua" > op.txt
if io_ua < 0.5
  echo "error: integrator bias is not up"
  quit 1
end

ac dec 100 10k 100meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(vmeas)
.endc
.end
