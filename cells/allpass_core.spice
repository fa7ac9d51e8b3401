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
* the stack leaves about 0.1 v at 1.14 v and 0 c, so this source is not cascoded.
* its current reaches ncg and the replica only through logarithms.
xmgatebias ncg biasf vdd vdd sg13_lv_pmos w=2u l=0.4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 32 um wide for a low vgs. xmgatebias still keeps only 0.09 to 0.16 v at 1.14 v and 0 c, near its vdsat
xmgate ncg ncg nb vss sg13_lv_nmos w=32u l=0.4u ng=1
+ as=10.9p ad=10.9p ps=64.7u pd=64.7u
xqba nb nb vss vss npn13G2
xqbb nb nb vss vss npn13G2
xqbc nb nb vss vss npn13G2
xqbd nb nb vss vss npn13G2

* cascode bias replica
xqsa cascode nb vss vss npn13G2
xqsb cascode nb vss vss npn13G2
xqsc cascode nb vss vss npn13G2
xqsd cascode nb vss vss npn13G2
* l = 0.5 um, since a long replica followed the cascode's threshold poorly and overdrove the main devices at fast_hot
xmreplica cascode cascode vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* decoupled to vdd because the replica alone followed vdd to 30 % at 5 mhz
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

xintegrator x out vdd vss range_low range_high integrator

* lead from in to out
* the node poles at in and out, set by the source, the load and the follower and q4 arrays, lose the
* most phase at 2 f_o in range_high at fast_hot, so a small capacitor feeds in forward to out
xlead out in cap_cmim w=5.11u l=5.11u $ 40 ff, sized on the whole macro with its straps

.ends allpass_core
