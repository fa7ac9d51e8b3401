* two-level netlist with a diode, a continuation line and an inline comment
.subckt branch vdd gate out
xmain mid gate vdd vdd sg13_lv_pmos w=1u l=1u
+ as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcasc out casc mid vdd sg13_lv_pmos w=1u l=0.2u $ cascode
.ends branch

.subckt mirror vdd in out
xdiode in in vdd vdd sg13_lv_pmos w=1u l=1u
xcopy vdd in out branch
xq out in 0 0 npn13G2
.ends mirror

.subckt top vdd a b
xm vdd a b mirror
xn b a 0 0 sg13_lv_nmos w=1u l=1u ; sink
.ends top
