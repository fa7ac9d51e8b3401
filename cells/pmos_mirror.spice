.subckt pmos_branch vdd gate cascode out wm=2u lm=0.4u

* main device sized by the caller
xmain mid gate vdd vdd sg13_lv_pmos w={wm} l={lm} ng=1
+ as={wm*0.34e-6} ad={wm*0.34e-6} ps={2*(wm+0.34e-6)} pd={2*(wm+0.34e-6)}

* 1 um keeps the drain junction to vdd small, 2 um raised supply ripple by 0.3 ua/v
xcasc out cascode mid vdd sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pmos_branch

.subckt pmos_mirror vdd in out cascode wm=2u lm=0.4u

* low-voltage cascode, the input node is also the gate node
xdiode vdd in cascode in pmos_branch wm={wm} lm={lm}
xcopy vdd in cascode out pmos_branch wm={wm} lm={lm}

.ends pmos_mirror
