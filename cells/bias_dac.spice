.subckt bias_dac vdd vss ibias code3 code2 code1 code0 ib1 ib2 isense

* every source is a self-cascode of 1 um fingers, 0.1 IB2 a finger

* reference diode, 10 fingers
xmrefl dref ibias vdd vdd sg13_lv_pmos w=10u l=8u ng=10 as=3p ad=3p ps=26u pd=26u $ l = 8 um for matching of 0.13 uA fingers
xmrefu ibias ibias dref vdd sg13_lv_pmos w=10u l=1u ng=10 as=3p ad=3p ps=26u pd=26u $ 8x the lower w/l, so the lower device stays in triode

* ib2, 10 fingers
xmib2l d2 ibias vdd vdd sg13_lv_pmos w=10u l=8u ng=10 as=3p ad=3p ps=26u pd=26u $ as xmrefl
xmib2u ib2 ibias d2 vdd sg13_lv_pmos w=10u l=1u ng=10 as=3p ad=3p ps=26u pd=26u $ as xmrefu

* ib1 fixed part, 5 fingers
xmfixl df ibias vdd vdd sg13_lv_pmos w=5u l=8u ng=5 as=1.5p ad=1.5p ps=13u pd=13u $ as xmrefl
xmfixu ib1 ibias df vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.5p ad=1.5p ps=13u pd=13u $ as xmrefu

* bit 0, 1 finger
xmb0l db0 ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as xmrefl
xmb0u sb0 ibias db0 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as xmrefu
xmb0s ib1 nb0 sb0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ series switch, drop under 1 mV
xmb0p nb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static
xmb0n nb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static

* bit 1, 2 fingers
xmb1l db1 ibias vdd vdd sg13_lv_pmos w=2u l=8u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ as xmrefl
xmb1u sb1 ibias db1 vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ as xmrefu
xmb1s ib1 nb1 sb1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ series switch, drop under 1 mV
xmb1p nb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static
xmb1n nb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static

* bit 2, 4 fingers
xmb2l db2 ibias vdd vdd sg13_lv_pmos w=4u l=8u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ as xmrefl
xmb2u sb2 ibias db2 vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ as xmrefu
xmb2s ib1 nb2 sb2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ series switch, drop under 1 mV
xmb2p nb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static
xmb2n nb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static

* bit 3, 8 fingers
xmb3l db3 ibias vdd vdd sg13_lv_pmos w=8u l=8u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u $ as xmrefl
xmb3u sb3 ibias db3 vdd sg13_lv_pmos w=8u l=1u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u $ as xmrefu
xmb3s ib1 nb3 sb3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ series switch, drop under 1 mV
xmb3p nb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static
xmb3n nb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ minimum inverter, static

* sense for the bias-present clamp, 1 finger
xmsnl ds ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as xmrefl
xmsnu isense ibias ds vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ as xmrefu

.ends bias_dac
