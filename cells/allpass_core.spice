.include follower.spice
.include integrator.spice
.include pmos_mirror.spice

.subckt allpass_core vdd vss in out bias range_low range_high

* bias mirror, follower bias into in and dc source into out
* l = 0.4 um for matching, vsg stays 0.49 v at 1.14 v and 0 c
xbias vdd bias cascode bias pmos_branch wm=2u lm=0.4u
xfollowerbias vdd biasf cascode in pmos_branch wm=2u lm=0.4u
xdc vdd biasf cascode out pmos_branch wm=2u lm=0.4u

* gate filter of the copies
* ripple on io (the ptat source's, and the current that the supply drives through the
* collector capacitance of q4g while the bias node follows vdd) reaches out twice above f_o,
* so the copies take their gate through this filter. no dc flows in the resistor.
* 0.11 to 0.44 megohm over the corners and codes with 2 pf, a pole at 0.16 to 0.75 mhz.
* w = 0.3 um, because the kit's device at 0.15 um breaks the metal1 spacing
xgatefilter bias vss biasf vdd sg13_lv_pmos w=0.3u l=2u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2 pf in two parts, top plates on biasf. with 1 pf the ripple at code 15 reached 3.07 ua/v at
* ss mos, bcs passives, wcs npn, 1.14 v and 0 c (2.78 ua/v with 2 pf), and the pole lay above
* f_o at fast_hot, code 0
xdecouple biasf vdd cap_cmim w=25.8u l=25.8u
xdecouple2 biasf vdd cap_cmim w=22u l=30.3u $ the same area, a rectangle to fit above the cascode capacitor

* common-gate bias stack
* ncg sits one vbe and one vgs above vss, and xmgatebias needs its vdsat of 0.15 v below vdd at
* 1.14 v and 0 c with bcs passives and wcs npn. half of io and wide, long fingers keep that vgs near
* 0.26 v. 4 um fingers had 55 mv more vgs than one 32 um device, and left xmgatebias in triode there,
* so that ncg, the follower collectors and the cascode replica all followed vdd.
xmgatebias ncg biasf vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgatedummy vdd biasf vdd vdd sg13_lv_pmos w=1u l=0.4u ng=1 $ end dummy of the bias mirror row
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgate0 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate1 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate2 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate3 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate4 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate5 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate6 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate7 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate8 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate9 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate10 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate11 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate12 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate13 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate14 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgate15 ncg ncg nb vss sg13_lv_nmos w=8u l=0.8u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
* two diodes at io / 2 keep nb at the current density of the replica's four sinks at io
xqba nb nb vss vss npn13G2
xqbb nb nb vss vss npn13G2

* cascode bias replica
xqsa replica nb vss vss npn13G2
xqsb replica nb vss vss npn13G2
xqsc replica nb vss vss npn13G2
xqsd replica nb vss vss npn13G2
* l = 0.5 um, since a long replica followed the cascode's threshold poorly and overdrove the main devices at fast_hot
xmreplica replica replica vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode gate filter
* xmgatebias feeds the stack from vdd without a cascode, so nb and the replica current carry
* supply ripple, 20 mv/v on nb at 1 mhz. the cascode gates therefore take the replica voltage
* through this filter into the capacitor to vdd. no dc flows in it.
* the nmos pair on vdd bounds it at 0.36 to 1.0 megohm over the corners, a pole of 0.3 to 0.9 mhz.
* a pmos on vss alone reached 36 to 111 megohm at 1.14 v and 0 c, where the replica sits only 0.4 v
* above vss, and slowed start-up past 20 us. the nmos pair alone let the cascode gates lag the
* replica when the core snaps on after an ib2 ramp, which starved the diode-side cascodes and
* pulled biasf low, so the supply current peaked at 2.4 times its value at fast_hot. the pmos in
* parallel follows while the nodes sit high
xcascodefilter1 cascode vdd filter_mid vss sg13_lv_nmos w=0.3u l=10u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcascodefilter2 replica vdd filter_mid vss sg13_lv_nmos w=0.3u l=10u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcascodefilter3 replica vss cascode vdd sg13_lv_pmos w=0.3u l=2u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcascodecap cascode vdd cap_cmim w=18.3u l=18.3u

* follower and common-gate stages
* the collectors face ncg, a ground-referred node, which cut supply ripple from 2.0 to 0.7 ua/v.
* l = 0.2 um keeps the source pole near 0.1 ns.
xfollower in c1 c2 vss follower
xmcg1 feed ncg c1 vss sg13_lv_nmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcg2 direct ncg c2 vss sg13_lv_nmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feed mirror, its delay only moves f_o
xfeed vdd feed x cascode pmos_mirror wm=2u lm=0.4u

* direct mirror, l = 0.2 um because its delay costs phase at 2 f_o
xdirect vdd direct out cascode pmos_mirror wm=2u lm=0.2u

xintegrator x out vdd vss range_low range_high high_n integrator

* lead from in to out
* the node poles at in and out, set by the source, the load and the follower and q4 arrays, lose the
* most phase at 2 f_o in range_high at fast_hot, so a small capacitor feeds in forward to out
xlead out in cap_cmim w=5.11u l=5.11u $ 40 ff, sized on the whole macro with its straps

* range_high lead
* range_high raises f_o / io by 1.6, and the node poles' excess phase with it, so range_high
* switches in a second lead, while range_low is low, so that both pins high stay the nominal range.
* the switch sits in a well of its own on out, and its gate moves between out and vss, so that
* neither brings vdd to out or lead_high. outside range_high xleadshort shorts the capacitor, since
* lead_high held only by the off switch's leakage (4 ps at 0 c) left operating points failing
xleadhigh lead_high in cap_cmim w=7u l=8u
xleadswitch lead_high lead_gate out out sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleadshort lead_high lead_on in out sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u
xleaddrivep lead_gate lead_on out out sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u
xleaddriven lead_gate lead_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u

* lead_on = range_high and not range_low, a nor of range_low and high_n
* lead_on sits on vss in the nominal range and range_low
xleadnorpa lead_nor range_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u
xleadnorpb lead_on high_n lead_nor vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u
xleadnorna lead_on range_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u
xleadnornb lead_on high_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.09p ad=0.09p ps=1.2u pd=1.2u

.ends allpass_core
