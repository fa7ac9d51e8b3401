.subckt gain_loop vdd vss ib1 ib2 iptat io isense ipull servo

* translinear loop, areas 4, 32, 32, 4 in one 8 x 9 common-centroid array
* the Q1g and Q4g units sit at the centre, Q2g and Q3g units alternate around them
xq1_01 ib1 ib1 vss vss npn13G2 Nx=1
xq1_02 ib1 ib1 vss vss npn13G2 Nx=1
xq1_03 ib1 ib1 vss vss npn13G2 Nx=1
xq1_04 ib1 ib1 vss vss npn13G2 Nx=1
xq2_01 ib2 ib1 e vss npn13G2 Nx=1
xq2_02 ib2 ib1 e vss npn13G2 Nx=1
xq2_03 ib2 ib1 e vss npn13G2 Nx=1
xq2_04 ib2 ib1 e vss npn13G2 Nx=1
xq2_05 ib2 ib1 e vss npn13G2 Nx=1
xq2_06 ib2 ib1 e vss npn13G2 Nx=1
xq2_07 ib2 ib1 e vss npn13G2 Nx=1
xq2_08 ib2 ib1 e vss npn13G2 Nx=1
xq2_09 ib2 ib1 e vss npn13G2 Nx=1
xq2_10 ib2 ib1 e vss npn13G2 Nx=1
xq2_11 ib2 ib1 e vss npn13G2 Nx=1
xq2_12 ib2 ib1 e vss npn13G2 Nx=1
xq2_13 ib2 ib1 e vss npn13G2 Nx=1
xq2_14 ib2 ib1 e vss npn13G2 Nx=1
xq2_15 ib2 ib1 e vss npn13G2 Nx=1
xq2_16 ib2 ib1 e vss npn13G2 Nx=1
xq2_17 ib2 ib1 e vss npn13G2 Nx=1
xq2_18 ib2 ib1 e vss npn13G2 Nx=1
xq2_19 ib2 ib1 e vss npn13G2 Nx=1
xq2_20 ib2 ib1 e vss npn13G2 Nx=1
xq2_21 ib2 ib1 e vss npn13G2 Nx=1
xq2_22 ib2 ib1 e vss npn13G2 Nx=1
xq2_23 ib2 ib1 e vss npn13G2 Nx=1
xq2_24 ib2 ib1 e vss npn13G2 Nx=1
xq2_25 ib2 ib1 e vss npn13G2 Nx=1
xq2_26 ib2 ib1 e vss npn13G2 Nx=1
xq2_27 ib2 ib1 e vss npn13G2 Nx=1
xq2_28 ib2 ib1 e vss npn13G2 Nx=1
xq2_29 ib2 ib1 e vss npn13G2 Nx=1
xq2_30 ib2 ib1 e vss npn13G2 Nx=1
xq2_31 ib2 ib1 e vss npn13G2 Nx=1
xq2_32 ib2 ib1 e vss npn13G2 Nx=1
xq3_01 iptat iptat e vss npn13G2 Nx=1
xq3_02 iptat iptat e vss npn13G2 Nx=1
xq3_03 iptat iptat e vss npn13G2 Nx=1
xq3_04 iptat iptat e vss npn13G2 Nx=1
xq3_05 iptat iptat e vss npn13G2 Nx=1
xq3_06 iptat iptat e vss npn13G2 Nx=1
xq3_07 iptat iptat e vss npn13G2 Nx=1
xq3_08 iptat iptat e vss npn13G2 Nx=1
xq3_09 iptat iptat e vss npn13G2 Nx=1
xq3_10 iptat iptat e vss npn13G2 Nx=1
xq3_11 iptat iptat e vss npn13G2 Nx=1
xq3_12 iptat iptat e vss npn13G2 Nx=1
xq3_13 iptat iptat e vss npn13G2 Nx=1
xq3_14 iptat iptat e vss npn13G2 Nx=1
xq3_15 iptat iptat e vss npn13G2 Nx=1
xq3_16 iptat iptat e vss npn13G2 Nx=1
xq3_17 iptat iptat e vss npn13G2 Nx=1
xq3_18 iptat iptat e vss npn13G2 Nx=1
xq3_19 iptat iptat e vss npn13G2 Nx=1
xq3_20 iptat iptat e vss npn13G2 Nx=1
xq3_21 iptat iptat e vss npn13G2 Nx=1
xq3_22 iptat iptat e vss npn13G2 Nx=1
xq3_23 iptat iptat e vss npn13G2 Nx=1
xq3_24 iptat iptat e vss npn13G2 Nx=1
xq3_25 iptat iptat e vss npn13G2 Nx=1
xq3_26 iptat iptat e vss npn13G2 Nx=1
xq3_27 iptat iptat e vss npn13G2 Nx=1
xq3_28 iptat iptat e vss npn13G2 Nx=1
xq3_29 iptat iptat e vss npn13G2 Nx=1
xq3_30 iptat iptat e vss npn13G2 Nx=1
xq3_31 iptat iptat e vss npn13G2 Nx=1
xq3_32 iptat iptat e vss npn13G2 Nx=1
xq4_01 io iptat vss vss npn13G2 Nx=1
xq4_02 io iptat vss vss npn13G2 Nx=1
xq4_03 io iptat vss vss npn13G2 Nx=1
xq4_04 io iptat vss vss npn13G2 Nx=1

* emitter servo at 32 to 88 mV
* 0.8/1 um puts its gate at 0.39 to 0.65 V over process, supply and temperature, which leaves
* the IB2 source at least 0.49 V and Q2g at least 0.3 V of VCE
xmservo e servo vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* dominant pole on the Q2g collector
xccomp ib2 vss cap_cmim w=18u l=18u $ 0.5 pF, unity gain 0.9 to 3.8 MHz with 76 deg or more

* ripple filters on B1 and B3
xcb1 ib1 vss cap_cmim w=26u l=26u $ 1 pF, shunts dac drain ripple above 9 MHz
xcb3 iptat vss cap_cmim w=26u l=26u $ 1 pF, shunts ptat copy ripple above 9 MHz

* bias-present clamp
* B3 is grounded while the sense current is missing
xmsense isense isense vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ diode for the 0.1 IB2 sense
xmcompare ipull isense vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 2x the diode, so the clamp trips near 0.1 to 0.2 IB2, above a 10 Mohm host leak
xmclamp iptat ipull vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sinks all of I_PTAT with B3 below 0.1 V

* servo hold
* the servo gate is pulled to vdd while B3 is clamped, so that at release the loop starts from low Io.
* the inverter on ipull has a weak pull-up, so the hold lets go at a lower ipull than the clamp
xmholdn nhold ipull vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmholdu nhold ipull vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmhold servo nhold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends gain_loop
