gain cell alone at code 5, io against iptat ib1 / ib2, with the schematic core as next stage
.param ratio=1.0
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd}
xdut vdd 0 ib1 ib2 iptat io isense ipull gain_cell

* bench currents in place of the dac and the ptat source
iib1 vdd ib1 dc {1.3u*ratio}
iib2 vdd ib2 dc 1.3u
iiptat vdd iptat dc 1.3u
iisense vdd isense dc 0.13u
iipull vdd ipull dc 40n

* next stage, the allpass core with its source and load, which this configuration does not list
.include ../../cells/allpass_core.spice
vio corebias io 0
xcore vdd 0 in out corebias 0 0 allpass_core
rsource in 0 100meg
csource in 0 30f
vmeas out load 0
iload vdd load dc 1.3u
xload load vdd vdd 0 follower

.control
save i(vio)
op
let io_ua = 1e6*i(vio)
let error = 100*(io_ua/1.3 - 1)
echo "io_code5_ua = $&io_ua"
echo "io_error_code5_pct = $&error"
.endc
.end
