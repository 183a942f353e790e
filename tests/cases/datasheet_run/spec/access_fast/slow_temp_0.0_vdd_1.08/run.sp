* run at ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs
.option seed=1 method=gear klu rshunt=1e12
.temp 0.0
.param vdd=1.08
.param vdd_eco=0.95
.include cells.spice
.param supply={vdd}
Vsrc_clk src_clk 0  PWL(0n 0 5n 0 5.1n {supply} 9n {supply} 9.1n 0 15n 0 15.1n {supply} 19n {supply}
+ 19.1n 0)
Vsrc_cen src_cen 0  PWL(0n {supply} 12n {supply} 12.1n 0)
Vsrc_speed src_speed 0  PWL(0n {supply})
.end
