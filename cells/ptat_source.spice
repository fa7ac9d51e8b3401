.subckt ptat_source vdd vss iptat ipull lres=34.96u

* self-cascoded 1:1 mirror, diode on the Qb side
* the diode sits on Qb, since on the Qa side the loop gain around the cell is +3.1 and the bias point is unstable
xm1l d1 gate vdd vdd sg13_lv_pmos w=3u l=2.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ long for matching, triode under the upper device
xm1u gate gate d1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 8x the lower w/l, keeps vsg near 0.52 V at 1.4 uA
xm2l d2 gate vdd vdd sg13_lv_pmos w=3u l=2.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as xm1l
xm2u base gate d2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same as xm1u

* gate decoupling
xcgate gate vdd cap_cmim w=52u l=52u $ 4 pF, gate ripple is set by about 100 fF of Qb collector load to vss. Top plate on gate, so that the bottom plate's substrate capacitance falls on vdd

* delta-vbe pair, 4 : 32 in a 6 x 6 common-centroid array with Qa at the centre
xqa_01 base base vss vss npn13G2 Nx=1
xqa_02 base base vss vss npn13G2 Nx=1
xqa_03 base base vss vss npn13G2 Nx=1
xqa_04 base base vss vss npn13G2 Nx=1
xqb_01 gate base eb vss npn13G2 Nx=1
xqb_02 gate base eb vss npn13G2 Nx=1
xqb_03 gate base eb vss npn13G2 Nx=1
xqb_04 gate base eb vss npn13G2 Nx=1
xqb_05 gate base eb vss npn13G2 Nx=1
xqb_06 gate base eb vss npn13G2 Nx=1
xqb_07 gate base eb vss npn13G2 Nx=1
xqb_08 gate base eb vss npn13G2 Nx=1
xqb_09 gate base eb vss npn13G2 Nx=1
xqb_10 gate base eb vss npn13G2 Nx=1
xqb_11 gate base eb vss npn13G2 Nx=1
xqb_12 gate base eb vss npn13G2 Nx=1
xqb_13 gate base eb vss npn13G2 Nx=1
xqb_14 gate base eb vss npn13G2 Nx=1
xqb_15 gate base eb vss npn13G2 Nx=1
xqb_16 gate base eb vss npn13G2 Nx=1
xqb_17 gate base eb vss npn13G2 Nx=1
xqb_18 gate base eb vss npn13G2 Nx=1
xqb_19 gate base eb vss npn13G2 Nx=1
xqb_20 gate base eb vss npn13G2 Nx=1
xqb_21 gate base eb vss npn13G2 Nx=1
xqb_22 gate base eb vss npn13G2 Nx=1
xqb_23 gate base eb vss npn13G2 Nx=1
xqb_24 gate base eb vss npn13G2 Nx=1
xqb_25 gate base eb vss npn13G2 Nx=1
xqb_26 gate base eb vss npn13G2 Nx=1
xqb_27 gate base eb vss npn13G2 Nx=1
xqb_28 gate base eb vss npn13G2 Nx=1
xqb_29 gate base eb vss npn13G2 Nx=1
xqb_30 gate base eb vss npn13G2 Nx=1
xqb_31 gate base eb vss npn13G2 Nx=1
xqb_32 gate base eb vss npn13G2 Nx=1
xr eb vss vss rppd w=1u l={lres} b=3 $ 4 legs of lres, 37.0 kohm trimmed for a measured 90 degree crossing of 2.00 mhz at tt, code 5

* copy to the gain cell
xm3l d3 gate vdd vdd sg13_lv_pmos w=3u l=2.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ same as xm1l
xm3u iptat gate d3 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same as xm1u

* clamp pull-up, about 40 nA
xm4l d4 gate vdd vdd sg13_lv_pmos w=0.2u l=10u ng=1 as=0.06p ad=0.06p ps=1u pd=1u $ narrow and long, current only needs to exist
xm4u ipull gate d4 vdd sg13_lv_pmos w=0.2u l=1u ng=1 as=0.06p ad=0.06p ps=1u pd=1u $ 10x the lower w/l

* start-up
* a weak copy of the cell current releases the kick, because the common base sits near 0.45 V
* in the dead state and cannot tell it from operation
xm5l d5 gate vdd vdd sg13_lv_pmos w=0.2u l=10u ng=1 as=0.06p ad=0.06p ps=1u pd=1u $ as xm4l
xm5u sense gate d5 vdd sg13_lv_pmos w=0.2u l=1u ng=1 as=0.06p ad=0.06p ps=1u pd=1u $ as xm4u
xms1 sense sense vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ sense diode
xms2 kick sense vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 8x the diode, outruns the pull-up once current flows

* the pull-up gates go to vss, because a long gate on the common base couples vdd into it
xms3a kick vss pull vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weakest practical pull-up, two in series
xms3b pull vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ as xms3a
xms4 gate kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ kick, pulls the mirror gate down

.ends ptat_source
