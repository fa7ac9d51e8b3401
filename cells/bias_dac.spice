.subckt bias_dac vdd vss ibias code3 code2 code1 code0 ib1 ib2 isense

* every source is a self-cascode of 1 um fingers, 0.1 IB2 a finger
* the lower and upper device of a finger share their middle diffusion

* reference diode, 10 fingers
xmrefl dref ibias vdd vdd sg13_lv_pmos w=10u l=8u ng=10 as=3.4p ad=1.9p ps=26.8u pd=13.8u $ l = 8 um for matching of 0.13 uA fingers
xmrefu ibias ibias dref vdd sg13_lv_pmos w=10u l=1u ng=10 as=1.9p ad=3.4p ps=13.8u pd=26.8u $ 8x the lower w/l, so the lower device stays in triode

* ib2, 10 fingers
xmib2l d2 ibias vdd vdd sg13_lv_pmos w=10u l=8u ng=10 as=3.4p ad=1.9p ps=26.8u pd=13.8u $ as xmrefl
xmib2u ib2 ibias d2 vdd sg13_lv_pmos w=10u l=1u ng=10 as=1.9p ad=3.4p ps=13.8u pd=26.8u $ as xmrefu

* ib1 fixed part, 5 fingers
xmfixl df ibias vdd vdd sg13_lv_pmos w=5u l=8u ng=5 as=1.7p ad=0.95p ps=13.4u pd=6.9u $ as xmrefl
xmfixu ib1 ibias df vdd sg13_lv_pmos w=5u l=1u ng=5 as=0.95p ad=1.7p ps=6.9u pd=13.4u $ as xmrefu

* bit 0, 1 finger
xmb0l db0 ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ as xmrefl
xmb0u sb0 ibias db0 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u $ as xmrefu
xmb0s ib1 nb0 sb0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch, drop under 1 mV
xmb0p nb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static
xmb0n nb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static

* bit 1, 2 fingers
xmb1l db1 ibias vdd vdd sg13_lv_pmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as xmrefl
xmb1u sb1 ibias db1 vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.38p ad=0.68p ps=2.76u pd=5.36u $ as xmrefu
xmb1s ib1 nb1 sb1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch, drop under 1 mV
xmb1p nb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static
xmb1n nb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static

* bit 2, 4 fingers
xmb2l db2 ibias vdd vdd sg13_lv_pmos w=4u l=8u ng=4 as=1.36p ad=0.76p ps=10.72u pd=5.52u $ as xmrefl
xmb2u sb2 ibias db2 vdd sg13_lv_pmos w=4u l=1u ng=4 as=0.76p ad=1.36p ps=5.52u pd=10.72u $ as xmrefu
xmb2s ib1 nb2 sb2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch, drop under 1 mV
xmb2p nb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static
xmb2n nb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static

* bit 3, 8 fingers
xmb3l db3 ibias vdd vdd sg13_lv_pmos w=8u l=8u ng=8 as=2.72p ad=1.52p ps=21.44u pd=11.04u $ as xmrefl
xmb3u sb3 ibias db3 vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.52p ad=2.72p ps=11.04u pd=21.44u $ as xmrefu
xmb3s ib1 nb3 sb3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch, drop under 1 mV
xmb3p nb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static
xmb3n nb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static

* sense for the bias-present clamp, 1 finger
xmsnl ds ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ as xmrefl
xmsnu isense ibias ds vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u $ as xmrefu

.ends bias_dac
