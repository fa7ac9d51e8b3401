* the loop lives in its own file, so the loop-gain bench can open the servo gate
.include gain_loop.spice

.subckt gain_cell vdd vss ib1 ib2 iptat io isense ipull
xloop vdd vss ib1 ib2 iptat io isense ipull ib2 gain_loop
.ends gain_cell
