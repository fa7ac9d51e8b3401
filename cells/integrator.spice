.subckt integrator x out vss

* q3 two units, q4 four units, placed q4 q3 q4 q4 q3 q4
* two units for q3 because 2(e4 - e3) carries the largest mismatch weight
xq4a out x vss vss npn13G2
xq3a x x vss vss npn13G2
xq4b out x vss vss npn13G2
xq4c out x vss vss npn13G2
xq3b x x vss vss npn13G2
xq4d out x vss vss npn13G2

* 51.6 um square gives 4.00 pf with the sidewall term
xc x vss cap_cmim w=51.6u l=51.6u

.ends integrator
