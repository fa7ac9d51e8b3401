.subckt integrator x out vdd vss range_low range_high high_n

* q3 two units, q4 four units, placed q4 q3 q4 q4 q3 q4
* two units for q3 because 2(e4 - e3) carries the largest mismatch weight
xq4a out x vss vss npn13G2
xq3a x x vss vss npn13G2
xq4b out x vss vss npn13G2
xq4c out x vss vss npn13G2
xq3b x x vss vss npn13G2
xq4d out x vss vss npn13G2

* capacitance at x, a fixed part and two sections switched at their bottom plates
* nominal 4.02 pF, range_high 2.18 pF, range_low 6.62 pF. junctions, delays and wiring at x act
* like a further 0.2 pF, and range_high's lead lowers f_o by about 7 %, so the fixed part is
* 0.22 pF smaller and the first section 0.22 pF larger than the ideal ratios ask, sized on the
* extracted core for 0.625 and 1.6 at tt.
* each is drawn as two halves in common centroid, placed c2 c1 c0 over c0 c1 c2
xc0a x vss cap_cmim w=26.88u l=26.88u
xc0b x vss cap_cmim w=26.88u l=26.88u
xc1a x b1 cap_cmim w=24.72u l=24.72u
xc1b x b1 cap_cmim w=24.72u l=24.72u
xc2a x b2 cap_cmim w=29.4u l=29.4u
xc2b x b2 cap_cmim w=29.4u l=29.4u

* section switches
* 160 to 175 ohm on over the corners, so the zero with each section stays above 380 MHz
xs1low b1 range_low vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1high b1 high_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2low b2 range_low s2 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2high s2 high_n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* range_high inverted, static
xinvp high_n range_high vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvn high_n range_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

.ends integrator
