.include benches/pins.spice

* the fixture's starting guess for the ptat cell, by the net names of the flat extracted macro.
* without it the operating point failed at some codes at ss, 1.14 v and 85 c
.nodeset v(xdut.xptat_gate)={vdd-0.5} v(xdut.xptat_base)=0.65 v(xdut.iptat)=0.65
