.subckt gain_loop vdd vss ib1 ib2 iptat io isense ipull servo

* translinear loop, areas 1, 8, 8, 1
xq1 ib1 ib1 vss vss npn13G2 Nx=1
xq2a ib2 ib1 e vss npn13G2 Nx=1
xq2b ib2 ib1 e vss npn13G2 Nx=1
xq2c ib2 ib1 e vss npn13G2 Nx=1
xq2d ib2 ib1 e vss npn13G2 Nx=1
xq2e ib2 ib1 e vss npn13G2 Nx=1
xq2f ib2 ib1 e vss npn13G2 Nx=1
xq2g ib2 ib1 e vss npn13G2 Nx=1
xq2h ib2 ib1 e vss npn13G2 Nx=1
xq3a iptat iptat e vss npn13G2 Nx=1
xq3b iptat iptat e vss npn13G2 Nx=1
xq3c iptat iptat e vss npn13G2 Nx=1
xq3d iptat iptat e vss npn13G2 Nx=1
xq3e iptat iptat e vss npn13G2 Nx=1
xq3f iptat iptat e vss npn13G2 Nx=1
xq3g iptat iptat e vss npn13G2 Nx=1
xq3h iptat iptat e vss npn13G2 Nx=1
xq4 io iptat vss vss npn13G2 Nx=1

* emitter servo, in triode at 32 to 86 mV
xmservo e servo vss vss sg13_lv_nmos w=0.4u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ weak, so that its gate and Q2g collector sit within 0.15 V of B1

* dominant pole on the Q2g collector
xccomp ib2 vss cap_cmim w=18u l=18u $ 0.5 pF, unity gain 0.5 to 2 MHz with 80 deg or more

* ripple filters on B1 and B3
xcb1 ib1 vss cap_cmim w=26u l=26u $ 1 pF, shunts dac drain ripple above 9 MHz
xcb3 iptat vss cap_cmim w=26u l=26u $ 1 pF, shunts ptat copy ripple above 9 MHz

* bias-present clamp
* B3 is grounded while the sense current is missing
xmsense isense isense vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ diode for the 0.1 IB2 sense
xmcompare ipull isense vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 2x the diode, so the clamp trips near 0.1 to 0.2 IB2, above a 10 Mohm host leak
xmclamp iptat ipull vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sinks all of I_PTAT with B3 below 0.1 V

* array wiring
xwe e vss cparasitic c=3f
xwb1 ib1 vss cparasitic c=2f
xwb3 iptat vss cparasitic c=2f

.ends gain_loop
